* oai22_2, written by hand: Y = ~((A1|A2)&(B1|B2)), two fingers: nfets (A1 || A2) at Y to one common node n, then (B1 || B2) to VGND, all summed; separate pfet stacks A1 (at Y) - A2 and B1 (at Y) - B2, two of each, to VPWR
.SUBCKT redly_sc7__oai22_2 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XMN1 Y A1 n VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN2 Y A2 n VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN3 n B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN4 n B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Y A1 pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Y B1 pb1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 pb1 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 Y A1 pa2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP6 pa2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP7 Y B1 pb2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP8 pb2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
