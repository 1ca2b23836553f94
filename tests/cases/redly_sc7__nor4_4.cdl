* nor4_4, written by hand: Y = ~(A|B|C|D), four fingers: nfets A, B, C, D in parallel (summed) to VGND, four separate pfet stacks A (at Y) - B - C - D to VPWR
.SUBCKT redly_sc7__nor4_4 A B C D Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMN3 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMN4 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP1 Y A pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 B pb1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 pb1 C pc1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 pc1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 Y A pa2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP6 pa2 B pb2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP7 pb2 C pc2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP8 pc2 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP9 Y A pa3 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP10 pa3 B pb3 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP11 pb3 C pc3 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP12 pc3 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP13 Y A pa4 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP14 pa4 B pb4 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP15 pb4 C pc4 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP16 pc4 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
