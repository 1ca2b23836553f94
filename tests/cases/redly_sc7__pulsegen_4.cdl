* pulsegen_4, written by hand from the paper's Fig. 8 pulse generator:
* CLK -> two long-channel inverters (L 0.5) and a third -> CKBd (delayed, inverted CLK);
* a switched pfet-capacitor bank after each of the first two (T0: one unit,
* T1: two units of W 0.79 L 0.20 per bank, merged here);
* NAND(CLK, CKBd) -> nx; P = !nx (3 fingers); PN = !P (4 fingers).
.SUBCKT redly_sc7__pulsegen_4 CLK T0 T1 P PN VGND VNB VPB VPWR
XN1 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XP1 n1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.5
XN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.5
XN3 ckbd n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 ckbd n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XC10 T0 n1 T0 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.2
XC11 T1 n1 T1 VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.2
XC20 T0 n2 T0 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.2
XC21 T1 n2 T1 VPB sky130_fd_pr__pfet_01v8 w=1.58 l=0.2
XNA nx ckbd nm VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XNB nm CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XPA nx ckbd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XPB nx CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XN5 P nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.56 l=0.15
XP5 P nx VPWR VPB sky130_fd_pr__pfet_01v8 w=2.37 l=0.15
XN6 PN P VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15
XP6 PN P VPWR VPB sky130_fd_pr__pfet_01v8 w=3.16 l=0.15
.ENDS
