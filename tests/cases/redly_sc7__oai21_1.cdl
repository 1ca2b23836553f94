* oai21_1, written by hand: Y = ~((A1|A2)&B1); nfets (A1 || A2) at Y, then B1 to VGND; pfets A1 (at Y) - A2 in series, B1 beside them, to VPWR
.SUBCKT redly_sc7__oai21_1 A1 A2 B1 Y VGND VNB VPB VPWR
XMN1 Y A1 n VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 Y A2 n VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 n B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A1 pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
