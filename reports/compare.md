# redly_sc7 beside sky130_fd_sc_hd

Each pair on one bench: both cells extracted by Magic with parasitics (ours from our GDS, the kit's from `sky130_fd_sc_hd.gds`), in one test circuit per corner, same 0.1 ns (20-80 %) input ramp, same loads, one ngspice session per corner.  Delays 50-50 %, transitions 20-80 %; FO4 = four times the cell's own input capacitance, measured on the same bench.  Energy is the supply energy per output transition (mean of rise and fall) with the 20 fF load, load charge included.  Leakage is the mean over input states.  Ratios are ours / kit.

Made by `make compare`.

## tt_025C_1v80

| ours | kit | area um^2 (ratio) | Cin fF | FO4 rise ns | FO4 fall ns | FO4 tr rise | FO4 tr fall | 20fF rise ns | 20fF fall ns | 20fF tr rise | 20fF tr fall | energy fJ | leakage nW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | inv_1 | 3.28 / 3.75 (0.87) | 2.17 / 2.61 (0.83) | 0.1186 / 0.1491 (0.80) | 0.0728 / 0.0846 (0.86) | 0.1127 / 0.1366 (0.82) | 0.0596 / 0.0622 (0.96) | 0.2034 / 0.2247 (0.91) | 0.1169 / 0.1177 (0.99) | 0.2381 / 0.2439 (0.98) | 0.1088 / 0.1009 (1.08) | 35.03 / 36.07 (0.97) | 0.1728 / 0.0047 (36.79) |
| inv_2 | inv_2 | 3.28 / 3.75 (0.87) | 4.10 / 5.00 (0.82) | 0.1136 / 0.1428 (0.80) | 0.0695 / 0.0819 (0.85) | 0.1071 / 0.1280 (0.84) | 0.0574 / 0.0592 (0.97) | 0.1272 / 0.1427 (0.89) | 0.0781 / 0.0819 (0.95) | 0.1259 / 0.1279 (0.98) | 0.0643 / 0.0591 (1.09) | 36.28 / 37.84 (0.96) | 0.3455 / 0.0094 (36.80) |
| inv_4 | inv_4 | 5.47 / 6.26 (0.87) | 8.06 / 10.30 (0.78) | 0.1157 / 0.1525 (0.76) | 0.0704 / 0.0857 (0.82) | 0.1095 / 0.1423 (0.77) | 0.0589 / 0.0663 (0.89) | 0.0918 / 0.1069 (0.86) | 0.0565 / 0.0636 (0.89) | 0.0756 / 0.0789 (0.96) | 0.0460 / 0.0448 (1.03) | 40.04 / 43.13 (0.93) | 0.6911 / 0.0188 (36.79) |
| inv_8 | inv_8 | 9.85 / 11.26 (0.88) | 15.98 / 20.52 (0.78) | 0.1200 / 0.1526 (0.79) | 0.0749 / 0.0863 (0.87) | 0.1127 / 0.1424 (0.79) | 0.0611 / 0.0664 (0.92) | 0.0742 / 0.0858 (0.87) | 0.0441 / 0.0493 (0.89) | 0.0536 / 0.0530 (1.01) | 0.0351 / 0.0352 (1.00) | 47.53 / 53.39 (0.89) | 1.3822 / 0.0376 (36.79) |
| buf_2 | buf_2 | 5.47 / 5.00 (1.09) | 4.26 / 2.20 (1.94) | 0.1181 / 0.1441 (0.82) | 0.1137 / 0.1778 (0.64) | 0.1095 / 0.0689 (1.59) | 0.0523 / 0.0451 (1.16) | 0.1294 / 0.1900 (0.68) | 0.1197 / 0.2045 (0.59) | 0.1265 / 0.1325 (0.95) | 0.0594 / 0.0703 (0.85) | 46.09 / 47.69 (0.97) | 0.6911 / 0.0139 (49.54) |
| buf_4 | buf_4 | 7.66 / 7.51 (1.02) | 4.26 / 2.83 (1.51) | 0.1020 / 0.1398 (0.73) | 0.1171 / 0.1870 (0.63) | 0.0634 / 0.0543 (1.17) | 0.0361 / 0.0428 (0.84) | 0.1080 / 0.1591 (0.68) | 0.1208 / 0.2005 (0.60) | 0.0720 / 0.0791 (0.91) | 0.0398 / 0.0535 (0.74) | 55.75 / 60.49 (0.92) | 1.0366 / 0.0235 (44.14) |
| tiehi_1 | conb_1 | 9.85 / 3.75 (2.62) | - | HI into 10 kOhm: 1.661 / 1.741 V | - | - | - | - | - | - | - | - | - | -0.0000 / 0.0000 |
| tielo_1 | conb_1 | 5.47 / 3.75 (1.46) | - | LO into 10 kOhm: 0.108 / 0.059 V | - | - | - | - | - | - | - | - | - | 0.0000 / 0.0000 |
| conb_1 | conb_1 | 3.28 / 3.75 (0.87) | - | HI into 10 kOhm: 1.739 / 1.741 V; LO into 10 kOhm: 0.060 / 0.059 V | - | - | - | - | - | - | - | - | - | 0.0000 / 0.0000 |
| decap_4 | decap_4 | 4.38 / 5.00 (0.87) | - | C 10.16 / 14.19 fF (0.72); per um^2 2.32 / 2.83 | - | - | - | - | - | - | - | - | - | -0.0000 / -0.0000 |
| decap_8 | decap_8 | 8.76 / 10.01 (0.87) | - | C 29.58 / 36.53 fF (0.81); per um^2 3.38 / 3.65 | - | - | - | - | - | - | - | - | - | 0.0000 / -0.0000 |

### delay cells at tt_025C_1v80

A to X with 20 fF, all trim bits low (code 0) or high (top code); energy per transition (mean of rise and fall, load charge included).  The kit's delay cells have one delay; ratios are to sky130_fd_sc_hd__dlygate4sd1_1.

| cell | area um^2 | rise ns code 0 / top | fall ns code 0 / top | energy fJ code 0 / top | delay ratio to dlygate4sd1_1 (code 0 / top) |
|---|---|---|---|---|---|
| dlytrim1_1 | 15.33 | 0.2968 / 0.3078 | 0.2484 / 0.2590 | 52.80 / 54.12 | 0.73 / 0.76 |
| dlytrim1_2 | 15.33 | 0.2324 / 0.2435 | 0.2288 / 0.2394 | 57.23 / 58.55 | 0.62 / 0.65 |
| dlytrim1_4 | 17.52 | 0.2174 / 0.2287 | 0.2431 / 0.2537 | 67.03 / 68.35 | 0.62 / 0.64 |
| dlytrim2_1 | 21.90 | 0.3254 / 0.3558 | 0.2766 / 0.3076 | 57.05 / 61.13 | 0.80 / 0.89 |
| dlytrim2_2 | 21.90 | 0.2619 / 0.2928 | 0.2572 / 0.2884 | 61.43 / 65.45 | 0.69 / 0.78 |
| dlytrim2_4 | 24.09 | 0.2486 / 0.2801 | 0.2717 / 0.3030 | 71.29 / 75.25 | 0.70 / 0.78 |
| dlytrim3_1 | 32.84 | 0.3732 / 0.4405 | 0.3284 / 0.3996 | 65.16 / 74.79 | 0.94 / 1.12 |
| dlytrim3_2 | 32.84 | 0.3109 / 0.3798 | 0.3096 / 0.3819 | 69.44 / 78.92 | 0.83 / 1.02 |
| dlytrim3_4 | 35.03 | 0.3008 / 0.3714 | 0.3246 / 0.3980 | 79.32 / 88.60 | 0.84 / 1.03 |
| dlygate4sd1_1 (kit) | 8.76 | 0.3841 | 0.3644 | 52.18 | 1.00 |
| clkdlybuf4s25_1 (kit) | 10.01 | 0.4285 | 0.3972 | 59.91 | 1.10 |

## ss_100C_1v60

| ours | kit | area um^2 (ratio) | Cin fF | FO4 rise ns | FO4 fall ns | FO4 tr rise | FO4 tr fall | 20fF rise ns | 20fF fall ns | 20fF tr rise | 20fF tr fall | energy fJ | leakage nW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | inv_1 | 3.28 / 3.75 (0.87) | 2.13 / 2.56 (0.83) | 0.1426 / 0.1900 (0.75) | 0.1009 / 0.1116 (0.90) | 0.1411 / 0.1828 (0.77) | 0.0795 / 0.0848 (0.94) | 0.2536 / 0.2958 (0.86) | 0.1671 / 0.1621 (1.03) | 0.3051 / 0.3307 (0.92) | 0.1658 / 0.1511 (1.10) | 27.85 / 28.73 (0.97) | 1.0365 / 0.0077 (134.09) |
| inv_2 | inv_2 | 3.28 / 3.75 (0.87) | 4.03 / 4.90 (0.82) | 0.1354 / 0.1805 (0.75) | 0.0963 / 0.1071 (0.90) | 0.1321 / 0.1699 (0.78) | 0.0748 / 0.0792 (0.94) | 0.1543 / 0.1826 (0.85) | 0.1077 / 0.1081 (1.00) | 0.1593 / 0.1729 (0.92) | 0.0880 / 0.0804 (1.09) | 28.90 / 30.27 (0.95) | 2.0702 / 0.0119 (173.87) |
| inv_4 | inv_4 | 5.47 / 6.26 (0.87) | 7.92 / 10.10 (0.78) | 0.1373 / 0.1927 (0.71) | 0.0978 / 0.1129 (0.87) | 0.1342 / 0.1864 (0.72) | 0.0767 / 0.0885 (0.87) | 0.1079 / 0.1331 (0.81) | 0.0803 / 0.0845 (0.95) | 0.0914 / 0.1035 (0.88) | 0.0553 / 0.0535 (1.03) | 31.93 / 34.84 (0.92) | 4.1403 / 0.0238 (173.86) |
| inv_8 | inv_8 | 9.85 / 11.26 (0.88) | 15.71 / 20.12 (0.78) | 0.1414 / 0.1929 (0.73) | 0.1015 / 0.1133 (0.90) | 0.1374 / 0.1869 (0.74) | 0.0789 / 0.0890 (0.89) | 0.0859 / 0.1039 (0.83) | 0.0651 / 0.0683 (0.95) | 0.0613 / 0.0652 (0.94) | 0.0413 / 0.0401 (1.03) | 37.64 / 43.54 (0.86) | 8.2806 / 0.0476 (173.86) |
| buf_2 | buf_2 | 5.47 / 5.00 (1.09) | 4.19 / 2.15 (1.95) | 0.1626 / 0.2078 (0.78) | 0.1504 / 0.2476 (0.61) | 0.1377 / 0.0943 (1.46) | 0.0777 / 0.0652 (1.19) | 0.1784 / 0.2720 (0.66) | 0.1601 / 0.2874 (0.56) | 0.1612 / 0.1802 (0.89) | 0.0899 / 0.1031 (0.87) | 36.57 / 38.07 (0.96) | 4.1404 / 0.0169 (244.71) |
| buf_4 | buf_4 | 7.66 / 7.51 (1.02) | 4.19 / 2.78 (1.51) | 0.1408 / 0.1940 (0.73) | 0.1517 / 0.2540 (0.60) | 0.0801 / 0.0746 (1.07) | 0.0521 / 0.0595 (0.88) | 0.1492 / 0.2213 (0.67) | 0.1576 / 0.2739 (0.58) | 0.0919 / 0.1084 (0.85) | 0.0583 / 0.0757 (0.77) | 44.43 / 48.35 (0.92) | 6.2105 / 0.0315 (196.88) |
| tiehi_1 | conb_1 | 9.85 / 3.75 (2.62) | - | HI into 10 kOhm: 1.450 / 1.548 V | - | - | - | - | - | - | - | - | - | 0.0000 / 0.0000 |
| tielo_1 | conb_1 | 5.47 / 3.75 (1.46) | - | LO into 10 kOhm: 0.138 / 0.052 V | - | - | - | - | - | - | - | - | - | 0.0000 / 0.0000 |
| conb_1 | conb_1 | 3.28 / 3.75 (0.87) | - | HI into 10 kOhm: 1.543 / 1.548 V; LO into 10 kOhm: 0.056 / 0.052 V | - | - | - | - | - | - | - | - | - | 0.0000 / 0.0000 |
| decap_4 | decap_4 | 4.38 / 5.00 (0.87) | - | C 10.03 / 13.97 fF (0.72); per um^2 2.29 / 2.79 | - | - | - | - | - | - | - | - | - | 0.0000 / -0.0000 |
| decap_8 | decap_8 | 8.76 / 10.01 (0.87) | - | C 29.16 / 35.95 fF (0.81); per um^2 3.33 / 3.59 | - | - | - | - | - | - | - | - | - | 0.0000 / -0.0000 |

### delay cells at ss_100C_1v60

A to X with 20 fF, all trim bits low (code 0) or high (top code); energy per transition (mean of rise and fall, load charge included).  The kit's delay cells have one delay; ratios are to sky130_fd_sc_hd__dlygate4sd1_1.

| cell | area um^2 | rise ns code 0 / top | fall ns code 0 / top | energy fJ code 0 / top | delay ratio to dlygate4sd1_1 (code 0 / top) |
|---|---|---|---|---|---|
| dlytrim1_1 | 15.33 | 0.4110 / 0.4261 | 0.3542 / 0.3696 | 41.93 / 43.01 | 0.67 / 0.69 |
| dlytrim1_2 | 15.33 | 0.3298 / 0.3450 | 0.3214 / 0.3370 | 45.44 / 46.52 | 0.57 / 0.59 |
| dlytrim1_4 | 17.52 | 0.3150 / 0.3304 | 0.3396 / 0.3553 | 53.20 / 54.26 | 0.57 / 0.60 |
| dlytrim2_1 | 21.90 | 0.4506 / 0.4949 | 0.3956 / 0.4414 | 45.20 / 48.51 | 0.74 / 0.81 |
| dlytrim2_2 | 21.90 | 0.3707 / 0.4154 | 0.3631 / 0.4097 | 48.69 / 51.95 | 0.64 / 0.72 |
| dlytrim2_4 | 24.09 | 0.3576 / 0.4033 | 0.3817 / 0.4287 | 56.44 / 59.70 | 0.64 / 0.72 |
| dlytrim3_1 | 32.84 | 0.5213 / 0.6233 | 0.4718 / 0.5764 | 51.40 / 59.22 | 0.86 / 1.04 |
| dlytrim3_2 | 32.84 | 0.4430 / 0.5469 | 0.4405 / 0.5475 | 54.84 / 62.52 | 0.77 / 0.95 |
| dlytrim3_4 | 35.03 | 0.4339 / 0.5395 | 0.4601 / 0.5696 | 62.64 / 70.16 | 0.78 / 0.97 |
| dlygate4sd1_1 (kit) | 8.76 | 0.5774 | 0.5714 | 41.65 | 1.00 |
| clkdlybuf4s25_1 (kit) | 10.01 | 0.6214 | 0.5966 | 47.90 | 1.06 |

![delay versus load](compare_delay.png)

## Pulsed flip-flop and latch beside the kit's

In one test circuit per corner, all extracted by Magic the same way:
- ours: pulsegen_2 at its working code at that corner (the narrowest code
  whose pulse is at least 1.25 times the latch's minimum pulse width, as
  `make verify` finds it: the code a user sets there) driving ten plat_1
  latches;
- sky130_fd_sc_hd__dfxtp_1 on the same CLK and D;
- plat_1 alone and sky130_fd_sc_hd__dlxtp_1, both enabled by the same ideal
  0.5 ns pulse (P and its complement PN for ours, GATE for the kit's).
Tcq: clock (or enable) rising edge to Q, mean of Q rising and falling.
Setup and hold: latest D edge before (setup) and earliest D change after
(hold) the capturing edge -- the rising CLK edge for the flip-flops, the
falling enable edge for the latches -- that still leaves the right value
in Q, bisected in ngspice, worst of D rising and falling.  Energy: supply
energy per bit per cycle with CLK running and D toggling every cycle (ours:
the whole group of ten latches and its pulse generator, divided by ten).

### tt_025C_1v80

| cell | Tcq (ps) | Tsu (ps) | Tcq + Tsu (ps) | hold (ps) | energy per bit per cycle (fJ) | area per bit (um^2) |
|---|---|---|---|---|---|---|
| pulsegen_2 / 10 + plat_1 (code 0) | 416.4 | -355.5 | 61.0 | 371.5 | 52.6 | 14.34 |
| sky130_fd_sc_hd__dfxtp_1 | 343.0 | 107.0 | 450.0 | -45.7 | 87.0 | 20.02 |
| plat_1 (0.5 ns enable) | 159.6 | 155.1 | 314.7 | -86.3 | 10.5 | 10.95 |
| sky130_fd_sc_hd__dlxtp_1 (0.5 ns enable) | 332.9 | 193.8 | 526.7 | -26.6 | 71.8 | 15.01 |

Pulsed flip-flop over dfxtp_1: Tcq + Tsu 0.14x, energy 0.60x, area 0.72x.

### ss_100C_1v60

| cell | Tcq (ps) | Tsu (ps) | Tcq + Tsu (ps) | hold (ps) | energy per bit per cycle (fJ) | area per bit (um^2) |
|---|---|---|---|---|---|---|
| pulsegen_2 / 10 + plat_1 (code 0) | 619.8 | -536.7 | 83.1 | 574.2 | 42.2 | 14.34 |
| sky130_fd_sc_hd__dfxtp_1 | 555.6 | 183.2 | 738.8 | -93.0 | 69.2 | 20.02 |
| plat_1 (0.5 ns enable) | 232.5 | 207.4 | 439.9 | -129.7 | 8.4 | 10.95 |
| sky130_fd_sc_hd__dlxtp_1 (0.5 ns enable) | 544.0 | 307.0 | 851.1 | -65.6 | 50.0 | 15.01 |

Pulsed flip-flop over dfxtp_1: Tcq + Tsu 0.11x, energy 0.61x, area 0.72x.

The paper's Table I (100 nm BSIM, reported, not a pass mark): pulsed flip-flop Tcq 128.6 ps, Tsu -57.6 ps, Tcq + Tsu 71.0 ps, 13.2 uW; master-slave flip-flop Tcq 76.5 ps, Tsu 26.93 ps, Tcq + Tsu 103.4 ps, 16.2 uW: Tcq + Tsu 0.69x and power 0.81x of the master-slave flop.
