# Block redly_pipeline on redly_sc7 (OpenROAD-flow-scripts, make pnr)

- flow (floorplan to final GDS): 118 s; all of make pnr with checks: 156 s
- die area 2064.34 um^2, core area 1330.18 um^2, utilisation 0.45679
- router DRC violations: 0
- merged GDS: Magic drc(full) 0 errors, KLayout sky130A_mr.drc 0 errors
- LVS (Magic extraction vs routed netlist + hand-written cell CDL): Circuits match uniquely.

| corner | worst setup slack (ns) | worst hold slack (ns) | latch paths timed | STA warnings |
|---|---|---|---|---|
| tt_025C_1v80 | 2.5378 | 0.2814 | yes | 0 |
| ss_100C_1v60 | 2.2258 | 0.0963 | yes | 0 |
| ff_n40C_1v95 | 2.7038 | 0.2181 | yes | 0 |

| cell | count |
|---|---|
| buf_2 | 6 |
| buf_4 | 1 |
| clkbuf_2 | 3 |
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
| fill_1 | 20 |
| fill_2 | 30 |
| fill_4 | 142 |
| inv_1 | 2 |
| inv_2 | 1 |
| inv_4 | 1 |
| inv_8 | 1 |
| plat_1 | 6 |
| plat_2 | 2 |
| pulsegen_2 | 1 |
| pulsegen_4 | 1 |
| tap_2 | 17 |
| tiehi_1 | 1 |
| tielo_1 | 1 |
| total | 252 |


result: clean
