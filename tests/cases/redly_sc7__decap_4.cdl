* decap_4, written by hand: nfet gate on VPWR, pfet gate on VGND, L 0.83 um
.SUBCKT redly_sc7__decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.83
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.83
.ENDS
