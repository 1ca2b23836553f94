# Trim verification

Every code of every trim cell on the Magic-extracted netlists, one ngspice session per corner.  Delay cells: A to X at 0.05 ns input slew, 10 fF per unit of drive; pass when the delay rises strictly with the code on both edges.  Pulse generators: CLK at the same slew, each into ten plat_1 latches plus its stated wire; pass when the width rises strictly with the code, every code whose pulse is at least 1.25 times the latch's minimum pulse width captures D = 1 and D = 0 in all ten latches (and so does the working code, the narrowest of those: the code a user sets at that corner), and at the working code the setup time to the rising CLK edge is negative and the latches hold a 1 and a 0 through 20 D toggles without a pulse.  LSB = range / (codes - 1); DNL and INL in LSB.  Made by `make verify`.

## Delay cells

| cell | corner | edge | base (ns) | LSB (ps) | range (ps) | max abs DNL (LSB) | max abs INL (LSB) | smallest step (ps) | monotonic |
|---|---|---|---|---|---|---|---|---|---|
| dlytrim1_1 | tt_025C_1v80 | rise | 0.2103 | 9.91 | 9.9 | 0.000 | 0.000 | 9.91 | yes |
| dlytrim1_1 | tt_025C_1v80 | fall | 0.1901 | 10.38 | 10.4 | 0.000 | 0.000 | 10.38 | yes |
| dlytrim1_2 | tt_025C_1v80 | rise | 0.2208 | 10.06 | 10.1 | 0.000 | 0.000 | 10.06 | yes |
| dlytrim1_2 | tt_025C_1v80 | fall | 0.2087 | 10.38 | 10.4 | 0.000 | 0.000 | 10.38 | yes |
| dlytrim1_4 | tt_025C_1v80 | rise | 0.2458 | 10.19 | 10.2 | 0.000 | 0.000 | 10.19 | yes |
| dlytrim1_4 | tt_025C_1v80 | fall | 0.2484 | 10.33 | 10.3 | 0.000 | 0.000 | 10.33 | yes |
| dlytrim2_1 | tt_025C_1v80 | rise | 0.2359 | 9.70 | 29.1 | 0.023 | 0.023 | 9.47 | yes |
| dlytrim2_1 | tt_025C_1v80 | fall | 0.2181 | 10.34 | 31.0 | 0.019 | 0.019 | 10.14 | yes |
| dlytrim2_2 | tt_025C_1v80 | rise | 0.2477 | 9.88 | 29.6 | 0.009 | 0.009 | 9.80 | yes |
| dlytrim2_2 | tt_025C_1v80 | fall | 0.2368 | 10.46 | 31.4 | 0.017 | 0.017 | 10.29 | yes |
| dlytrim2_4 | tt_025C_1v80 | rise | 0.2743 | 10.04 | 30.1 | 0.017 | 0.017 | 9.87 | yes |
| dlytrim2_4 | tt_025C_1v80 | fall | 0.2765 | 10.48 | 31.5 | 0.008 | 0.008 | 10.40 | yes |
| dlytrim3_1 | tt_025C_1v80 | rise | 0.2809 | 9.59 | 67.1 | 0.041 | 0.055 | 9.28 | yes |
| dlytrim3_1 | tt_025C_1v80 | fall | 0.2702 | 10.15 | 71.0 | 0.059 | 0.104 | 9.70 | yes |
| dlytrim3_2 | tt_025C_1v80 | rise | 0.2949 | 9.79 | 68.5 | 0.034 | 0.062 | 9.50 | yes |
| dlytrim3_2 | tt_025C_1v80 | fall | 0.2894 | 10.37 | 72.6 | 0.051 | 0.090 | 10.00 | yes |
| dlytrim3_4 | tt_025C_1v80 | rise | 0.3250 | 9.99 | 69.9 | 0.044 | 0.061 | 9.77 | yes |
| dlytrim3_4 | tt_025C_1v80 | fall | 0.3295 | 10.53 | 73.7 | 0.053 | 0.073 | 10.22 | yes |
| dlytrim1_1 | ss_100C_1v60 | rise | 0.2962 | 14.95 | 14.9 | 0.000 | 0.000 | 14.95 | yes |
| dlytrim1_1 | ss_100C_1v60 | fall | 0.2755 | 15.45 | 15.5 | 0.000 | 0.000 | 15.45 | yes |
| dlytrim1_2 | ss_100C_1v60 | rise | 0.3118 | 14.94 | 14.9 | 0.000 | 0.000 | 14.94 | yes |
| dlytrim1_2 | ss_100C_1v60 | fall | 0.3008 | 15.58 | 15.6 | 0.000 | 0.000 | 15.58 | yes |
| dlytrim1_4 | ss_100C_1v60 | rise | 0.3485 | 15.13 | 15.1 | 0.000 | 0.000 | 15.13 | yes |
| dlytrim1_4 | ss_100C_1v60 | fall | 0.3557 | 15.72 | 15.7 | 0.000 | 0.000 | 15.72 | yes |
| dlytrim2_1 | ss_100C_1v60 | rise | 0.3348 | 14.78 | 44.3 | 0.010 | 0.010 | 14.63 | yes |
| dlytrim2_1 | ss_100C_1v60 | fall | 0.3169 | 15.28 | 45.8 | 0.015 | 0.015 | 15.05 | yes |
| dlytrim2_2 | ss_100C_1v60 | rise | 0.3518 | 14.95 | 44.9 | 0.007 | 0.007 | 14.85 | yes |
| dlytrim2_2 | ss_100C_1v60 | fall | 0.3425 | 15.60 | 46.8 | 0.013 | 0.013 | 15.40 | yes |
| dlytrim2_4 | ss_100C_1v60 | rise | 0.3905 | 15.12 | 45.4 | 0.006 | 0.006 | 15.02 | yes |
| dlytrim2_4 | ss_100C_1v60 | fall | 0.3976 | 15.75 | 47.2 | 0.008 | 0.008 | 15.62 | yes |
| dlytrim3_1 | ss_100C_1v60 | rise | 0.4043 | 14.55 | 101.9 | 0.021 | 0.041 | 14.25 | yes |
| dlytrim3_1 | ss_100C_1v60 | fall | 0.3934 | 14.86 | 104.0 | 0.034 | 0.087 | 14.38 | yes |
| dlytrim3_2 | ss_100C_1v60 | rise | 0.4239 | 14.81 | 103.7 | 0.022 | 0.046 | 14.52 | yes |
| dlytrim3_2 | ss_100C_1v60 | fall | 0.4201 | 15.28 | 107.0 | 0.038 | 0.074 | 14.70 | yes |
| dlytrim3_4 | ss_100C_1v60 | rise | 0.4667 | 15.04 | 105.3 | 0.035 | 0.048 | 14.66 | yes |
| dlytrim3_4 | ss_100C_1v60 | fall | 0.4761 | 15.66 | 109.6 | 0.037 | 0.068 | 15.17 | yes |
| dlytrim1_1 | ss_n40C_1v76 | rise | 0.2798 | 12.00 | 12.0 | 0.000 | 0.000 | 12.00 | yes |
| dlytrim1_1 | ss_n40C_1v76 | fall | 0.2451 | 12.69 | 12.7 | 0.000 | 0.000 | 12.69 | yes |
| dlytrim1_2 | ss_n40C_1v76 | rise | 0.2912 | 12.01 | 12.0 | 0.000 | 0.000 | 12.01 | yes |
| dlytrim1_2 | ss_n40C_1v76 | fall | 0.2695 | 12.71 | 12.7 | 0.000 | 0.000 | 12.71 | yes |
| dlytrim1_4 | ss_n40C_1v76 | rise | 0.3206 | 12.08 | 12.1 | 0.000 | 0.000 | 12.08 | yes |
| dlytrim1_4 | ss_n40C_1v76 | fall | 0.3220 | 12.65 | 12.6 | 0.000 | 0.000 | 12.65 | yes |
| dlytrim2_1 | ss_n40C_1v76 | rise | 0.3155 | 12.08 | 36.2 | 0.013 | 0.013 | 11.99 | yes |
| dlytrim2_1 | ss_n40C_1v76 | fall | 0.2849 | 12.60 | 37.8 | 0.015 | 0.015 | 12.42 | yes |
| dlytrim2_2 | ss_n40C_1v76 | rise | 0.3285 | 12.12 | 36.4 | 0.013 | 0.013 | 12.02 | yes |
| dlytrim2_2 | ss_n40C_1v76 | fall | 0.3093 | 12.65 | 38.0 | 0.012 | 0.012 | 12.50 | yes |
| dlytrim2_4 | ss_n40C_1v76 | rise | 0.3600 | 12.12 | 36.4 | 0.011 | 0.011 | 12.01 | yes |
| dlytrim2_4 | ss_n40C_1v76 | fall | 0.3615 | 12.66 | 38.0 | 0.006 | 0.005 | 12.60 | yes |
| dlytrim3_1 | ss_n40C_1v76 | rise | 0.3791 | 12.06 | 84.4 | 0.033 | 0.060 | 11.66 | yes |
| dlytrim3_1 | ss_n40C_1v76 | fall | 0.3595 | 12.39 | 86.7 | 0.044 | 0.078 | 11.91 | yes |
| dlytrim3_2 | ss_n40C_1v76 | rise | 0.3950 | 12.13 | 84.9 | 0.048 | 0.056 | 11.78 | yes |
| dlytrim3_2 | ss_n40C_1v76 | fall | 0.3839 | 12.63 | 88.4 | 0.035 | 0.063 | 12.19 | yes |
| dlytrim3_4 | ss_n40C_1v76 | rise | 0.4309 | 12.14 | 85.0 | 0.044 | 0.051 | 11.82 | yes |
| dlytrim3_4 | ss_n40C_1v76 | fall | 0.4360 | 12.77 | 89.4 | 0.044 | 0.059 | 12.33 | yes |
| dlytrim1_1 | ff_n40C_1v95 | rise | 0.1629 | 7.24 | 7.2 | 0.000 | 0.000 | 7.24 | yes |
| dlytrim1_1 | ff_n40C_1v95 | fall | 0.1450 | 7.39 | 7.4 | 0.000 | 0.000 | 7.39 | yes |
| dlytrim1_2 | ff_n40C_1v95 | rise | 0.1709 | 7.36 | 7.4 | 0.000 | 0.000 | 7.36 | yes |
| dlytrim1_2 | ff_n40C_1v95 | fall | 0.1599 | 7.38 | 7.4 | 0.000 | 0.000 | 7.38 | yes |
| dlytrim1_4 | ff_n40C_1v95 | rise | 0.1896 | 7.44 | 7.4 | 0.000 | 0.000 | 7.44 | yes |
| dlytrim1_4 | ff_n40C_1v95 | fall | 0.1915 | 7.29 | 7.3 | 0.000 | 0.000 | 7.29 | yes |
| dlytrim2_1 | ff_n40C_1v95 | rise | 0.1823 | 6.91 | 20.7 | 0.026 | 0.026 | 6.73 | yes |
| dlytrim2_1 | ff_n40C_1v95 | fall | 0.1659 | 7.41 | 22.2 | 0.016 | 0.016 | 7.29 | yes |
| dlytrim2_2 | ff_n40C_1v95 | rise | 0.1915 | 7.06 | 21.2 | 0.014 | 0.014 | 6.95 | yes |
| dlytrim2_2 | ff_n40C_1v95 | fall | 0.1808 | 7.46 | 22.4 | 0.011 | 0.011 | 7.38 | yes |
| dlytrim2_4 | ff_n40C_1v95 | rise | 0.2116 | 7.17 | 21.5 | 0.014 | 0.014 | 7.07 | yes |
| dlytrim2_4 | ff_n40C_1v95 | fall | 0.2123 | 7.41 | 22.2 | 0.010 | 0.009 | 7.34 | yes |
| dlytrim3_1 | ff_n40C_1v95 | rise | 0.2152 | 6.76 | 47.4 | 0.040 | 0.069 | 6.49 | yes |
| dlytrim3_1 | ff_n40C_1v95 | fall | 0.2047 | 7.37 | 51.6 | 0.058 | 0.099 | 6.96 | yes |
| dlytrim3_2 | ff_n40C_1v95 | rise | 0.2261 | 6.93 | 48.5 | 0.037 | 0.077 | 6.67 | yes |
| dlytrim3_2 | ff_n40C_1v95 | fall | 0.2200 | 7.49 | 52.4 | 0.070 | 0.101 | 7.12 | yes |
| dlytrim3_4 | ff_n40C_1v95 | rise | 0.2492 | 7.11 | 49.8 | 0.036 | 0.062 | 6.91 | yes |
| dlytrim3_4 | ff_n40C_1v95 | fall | 0.2517 | 7.53 | 52.7 | 0.061 | 0.084 | 7.24 | yes |
| dlytrim1_1 | ff_100C_1v95 | rise | 0.1600 | 7.97 | 8.0 | 0.000 | 0.000 | 7.97 | yes |
| dlytrim1_1 | ff_100C_1v95 | fall | 0.1486 | 8.51 | 8.5 | 0.000 | 0.000 | 8.51 | yes |
| dlytrim1_2 | ff_100C_1v95 | rise | 0.1692 | 8.32 | 8.3 | 0.000 | 0.000 | 8.32 | yes |
| dlytrim1_2 | ff_100C_1v95 | fall | 0.1627 | 8.57 | 8.6 | 0.000 | 0.000 | 8.57 | yes |
| dlytrim1_4 | ff_100C_1v95 | rise | 0.1899 | 8.58 | 8.6 | 0.000 | 0.000 | 8.58 | yes |
| dlytrim1_4 | ff_100C_1v95 | fall | 0.1928 | 8.54 | 8.5 | 0.000 | 0.000 | 8.54 | yes |
| dlytrim2_1 | ff_100C_1v95 | rise | 0.1788 | 7.74 | 23.2 | 0.025 | 0.025 | 7.55 | yes |
| dlytrim2_1 | ff_100C_1v95 | fall | 0.1688 | 8.41 | 25.2 | 0.027 | 0.027 | 8.19 | yes |
| dlytrim2_2 | ff_100C_1v95 | rise | 0.1890 | 7.96 | 23.9 | 0.017 | 0.017 | 7.83 | yes |
| dlytrim2_2 | ff_100C_1v95 | fall | 0.1831 | 8.53 | 25.6 | 0.023 | 0.023 | 8.33 | yes |
| dlytrim2_4 | ff_100C_1v95 | rise | 0.2110 | 8.20 | 24.6 | 0.011 | 0.011 | 8.11 | yes |
| dlytrim2_4 | ff_100C_1v95 | fall | 0.2133 | 8.56 | 25.7 | 0.018 | 0.018 | 8.41 | yes |
| dlytrim3_1 | ff_100C_1v95 | rise | 0.2118 | 7.60 | 53.2 | 0.044 | 0.082 | 7.27 | yes |
| dlytrim3_1 | ff_100C_1v95 | fall | 0.2059 | 8.35 | 58.5 | 0.054 | 0.086 | 7.90 | yes |
| dlytrim3_2 | ff_100C_1v95 | rise | 0.2236 | 7.78 | 54.5 | 0.041 | 0.078 | 7.46 | yes |
| dlytrim3_2 | ff_100C_1v95 | fall | 0.2208 | 8.50 | 59.5 | 0.049 | 0.079 | 8.08 | yes |
| dlytrim3_4 | ff_100C_1v95 | rise | 0.2478 | 8.04 | 56.3 | 0.035 | 0.077 | 7.76 | yes |
| dlytrim3_4 | ff_100C_1v95 | fall | 0.2516 | 8.63 | 60.4 | 0.038 | 0.060 | 8.30 | yes |
| dlytrim1_1 | sf_025C_1v80 | rise | 0.2252 | 9.91 | 9.9 | 0.000 | 0.000 | 9.91 | yes |
| dlytrim1_1 | sf_025C_1v80 | fall | 0.1934 | 10.38 | 10.4 | 0.000 | 0.000 | 10.38 | yes |
| dlytrim1_2 | sf_025C_1v80 | rise | 0.2350 | 10.09 | 10.1 | 0.000 | 0.000 | 10.09 | yes |
| dlytrim1_2 | sf_025C_1v80 | fall | 0.2137 | 10.33 | 10.3 | 0.000 | 0.000 | 10.33 | yes |
| dlytrim1_4 | sf_025C_1v80 | rise | 0.2596 | 10.22 | 10.2 | 0.000 | 0.000 | 10.22 | yes |
| dlytrim1_4 | sf_025C_1v80 | fall | 0.2560 | 10.25 | 10.3 | 0.000 | 0.000 | 10.25 | yes |
| dlytrim2_1 | sf_025C_1v80 | rise | 0.2518 | 9.62 | 28.9 | 0.022 | 0.022 | 9.41 | yes |
| dlytrim2_1 | sf_025C_1v80 | fall | 0.2230 | 10.41 | 31.2 | 0.019 | 0.019 | 10.22 | yes |
| dlytrim2_2 | sf_025C_1v80 | rise | 0.2632 | 9.82 | 29.4 | 0.009 | 0.009 | 9.73 | yes |
| dlytrim2_2 | sf_025C_1v80 | fall | 0.2432 | 10.49 | 31.5 | 0.014 | 0.014 | 10.34 | yes |
| dlytrim2_4 | sf_025C_1v80 | rise | 0.2896 | 10.00 | 30.0 | 0.009 | 0.009 | 9.91 | yes |
| dlytrim2_4 | sf_025C_1v80 | fall | 0.2854 | 10.47 | 31.4 | 0.006 | 0.006 | 10.41 | yes |
| dlytrim3_1 | sf_025C_1v80 | rise | 0.2979 | 9.38 | 65.6 | 0.038 | 0.078 | 9.05 | yes |
| dlytrim3_1 | sf_025C_1v80 | fall | 0.2782 | 10.28 | 72.0 | 0.058 | 0.090 | 9.82 | yes |
| dlytrim3_2 | sf_025C_1v80 | rise | 0.3118 | 9.64 | 67.5 | 0.044 | 0.078 | 9.29 | yes |
| dlytrim3_2 | sf_025C_1v80 | fall | 0.2987 | 10.47 | 73.3 | 0.064 | 0.089 | 10.11 | yes |
| dlytrim3_4 | sf_025C_1v80 | rise | 0.3423 | 9.88 | 69.2 | 0.034 | 0.057 | 9.64 | yes |
| dlytrim3_4 | sf_025C_1v80 | fall | 0.3409 | 10.57 | 74.0 | 0.053 | 0.068 | 10.26 | yes |
| dlytrim1_1 | fs_025C_1v80 | rise | 0.2031 | 10.28 | 10.3 | 0.000 | 0.000 | 10.28 | yes |
| dlytrim1_1 | fs_025C_1v80 | fall | 0.1922 | 10.63 | 10.6 | 0.000 | 0.000 | 10.63 | yes |
| dlytrim1_2 | fs_025C_1v80 | rise | 0.2146 | 10.40 | 10.4 | 0.000 | 0.000 | 10.40 | yes |
| dlytrim1_2 | fs_025C_1v80 | fall | 0.2096 | 10.71 | 10.7 | 0.000 | 0.000 | 10.71 | yes |
| dlytrim1_4 | fs_025C_1v80 | rise | 0.2407 | 10.51 | 10.5 | 0.000 | 0.000 | 10.51 | yes |
| dlytrim1_4 | fs_025C_1v80 | fall | 0.2477 | 10.80 | 10.8 | 0.000 | 0.000 | 10.80 | yes |
| dlytrim2_1 | fs_025C_1v80 | rise | 0.2286 | 10.17 | 30.5 | 0.016 | 0.015 | 10.02 | yes |
| dlytrim2_1 | fs_025C_1v80 | fall | 0.2196 | 10.61 | 31.8 | 0.021 | 0.021 | 10.38 | yes |
| dlytrim2_2 | fs_025C_1v80 | rise | 0.2412 | 10.31 | 30.9 | 0.006 | 0.006 | 10.25 | yes |
| dlytrim2_2 | fs_025C_1v80 | fall | 0.2372 | 10.79 | 32.4 | 0.019 | 0.019 | 10.58 | yes |
| dlytrim2_4 | fs_025C_1v80 | rise | 0.2688 | 10.45 | 31.3 | 0.012 | 0.012 | 10.33 | yes |
| dlytrim2_4 | fs_025C_1v80 | fall | 0.2755 | 10.88 | 32.7 | 0.009 | 0.009 | 10.79 | yes |
| dlytrim3_1 | fs_025C_1v80 | rise | 0.2738 | 10.09 | 70.7 | 0.035 | 0.053 | 9.75 | yes |
| dlytrim3_1 | fs_025C_1v80 | fall | 0.2702 | 10.37 | 72.6 | 0.057 | 0.109 | 9.92 | yes |
| dlytrim3_2 | fs_025C_1v80 | rise | 0.2884 | 10.29 | 72.0 | 0.034 | 0.055 | 10.05 | yes |
| dlytrim3_2 | fs_025C_1v80 | fall | 0.2887 | 10.64 | 74.4 | 0.047 | 0.096 | 10.23 | yes |
| dlytrim3_4 | fs_025C_1v80 | rise | 0.3192 | 10.42 | 73.0 | 0.033 | 0.042 | 10.26 | yes |
| dlytrim3_4 | fs_025C_1v80 | fall | 0.3278 | 10.87 | 76.1 | 0.034 | 0.073 | 10.53 | yes |

