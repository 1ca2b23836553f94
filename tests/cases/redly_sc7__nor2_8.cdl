* nor2_8, written by hand: Y = ~(A|B), eight fingers: nfets A and B in parallel (summed) to VGND, eight separate pfet stacks A (at Y) - B to VPWR
.SUBCKT redly_sc7__nor2_8 A B Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15
XMP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Y A p2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 Y A p3 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP6 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP7 Y A p4 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP8 p4 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP9 Y A p5 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP10 p5 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP11 Y A p6 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP12 p6 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP13 Y A p7 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP14 p7 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP15 Y A p8 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP16 p8 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
