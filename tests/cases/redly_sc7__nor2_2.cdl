* nor2_2, written by hand: Y = ~(A|B), two fingers: nfets A and B in parallel (summed) to VGND, two separate pfet stacks A (at Y) - B to VPWR
.SUBCKT redly_sc7__nor2_2 A B Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Y A p2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