## Pulse generators, each into ten plat_1 latches plus its stated wire

Captures: D = 1 then D = 0 written into all ten latches, by code; every code at or above 1.25x the latch's minimum pulse width must capture (marked *), and the working code (the narrowest of those, or the widest if none is: the code a user sets at that corner), at which setup and the 20-cycle hold are taken.

| cell | corner | width by code (ps) | LSB (ps) | DNL | monotonic | P peak / PN low (code 0, of VDD) | captures 1 and 0, by code | working code | setup to CLK (ps) | 20-cycle hold |
|---|---|---|---|---|---|---|---|---|---|---|
| pulsegen_2 | tt_025C_1v80 | 249 / 300 / 349 / 396 | 49.2 | 0.042 | yes | 0.935 / 0.004 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -344 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | tt_025C_1v80 | 317 / 363 / 408 / 450 | 44.6 | 0.047 | yes | 0.911 / -0.001 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -453 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | ss_100C_1v60 | 394 / 464 / 532 / 597 | 67.4 | 0.036 | yes | 0.974 / 0.005 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -532 (negative) | holds (Q 0.996 / 0.001) |
| pulsegen_4 | ss_100C_1v60 | 525 / 591 / 654 / 715 | 63.2 | 0.041 | yes | 0.963 / 0.002 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -711 (negative) | holds (Q 0.996 / 0.001) |
| pulsegen_2 | ss_n40C_1v76 | 324 / 384 / 441 / 495 | 57.1 | 0.060 | yes | 0.953 / -0.010 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -453 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | ss_n40C_1v76 | 379 / 433 / 484 / 533 | 51.2 | 0.053 | yes | 0.905 / -0.006 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -562 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | ff_n40C_1v95 | 166 / 207 / 244 / 280 | 38.0 | 0.065 | yes | 0.880 / 0.008 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -245 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | ff_n40C_1v95 | 200 / 234 / 267 / 299 | 32.7 | 0.041 | yes | 0.838 / 0.011 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / -0.000) | -324 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | ff_100C_1v95 | 188 / 231 / 272 / 311 | 40.8 | 0.051 | yes | 0.905 / 0.033 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -264 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | ff_100C_1v95 | 255 / 293 / 330 / 365 | 36.7 | 0.052 | yes | 0.898 / 0.016 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -354 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | sf_025C_1v80 | 243 / 295 / 346 / 394 | 50.3 | 0.053 | yes | 0.910 / -0.003 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -364 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | sf_025C_1v80 | 299 / 346 / 391 / 433 | 44.8 | 0.052 | yes | 0.875 / -0.006 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -463 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_2 | fs_025C_1v80 | 256 / 306 / 355 / 402 | 48.8 | 0.039 | yes | 0.950 / 0.018 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / -0.000) | -344 (negative) | holds (Q 0.997 / 0.001) |
| pulsegen_4 | fs_025C_1v80 | 332 / 379 / 424 / 467 | 45.0 | 0.045 | yes | 0.933 / 0.007 | yes* / yes* / yes* / yes* | 0 (Q 1.000 / 0.000) | -453 (negative) | holds (Q 0.997 / 0.001) |

