# Trim verification

Every code of every trim cell on the Magic-extracted netlists, one ngspice session per corner.  Delay cells: A to X at 0.05 ns input slew, 10 fF per unit of drive; pass when the delay rises strictly with the code on both edges.  Pulse generators: CLK at the same slew, each into ten plat_1 latches plus its stated wire; pass when the width rises strictly with the code, every code whose pulse is at least 1.25 times the latch's minimum pulse width captures D = 1 and D = 0 in all ten latches (and so does the working code, the narrowest of those: the code a user sets at that corner), and at the working code the setup time to the rising CLK edge is negative and the latches hold a 1 and a 0 through 20 D toggles without a pulse.  LSB = range / (codes - 1); DNL and INL in LSB.  Made by `make verify`.

## Delay cells

| cell | corner | edge | base (ns) | LSB (ps) | range (ps) | max abs DNL (LSB) | max abs INL (LSB) | smallest step (ps) | monotonic |
|---|---|---|---|---|---|---|---|---|---|
| dlytrim1_1 | tt_025C_1v80 | rise | 0.2103 | 9.91 | 9.9 | 0.000 | 0.000 | 9.91 | yes |
| dlytrim1_1 | tt_025C_1v80 | fall | 0.1902 | 10.33 | 10.3 | 0.000 | 0.000 | 10.33 | yes |
| dlytrim1_2 | tt_025C_1v80 | rise | 0.2208 | 10.06 | 10.1 | 0.000 | 0.000 | 10.06 | yes |
| dlytrim1_2 | tt_025C_1v80 | fall | 0.2087 | 10.35 | 10.4 | 0.000 | 0.000 | 10.35 | yes |
| dlytrim1_4 | tt_025C_1v80 | rise | 0.2458 | 10.19 | 10.2 | 0.000 | 0.000 | 10.19 | yes |
| dlytrim1_4 | tt_025C_1v80 | fall | 0.2484 | 10.28 | 10.3 | 0.000 | 0.000 | 10.28 | yes |
| dlytrim2_1 | tt_025C_1v80 | rise | 0.2359 | 9.70 | 29.1 | 0.022 | 0.022 | 9.49 | yes |
| dlytrim2_1 | tt_025C_1v80 | fall | 0.2182 | 10.32 | 31.0 | 0.018 | 0.018 | 10.13 | yes |
| dlytrim2_2 | tt_025C_1v80 | rise | 0.2477 | 9.87 | 29.6 | 0.011 | 0.011 | 9.77 | yes |
| dlytrim2_2 | tt_025C_1v80 | fall | 0.2368 | 10.47 | 31.4 | 0.017 | 0.017 | 10.28 | yes |
| dlytrim2_4 | tt_025C_1v80 | rise | 0.2743 | 10.03 | 30.1 | 0.016 | 0.016 | 9.87 | yes |
| dlytrim2_4 | tt_025C_1v80 | fall | 0.2765 | 10.49 | 31.5 | 0.006 | 0.006 | 10.43 | yes |
| dlytrim3_1 | tt_025C_1v80 | rise | 0.2809 | 9.59 | 67.1 | 0.043 | 0.058 | 9.29 | yes |
| dlytrim3_1 | tt_025C_1v80 | fall | 0.2702 | 10.15 | 71.0 | 0.062 | 0.104 | 9.72 | yes |
| dlytrim3_2 | tt_025C_1v80 | rise | 0.2949 | 9.79 | 68.5 | 0.029 | 0.064 | 9.51 | yes |
| dlytrim3_2 | tt_025C_1v80 | fall | 0.2894 | 10.36 | 72.5 | 0.056 | 0.094 | 9.97 | yes |
| dlytrim3_4 | tt_025C_1v80 | rise | 0.3250 | 10.00 | 70.0 | 0.041 | 0.044 | 9.72 | yes |
| dlytrim3_4 | tt_025C_1v80 | fall | 0.3295 | 10.53 | 73.7 | 0.054 | 0.077 | 10.19 | yes |
| dlytrim1_1 | ss_100C_1v60 | rise | 0.2962 | 14.98 | 15.0 | 0.000 | 0.000 | 14.98 | yes |
| dlytrim1_1 | ss_100C_1v60 | fall | 0.2756 | 15.30 | 15.3 | 0.000 | 0.000 | 15.30 | yes |
| dlytrim1_2 | ss_100C_1v60 | rise | 0.3117 | 14.98 | 15.0 | 0.000 | 0.000 | 14.98 | yes |
| dlytrim1_2 | ss_100C_1v60 | fall | 0.3009 | 15.49 | 15.5 | 0.000 | 0.000 | 15.49 | yes |
| dlytrim1_4 | ss_100C_1v60 | rise | 0.3485 | 15.20 | 15.2 | 0.000 | 0.000 | 15.20 | yes |
| dlytrim1_4 | ss_100C_1v60 | fall | 0.3557 | 15.57 | 15.6 | 0.000 | 0.000 | 15.57 | yes |
| dlytrim2_1 | ss_100C_1v60 | rise | 0.3348 | 14.79 | 44.4 | 0.010 | 0.010 | 14.64 | yes |
| dlytrim2_1 | ss_100C_1v60 | fall | 0.3170 | 15.29 | 45.9 | 0.010 | 0.010 | 15.13 | yes |
| dlytrim2_2 | ss_100C_1v60 | rise | 0.3517 | 14.96 | 44.9 | 0.008 | 0.008 | 14.87 | yes |
| dlytrim2_2 | ss_100C_1v60 | fall | 0.3425 | 15.61 | 46.8 | 0.010 | 0.010 | 15.46 | yes |
| dlytrim2_4 | ss_100C_1v60 | rise | 0.3905 | 15.12 | 45.4 | 0.007 | 0.007 | 15.07 | yes |
| dlytrim2_4 | ss_100C_1v60 | fall | 0.3976 | 15.74 | 47.2 | 0.007 | 0.007 | 15.64 | yes |
| dlytrim3_1 | ss_100C_1v60 | rise | 0.4043 | 14.57 | 102.0 | 0.023 | 0.038 | 14.23 | yes |
| dlytrim3_1 | ss_100C_1v60 | fall | 0.3934 | 14.86 | 104.0 | 0.036 | 0.087 | 14.32 | yes |
| dlytrim3_2 | ss_100C_1v60 | rise | 0.4239 | 14.83 | 103.8 | 0.025 | 0.045 | 14.52 | yes |
| dlytrim3_2 | ss_100C_1v60 | fall | 0.4201 | 15.27 | 106.9 | 0.036 | 0.073 | 14.72 | yes |
| dlytrim3_4 | ss_100C_1v60 | rise | 0.4668 | 15.03 | 105.2 | 0.036 | 0.045 | 14.65 | yes |
| dlytrim3_4 | ss_100C_1v60 | fall | 0.4761 | 15.66 | 109.6 | 0.032 | 0.067 | 15.19 | yes |
| dlytrim1_1 | ss_n40C_1v60 | rise | 0.3439 | 13.39 | 13.4 | 0.000 | 0.000 | 13.39 | yes |
| dlytrim1_1 | ss_n40C_1v60 | fall | 0.2957 | 14.02 | 14.0 | 0.000 | 0.000 | 14.02 | yes |
| dlytrim1_2 | ss_n40C_1v60 | rise | 0.3565 | 13.35 | 13.3 | 0.000 | 0.000 | 13.35 | yes |
| dlytrim1_2 | ss_n40C_1v60 | fall | 0.3264 | 13.99 | 14.0 | 0.000 | 0.000 | 13.99 | yes |
| dlytrim1_4 | ss_n40C_1v60 | rise | 0.3904 | 13.49 | 13.5 | 0.000 | 0.000 | 13.49 | yes |
| dlytrim1_4 | ss_n40C_1v60 | fall | 0.3919 | 13.99 | 14.0 | 0.000 | 0.000 | 13.99 | yes |
| dlytrim2_1 | ss_n40C_1v60 | rise | 0.3897 | 13.68 | 41.0 | 0.015 | 0.015 | 13.57 | yes |
| dlytrim2_1 | ss_n40C_1v60 | fall | 0.3462 | 14.26 | 42.8 | 0.009 | 0.009 | 14.19 | yes |
| dlytrim2_2 | ss_n40C_1v60 | rise | 0.4040 | 13.66 | 41.0 | 0.013 | 0.013 | 13.55 | yes |
| dlytrim2_2 | ss_n40C_1v60 | fall | 0.3768 | 14.30 | 42.9 | 0.009 | 0.009 | 14.21 | yes |
| dlytrim2_4 | ss_n40C_1v60 | rise | 0.4405 | 13.70 | 41.1 | 0.013 | 0.013 | 13.58 | yes |
| dlytrim2_4 | ss_n40C_1v60 | fall | 0.4419 | 14.29 | 42.9 | 0.012 | 0.012 | 14.20 | yes |
| dlytrim3_1 | ss_n40C_1v60 | rise | 0.4721 | 13.64 | 95.5 | 0.030 | 0.033 | 13.23 | yes |
| dlytrim3_1 | ss_n40C_1v60 | fall | 0.4413 | 14.12 | 98.8 | 0.040 | 0.090 | 13.55 | yes |
| dlytrim3_2 | ss_n40C_1v60 | rise | 0.4898 | 13.67 | 95.7 | 0.037 | 0.046 | 13.30 | yes |
| dlytrim3_2 | ss_n40C_1v60 | fall | 0.4717 | 14.37 | 100.6 | 0.043 | 0.076 | 13.84 | yes |
| dlytrim3_4 | ss_n40C_1v60 | rise | 0.5313 | 13.64 | 95.5 | 0.033 | 0.039 | 13.33 | yes |
| dlytrim3_4 | ss_n40C_1v60 | fall | 0.5367 | 14.44 | 101.1 | 0.042 | 0.071 | 13.95 | yes |
| dlytrim1_1 | ff_n40C_1v95 | rise | 0.1629 | 7.22 | 7.2 | 0.000 | 0.000 | 7.22 | yes |
| dlytrim1_1 | ff_n40C_1v95 | fall | 0.1450 | 7.36 | 7.4 | 0.000 | 0.000 | 7.36 | yes |
| dlytrim1_2 | ff_n40C_1v95 | rise | 0.1709 | 7.37 | 7.4 | 0.000 | 0.000 | 7.37 | yes |
| dlytrim1_2 | ff_n40C_1v95 | fall | 0.1599 | 7.36 | 7.4 | 0.000 | 0.000 | 7.36 | yes |
| dlytrim1_4 | ff_n40C_1v95 | rise | 0.1896 | 7.43 | 7.4 | 0.000 | 0.000 | 7.43 | yes |
| dlytrim1_4 | ff_n40C_1v95 | fall | 0.1915 | 7.29 | 7.3 | 0.000 | 0.000 | 7.29 | yes |
| dlytrim2_1 | ff_n40C_1v95 | rise | 0.1823 | 6.91 | 20.7 | 0.026 | 0.026 | 6.73 | yes |
| dlytrim2_1 | ff_n40C_1v95 | fall | 0.1658 | 7.41 | 22.2 | 0.021 | 0.021 | 7.26 | yes |
| dlytrim2_2 | ff_n40C_1v95 | rise | 0.1915 | 7.05 | 21.2 | 0.012 | 0.012 | 6.97 | yes |
| dlytrim2_2 | ff_n40C_1v95 | fall | 0.1808 | 7.45 | 22.3 | 0.014 | 0.014 | 7.34 | yes |
| dlytrim2_4 | ff_n40C_1v95 | rise | 0.2116 | 7.17 | 21.5 | 0.017 | 0.017 | 7.05 | yes |
| dlytrim2_4 | ff_n40C_1v95 | fall | 0.2123 | 7.40 | 22.2 | 0.013 | 0.012 | 7.31 | yes |
| dlytrim3_1 | ff_n40C_1v95 | rise | 0.2152 | 6.76 | 47.3 | 0.042 | 0.069 | 6.48 | yes |
| dlytrim3_1 | ff_n40C_1v95 | fall | 0.2048 | 7.36 | 51.6 | 0.066 | 0.098 | 6.95 | yes |
| dlytrim3_2 | ff_n40C_1v95 | rise | 0.2261 | 6.93 | 48.5 | 0.037 | 0.077 | 6.68 | yes |
| dlytrim3_2 | ff_n40C_1v95 | fall | 0.2201 | 7.47 | 52.3 | 0.075 | 0.097 | 7.10 | yes |
| dlytrim3_4 | ff_n40C_1v95 | rise | 0.2491 | 7.11 | 49.7 | 0.033 | 0.061 | 6.94 | yes |
| dlytrim3_4 | ff_n40C_1v95 | fall | 0.2517 | 7.52 | 52.7 | 0.067 | 0.083 | 7.23 | yes |
| dlytrim1_1 | ff_100C_1v95 | rise | 0.1599 | 7.99 | 8.0 | 0.000 | 0.000 | 7.99 | yes |
| dlytrim1_1 | ff_100C_1v95 | fall | 0.1487 | 8.47 | 8.5 | 0.000 | 0.000 | 8.47 | yes |
| dlytrim1_2 | ff_100C_1v95 | rise | 0.1692 | 8.36 | 8.4 | 0.000 | 0.000 | 8.36 | yes |
| dlytrim1_2 | ff_100C_1v95 | fall | 0.1627 | 8.52 | 8.5 | 0.000 | 0.000 | 8.52 | yes |
| dlytrim1_4 | ff_100C_1v95 | rise | 0.1898 | 8.60 | 8.6 | 0.000 | 0.000 | 8.60 | yes |
| dlytrim1_4 | ff_100C_1v95 | fall | 0.1928 | 8.50 | 8.5 | 0.000 | 0.000 | 8.50 | yes |
| dlytrim2_1 | ff_100C_1v95 | rise | 0.1788 | 7.74 | 23.2 | 0.025 | 0.025 | 7.55 | yes |
| dlytrim2_1 | ff_100C_1v95 | fall | 0.1688 | 8.40 | 25.2 | 0.023 | 0.023 | 8.21 | yes |
| dlytrim2_2 | ff_100C_1v95 | rise | 0.1890 | 7.96 | 23.9 | 0.017 | 0.017 | 7.83 | yes |
| dlytrim2_2 | ff_100C_1v95 | fall | 0.1831 | 8.52 | 25.6 | 0.017 | 0.017 | 8.38 | yes |
| dlytrim2_4 | ff_100C_1v95 | rise | 0.2110 | 8.20 | 24.6 | 0.011 | 0.011 | 8.11 | yes |
| dlytrim2_4 | ff_100C_1v95 | fall | 0.2133 | 8.55 | 25.6 | 0.013 | 0.013 | 8.44 | yes |
| dlytrim3_1 | ff_100C_1v95 | rise | 0.2118 | 7.60 | 53.2 | 0.044 | 0.089 | 7.29 | yes |
| dlytrim3_1 | ff_100C_1v95 | fall | 0.2060 | 8.33 | 58.3 | 0.051 | 0.086 | 7.92 | yes |
| dlytrim3_2 | ff_100C_1v95 | rise | 0.2236 | 7.78 | 54.5 | 0.037 | 0.073 | 7.49 | yes |
| dlytrim3_2 | ff_100C_1v95 | fall | 0.2209 | 8.48 | 59.4 | 0.051 | 0.076 | 8.13 | yes |
| dlytrim3_4 | ff_100C_1v95 | rise | 0.2478 | 8.04 | 56.3 | 0.034 | 0.077 | 7.77 | yes |
| dlytrim3_4 | ff_100C_1v95 | fall | 0.2517 | 8.61 | 60.3 | 0.033 | 0.055 | 8.34 | yes |
| dlytrim1_1 | sf_025C_1v80 | rise | 0.2252 | 9.87 | 9.9 | 0.000 | 0.000 | 9.87 | yes |
| dlytrim1_1 | sf_025C_1v80 | fall | 0.1934 | 10.37 | 10.4 | 0.000 | 0.000 | 10.37 | yes |
| dlytrim1_2 | sf_025C_1v80 | rise | 0.2350 | 10.06 | 10.1 | 0.000 | 0.000 | 10.06 | yes |
| dlytrim1_2 | sf_025C_1v80 | fall | 0.2137 | 10.35 | 10.3 | 0.000 | 0.000 | 10.35 | yes |
| dlytrim1_4 | sf_025C_1v80 | rise | 0.2596 | 10.20 | 10.2 | 0.000 | 0.000 | 10.20 | yes |
| dlytrim1_4 | sf_025C_1v80 | fall | 0.2560 | 10.29 | 10.3 | 0.000 | 0.000 | 10.29 | yes |
| dlytrim2_1 | sf_025C_1v80 | rise | 0.2518 | 9.62 | 28.9 | 0.018 | 0.018 | 9.44 | yes |
| dlytrim2_1 | sf_025C_1v80 | fall | 0.2230 | 10.42 | 31.3 | 0.022 | 0.022 | 10.19 | yes |
| dlytrim2_2 | sf_025C_1v80 | rise | 0.2631 | 9.82 | 29.5 | 0.012 | 0.012 | 9.70 | yes |
| dlytrim2_2 | sf_025C_1v80 | fall | 0.2432 | 10.48 | 31.5 | 0.017 | 0.017 | 10.31 | yes |
| dlytrim2_4 | sf_025C_1v80 | rise | 0.2896 | 10.00 | 30.0 | 0.010 | 0.010 | 9.90 | yes |
| dlytrim2_4 | sf_025C_1v80 | fall | 0.2854 | 10.47 | 31.4 | 0.009 | 0.009 | 10.38 | yes |
| dlytrim3_1 | sf_025C_1v80 | rise | 0.2980 | 9.37 | 65.6 | 0.039 | 0.076 | 9.03 | yes |
| dlytrim3_1 | sf_025C_1v80 | fall | 0.2782 | 10.28 | 72.0 | 0.068 | 0.103 | 9.80 | yes |
| dlytrim3_2 | sf_025C_1v80 | rise | 0.3117 | 9.65 | 67.6 | 0.042 | 0.079 | 9.35 | yes |
| dlytrim3_2 | sf_025C_1v80 | fall | 0.2986 | 10.47 | 73.3 | 0.067 | 0.096 | 10.04 | yes |
| dlytrim3_4 | sf_025C_1v80 | rise | 0.3422 | 9.89 | 69.2 | 0.036 | 0.064 | 9.64 | yes |
| dlytrim3_4 | sf_025C_1v80 | fall | 0.3409 | 10.57 | 74.0 | 0.050 | 0.066 | 10.24 | yes |
| dlytrim1_1 | fs_025C_1v80 | rise | 0.2031 | 10.27 | 10.3 | 0.000 | 0.000 | 10.27 | yes |
| dlytrim1_1 | fs_025C_1v80 | fall | 0.1922 | 10.66 | 10.7 | 0.000 | 0.000 | 10.66 | yes |
| dlytrim1_2 | fs_025C_1v80 | rise | 0.2146 | 10.40 | 10.4 | 0.000 | 0.000 | 10.40 | yes |
| dlytrim1_2 | fs_025C_1v80 | fall | 0.2096 | 10.75 | 10.8 | 0.000 | 0.000 | 10.75 | yes |
| dlytrim1_4 | fs_025C_1v80 | rise | 0.2407 | 10.51 | 10.5 | 0.000 | 0.000 | 10.51 | yes |
| dlytrim1_4 | fs_025C_1v80 | fall | 0.2476 | 10.82 | 10.8 | 0.000 | 0.000 | 10.82 | yes |
| dlytrim2_1 | fs_025C_1v80 | rise | 0.2286 | 10.17 | 30.5 | 0.018 | 0.017 | 10.00 | yes |
| dlytrim2_1 | fs_025C_1v80 | fall | 0.2196 | 10.60 | 31.8 | 0.021 | 0.021 | 10.37 | yes |
| dlytrim2_2 | fs_025C_1v80 | rise | 0.2412 | 10.30 | 30.9 | 0.010 | 0.010 | 10.20 | yes |
| dlytrim2_2 | fs_025C_1v80 | fall | 0.2372 | 10.78 | 32.3 | 0.018 | 0.018 | 10.59 | yes |
| dlytrim2_4 | fs_025C_1v80 | rise | 0.2688 | 10.44 | 31.3 | 0.013 | 0.013 | 10.31 | yes |
| dlytrim2_4 | fs_025C_1v80 | fall | 0.2755 | 10.88 | 32.6 | 0.008 | 0.008 | 10.80 | yes |
| dlytrim3_1 | fs_025C_1v80 | rise | 0.2738 | 10.10 | 70.7 | 0.035 | 0.055 | 9.76 | yes |
| dlytrim3_1 | fs_025C_1v80 | fall | 0.2702 | 10.35 | 72.4 | 0.062 | 0.115 | 9.71 | yes |
| dlytrim3_2 | fs_025C_1v80 | rise | 0.2884 | 10.28 | 72.0 | 0.042 | 0.064 | 9.98 | yes |
| dlytrim3_2 | fs_025C_1v80 | fall | 0.2888 | 10.63 | 74.4 | 0.049 | 0.096 | 10.22 | yes |
| dlytrim3_4 | fs_025C_1v80 | rise | 0.3192 | 10.42 | 72.9 | 0.040 | 0.049 | 10.19 | yes |
| dlytrim3_4 | fs_025C_1v80 | fall | 0.3278 | 10.86 | 76.1 | 0.037 | 0.074 | 10.47 | yes |

