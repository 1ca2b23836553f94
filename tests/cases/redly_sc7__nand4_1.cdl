* nand4_1, written by hand: Y = ~(A&B&C&D); nfets A (at Y), B, C, D in series to VGND, pfets A, B, C, D in parallel to VPWR
.SUBCKT redly_sc7__nand4_1 A B C D Y VGND VNB VPB VPWR
XMN1 Y A na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 na1 B nb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 nb1 C nc1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 nc1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
