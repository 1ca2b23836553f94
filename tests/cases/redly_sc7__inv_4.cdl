* inv_4, written by hand: four fingers of 0.52 / 0.79 um
.SUBCKT redly_sc7__inv_4 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
