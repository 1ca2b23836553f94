* xnor2_2, written by hand: Y = ~(A^B); nand2 of one finger drives Yn (nfets A at Yn - B), then Y = ~((A|B)&Yn) of two fingers: nfets (A || B) at Y to one common node n then Yn to VGND, summed; two separate pfet stacks A (at Y) - B and Yn (summed) to VPWR
.SUBCKT redly_sc7__xnor2_2 A B Y VGND VNB VPB VPWR
XMN1 Yn A nn VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 nn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Yn A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Yn B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN3 Y A n VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN4 Y B n VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN5 n Yn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP3 Y A pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 pa1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 Y A pa2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP6 pa2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP7 Y Yn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
