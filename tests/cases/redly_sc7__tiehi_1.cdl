* tiehi_1, written by hand: a diode-connected nfet holds the gates of eight
* parallel pull-up pfets (0.79 um each) low
.SUBCKT redly_sc7__tiehi_1 HI VGND VNB VPB VPWR
XMD lo lo VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=6.32 l=0.15
.ENDS
