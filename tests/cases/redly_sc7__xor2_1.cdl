* xor2_1, written by hand: X = A^B; nor2 of one finger drives Xn (pfets A at Xn - B), then X = ~((A&B)|Xn): nfet stack A (at X) - B and Xn to VGND, pfets (A || B) at X then Xn to VPWR
.SUBCKT redly_sc7__xor2_1 A B X VGND VNB VPB VPWR
XMN1 Xn A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 Xn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xn A px VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 px B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN3 X A na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 na1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 X Xn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP3 X A p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 X B p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 p Xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
