* nand3_4, written by hand: Y = ~(A&B&C), four fingers: four separate nfet stacks A (at Y) - B - C to VGND, pfets A, B, C in parallel (summed) to VPWR
.SUBCKT redly_sc7__nand3_4 A B C Y VGND VNB VPB VPWR
XMN1 Y A na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 na1 B nb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 nb1 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Y A na2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 na2 B nb2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN6 nb2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN7 Y A na3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN8 na3 B nb3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN9 nb3 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN10 Y A na4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN11 na4 B nb4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN12 nb4 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
