* or2_4, written by hand: X = A|B; nor2 of two fingers (two separate pfet stacks A at Xb - B) drives Xb, inverter of four fingers Xb -> X
.SUBCKT redly_sc7__or2_4 A B X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN2 Xb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Xb A p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 Xb A p2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN3 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP5 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
