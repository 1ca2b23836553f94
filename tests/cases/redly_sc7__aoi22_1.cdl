* aoi22_1, written by hand: Y = ~((A1&A2)|(B1&B2)); nfet stacks A1 (at Y) - A2 and B1 (at Y) - B2 to VGND; pfets (A1 || A2) at Y, then (B1 || B2) to VPWR
.SUBCKT redly_sc7__aoi22_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XMN1 Y A1 na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 na1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Y B1 nb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 nb1 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Y A1 p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Y A2 p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 p B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 p B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
