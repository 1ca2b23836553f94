* or2_2, written by hand: X = A|B; nor2 of one finger (pfets A at Xb, B in series) drives Xb, inverter of two fingers Xb -> X
.SUBCKT redly_sc7__or2_2 A B X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 Xb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN3 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP3 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
