# Characterisation time

Made by `make char` (and by `make regen` into its own folder): extraction and every cell at every corner below, ngspice sessions `jobs` at a time, each on one core.

- cores: 2
- jobs: 2
- corners: 14 (ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v60, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80, sf_025C_1v80, fs_025C_1v80)
- cells: 61
- extraction: 14 s
- wall: 2161 s (36.0 min)

| cell family | cell-corners | core-seconds per cell-corner (mean) | max | total core-seconds |
|---|---:|---:|---:|---:|
| a21o | 14 | 4.2 | 5.1 | 59 |
| and2 | 14 | 1.3 | 1.8 | 18 |
| and3 | 14 | 2.7 | 3.5 | 38 |
| aoi21 | 14 | 3.5 | 4.4 | 48 |
| buf | 28 | 0.9 | 1.4 | 27 |
| clkbuf | 56 | 1.2 | 2.7 | 67 |
| clkinv | 56 | 0.7 | 1.7 | 41 |
| conb | 14 | 0.2 | 0.5 | 3 |
| decap | 28 | 0.1 | 0.1 | 3 |
| diode | 14 | 0.1 | 0.1 | 2 |
| dly | 42 | 1.7 | 2.9 | 69 |
| dlytrim1 | 42 | 2.9 | 4.8 | 123 |
| dlytrim2 | 42 | 7.4 | 11.0 | 313 |
| dlytrim3 | 42 | 23.5 | 31.3 | 989 |
| fill | 42 | 0.1 | 0.1 | 4 |
| inv | 56 | 0.7 | 1.7 | 40 |
| maj3 | 14 | 8.3 | 9.7 | 117 |
| mux2 | 14 | 8.7 | 10.8 | 122 |
| mux2i | 14 | 7.7 | 8.7 | 108 |
| nand2 | 28 | 1.4 | 2.2 | 39 |
| nand3 | 14 | 2.5 | 3.1 | 36 |
| nand4 | 14 | 4.7 | 6.3 | 66 |
| nor2 | 28 | 1.3 | 2.3 | 37 |
| nor3 | 14 | 2.6 | 3.4 | 37 |
| nor4 | 14 | 4.8 | 6.2 | 68 |
| o21a | 14 | 4.1 | 5.3 | 57 |
| oai21 | 14 | 3.5 | 4.4 | 49 |
| or2 | 14 | 1.1 | 1.5 | 16 |
| or3 | 14 | 2.7 | 3.6 | 37 |
| plat | 28 | 31.3 | 38.1 | 876 |
| pulsegen | 28 | 23.2 | 28.8 | 648 |
| tap | 14 | 0.1 | 0.4 | 2 |
| tiehi | 14 | 0.2 | 0.2 | 2 |
| tielo | 14 | 0.2 | 0.5 | 3 |
| xnor2 | 14 | 4.7 | 5.9 | 66 |
| xor2 | 14 | 4.4 | 5.9 | 62 |
