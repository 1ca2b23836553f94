# Trim verification

Every code of every trim cell on the Magic-extracted netlists, one ngspice session per corner.  Delay cells: A to X at 0.05 ns input slew, 10 fF per unit of drive; pass when the delay rises strictly with the code on both edges.  Pulse generators: CLK at the same slew, each into ten plat_1 latches plus its stated wire; pass when the width rises strictly with the code, the code-0 pulse captures D = 1 and D = 0 in all ten latches, the setup time to the rising CLK edge is negative, and the latches hold a 1 and a 0 through 20 D toggles without a pulse.  LSB = range / (codes - 1); DNL and INL in LSB.  Made by `make verify`.

## Delay cells

| cell | corner | edge | base (ns) | LSB (ps) | range (ps) | max abs DNL (LSB) | max abs INL (LSB) | smallest step (ps) | monotonic |
|---|---|---|---|---|---|---|---|---|---|
| dlytrim1_1 | tt_025C_1v80 | rise | 0.2103 | 9.96 | 10.0 | 0.000 | 0.000 | 9.96 | yes |
| dlytrim1_1 | tt_025C_1v80 | fall | 0.1902 | 10.33 | 10.3 | 0.000 | 0.000 | 10.33 | yes |
| dlytrim1_2 | tt_025C_1v80 | rise | 0.2208 | 10.08 | 10.1 | 0.000 | 0.000 | 10.08 | yes |
| dlytrim1_2 | tt_025C_1v80 | fall | 0.2088 | 10.31 | 10.3 | 0.000 | 0.000 | 10.31 | yes |
| dlytrim1_4 | tt_025C_1v80 | rise | 0.2458 | 10.19 | 10.2 | 0.000 | 0.000 | 10.19 | yes |
| dlytrim1_4 | tt_025C_1v80 | fall | 0.2484 | 10.27 | 10.3 | 0.000 | 0.000 | 10.27 | yes |
| dlytrim2_1 | tt_025C_1v80 | rise | 0.2359 | 9.70 | 29.1 | 0.022 | 0.022 | 9.48 | yes |
| dlytrim2_1 | tt_025C_1v80 | fall | 0.2182 | 10.33 | 31.0 | 0.017 | 0.017 | 10.16 | yes |
| dlytrim2_2 | tt_025C_1v80 | rise | 0.2477 | 9.86 | 29.6 | 0.010 | 0.010 | 9.76 | yes |
| dlytrim2_2 | tt_025C_1v80 | fall | 0.2368 | 10.48 | 31.4 | 0.014 | 0.014 | 10.33 | yes |
| dlytrim2_4 | tt_025C_1v80 | rise | 0.2743 | 10.02 | 30.1 | 0.018 | 0.018 | 9.84 | yes |
| dlytrim2_4 | tt_025C_1v80 | fall | 0.2765 | 10.50 | 31.5 | 0.006 | 0.006 | 10.44 | yes |
| dlytrim3_1 | tt_025C_1v80 | rise | 0.2810 | 9.59 | 67.1 | 0.041 | 0.058 | 9.23 | yes |
| dlytrim3_1 | tt_025C_1v80 | fall | 0.2703 | 10.14 | 71.0 | 0.063 | 0.105 | 9.73 | yes |
| dlytrim3_2 | tt_025C_1v80 | rise | 0.2949 | 9.78 | 68.5 | 0.035 | 0.065 | 9.43 | yes |
| dlytrim3_2 | tt_025C_1v80 | fall | 0.2895 | 10.36 | 72.5 | 0.055 | 0.094 | 9.99 | yes |
| dlytrim3_4 | tt_025C_1v80 | rise | 0.3251 | 9.97 | 69.8 | 0.057 | 0.056 | 9.71 | yes |
| dlytrim3_4 | tt_025C_1v80 | fall | 0.3296 | 10.53 | 73.7 | 0.050 | 0.074 | 10.17 | yes |
| dlytrim1_1 | ss_100C_1v60 | rise | 0.2963 | 14.93 | 14.9 | 0.000 | 0.000 | 14.93 | yes |
| dlytrim1_1 | ss_100C_1v60 | fall | 0.2755 | 15.38 | 15.4 | 0.000 | 0.000 | 15.38 | yes |
| dlytrim1_2 | ss_100C_1v60 | rise | 0.3119 | 14.91 | 14.9 | 0.000 | 0.000 | 14.91 | yes |
| dlytrim1_2 | ss_100C_1v60 | fall | 0.3009 | 15.47 | 15.5 | 0.000 | 0.000 | 15.47 | yes |
| dlytrim1_4 | ss_100C_1v60 | rise | 0.3486 | 15.13 | 15.1 | 0.000 | 0.000 | 15.13 | yes |
| dlytrim1_4 | ss_100C_1v60 | fall | 0.3557 | 15.60 | 15.6 | 0.000 | 0.000 | 15.60 | yes |
| dlytrim2_1 | ss_100C_1v60 | rise | 0.3348 | 14.78 | 44.3 | 0.011 | 0.011 | 14.62 | yes |
| dlytrim2_1 | ss_100C_1v60 | fall | 0.3170 | 15.28 | 45.8 | 0.013 | 0.013 | 15.07 | yes |
| dlytrim2_2 | ss_100C_1v60 | rise | 0.3518 | 14.95 | 44.9 | 0.007 | 0.007 | 14.85 | yes |
| dlytrim2_2 | ss_100C_1v60 | fall | 0.3425 | 15.61 | 46.8 | 0.012 | 0.012 | 15.42 | yes |
| dlytrim2_4 | ss_100C_1v60 | rise | 0.3905 | 15.10 | 45.3 | 0.006 | 0.006 | 15.03 | yes |
| dlytrim2_4 | ss_100C_1v60 | fall | 0.3976 | 15.74 | 47.2 | 0.009 | 0.009 | 15.60 | yes |
| dlytrim3_1 | ss_100C_1v60 | rise | 0.4043 | 14.54 | 101.8 | 0.024 | 0.043 | 14.27 | yes |
| dlytrim3_1 | ss_100C_1v60 | fall | 0.3934 | 14.85 | 104.0 | 0.033 | 0.091 | 14.36 | yes |
| dlytrim3_2 | ss_100C_1v60 | rise | 0.4240 | 14.79 | 103.5 | 0.023 | 0.049 | 14.46 | yes |
| dlytrim3_2 | ss_100C_1v60 | fall | 0.4202 | 15.26 | 106.8 | 0.037 | 0.074 | 14.69 | yes |
| dlytrim3_4 | ss_100C_1v60 | rise | 0.4669 | 15.02 | 105.1 | 0.032 | 0.042 | 14.74 | yes |
| dlytrim3_4 | ss_100C_1v60 | fall | 0.4762 | 15.64 | 109.4 | 0.036 | 0.069 | 15.19 | yes |

