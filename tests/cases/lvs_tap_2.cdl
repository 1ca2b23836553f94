* inv_1 | tap_2, written by hand: the tap ties the inverter's nwell to VPWR
* and its substrate to VGND, so the bulks sit on the rails
.SUBCKT lvs_tap_2 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
