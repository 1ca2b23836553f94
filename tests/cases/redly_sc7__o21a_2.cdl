* o21a_2, written by hand: X = (A1|A2)&B1; oai21 of one finger drives Xb (nfets (A1 || A2) at Xb then B1; pfets A1 at Xb - A2, B1), inverter of two fingers Xb -> X
.SUBCKT redly_sc7__o21a_2 A1 A2 B1 X VGND VNB VPB VPWR
XMN1 Xb A1 n VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 Xb A2 n VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 n B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A1 pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Xb B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN4 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP4 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
