* and3_1, written by hand: X = A&B&C; nand3 of one finger (nfets A at Xb, B, C in series) drives Xb, inverter of one finger Xb -> X
.SUBCKT redly_sc7__and3_1 A B C X VGND VNB VPB VPWR
XMN1 Xb A na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 na1 B nb1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 nb1 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Xb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Xb C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN4 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP4 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
