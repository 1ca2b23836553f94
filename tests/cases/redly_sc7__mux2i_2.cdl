* mux2i_2, written by hand: Y = ~((A0&~S)|(A1&S)); inverter S -> Sb of one finger, then two fingers: separate nfet stacks A0 (at Y) - Sb and A1 (at Y) - S, two of each, to VGND; pfets (A0 || Sb) at Y to one common node p then (A1 || S) to VPWR, summed
.SUBCKT redly_sc7__mux2i_2 A0 A1 S Y VGND VNB VPB VPWR
XMN1 Sb S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN2 Y A0 na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 na1 Sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Y A1 nb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 nb1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN6 Y A0 na2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN7 na2 Sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN8 Y A1 nb2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN9 nb2 S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP2 Y A0 p VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP3 Y Sb p VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP4 p A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP5 p S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
