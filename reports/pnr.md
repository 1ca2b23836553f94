# Block redly_pipeline on redly_sc7 (OpenROAD-flow-scripts, make pnr)

- flow (floorplan to final GDS): 60 s; all of make pnr with checks: 77 s
- die area 2328.06 um^2, core area 1523.96 um^2, utilisation 0.45546
- router DRC violations: 0
- merged GDS: Magic drc(full) 0 errors, KLayout sky130A_mr.drc 0 errors
- LVS (Magic extraction vs routed netlist + hand-written cell CDL): Circuits match uniquely.

| corner | worst setup slack (ns) | worst hold slack (ns) | latch paths timed | STA warnings |
|---|---|---|---|---|
| tt_025C_1v80 | 2.5504 | 0.3213 | yes | 0 |
| ss_100C_1v60 | 2.2504 | 0.1493 | yes | 0 |
| ff_n40C_1v95 | 2.7049 | 0.2455 | yes | 0 |

| cell | count |
|---|---|
| buf_2 | 9 |
| buf_4 | 1 |
| decap_4 | 1 |
| decap_8 | 1 |
| dlytrim1_1 | 5 |
| dlytrim1_2 | 1 |
| dlytrim1_4 | 1 |
| dlytrim2_1 | 1 |
| dlytrim2_2 | 1 |
| dlytrim2_4 | 1 |
| dlytrim3_1 | 2 |
| dlytrim3_2 | 1 |
| dlytrim3_4 | 1 |
| fill_1 | 22 |
| fill_2 | 22 |
| fill_4 | 170 |
| inv_1 | 2 |
| inv_2 | 1 |
| inv_4 | 1 |
| inv_8 | 1 |
| plat_1 | 6 |
| plat_2 | 2 |
| pulsegen_2 | 1 |
| pulsegen_4 | 1 |
| tap_2 | 18 |
| tiehi_1 | 1 |
| tielo_1 | 1 |
| total | 275 |


result: clean
