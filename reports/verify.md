# Trim verification

Every code of every trim cell on the Magic-extracted netlists, one ngspice session per corner.  Delay cells: A to X at 0.05 ns input slew, 10 fF per unit of drive; pass when the delay rises strictly with the code on both edges.  Pulse generators: CLK at the same slew, each into ten plat_1 latches plus its stated wire; pass when the width rises strictly with the code, the code-0 pulse captures D = 1 and D = 0 in all ten latches, the setup time to the rising CLK edge is negative, and the latches hold a 1 and a 0 through 20 D toggles without a pulse.  LSB = range / (codes - 1); DNL and INL in LSB.  Made by `make verify`.

## Delay cells

| cell | corner | edge | base (ns) | LSB (ps) | range (ps) | max abs DNL (LSB) | max abs INL (LSB) | smallest step (ps) | monotonic |
|---|---|---|---|---|---|---|---|---|---|
| dlytrim1_1 | tt_025C_1v80 | rise | 0.2103 | 9.96 | 10.0 | 0.000 | 0.000 | 9.96 | yes |
| dlytrim1_1 | tt_025C_1v80 | fall | 0.1902 | 10.32 | 10.3 | 0.000 | 0.000 | 10.32 | yes |
| dlytrim1_2 | tt_025C_1v80 | rise | 0.2208 | 10.08 | 10.1 | 0.000 | 0.000 | 10.08 | yes |
| dlytrim1_2 | tt_025C_1v80 | fall | 0.2088 | 10.32 | 10.3 | 0.000 | 0.000 | 10.32 | yes |
| dlytrim1_4 | tt_025C_1v80 | rise | 0.2458 | 10.19 | 10.2 | 0.000 | 0.000 | 10.19 | yes |
| dlytrim1_4 | tt_025C_1v80 | fall | 0.2484 | 10.27 | 10.3 | 0.000 | 0.000 | 10.27 | yes |
| dlytrim2_1 | tt_025C_1v80 | rise | 0.2359 | 9.71 | 29.1 | 0.020 | 0.020 | 9.52 | yes |
| dlytrim2_1 | tt_025C_1v80 | fall | 0.2182 | 10.33 | 31.0 | 0.020 | 0.020 | 10.12 | yes |
| dlytrim2_2 | tt_025C_1v80 | rise | 0.2477 | 9.87 | 29.6 | 0.012 | 0.012 | 9.76 | yes |
| dlytrim2_2 | tt_025C_1v80 | fall | 0.2368 | 10.47 | 31.4 | 0.015 | 0.015 | 10.31 | yes |
| dlytrim2_4 | tt_025C_1v80 | rise | 0.2743 | 10.03 | 30.1 | 0.017 | 0.017 | 9.86 | yes |
| dlytrim2_4 | tt_025C_1v80 | fall | 0.2765 | 10.50 | 31.5 | 0.008 | 0.008 | 10.42 | yes |
| dlytrim3_1 | tt_025C_1v80 | rise | 0.2810 | 9.59 | 67.1 | 0.040 | 0.056 | 9.26 | yes |
| dlytrim3_1 | tt_025C_1v80 | fall | 0.2703 | 10.15 | 71.0 | 0.061 | 0.103 | 9.70 | yes |
| dlytrim3_2 | tt_025C_1v80 | rise | 0.2949 | 9.78 | 68.5 | 0.032 | 0.067 | 9.46 | yes |
| dlytrim3_2 | tt_025C_1v80 | fall | 0.2895 | 10.36 | 72.5 | 0.054 | 0.092 | 9.97 | yes |
| dlytrim3_4 | tt_025C_1v80 | rise | 0.3251 | 9.97 | 69.8 | 0.059 | 0.057 | 9.76 | yes |
| dlytrim3_4 | tt_025C_1v80 | fall | 0.3296 | 10.53 | 73.7 | 0.050 | 0.074 | 10.18 | yes |
| dlytrim1_1 | ss_100C_1v60 | rise | 0.2963 | 14.88 | 14.9 | 0.000 | 0.000 | 14.88 | yes |
| dlytrim1_1 | ss_100C_1v60 | fall | 0.2755 | 15.41 | 15.4 | 0.000 | 0.000 | 15.41 | yes |
| dlytrim1_2 | ss_100C_1v60 | rise | 0.3119 | 14.91 | 14.9 | 0.000 | 0.000 | 14.91 | yes |
| dlytrim1_2 | ss_100C_1v60 | fall | 0.3009 | 15.50 | 15.5 | 0.000 | 0.000 | 15.50 | yes |
| dlytrim1_4 | ss_100C_1v60 | rise | 0.3486 | 15.11 | 15.1 | 0.000 | 0.000 | 15.11 | yes |
| dlytrim1_4 | ss_100C_1v60 | fall | 0.3557 | 15.61 | 15.6 | 0.000 | 0.000 | 15.61 | yes |
| dlytrim2_1 | ss_100C_1v60 | rise | 0.3348 | 14.77 | 44.3 | 0.008 | 0.008 | 14.66 | yes |
| dlytrim2_1 | ss_100C_1v60 | fall | 0.3170 | 15.27 | 45.8 | 0.014 | 0.014 | 15.05 | yes |
| dlytrim2_2 | ss_100C_1v60 | rise | 0.3518 | 14.95 | 44.8 | 0.005 | 0.005 | 14.90 | yes |
| dlytrim2_2 | ss_100C_1v60 | fall | 0.3425 | 15.60 | 46.8 | 0.011 | 0.011 | 15.43 | yes |
| dlytrim2_4 | ss_100C_1v60 | rise | 0.3905 | 15.10 | 45.3 | 0.005 | 0.005 | 15.03 | yes |
| dlytrim2_4 | ss_100C_1v60 | fall | 0.3976 | 15.73 | 47.2 | 0.009 | 0.009 | 15.60 | yes |
| dlytrim3_1 | ss_100C_1v60 | rise | 0.4043 | 14.54 | 101.8 | 0.022 | 0.040 | 14.27 | yes |
| dlytrim3_1 | ss_100C_1v60 | fall | 0.3935 | 14.84 | 103.9 | 0.033 | 0.084 | 14.34 | yes |
| dlytrim3_2 | ss_100C_1v60 | rise | 0.4240 | 14.79 | 103.6 | 0.019 | 0.039 | 14.58 | yes |
| dlytrim3_2 | ss_100C_1v60 | fall | 0.4202 | 15.26 | 106.8 | 0.039 | 0.072 | 14.67 | yes |
| dlytrim3_4 | ss_100C_1v60 | rise | 0.4669 | 15.03 | 105.2 | 0.032 | 0.042 | 14.76 | yes |
| dlytrim3_4 | ss_100C_1v60 | fall | 0.4762 | 15.63 | 109.4 | 0.035 | 0.066 | 15.15 | yes |
| dlytrim1_1 | ff_n40C_1v95 | rise | 0.1629 | 7.19 | 7.2 | 0.000 | 0.000 | 7.19 | yes |
| dlytrim1_1 | ff_n40C_1v95 | fall | 0.1450 | 7.37 | 7.4 | 0.000 | 0.000 | 7.37 | yes |
| dlytrim1_2 | ff_n40C_1v95 | rise | 0.1709 | 7.35 | 7.4 | 0.000 | 0.000 | 7.35 | yes |
| dlytrim1_2 | ff_n40C_1v95 | fall | 0.1599 | 7.33 | 7.3 | 0.000 | 0.000 | 7.33 | yes |
| dlytrim1_4 | ff_n40C_1v95 | rise | 0.1896 | 7.43 | 7.4 | 0.000 | 0.000 | 7.43 | yes |
| dlytrim1_4 | ff_n40C_1v95 | fall | 0.1915 | 7.26 | 7.3 | 0.000 | 0.000 | 7.26 | yes |
| dlytrim2_1 | ff_n40C_1v95 | rise | 0.1823 | 6.90 | 20.7 | 0.024 | 0.024 | 6.74 | yes |
| dlytrim2_1 | ff_n40C_1v95 | fall | 0.1659 | 7.41 | 22.2 | 0.019 | 0.019 | 7.27 | yes |
| dlytrim2_2 | ff_n40C_1v95 | rise | 0.1915 | 7.05 | 21.1 | 0.013 | 0.013 | 6.96 | yes |
| dlytrim2_2 | ff_n40C_1v95 | fall | 0.1808 | 7.46 | 22.4 | 0.016 | 0.016 | 7.34 | yes |
| dlytrim2_4 | ff_n40C_1v95 | rise | 0.2116 | 7.18 | 21.5 | 0.012 | 0.012 | 7.09 | yes |
| dlytrim2_4 | ff_n40C_1v95 | fall | 0.2123 | 7.40 | 22.2 | 0.013 | 0.013 | 7.30 | yes |
| dlytrim3_1 | ff_n40C_1v95 | rise | 0.2152 | 6.76 | 47.3 | 0.040 | 0.070 | 6.49 | yes |
| dlytrim3_1 | ff_n40C_1v95 | fall | 0.2048 | 7.36 | 51.5 | 0.064 | 0.100 | 6.94 | yes |
| dlytrim3_2 | ff_n40C_1v95 | rise | 0.2261 | 6.93 | 48.5 | 0.037 | 0.076 | 6.68 | yes |
| dlytrim3_2 | ff_n40C_1v95 | fall | 0.2201 | 7.47 | 52.3 | 0.072 | 0.100 | 7.11 | yes |
| dlytrim3_4 | ff_n40C_1v95 | rise | 0.2492 | 7.12 | 49.8 | 0.042 | 0.051 | 6.87 | yes |
| dlytrim3_4 | ff_n40C_1v95 | fall | 0.2518 | 7.52 | 52.6 | 0.069 | 0.084 | 7.24 | yes |

