* and2_1, written by hand: X = A&B; nand2 of one finger (nfets A at Xb, B in series) drives Xb, inverter of one finger Xb -> X
.SUBCKT redly_sc7__and2_1 A B X VGND VNB VPB VPWR
XMN1 Xb A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Xb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN3 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP3 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
