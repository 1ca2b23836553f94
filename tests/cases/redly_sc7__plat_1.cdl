* plat_1, written by hand from the paper's Fig. 10 latch with a clocked keeper:
* tri-state inverter D -> X: nfets D, P in series to VGND (b their middle node),
* pfets D, PN in series to VPWR (a); forward inverter X -> Y; clocked keeper
* Y -> X: nfets PN, Y in series to VGND (e), pfets Y, P in series to VPWR (c);
* output inverter X -> Q (1 finger).
.SUBCKT redly_sc7__plat_1 D P PN Q VGND VNB VPB VPWR
XN1 X D b VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN2 b P VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XP1 a D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XP2 X PN a VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN3 Y X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XP3 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN4 X PN e VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN5 e Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XP4 X Y c VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 c P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN6 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XP6 Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ENDS
