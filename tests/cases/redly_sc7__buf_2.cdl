* buf_2, written by hand: X = A through two inverters, each of two fingers 0.52 / 0.79 um
.SUBCKT redly_sc7__buf_2 A X VGND VNB VPB VPWR
XMN1 nb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 nb A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMN2 X nb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP2 X nb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
