* nand2_1, written by hand: Y = ~(A&B); nfets A (at Y) and B in series to VGND, pfets A and B in parallel to VPWR
.SUBCKT redly_sc7__nand2_1 A B Y VGND VNB VPB VPWR
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
