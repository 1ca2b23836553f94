* or3_4, written by hand: X = A|B|C; nor3 of two fingers (two separate pfet stacks A at Xb - B - C) drives Xb, inverter of four fingers Xb -> X
.SUBCKT redly_sc7__or3_4 A B C X VGND VNB VPB VPWR
XMN1 Xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN2 Xb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMN3 Xb C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP1 Xb A pa1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 pa1 B pb1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 pb1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP4 Xb A pa2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP5 pa2 B pb2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP6 pb2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN4 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XMP7 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
