* clkbuf_1, written by hand: X = A through two inverters, A -> Xb of one finger, Xb -> X of one fingers, 0.52 / 0.79 um each, shown summed
.SUBCKT redly_sc7__clkbuf_1 A X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN2 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP2 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
