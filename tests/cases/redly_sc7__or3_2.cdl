* or3_2, written by hand: X = A|B|C; nor3 of one finger (pfets A at Xb, B, C in series) drives Xb, inverter of two fingers Xb -> X
.SUBCKT redly_sc7__or3_2 A B C X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 Xb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Xb C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 B pb1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 pb1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN4 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP4 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
