* a21o_2, written by hand: X = (A1&A2)|B1; aoi21 of one finger drives Xb (nfets A1 at Xb - A2, B1; pfets (A1 || A2) at Xb then B1), inverter of two fingers Xb -> X
.SUBCKT redly_sc7__a21o_2 A1 A2 B1 X VGND VNB VPB VPWR
XMN1 Xb A1 na1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 na1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 Xb B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 Xb A1 p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP2 Xb A2 p VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMP3 p B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN4 X Xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XMP4 X Xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