## Pulse generators, each into ten plat_1 latches plus its stated wire

Captures: D = 1 then D = 0 written into all ten latches, by code; every code at or above 1.25x the latch's minimum pulse width must capture (marked *), and the working code (the narrowest of those, or the widest if none is: the code a user sets at that corner), at which setup and the 20-cycle hold are taken.

| cell | corner | width by code (ps) | LSB (ps) | DNL | monotonic | P peak / PN low (code 0, of VDD) | captures 1 and 0, by code | working code | setup to CLK (ps) | 20-cycle hold |
|---|---|---|---|---|---|---|---|---|---|---|
| pulsegen_2 | tt_025C_1v80 | 249 / 300 / 349 / 396 | 49.2 | 0.042 | yes | 0.935 / 0.004 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -354 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | tt_025C_1v80 | 317 / 363 / 408 / 450 | 44.6 | 0.047 | yes | 0.911 / -0.001 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -453 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | ss_100C_1v60 | 394 / 464 / 532 / 597 | 67.4 | 0.038 | yes | 0.974 / 0.005 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -532 (negative) | holds (Q 0.996 / 0.001) |
| pulsegen_4 | ss_100C_1v60 | 525 / 591 / 654 / 715 | 63.2 | 0.041 | yes | 0.963 / 0.002 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -711 (negative) | holds (Q 0.996 / 0.001) |
| pulsegen_2 | ss_n40C_1v60 | 443 / 515 / 581 / 645 | 67.2 | 0.059 | yes | 0.983 / -0.015 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -592 (negative) | holds (Q 0.996 / 0.001) |
| pulsegen_4 | ss_n40C_1v60 | 526 / 591 / 652 / 711 | 61.7 | 0.051 | yes | 0.945 / -0.011 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -750 (negative) | holds (Q 0.996 / 0.001) |
| pulsegen_2 | ff_n40C_1v95 | 166 / 207 / 244 / 280 | 38.0 | 0.064 | yes | 0.880 / 0.008 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -245 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | ff_n40C_1v95 | 200 / 234 / 267 / 299 | 32.8 | 0.044 | yes | 0.838 / 0.011 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / -0.000) | -324 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | ff_100C_1v95 | 188 / 231 / 272 / 311 | 40.9 | 0.050 | yes | 0.905 / 0.033 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -264 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | ff_100C_1v95 | 255 / 293 / 330 / 365 | 36.7 | 0.051 | yes | 0.898 / 0.016 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -354 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | sf_025C_1v80 | 243 / 295 / 346 / 394 | 50.3 | 0.054 | yes | 0.910 / -0.003 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -364 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | sf_025C_1v80 | 299 / 346 / 391 / 433 | 44.8 | 0.052 | yes | 0.875 / -0.006 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -463 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | fs_025C_1v80 | 256 / 306 / 355 / 402 | 48.8 | 0.040 | yes | 0.949 / 0.018 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / -0.000) | -344 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | fs_025C_1v80 | 332 / 379 / 424 / 467 | 45.0 | 0.046 | yes | 0.933 / 0.007 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -453 (negative) | holds (Q 0.997 / 0.001) |

