* inv_1, written by hand from the schematic: Y = !A
.SUBCKT redly_sc7__inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
