* clkbuf_4, written by hand: X = A through two inverters, A -> Xb of two fingers, Xb -> X of four fingers, 0.52 / 0.79 um each, shown summed
.SUBCKT redly_sc7__clkbuf_4 A X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMN2 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP2 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
