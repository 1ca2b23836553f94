# Trim verification

Every code of every trim cell, A to X at 0.05 ns input slew and 10 fF per unit of drive, on the Magic-extracted netlists; one ngspice session per corner.  Pass: the delay rises strictly with the code on both edges.  LSB = range / (codes - 1); DNL and INL in LSB.  Made by `make verify`.

| cell | corner | edge | base (ns) | LSB (ps) | range (ps) | max abs DNL (LSB) | max abs INL (LSB) | smallest step (ps) | monotonic |
|---|---|---|---|---|---|---|---|---|---|
| dlytrim1_1 | tt_025C_1v80 | rise | 0.2118 | 9.19 | 9.2 | 0.000 | 0.000 | 9.19 | yes |
| dlytrim1_1 | tt_025C_1v80 | fall | 0.1939 | 9.60 | 9.6 | 0.000 | 0.000 | 9.60 | yes |
| dlytrim1_2 | tt_025C_1v80 | rise | 0.2178 | 10.16 | 10.2 | 0.000 | 0.000 | 10.16 | yes |
| dlytrim1_2 | tt_025C_1v80 | fall | 0.2066 | 9.92 | 9.9 | 0.000 | 0.000 | 9.92 | yes |
| dlytrim1_4 | tt_025C_1v80 | rise | 0.2432 | 10.20 | 10.2 | 0.000 | 0.000 | 10.20 | yes |
| dlytrim1_4 | tt_025C_1v80 | fall | 0.2448 | 10.27 | 10.3 | 0.000 | 0.000 | 10.27 | yes |
| dlytrim2_1 | tt_025C_1v80 | rise | 0.2314 | 9.97 | 29.9 | 0.049 | 0.037 | 9.61 | yes |
| dlytrim2_1 | tt_025C_1v80 | fall | 0.2135 | 10.12 | 30.4 | 0.026 | 0.014 | 9.98 | yes |
| dlytrim2_2 | tt_025C_1v80 | rise | 0.2433 | 10.45 | 31.3 | 0.032 | 0.032 | 10.18 | yes |
| dlytrim2_2 | tt_025C_1v80 | fall | 0.2322 | 10.25 | 30.8 | 0.076 | 0.039 | 9.86 | yes |
| dlytrim2_4 | tt_025C_1v80 | rise | 0.2705 | 10.64 | 31.9 | 0.035 | 0.028 | 10.27 | yes |
| dlytrim2_4 | tt_025C_1v80 | fall | 0.2708 | 10.47 | 31.4 | 0.054 | 0.031 | 10.15 | yes |
| dlytrim3_1 | tt_025C_1v80 | rise | 0.2754 | 9.93 | 69.5 | 0.086 | 0.073 | 9.57 | yes |
| dlytrim3_1 | tt_025C_1v80 | fall | 0.2619 | 10.33 | 72.3 | 0.099 | 0.087 | 9.72 | yes |
| dlytrim3_2 | tt_025C_1v80 | rise | 0.2898 | 10.19 | 71.3 | 0.087 | 0.081 | 9.77 | yes |
| dlytrim3_2 | tt_025C_1v80 | fall | 0.2813 | 10.66 | 74.6 | 0.052 | 0.070 | 10.34 | yes |
| dlytrim3_4 | tt_025C_1v80 | rise | 0.3203 | 10.41 | 72.9 | 0.115 | 0.079 | 9.89 | yes |
| dlytrim3_4 | tt_025C_1v80 | fall | 0.3210 | 10.91 | 76.4 | 0.064 | 0.066 | 10.58 | yes |
| dlytrim1_1 | ss_100C_1v60 | rise | 0.2983 | 14.26 | 14.3 | 0.000 | 0.000 | 14.26 | yes |
| dlytrim1_1 | ss_100C_1v60 | fall | 0.2776 | 14.89 | 14.9 | 0.000 | 0.000 | 14.89 | yes |
| dlytrim1_2 | ss_100C_1v60 | rise | 0.3044 | 15.28 | 15.3 | 0.000 | 0.000 | 15.28 | yes |
| dlytrim1_2 | ss_100C_1v60 | fall | 0.2916 | 15.78 | 15.8 | 0.000 | 0.000 | 15.78 | yes |
| dlytrim1_4 | ss_100C_1v60 | rise | 0.3408 | 15.52 | 15.5 | 0.000 | 0.000 | 15.52 | yes |
| dlytrim1_4 | ss_100C_1v60 | fall | 0.3451 | 15.86 | 15.9 | 0.000 | 0.000 | 15.86 | yes |
| dlytrim2_1 | ss_100C_1v60 | rise | 0.3240 | 14.84 | 44.5 | 0.007 | 0.007 | 14.73 | yes |
| dlytrim2_1 | ss_100C_1v60 | fall | 0.3044 | 15.42 | 46.3 | 0.018 | 0.018 | 15.15 | yes |
| dlytrim2_2 | ss_100C_1v60 | rise | 0.3411 | 15.16 | 45.5 | 0.015 | 0.015 | 14.93 | yes |
| dlytrim2_2 | ss_100C_1v60 | fall | 0.3296 | 15.84 | 47.5 | 0.016 | 0.016 | 15.58 | yes |
| dlytrim2_4 | ss_100C_1v60 | rise | 0.3795 | 15.41 | 46.2 | 0.012 | 0.011 | 15.25 | yes |
| dlytrim2_4 | ss_100C_1v60 | fall | 0.3834 | 16.10 | 48.3 | 0.013 | 0.011 | 15.92 | yes |
| dlytrim3_1 | ss_100C_1v60 | rise | 0.3883 | 15.01 | 105.0 | 0.070 | 0.063 | 14.31 | yes |
| dlytrim3_1 | ss_100C_1v60 | fall | 0.3757 | 15.21 | 106.5 | 0.049 | 0.084 | 14.70 | yes |
| dlytrim3_2 | ss_100C_1v60 | rise | 0.4083 | 15.29 | 107.0 | 0.067 | 0.055 | 14.73 | yes |
| dlytrim3_2 | ss_100C_1v60 | fall | 0.4025 | 15.66 | 109.6 | 0.054 | 0.081 | 15.01 | yes |
| dlytrim3_4 | ss_100C_1v60 | rise | 0.4508 | 15.57 | 109.0 | 0.066 | 0.052 | 15.14 | yes |
| dlytrim3_4 | ss_100C_1v60 | fall | 0.4576 | 16.14 | 113.0 | 0.059 | 0.072 | 15.55 | yes |

![delay versus code](trim_delay.png)

result: pass
