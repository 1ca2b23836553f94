* nand2_8, written by hand: Y = ~(A&B), eight fingers: eight separate nfet stacks A (at Y) - B to VGND, pfets A and B in parallel (summed) to VPWR
.SUBCKT redly_sc7__nand2_8 A B Y VGND VNB VPB VPWR
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Y A n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 Y A n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN6 n3 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN7 Y A n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN8 n4 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN9 Y A n5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN10 n5 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN11 Y A n6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN12 n6 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN13 Y A n7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN14 n7 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN15 Y A n8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN16 n8 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=6.32 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=6.32 l=0.15
.ENDS
