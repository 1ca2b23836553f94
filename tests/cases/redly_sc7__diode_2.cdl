* diode_2, written by hand: one n+ diffusion in the p-well under areaid.diode and lvtn,
* 0.65 x 0.52 um, cathode on DIODE, anode the p-well (VNB).  The kit's diode
* subcircuit takes area and perimeter in the units Magic writes (with the
* models' scale of 1e-6): area 0.338 um^2 = 3.38e11, perimeter 2.34 um = 2.34e6.
.SUBCKT redly_sc7__diode_2 DIODE VGND VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5_lvt area=3.38e+11 perim=2.34e+06
.ENDS
