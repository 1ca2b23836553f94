* ha_1, written by hand: COUT = A&B, SUM = A^B; nand2 of one finger drives Cb (nfets A at Cb - B), inverter of one finger Cb -> COUT; Sb stage of one finger: nfets (A || B) at Sb then Cb to VGND, pfet stack A (at Sb) - B and Cb to VPWR; inverter of one finger Sb -> SUM
.SUBCKT redly_sc7__ha_1 A B COUT SUM VGND VNB VPB VPWR
XMN1 Cb A nc VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 nc B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Cb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Cb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN3 COUT Cb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP3 COUT Cb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN4 Sb A ns VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 Sb B ns VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN6 ns Cb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP4 Sb A ps VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 ps B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP6 Sb Cb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN7 SUM Sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP7 SUM Sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