## Pulse generators, each into ten plat_1 latches plus its stated wire

| cell | corner | width by code (ps) | LSB (ps) | DNL | monotonic | P peak / PN low (code 0, of VDD) | narrowest pulse captures 1 and 0 | setup to CLK (ps) | 20-cycle hold |
|---|---|---|---|---|---|---|---|---|---|
| pulsegen_2 | tt_025C_1v80 | 268 / 317 / 365 / 411 | 47.8 | 0.039 | yes | 0.977 / 0.015 | yes (Q 1.000 / 0.000) | -345 (negative) | holds (Q 0.993 / 0.005) |
| pulsegen_4 | tt_025C_1v80 | 337 / 382 / 425 / 467 | 43.1 | 0.045 | yes | 0.946 / 0.004 | yes (Q 1.000 / -0.000) | -455 (negative) | holds (Q 0.993 / 0.005) |
| pulsegen_2 | ss_100C_1v60 | 414 / 483 / 549 / 613 | 66.2 | 0.037 | yes | 1.000 / 0.027 | yes (Q 1.000 / 0.000) | -521 (negative) | holds (Q 0.992 / 0.006) |
| pulsegen_4 | ss_100C_1v60 | 547 / 611 / 672 / 731 | 61.4 | 0.033 | yes | 0.983 / 0.005 | yes (Q 1.000 / -0.000) | -699 (negative) | holds (Q 0.992 / 0.006) |
| pulsegen_2 | ff_n40C_1v95 | 185 / 223 / 259 / 294 | 36.5 | 0.045 | yes | 0.945 / 0.029 | yes (Q 1.000 / 0.000) | -246 (negative) | holds (Q 0.994 / 0.004) |
| pulsegen_4 | ff_n40C_1v95 | 220 / 253 / 285 / 315 | 31.6 | 0.045 | yes | 0.891 / 0.018 | yes (Q 1.000 / 0.000) | -318 (negative) | holds (Q 0.994 / 0.004) |

## Trim authority: codes whose pulse is 1.25x to 1.5x the latch's minimum pulse width

The latch's minimum pulse width is `min_pulse_width_high` of plat_1 in our Liberty at that corner.

| cell | corner | plat_1 min pulse width (ps) | width / min pulse width by code | in-band code |
|---|---|---|---|---|
| pulsegen_2 | tt_025C_1v80 | 155 | 1.72 / 2.04 / 2.35 / 2.64 | none |
| pulsegen_4 | tt_025C_1v80 | 155 | 2.17 / 2.46 / 2.74 / 3.00 | none |
| pulsegen_2 | ss_100C_1v60 | 190 | 2.18 / 2.55 / 2.89 / 3.23 | none |
| pulsegen_4 | ss_100C_1v60 | 190 | 2.88 / 3.22 / 3.54 / 3.85 | none |
| pulsegen_2 | ff_n40C_1v95 | 142 | 1.30 / 1.57 / 1.82 / 2.07 | 0 |
| pulsegen_4 | ff_n40C_1v95 | 142 | 1.55 / 1.78 / 2.00 / 2.22 | none |

![by code](verify.png)

result: pass
