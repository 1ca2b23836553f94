* plat_2, written by hand from the paper's Fig. 10 latch:
* tri-state inverter D -> X enabled by P (nfet at VGND) and PN (pfet at VPWR);
* its pfet stack is two stacks in parallel (a, a2 their middle nodes),
* keeper: forward inverter X -> Y and weak long-channel feedback Y -> X,
* output inverter X -> Q with 2 finger(s).
.SUBCKT redly_sc7__plat_2 D P PN Q VGND VNB VPB VPWR
XP1 a PN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XP2 X D a VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XP1b a2 PN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XP2b X D a2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN1 X D b VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN2 b P VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XN3 Y X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XP3 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN4 X Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.0
XP4 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XN5 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15
XP5 Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
.ENDS