## Trim authority: codes whose pulse is 1.25x to 1.5x the latch's minimum pulse width

The pulse over the latch's minimum pulse width is the smaller of P's high width over plat_1's `min_pulse_width_high` (writing a 1) and PN's low width over its `min_pulse_width_low` (writing a 0), both at 50 % into ten latches, the minimum widths from our Liberty at that corner: the two checks OpenSTA makes on the latch's pins.

| cell | corner | plat_1 min pulse width, P high / PN low (ps) | pulse / min pulse width by code | in-band code |
|---|---|---|---|---|
| pulsegen_2 | tt_025C_1v80 | 76 / 142 | 1.91 / 2.29 / 2.66 / 3.01 | none |
| pulsegen_4 | tt_025C_1v80 | 76 / 142 | 2.45 / 2.80 / 3.13 / 3.44 | none |
| pulsegen_2 | ss_100C_1v60 | 115 / 189 | 2.13 / 2.52 / 2.90 / 3.26 | none |
| pulsegen_4 | ss_100C_1v60 | 115 / 189 | 2.85 / 3.22 / 3.56 / 3.89 | none |
| pulsegen_2 | ss_n40C_1v60 | 104 / 243 | 2.11 / 2.40 / 2.68 / 2.94 | none |
| pulsegen_4 | ss_n40C_1v60 | 104 / 243 | 2.44 / 2.71 / 2.96 / 3.20 | none |
| pulsegen_2 | ff_n40C_1v95 | 54 / 116 | 1.79 / 2.15 / 2.47 / 2.78 | none |
| pulsegen_4 | ff_n40C_1v95 | 54 / 116 | 2.04 / 2.34 / 2.64 / 2.92 | none |
| pulsegen_2 | ff_100C_1v95 | 61 / 106 | 1.85 / 2.28 / 2.69 / 3.07 | none |
| pulsegen_4 | ff_100C_1v95 | 61 / 106 | 2.56 / 2.95 / 3.31 / 3.64 | none |
| pulsegen_2 | sf_025C_1v80 | 66 / 156 | 1.88 / 2.22 / 2.57 / 2.89 | none |
| pulsegen_4 | sf_025C_1v80 | 66 / 156 | 2.34 / 2.66 / 2.96 / 3.24 | none |
| pulsegen_2 | fs_025C_1v80 | 86 / 131 | 1.92 / 2.33 / 2.73 / 3.11 | none |
| pulsegen_4 | fs_025C_1v80 | 86 / 131 | 2.54 / 2.91 / 3.27 / 3.61 | none |

