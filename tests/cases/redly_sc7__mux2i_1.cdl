* mux2i_1, written by hand: Y = ~((A0&~S)|(A1&S)); inverter S -> Sb, then nfet stacks A0 (at Y) - Sb and A1 (at Y) - S to VGND, pfets (A0 || Sb) at Y then (A1 || S) to VPWR
.SUBCKT redly_sc7__mux2i_1 A0 A1 S Y VGND VNB VPB VPWR
XMN1 Sb S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN2 Y A0 na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 na1 Sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Y A1 nb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 nb1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP2 Y A0 p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Y Sb p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 p A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 p S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
