* clkinv_8, written by hand: Y = ~A, eight fingers of 0.52 / 0.79 um, shown as one device each of the summed width
.SUBCKT redly_sc7__clkinv_8 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=6.32 l=0.15
.ENDS
