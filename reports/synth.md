# Synthesis onto redly_sc7 beside sky130_fd_sc_hd

Yosys `synth -flatten`, `dfflibmap` (designs with flip-flops), `abc -liberty`, `opt_clean`, `stat -liberty` on redly_sc7__tt_025C_1v80.lib and sky130_fd_sc_hd__tt_025C_1v80.lib; cells and area are stat's (Liberty areas, no tie, tap or fill cells).  Equivalence: Yosys equiv_make, equiv_simple, equiv_induct of the mapped netlist against the RTL, over the library's Verilog models (redly_sc7.v) and the kit's Liberty functions.

| design | library | cells | area (um^2) | redly / hd | equivalence |
|---|---|---|---|---|---|
| adder8 | redly_sc7 | 24 | 227.7 | 1.03 | proven (11 of 11 signals) |
| adder8 | sky130_fd_sc_hd | 24 | 220.2 |  | proven (11 of 11 signals) |
| counter8 | redly_sc7 | NOT MAPPED: 8 flip-flops ($_DFFE_PN0P_), no redly_sc7 cell for them | - | - | logic alone proven (8 of 8 signals), flip-flops left as Yosys cells |
| counter8 | sky130_fd_sc_hd | 24 | 306.5 |  | proven (8 of 8 signals) |
| gcd | redly_sc7 | NOT MAPPED: 35 flip-flops ($_DFFE_PP_, $_DFF_P_), no redly_sc7 cell for them | - | - | logic alone proven (824 of 824 signals), flip-flops left as Yosys cells |
| gcd | sky130_fd_sc_hd | 189 | 2107.0 |  | proven (836 of 836 signals) |

## Cells

- adder8 on redly_sc7: maj3_1 x8, xnor2_1 x16
- adder8 on sky130_fd_sc_hd: maj3_1 x8, xnor2_1 x16
- counter8 on redly_sc7: and2_1 x1, and3_1 x1, aoi21_1 x1, clkinv_1 x4, nand4_1 x2, nor2_1 x1, nor4_1 x1, oai21_1 x1, xnor2_1 x3, xor2_1 x2; left to Yosys: $_DFFE_PN0P_ x8
- counter8 on sky130_fd_sc_hd: a31oi_1 x1, and4_1 x1, clkinv_1 x1, dfrtp_1 x8, nand2_1 x2, nand3_1 x1, nand4_1 x1, nor2_1 x2, xnor2_1 x4, xor2_1 x3
- gcd on redly_sc7: a21o_1 x6, and2_1 x17, and3_1 x2, aoi21_1 x13, clkinv_1 x21, nand2_1 x39, nand3_1 x33, nand4_1 x32, nor2_1 x18, nor3_1 x2, nor4_1 x3, o21a_1 x1, oai21_1 x2, or2_1 x9, xnor2_1 x22, xor2_1 x1; left to Yosys: $_DFFE_PP_ x32, $_DFF_P_ x3
- gcd on sky130_fd_sc_hd: a21oi_1 x1, a221o_1 x16, a311oi_1 x3, a31oi_1 x3, a32o_1 x1, and2_0 x16, clkinv_1 x8, dfxtp_1 x3, edfxtp_1 x32, maj3_1 x1, mux2_1 x12, nand2_1 x13, nand2b_1 x9, nand3_1 x1, nor2_1 x10, nor2b_1 x11, nor3_1 x1, nor3b_1 x1, nor4_1 x3, o21ai_0 x9, o21ba_1 x1, o221a_1 x1, o22ai_1 x1, o311ai_0 x3, o31ai_1 x1, or2_0 x3, or4_1 x1, xnor2_1 x16, xor2_1 x8

## Not mapped or not proven

- counter8 on redly_sc7__tt_025C_1v80.lib: Yosys cells left unmapped: $_DFFE_PN0P_ x8; the library has no flip-flop for them; dfflibmap: FF counter8.$auto$ff.cc:337:slice$95 (type $_DFFE_PN0P_) cannot be legalized: dffs with async set or reset are not supported. The logic alone maps to 17 cells, 115.0 um^2 (sky130_fd_sc_hd's logic alone: 106.4 um^2).
- gcd on redly_sc7__tt_025C_1v80.lib: Yosys cells left unmapped: $_DFFE_PP_ x32, $_DFF_P_ x3; the library has no flip-flop for them; dfflibmap: FF gcd.$auto$ff.cc:337:slice$386 (type $_DFFE_PP_) cannot be legalized: D flip-flops are not supported. The logic alone maps to 221 cells, 1280.9 um^2 (sky130_fd_sc_hd's logic alone: 1086.0 um^2).
