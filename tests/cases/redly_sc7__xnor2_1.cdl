* xnor2_1, written by hand: Y = ~(A^B); nand2 of one finger drives Yn (nfets A at Yn - B), then Y = ~((A|B)&Yn): nfets (A || B) at Y then Yn to VGND, pfet stack A (at Y) - B and Yn to VPWR
.SUBCKT redly_sc7__xnor2_1 A B Y VGND VNB VPB VPWR
XMN1 Yn A nn VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 nn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Yn A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Yn B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN3 Y A n VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Y B n VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 n Yn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP3 Y A pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 pa1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 Y Yn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
