* buf_4, written by hand: input inverter of two fingers, output inverter of four
.SUBCKT redly_sc7__buf_4 A X VGND VNB VPB VPWR
XMN1 nb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 nb A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMN2 X nb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP2 X nb VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
