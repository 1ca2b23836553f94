* dly_1, written by hand: X = A through four inverters, the middle two of
* long channels (L 0.8 um) for delay; the output inverter of 1 finger(s)
* 0.52 / 0.79 um, the others one finger
.SUBCKT redly_sc7__dly_1 A X VGND VNB VPB VPWR
XMN1 d1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP1 d1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMN2 d2 d1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.8
XMP2 d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.8
XMN3 d3 d2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.8
XMP3 d3 d2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.8
XMN4 X d3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP4 X d3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
