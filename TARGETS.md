# Figures not yet met

Rendered by `make targets` from `targets.toml` and the reports the `measured by` targets write; edit the data file, never this table.  No release is cut while this list holds a row.

| figure | target | now | measured by | issue |
|---|---|---|---|---|
| pulsed pair area per bit (plat_1 + pulsegen_2 / 10) vs sky130_fd_sc_hd__dfxtp_1 | <= 0.75x | 1.15x (23.1 vs 20.0 um^2) | `make area` | #12 |
| plat_1 area vs sky130_fd_sc_hd__dlxtp_1 | <= 0.85x | 1.31x (19.7 vs 15.0 um^2) | `make area` | #12 |
| trim authority: at each of tt, ss and ff, some pulsegen_2 code whose pulse (into ten plat_1) is 1.25x to 1.5x the latch's minimum pulse width at that corner | a code in the band at every corner | no code in the band at tt (code 0 1.72x), ss (code 0 2.18x) | `make verify` | #12 |
| pair hold time to CLK at tt, at the code in that band | <= 300 ps | 415 ps (code 0) | `make compare` | #12 |
| tiehi_1 and tielo_1 area vs sky130_fd_sc_hd__conb_1 (which gives both) | each <= 1.0x | 2.62x and 1.46x | `make area` | #14 |
| Liberty corners, and skew corners in the trim verification | the 16 corners sky130_fd_sc_hd ships, plus sf and fs in make verify | 3 of 16 kit corners; sf, fs not verified | `make char, make verify` | #13 |
| full re-characterisation of every cell at every corner, 2 cores | <= 20 min | 10.5 min for 3 corners | `make char` | #13 |

## Met

| figure | target | value when met | met on | now | issue |
|---|---|---|---|---|---|
| (none yet) | | | | | |
