* inv_2, written by hand: two fingers, shown here as one device each of the summed width
.SUBCKT redly_sc7__inv_2 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
