* maj3_2, written by hand: X = (A&B)|(A&C)|(B&C); Xb stage of one finger: nfets A (at Xb) then (B || C), beside B (at Xb) - C, to VGND; pfets (A || (B - C)) at Xb then (B || C) to VPWR; inverter of two fingers Xb -> X
.SUBCKT redly_sc7__maj3_2 A B C X VGND VNB VPB VPWR
XMN1 Xb A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 n1 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Xb B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Xb B p2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 p2 C p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN6 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP6 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
