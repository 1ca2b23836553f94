* nor4_2, written by hand: Y = ~(A|B|C|D), two fingers: nfets A, B, C, D in parallel (summed) to VGND, two separate pfet stacks A (at Y) - B - C - D to VPWR
.SUBCKT redly_sc7__nor4_2 A B C D Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN3 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN4 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Y A pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 B pb1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 pb1 C pc1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 pc1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 Y A pa2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP6 pa2 B pb2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP7 pb2 C pc2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP8 pc2 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
