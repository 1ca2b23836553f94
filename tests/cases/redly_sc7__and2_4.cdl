* and2_4, written by hand: X = A&B; nand2 of two fingers (two separate stacks A at Xb - B) drives Xb, inverter of four fingers Xb -> X
.SUBCKT redly_sc7__and2_4 A B X VGND VNB VPB VPWR
XMN1 Xb A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Xb A n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMP2 Xb B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMN5 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP3 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
