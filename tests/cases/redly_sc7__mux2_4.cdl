* mux2_4, written by hand: X = (A0&~S)|(A1&S); inverter S -> Sb, mux2i stage of two fingers drives Xb (separate nfet stacks A0 at Xb - Sb and A1 at Xb - S, two of each; pfets (A0 || Sb) at Xb to one common node p then (A1 || S), summed), inverter of four fingers Xb -> X
.SUBCKT redly_sc7__mux2_4 A0 A1 S X VGND VNB VPB VPWR
XMN1 Sb S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN2 Xb A0 na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 na1 Sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Xb A1 nb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 nb1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN6 Xb A0 na2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN7 na2 Sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN8 Xb A1 nb2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN9 nb2 S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP2 Xb A0 p VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP3 Xb Sb p VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP4 p A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP5 p S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMN10 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP6 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
