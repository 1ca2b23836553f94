* Hand-written test circuit for the pruned model files: an inverter of our
* devices (lvt pull-down, pfet pull-up) driving a weak standard-Vt special
* nfet, as a keeper would use it.
.subckt inv_keeper A Y Z VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XK Z Y VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XL Z Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
