* dlytrim3_4, written by hand: A -> inv1 -> n1 -> inv2 -> n2 -> inv3 -> n3 -> output inverter -> X.
* n1 and n2 each carry a bank of pfet capacitors (gate on the node, source and drain
* on the trim pin); bit k has 2^k units of W 0.79 L 0.15 in each bank, shown here merged.
.SUBCKT redly_sc7__dlytrim3_4 A T0 T1 T2 X VGND VNB VPB VPWR
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XN3 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN4 X n3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XP4 X n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
XC1_0 T0 n1 T0 VPB sky130_fd_pr__pfet_01v8 w=.79 l=0.15
XC2_0 T0 n2 T0 VPB sky130_fd_pr__pfet_01v8 w=.79 l=0.15
XC1_1 T1 n1 T1 VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XC2_1 T1 n2 T1 VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.15
XC1_2 T2 n1 T2 VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
XC2_2 T2 n2 T2 VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
