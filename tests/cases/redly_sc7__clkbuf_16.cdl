* clkbuf_16, written by hand: X = A through two inverters, A -> Xb of eight fingers, Xb -> X of sixteen fingers, 0.52 / 0.79 um each, shown summed
.SUBCKT redly_sc7__clkbuf_16 A X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15
XMP1 Xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=6.32 l=0.15
XMN2 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=8.32 l=0.15
XMP2 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=12.64 l=0.15
.ENDS
