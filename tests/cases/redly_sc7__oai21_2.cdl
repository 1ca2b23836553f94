* oai21_2, written by hand: Y = ~((A1|A2)&B1), two fingers: nfets (A1 || A2) at Y to one common node n, then B1 to VGND, all summed; two separate pfet stacks A1 (at Y) - A2 and B1 (summed) to VPWR
.SUBCKT redly_sc7__oai21_2 A1 A2 B1 Y VGND VNB VPB VPWR
XMN1 Y A1 n VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN2 Y A2 n VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN3 n B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Y A1 pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Y A1 pa2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 pa2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
