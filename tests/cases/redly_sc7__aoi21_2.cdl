* aoi21_2, written by hand: Y = ~((A1&A2)|B1), two fingers: two separate nfet stacks A1 (at Y) - A2 and B1 (summed) to VGND; pfets (A1 || A2) at Y to one common node p, then B1 to VPWR, all summed
.SUBCKT redly_sc7__aoi21_2 A1 A2 B1 Y VGND VNB VPB VPWR
XMN1 Y A1 na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 na1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Y A1 na2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 na2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Y A1 p VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP2 Y A2 p VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP3 p B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