## Pulse generators, each into ten plat_1 latches plus its stated wire

| cell | corner | width by code (ps) | LSB (ps) | DNL | monotonic | P peak / PN low (code 0, of VDD) | narrowest pulse captures 1 and 0 | setup to CLK (ps) | 20-cycle hold |
|---|---|---|---|---|---|---|---|---|---|
| pulsegen_2 | tt_025C_1v80 | 268 / 317 / 365 / 411 | 47.8 | 0.039 | yes | 0.977 / 0.015 | yes (Q 1.000 / 0.000) | -345 (negative) | holds (Q 0.993 / 0.005) |
| pulsegen_4 | tt_025C_1v80 | 337 / 382 / 425 / 467 | 43.1 | 0.045 | yes | 0.946 / 0.004 | yes (Q 1.000 / -0.000) | -455 (negative) | holds (Q 0.993 / 0.005) |
| pulsegen_2 | ss_100C_1v60 | 414 / 483 / 549 / 613 | 66.2 | 0.036 | yes | 1.000 / 0.027 | yes (Q 1.000 / 0.000) | -521 (negative) | holds (Q 0.992 / 0.006) |
| pulsegen_4 | ss_100C_1v60 | 547 / 611 / 672 / 731 | 61.4 | 0.035 | yes | 0.983 / 0.004 | yes (Q 1.000 / -0.000) | -699 (negative) | holds (Q 0.992 / 0.006) |

![by code](verify.png)

result: pass
