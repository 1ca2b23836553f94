# Characterisation time

Made by `make char` (and by `make regen` into its own folder): extraction and every cell at every corner below, ngspice sessions `jobs` at a time, each on one core.

- cores: 2
- jobs: 2
- corners: 3 (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)
- cells: 27
- extraction: 10 s
- wall: 629 s (10.5 min)

| cell family | cell-corners | core-seconds per cell-corner (mean) | max | total core-seconds |
|---|---:|---:|---:|---:|
| buf | 6 | 4.8 | 6.3 | 29 |
| decap | 6 | 3.4 | 4.3 | 21 |
| dlytrim1 | 9 | 7.5 | 10.5 | 67 |
| dlytrim2 | 9 | 13.8 | 18.5 | 124 |
| dlytrim3 | 9 | 36.6 | 43.2 | 329 |
| fill | 9 | 3.4 | 3.9 | 31 |
| inv | 12 | 4.6 | 7.1 | 55 |
| plat | 6 | 37.8 | 44.8 | 227 |
| pulsegen | 6 | 52.7 | 64.3 | 316 |
| tap | 3 | 3.3 | 4.0 | 10 |
| tiehi | 3 | 3.4 | 4.3 | 10 |
| tielo | 3 | 3.4 | 4.2 | 10 |
