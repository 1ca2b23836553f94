* tielo_1, written by hand: a diode-connected pfet holds the gates of four
* parallel pull-down nfets (0.52 um each) high
.SUBCKT redly_sc7__tielo_1 LO VGND VNB VPB VPWR
XMD hi hi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN LO hi VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
.ENDS
