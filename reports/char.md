# Characterisation time

Made by `make char` (and by `make regen` into its own folder): extraction and every cell at every corner below, ngspice sessions `jobs` at a time, each on one core.

- cores: 2
- jobs: 2
- corners: 13 (ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80, sf_025C_1v80, fs_025C_1v80)
- cells: 90
- extraction: 24 s
- wall: 2592 s (43.2 min)

| cell family | cell-corners | core-seconds per cell-corner (mean) | max | total core-seconds |
|---|---:|---:|---:|---:|
| a21o | 26 | 3.2 | 3.8 | 83 |
| and2 | 39 | 1.5 | 3.1 | 60 |
| and3 | 39 | 2.9 | 5.1 | 113 |
| aoi21 | 26 | 3.5 | 5.5 | 91 |
| aoi22 | 26 | 10.6 | 15.3 | 275 |
| buf | 26 | 0.8 | 1.4 | 20 |
| clkbuf | 65 | 1.4 | 3.8 | 94 |
| clkinv | 52 | 0.6 | 1.3 | 29 |
| decap | 26 | 0.1 | 0.2 | 3 |
| diode | 13 | 0.1 | 0.1 | 2 |
| dly | 39 | 1.3 | 2.2 | 49 |
| dlytrim1 | 39 | 2.3 | 3.5 | 91 |
| dlytrim2 | 39 | 5.5 | 6.9 | 213 |
| dlytrim3 | 39 | 16.2 | 20.4 | 631 |
| fill | 39 | 0.1 | 0.1 | 2 |
| inv | 52 | 0.6 | 1.2 | 30 |
| maj3 | 26 | 5.5 | 6.2 | 143 |
| mux2 | 26 | 5.8 | 6.7 | 152 |
| mux2i | 13 | 4.5 | 4.7 | 58 |
| nand2 | 52 | 2.5 | 5.6 | 129 |
| nand3 | 39 | 3.9 | 7.3 | 151 |
| nand4 | 26 | 5.2 | 7.6 | 135 |
| nor2 | 52 | 2.5 | 5.9 | 130 |
| nor3 | 39 | 3.9 | 7.6 | 154 |
| nor4 | 26 | 5.3 | 7.6 | 138 |
| o21a | 26 | 3.2 | 3.7 | 82 |
| oai21 | 26 | 3.4 | 5.0 | 88 |
| oai22 | 26 | 10.8 | 15.9 | 280 |
| or2 | 39 | 1.5 | 2.7 | 59 |
| or3 | 39 | 2.8 | 4.9 | 111 |
| plat | 26 | 24.3 | 28.7 | 633 |
| pulsegen | 26 | 15.0 | 17.0 | 390 |
| tap | 13 | 0.2 | 0.4 | 3 |
| tiehi | 13 | 0.2 | 0.5 | 3 |
| tielo | 13 | 0.3 | 0.5 | 4 |
| xnor2 | 13 | 3.3 | 3.5 | 43 |
| xor2 | 26 | 4.4 | 6.1 | 113 |