## Latch writes at every kit corner

The narrowest P pulse (ns, PN its ideal complement) that writes a 1 and a 0, bisected up to 10 ns after a storing pulse of 10 ns; 'none' where no pulse that long writes.  A latch works at a corner when both are under 1 ns.

| cell | corner | writes 1 (ns) | writes 0 (ns) | works |
|---|---|---|---|---|
| plat_1 | ff_100C_1v65 | 0.075 | 0.127 | yes |
| plat_2 | ff_100C_1v65 | 0.087 | 0.153 | yes |
| plat_1 | ff_100C_1v95 | 0.062 | 0.106 | yes |
| plat_2 | ff_100C_1v95 | 0.073 | 0.127 | yes |
| plat_1 | ff_n40C_1v56 | 0.071 | 0.167 | yes |
| plat_2 | ff_n40C_1v56 | 0.082 | 0.202 | yes |
| plat_1 | ff_n40C_1v65 | 0.066 | 0.149 | yes |
| plat_2 | ff_n40C_1v65 | 0.076 | 0.179 | yes |
| plat_1 | ff_n40C_1v76 | 0.061 | 0.134 | yes |
| plat_2 | ff_n40C_1v76 | 0.071 | 0.160 | yes |
| plat_1 | ff_n40C_1v95 | 0.053 | 0.116 | yes |
| plat_2 | ff_n40C_1v95 | 0.063 | 0.138 | yes |
| plat_1 | ss_100C_1v40 | 0.140 | 0.247 | yes |
| plat_2 | ss_100C_1v40 | 0.161 | 0.301 | yes |
| plat_1 | ss_100C_1v60 | 0.114 | 0.189 | yes |
| plat_2 | ss_100C_1v60 | 0.131 | 0.230 | yes |
| plat_1 | ss_n40C_1v28 | 0.162 | 0.550 | yes |
| plat_2 | ss_n40C_1v28 | 0.186 | 0.679 | yes |
| plat_1 | ss_n40C_1v35 | 0.142 | 0.431 | yes |
| plat_2 | ss_n40C_1v35 | 0.164 | 0.530 | yes |
| plat_1 | ss_n40C_1v40 | 0.131 | 0.372 | yes |
| plat_2 | ss_n40C_1v40 | 0.151 | 0.457 | yes |
| plat_1 | ss_n40C_1v44 | 0.126 | 0.336 | yes |
| plat_2 | ss_n40C_1v44 | 0.144 | 0.412 | yes |
| plat_1 | ss_n40C_1v60 | 0.102 | 0.243 | yes |
| plat_2 | ss_n40C_1v60 | 0.117 | 0.295 | yes |
| plat_1 | ss_n40C_1v76 | 0.089 | 0.192 | yes |
| plat_2 | ss_n40C_1v76 | 0.101 | 0.233 | yes |
| plat_1 | tt_025C_1v80 | 0.075 | 0.142 | yes |
| plat_2 | tt_025C_1v80 | 0.087 | 0.170 | yes |
| plat_1 | tt_100C_1v80 | 0.081 | 0.133 | yes |
| plat_2 | tt_100C_1v80 | 0.093 | 0.160 | yes |

![by code](verify.png)

result: pass
