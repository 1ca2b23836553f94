* nand2_2, written by hand: Y = ~(A&B), two fingers: two separate nfet stacks A (at Y) - B to VGND, pfets A and B in parallel (summed) to VPWR
.SUBCKT redly_sc7__nand2_2 A B Y VGND VNB VPB VPWR
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Y A n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
