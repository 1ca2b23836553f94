* tiehi_1, written by hand: diode-connected nfet holds the pull-up's gate low
.SUBCKT redly_sc7__tiehi_1 HI VGND VNB VPB VPWR
XMD lo lo VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
