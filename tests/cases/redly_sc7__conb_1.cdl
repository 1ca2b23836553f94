* conb_1, written by hand: an n+ poly resistor (0.33 um wide, 0.63 um long)
* from VPWR to HI and another from VGND to LO
.SUBCKT redly_sc7__conb_1 HI LO VGND VNB VPB VPWR
XR1 VPWR HI sky130_fd_pr__res_generic_po w=0.33 l=0.63
XR2 VGND LO sky130_fd_pr__res_generic_po w=0.33 l=0.63
.ENDS
