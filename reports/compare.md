# redly_sc7 beside sky130_fd_sc_hd

Each pair on one bench: both cells extracted by Magic with parasitics (ours from our GDS, the kit's from `sky130_fd_sc_hd.gds`), in one test circuit per corner, same 0.1 ns (20-80 %) input ramp, same loads, one ngspice session per corner.  Delays 50-50 %, transitions 20-80 %; FO4 = four times the cell's own input capacitance, measured on the same bench.  Energy is the supply energy per output transition (mean of rise and fall) with the 20 fF load, load charge included.  Leakage is the mean over input states.  Ratios are ours / kit.

Made by `make compare`.

## tt_025C_1v80

| ours | kit | area um^2 (ratio) | Cin fF | FO4 rise ns | FO4 fall ns | FO4 tr rise | FO4 tr fall | 20fF rise ns | 20fF fall ns | 20fF tr rise | 20fF tr fall | energy fJ | leakage nW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | inv_1 | 3.28 / 3.75 (0.87) | 2.18 / 2.62 (0.83) | 0.1183 / 0.1480 (0.80) | 0.0720 / 0.0836 (0.86) | 0.1150 / 0.1380 (0.83) | 0.0626 / 0.0648 (0.97) | 0.2022 / 0.2232 (0.91) | 0.1158 / 0.1165 (0.99) | 0.2383 / 0.2443 (0.98) | 0.1104 / 0.1023 (1.08) | 34.89 / 35.90 (0.97) | 0.1728 / 0.0047 (36.79) |
| inv_2 | inv_2 | 3.28 / 3.75 (0.87) | 4.13 / 5.05 (0.82) | 0.1134 / 0.1422 (0.80) | 0.0687 / 0.0811 (0.85) | 0.1093 / 0.1301 (0.84) | 0.0603 / 0.0618 (0.98) | 0.1265 / 0.1414 (0.89) | 0.0770 / 0.0807 (0.95) | 0.1271 / 0.1290 (0.99) | 0.0667 / 0.0614 (1.09) | 36.01 / 37.50 (0.96) | 0.3455 / 0.0094 (36.80) |
| inv_4 | inv_4 | 5.47 / 6.26 (0.87) | 8.11 / 10.42 (0.78) | 0.1154 / 0.1523 (0.76) | 0.0695 / 0.0851 (0.82) | 0.1115 / 0.1449 (0.77) | 0.0619 / 0.0693 (0.89) | 0.0912 / 0.1059 (0.86) | 0.0552 / 0.0623 (0.89) | 0.0775 / 0.0808 (0.96) | 0.0492 / 0.0480 (1.02) | 39.47 / 42.48 (0.93) | 0.6911 / 0.0187 (36.90) |
| inv_8 | inv_8 | 9.85 / 11.26 (0.88) | 16.13 / 20.79 (0.78) | 0.1199 / 0.1525 (0.79) | 0.0743 / 0.0857 (0.87) | 0.1148 / 0.1452 (0.79) | 0.0645 / 0.0693 (0.93) | 0.0736 / 0.0848 (0.87) | 0.0425 / 0.0479 (0.89) | 0.0566 / 0.0557 (1.02) | 0.0394 / 0.0383 (1.03) | 46.61 / 52.04 (0.90) | 1.3821 / 0.0376 (36.80) |
| buf_2 | buf_2 | 5.47 / 5.00 (1.09) | 4.29 / 2.18 (1.97) | 0.1178 / 0.1438 (0.82) | 0.1130 / 0.1763 (0.64) | 0.1113 / 0.0712 (1.56) | 0.0559 / 0.0489 (1.14) | 0.1286 / 0.1895 (0.68) | 0.1189 / 0.2035 (0.58) | 0.1273 / 0.1334 (0.95) | 0.0624 / 0.0733 (0.85) | 45.42 / 47.68 (0.95) | 0.6911 / 0.0139 (49.63) |
| buf_4 | buf_4 | 7.66 / 7.51 (1.02) | 4.26 / 2.80 (1.52) | 0.1014 / 0.1400 (0.72) | 0.1163 / 0.1852 (0.63) | 0.0652 / 0.0582 (1.12) | 0.0401 / 0.0474 (0.85) | 0.1073 / 0.1595 (0.67) | 0.1203 / 0.1991 (0.60) | 0.0733 / 0.0814 (0.90) | 0.0440 / 0.0577 (0.76) | 54.65 / 60.61 (0.90) | 1.0366 / 0.0235 (44.12) |
| tiehi_1 | conb_1 | 9.85 / 3.75 (2.62) | - | HI into 10 kOhm: 1.661 / 1.741 V | - | - | - | - | - | - | - | - | - | -0.0000 / 0.0000 |
| tielo_1 | conb_1 | 5.47 / 3.75 (1.46) | - | LO into 10 kOhm: 0.108 / 0.059 V | - | - | - | - | - | - | - | - | - | 0.0000 / 0.0000 |
| decap_4 | decap_4 | 4.38 / 5.00 (0.87) | - | C 10.16 / 14.19 fF (0.72); per um^2 2.32 / 2.83 | - | - | - | - | - | - | - | - | - | -0.0000 / -0.0000 |
| decap_8 | decap_8 | 8.76 / 10.01 (0.87) | - | C 29.58 / 36.53 fF (0.81); per um^2 3.38 / 3.65 | - | - | - | - | - | - | - | - | - | 0.0000 / -0.0001 |

### delay cells at tt_025C_1v80

A to X with 20 fF, all trim bits low (code 0) or high (top code); energy per transition (mean of rise and fall, load charge included).  The kit's delay cells have one delay; ratios are to sky130_fd_sc_hd__dlygate4sd1_1.

| cell | area um^2 | rise ns code 0 / top | fall ns code 0 / top | energy fJ code 0 / top | delay ratio to dlygate4sd1_1 (code 0 / top) |
|---|---|---|---|---|---|
| dlytrim1_1 | 15.33 | 0.2994 / 0.3100 | 0.2513 / 0.2620 | 53.00 / 54.16 | 0.73 / 0.76 |
| dlytrim1_2 | 15.33 | 0.2359 / 0.2461 | 0.2318 / 0.2419 | 57.43 / 58.87 | 0.62 / 0.65 |
| dlytrim1_4 | 17.52 | 0.2215 / 0.2314 | 0.2448 / 0.2553 | 67.56 / 68.95 | 0.62 / 0.65 |
| dlytrim2_1 | 21.90 | 0.3270 / 0.3557 | 0.2796 / 0.3099 | 57.09 / 61.14 | 0.81 / 0.88 |
| dlytrim2_2 | 21.90 | 0.2636 / 0.2938 | 0.2598 / 0.2910 | 61.62 / 65.43 | 0.70 / 0.78 |
| dlytrim2_4 | 24.09 | 0.2507 / 0.2816 | 0.2733 / 0.3045 | 71.85 / 75.66 | 0.70 / 0.78 |
| dlytrim3_1 | 32.84 | 0.3739 / 0.4415 | 0.3303 / 0.4001 | 65.30 / 74.76 | 0.94 / 1.12 |
| dlytrim3_2 | 32.84 | 0.3126 / 0.3815 | 0.3119 / 0.3824 | 69.71 / 79.16 | 0.83 / 1.02 |
| dlytrim3_4 | 35.03 | 0.3027 / 0.3731 | 0.3261 / 0.3978 | 79.47 / 88.85 | 0.84 / 1.02 |
| dlygate4sd1_1 (kit) | 8.76 | 0.3852 | 0.3670 | 52.26 | 1.00 |
| clkdlybuf4s25_1 (kit) | 10.01 | 0.4294 | 0.3991 | 59.76 | 1.10 |

## ss_100C_1v60

| ours | kit | area um^2 (ratio) | Cin fF | FO4 rise ns | FO4 fall ns | FO4 tr rise | FO4 tr fall | 20fF rise ns | 20fF fall ns | 20fF tr rise | 20fF tr fall | energy fJ | leakage nW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | inv_1 | 3.28 / 3.75 (0.87) | 2.13 / 2.54 (0.84) | 0.1414 / 0.1874 (0.75) | 0.0997 / 0.1099 (0.91) | 0.1418 / 0.1822 (0.78) | 0.0816 / 0.0865 (0.94) | 0.2523 / 0.2941 (0.86) | 0.1660 / 0.1607 (1.03) | 0.3054 / 0.3312 (0.92) | 0.1666 / 0.1521 (1.10) | 27.73 / 28.60 (0.97) | 1.0365 / 0.0077 (134.08) |
| inv_2 | inv_2 | 3.28 / 3.75 (0.87) | 4.06 / 4.92 (0.83) | 0.1350 / 0.1791 (0.75) | 0.0956 / 0.1059 (0.90) | 0.1340 / 0.1712 (0.78) | 0.0774 / 0.0816 (0.95) | 0.1532 / 0.1810 (0.85) | 0.1067 / 0.1068 (1.00) | 0.1601 / 0.1737 (0.92) | 0.0899 / 0.0826 (1.09) | 28.66 / 29.99 (0.96) | 2.0702 / 0.0119 (173.86) |
| inv_4 | inv_4 | 5.47 / 6.26 (0.87) | 8.01 / 10.17 (0.79) | 0.1373 / 0.1918 (0.72) | 0.0973 / 0.1121 (0.87) | 0.1368 / 0.1882 (0.73) | 0.0794 / 0.0910 (0.87) | 0.1071 / 0.1315 (0.81) | 0.0792 / 0.0834 (0.95) | 0.0930 / 0.1046 (0.89) | 0.0575 / 0.0556 (1.03) | 31.39 / 34.27 (0.92) | 4.1403 / 0.0238 (174.11) |
| inv_8 | inv_8 | 9.85 / 11.26 (0.88) | 15.94 / 20.33 (0.78) | 0.1418 / 0.1925 (0.74) | 0.1013 / 0.1126 (0.90) | 0.1402 / 0.1894 (0.74) | 0.0822 / 0.0920 (0.89) | 0.0851 / 0.1026 (0.83) | 0.0637 / 0.0671 (0.95) | 0.0642 / 0.0681 (0.94) | 0.0454 / 0.0431 (1.05) | 36.40 / 42.25 (0.86) | 8.2806 / 0.0476 (173.86) |
| buf_2 | buf_2 | 5.47 / 5.00 (1.09) | 4.20 / 2.15 (1.95) | 0.1619 / 0.2078 (0.78) | 0.1499 / 0.2458 (0.61) | 0.1387 / 0.0962 (1.44) | 0.0806 / 0.0691 (1.17) | 0.1776 / 0.2717 (0.65) | 0.1596 / 0.2859 (0.56) | 0.1619 / 0.1808 (0.90) | 0.0921 / 0.1060 (0.87) | 36.06 / 38.11 (0.95) | 4.1404 / 0.0169 (244.53) |
| buf_4 | buf_4 | 7.66 / 7.51 (1.02) | 4.17 / 2.77 (1.51) | 0.1402 / 0.1938 (0.72) | 0.1520 / 0.2520 (0.60) | 0.0815 / 0.0771 (1.06) | 0.0562 / 0.0639 (0.88) | 0.1487 / 0.2212 (0.67) | 0.1582 / 0.2721 (0.58) | 0.0930 / 0.1097 (0.85) | 0.0620 / 0.0788 (0.79) | 43.88 / 48.43 (0.91) | 6.2105 / 0.0315 (196.98) |
| tiehi_1 | conb_1 | 9.85 / 3.75 (2.62) | - | HI into 10 kOhm: 1.450 / 1.548 V | - | - | - | - | - | - | - | - | - | -0.0000 / 0.0000 |
| tielo_1 | conb_1 | 5.47 / 3.75 (1.46) | - | LO into 10 kOhm: 0.138 / 0.052 V | - | - | - | - | - | - | - | - | - | 0.0000 / 0.0000 |
| decap_4 | decap_4 | 4.38 / 5.00 (0.87) | - | C 10.03 / 13.97 fF (0.72); per um^2 2.29 / 2.79 | - | - | - | - | - | - | - | - | - | -0.0000 / -0.0000 |
| decap_8 | decap_8 | 8.76 / 10.01 (0.87) | - | C 29.16 / 35.95 fF (0.81); per um^2 3.33 / 3.59 | - | - | - | - | - | - | - | - | - | 0.0000 / -0.0000 |

### delay cells at ss_100C_1v60

A to X with 20 fF, all trim bits low (code 0) or high (top code); energy per transition (mean of rise and fall, load charge included).  The kit's delay cells have one delay; ratios are to sky130_fd_sc_hd__dlygate4sd1_1.

| cell | area um^2 | rise ns code 0 / top | fall ns code 0 / top | energy fJ code 0 / top | delay ratio to dlygate4sd1_1 (code 0 / top) |
|---|---|---|---|---|---|
| dlytrim1_1 | 15.33 | 0.4121 / 0.4269 | 0.3572 / 0.3724 | 41.91 / 43.05 | 0.67 / 0.70 |
| dlytrim1_2 | 15.33 | 0.3310 / 0.3463 | 0.3244 / 0.3397 | 45.49 / 46.52 | 0.57 / 0.60 |
| dlytrim1_4 | 17.52 | 0.3166 / 0.3317 | 0.3416 / 0.3571 | 53.25 / 54.32 | 0.57 / 0.60 |
| dlytrim2_1 | 21.90 | 0.4519 / 0.4965 | 0.3977 / 0.4425 | 45.13 / 48.55 | 0.74 / 0.82 |
| dlytrim2_2 | 21.90 | 0.3722 / 0.4173 | 0.3653 / 0.4109 | 48.66 / 51.97 | 0.64 / 0.72 |
| dlytrim2_4 | 24.09 | 0.3597 / 0.4052 | 0.3829 / 0.4292 | 56.52 / 59.77 | 0.65 / 0.73 |
| dlytrim3_1 | 32.84 | 0.5224 / 0.6236 | 0.4726 / 0.5767 | 51.32 / 59.18 | 0.87 / 1.04 |
| dlytrim3_2 | 32.84 | 0.4447 / 0.5476 | 0.4416 / 0.5480 | 54.87 / 62.54 | 0.77 / 0.95 |
| dlytrim3_4 | 35.03 | 0.4357 / 0.5404 | 0.4606 / 0.5693 | 62.71 / 70.25 | 0.78 / 0.97 |
| dlygate4sd1_1 (kit) | 8.76 | 0.5779 | 0.5710 | 41.54 | 1.00 |
| clkdlybuf4s25_1 (kit) | 10.01 | 0.6214 | 0.5971 | 47.80 | 1.06 |

![delay versus load](compare_delay.png)

## Pulsed flip-flop and latch beside the kit's

In one test circuit per corner, all extracted by Magic the same way:
- ours: pulsegen_2 (code 0, the narrowest pulse) driving ten plat_1 latches;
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
| pulsegen_2 / 10 + plat_1 (code 0) | 421.8 | -346.1 | 75.7 | 417.2 | 76.9 | 23.10 |
| sky130_fd_sc_hd__dfxtp_1 | 343.1 | 108.6 | 451.7 | -44.9 | 86.5 | 20.02 |
| plat_1 (0.5 ns enable) | 172.8 | 137.9 | 310.7 | -87.9 | 45.0 | 19.71 |
| sky130_fd_sc_hd__dlxtp_1 (0.5 ns enable) | -1507.6 | 198.8 | -1308.7 | -29.3 | 71.1 | 15.01 |

Pulsed flip-flop over dfxtp_1: Tcq + Tsu 0.17x, energy 0.89x, area 1.15x.

### ss_100C_1v60

| cell | Tcq (ps) | Tsu (ps) | Tcq + Tsu (ps) | hold (ps) | energy per bit per cycle (fJ) | area per bit (um^2) |
|---|---|---|---|---|---|---|
| pulsegen_2 / 10 + plat_1 (code 0) | 574.3 | -521.5 | 52.8 | 648.0 | 61.5 | 23.10 |
| sky130_fd_sc_hd__dfxtp_1 | 553.4 | 185.5 | 739.0 | -93.4 | 68.9 | 20.02 |
| plat_1 (0.5 ns enable) | 187.3 | 169.9 | 357.2 | -130.5 | 36.2 | 19.71 |
| sky130_fd_sc_hd__dlxtp_1 (0.5 ns enable) | 541.6 | 309.8 | 851.4 | -68.0 | 49.5 | 15.01 |

Pulsed flip-flop over dfxtp_1: Tcq + Tsu 0.07x, energy 0.89x, area 1.15x.

The paper's Table I (100 nm BSIM, reported, not a pass mark): pulsed flip-flop Tcq 128.6 ps, Tsu -57.6 ps, Tcq + Tsu 71.0 ps, 13.2 uW; master-slave flip-flop Tcq 76.5 ps, Tsu 26.93 ps, Tcq + Tsu 103.4 ps, 16.2 uW: Tcq + Tsu 0.69x and power 0.81x of the master-slave flop.
