* nor4_1, written by hand: Y = ~(A|B|C|D); nfets A, B, C, D in parallel to VGND, pfets A (at Y), B, C, D in series to VPWR
.SUBCKT redly_sc7__nor4_1 A B C D Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 B pb1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 pb1 C pc1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 pc1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