## Trim authority: codes whose pulse is 1.25x to 1.5x the latch's minimum pulse width

The pulse over the latch's minimum pulse width is the smaller of P's high width over plat_1's `min_pulse_width_high` (writing a 1) and PN's low width over its `min_pulse_width_low` (writing a 0), both at 50 % into ten latches, the minimum widths from our Liberty at that corner: the two checks OpenSTA makes on the latch's pins.

| cell | corner | plat_1 min pulse width, P high / PN low (ps) | pulse / min pulse width by code | in-band code |
|---|---|---|---|---|
| pulsegen_2 | tt_025C_1v80 | 75 / 142 | 1.91 / 2.29 / 2.66 / 3.01 | none |
| pulsegen_4 | tt_025C_1v80 | 75 / 142 | 2.45 / 2.80 / 3.13 / 3.44 | none |
| pulsegen_2 | ss_100C_1v60 | 115 / 189 | 2.13 / 2.52 / 2.90 / 3.26 | none |
| pulsegen_4 | ss_100C_1v60 | 115 / 189 | 2.85 / 3.22 / 3.56 / 3.89 | none |
| pulsegen_2 | ss_n40C_1v76 | 90 / 193 | 1.98 / 2.30 / 2.59 / 2.87 | none |
| pulsegen_4 | ss_n40C_1v76 | 90 / 193 | 2.28 / 2.56 / 2.83 / 3.08 | none |
| pulsegen_2 | ff_n40C_1v95 | 54 / 116 | 1.79 / 2.15 / 2.47 / 2.78 | none |
| pulsegen_4 | ff_n40C_1v95 | 54 / 116 | 2.04 / 2.34 / 2.64 / 2.92 | none |
| pulsegen_2 | ff_100C_1v95 | 61 / 106 | 1.85 / 2.28 / 2.69 / 3.07 | none |
| pulsegen_4 | ff_100C_1v95 | 61 / 106 | 2.56 / 2.94 / 3.30 / 3.64 | none |
| pulsegen_2 | sf_025C_1v80 | 66 / 156 | 1.88 / 2.22 / 2.57 / 2.89 | none |
| pulsegen_4 | sf_025C_1v80 | 66 / 156 | 2.34 / 2.65 / 2.96 / 3.24 | none |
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
| plat_1 | ss_n40C_1v28 | 0.159 | 0.550 | yes |
| plat_2 | ss_n40C_1v28 | 0.184 | 0.679 | yes |
| plat_1 | ss_n40C_1v35 | 0.141 | 0.431 | yes |
| plat_2 | ss_n40C_1v35 | 0.162 | 0.530 | yes |
| plat_1 | ss_n40C_1v40 | 0.130 | 0.372 | yes |
| plat_2 | ss_n40C_1v40 | 0.150 | 0.458 | yes |
| plat_1 | ss_n40C_1v44 | 0.125 | 0.336 | yes |
| plat_2 | ss_n40C_1v44 | 0.143 | 0.412 | yes |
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
