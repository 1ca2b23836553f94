* fa_2, written by hand: COUT = maj(A,B,CIN), SUM = A^B^CIN; Cb stage of one finger as maj3's (nfets A at Cb then (B || CIN), beside B - CIN; pfets (A || (B - CIN)) at Cb then (B || CIN)), inverter of two fingers Cb -> COUT; Sb stage of one finger: nfets (A || B || CIN) at Sb then Cb, beside A - B - CIN, to VGND; pfets ((A - B - CIN) || Cb) at Sb then (A || B || CIN) to VPWR; inverter of two fingers Sb -> SUM
.SUBCKT redly_sc7__fa_2 A B CIN COUT SUM VGND VNB VPB VPWR
XMN1 Cb A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 n1 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 Cb B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 n2 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Cb A p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Cb B p2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 p2 CIN p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 p1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN6 COUT Cb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP6 COUT Cb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XMN7 Sb A n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN8 Sb B n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN9 Sb CIN n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN10 n3 Cb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN11 Sb A n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN12 n4 B n5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN13 n5 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP7 Sb A p4 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP8 p4 B p5 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP9 p5 CIN p3 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP10 Sb Cb p3 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP11 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP12 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP13 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN14 SUM Sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP14 SUM Sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
