# Figures not yet met

Rendered by `make targets` from `targets.toml` and the reports the `measured by` targets write; edit the data file, never this table.  No release is cut while this list holds a row.

| figure | target | now | measured by | issue |
|---|---|---|---|---|
| trim authority: at each of tt, ss and ff, some pulsegen_2 code whose pulse (into ten plat_1) is 1.25x to 1.5x the latch's minimum pulse width at that corner | a code in the band at every corner | no code in the band at tt (code 0 1.91x), ss (code 0 2.13x), ff (code 0 1.79x) | `make verify` | #12 |
| pair hold time to CLK at tt, at the code in that band | <= 300 ps | 372 ps (code 0) | `make compare` | #12 |
| pulsed pair Tcq + Tsu at tt and ss (pulsegen_2 / 10 + plat_1 at its working code), no worse than when the pair issue was filed | <= 75 and 56 ps | 61.0 and 83.1 ps | `make compare` | #12 |
| logic family cells drawn, clean, matched and characterised (the issue's list: gates in every drive, dly, conb_1, dfxtp, dfrtp) | every cell listed | 33 of 76; not yet: nand4_4, nor4_4, xnor2_2, mux2i_2, mux2_4, ha_1, ha_2, fa_1, fa_2, dfxtp_1, dfxtp_2, dfrtp_1, dfrtp_2; drawn, held out of the library (characterising them would take CI past its hour): nand2_4, nand2_8, nand3_2, nand3_4, nand4_2, nor2_4, nor2_8, nor3_2, nor3_4, nor4_2, and2_2, and2_4, and3_2, and3_4, or2_2, or2_4, or3_2, or3_4, aoi21_2, oai21_2, aoi22_1, aoi22_2, oai22_1, oai22_2, a21o_2, o21a_2, xor2_2, mux2_2, maj3_2, clkbuf_16 | `make lib` | #14 |
| logic family area vs each cell's sky130_fd_sc_hd namesake, geomean over the family (our rows are 0.875x as high) | <= 0.90x | 1.064x | `make compare-logic` | #14 |
| RTL mapped by Yosys onto redly alone and proven equal to it: an 8-bit adder, an 8-bit counter, ORFS's gcd | all three | adder8; not yet counter8, gcd (no flip-flop cell) | `make synth` | #14 |
| Liberty corners (every cell working there), and skew corners in the trim verification | the 16 corners sky130_fd_sc_hd ships, plus sf and fs in make verify | 12 of 16 kit corners (none at ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44) | `make char, make verify` | #13 |
| full re-characterisation of every cell at every corner, 2 cores | <= 20 min | 36.0 min for 14 corners | `make char` | #13 |
| pulsed latches timed with an ideal clock (as a flow runs before its clock tree): setup and hold no more optimistic than with the clock propagated | <= 5 ps against ngspice | 950 ps optimistic (a pulse of no width) | `make pair` | #11 |
| setup and hold of the Liberty against ngspice, pulsegen_2 clocking ten plat_1 (tt ss ff, every code, both data values): how much later an arrival, or earlier a change, OpenSTA allows | <= 5 ps | 28.8 ps | `make pair` | #11 |

## Met

| figure | target | value when met | met on | now | issue |
|---|---|---|---|---|---|
| pulsed pair area per bit (plat_1 + pulsegen_2 / 10) vs sky130_fd_sc_hd__dfxtp_1 | <= 0.75x | 0.72x (14.3 vs 20.0 um^2) | 2026-12-17 | 0.72x (14.3 vs 20.0 um^2) | #12 |
| plat_1 area vs sky130_fd_sc_hd__dlxtp_1 | <= 0.85x | 0.73x (10.9 vs 15.0 um^2) | 2026-12-17 | 0.73x (10.9 vs 15.0 um^2) | #12 |
| plat_1 and plat_2 write a 1 and a 0 at every corner the kit ships, with a pulse under 1 ns | all 16 kit corners | works at all 16 kit corners | 2026-12-17 | works at all 16 kit corners | #12 |
| logic family FO4 delay vs each cell's sky130_fd_sc_hd namesake on one bench after extraction, geomean over the family | <= 1.0x | 0.797x and 0.765x (tt, ss) | 2026-12-17 | 0.777x and 0.741x (tt, ss) | #14 |
| conb_1 area vs sky130_fd_sc_hd__conb_1 (both constants in one cell) | <= 1.0x | 0.87x | 2026-12-17 | 0.87x | #14 |
| setup and hold slacks of that pair, OpenSTA against ngspice | within 10 % | 7.7 % | 2026-12-16 | 6.3 % | #11 |
