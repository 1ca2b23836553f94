# Characterisation time

Made by `make char` (and by `make regen` into its own folder): extraction and every cell at every corner below, ngspice sessions `jobs` at a time, each on one core.

- cores: 2
- jobs: 2
- corners: 13 (ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80, sf_025C_1v80, fs_025C_1v80)
- cells: 28
- extraction: 12 s
- wall: 1056 s (17.6 min)

| cell family | cell-corners | core-seconds per cell-corner (mean) | max | total core-seconds |
|---|---:|---:|---:|---:|
| buf | 26 | 0.6 | 0.8 | 17 |
| decap | 26 | 0.1 | 0.1 | 2 |
| diode | 13 | 0.1 | 0.1 | 1 |
| dlytrim1 | 39 | 2.2 | 3.2 | 87 |
| dlytrim2 | 39 | 6.0 | 7.8 | 235 |
| dlytrim3 | 39 | 16.1 | 21.3 | 629 |
| fill | 39 | 0.1 | 0.1 | 2 |
| inv | 52 | 0.5 | 1.0 | 26 |
| plat | 26 | 25.1 | 35.6 | 652 |
| pulsegen | 26 | 16.6 | 20.8 | 433 |
| tap | 13 | 0.1 | 0.2 | 1 |
| tiehi | 13 | 0.1 | 0.2 | 1 |
| tielo | 13 | 0.1 | 0.2 | 1 |
