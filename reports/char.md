# Characterisation time

Made by `make char` (and by `make regen` into its own folder): extraction and every cell at every corner below, ngspice sessions `jobs` at a time, each on one core.

- cores: 2
- jobs: 2
- corners: 13 (ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80, sf_025C_1v80, fs_025C_1v80)
- cells: 28
- extraction: 26 s
- wall: 1901 s (31.7 min)

| cell family | cell-corners | core-seconds per cell-corner (mean) | max | total core-seconds |
|---|---:|---:|---:|---:|
| buf | 26 | 1.3 | 1.5 | 33 |
| decap | 26 | 0.1 | 0.1 | 3 |
| diode | 13 | 0.2 | 0.2 | 2 |
| dlytrim1 | 39 | 3.9 | 5.0 | 152 |
| dlytrim2 | 39 | 10.4 | 12.9 | 404 |
| dlytrim3 | 39 | 29.7 | 35.0 | 1156 |
| fill | 39 | 0.1 | 0.1 | 3 |
| inv | 52 | 1.0 | 2.1 | 52 |
| plat | 26 | 46.3 | 52.0 | 1204 |
| pulsegen | 26 | 28.1 | 32.9 | 731 |
| tap | 13 | 0.2 | 0.2 | 2 |
| tiehi | 13 | 0.2 | 0.3 | 3 |
| tielo | 13 | 0.2 | 0.2 | 2 |
