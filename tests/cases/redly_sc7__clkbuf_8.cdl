* clkbuf_8, written by hand: X = A through two inverters, A -> Xb of four fingers, Xb -> X of eight fingers, 0.52 / 0.79 um each, shown summed
.SUBCKT redly_sc7__clkbuf_8 A X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP1 Xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
XMN2 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15
XMP2 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=6.32 l=0.15
.ENDS
