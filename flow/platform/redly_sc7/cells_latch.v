// LATCH_MAP_FILE of the redly_sc7 platform: Yosys maps its latch primitives
// onto the pulsed latch, which is transparent while P is high and needs the
// complement of P on PN (dfflibmap cannot use a latch cell with an input its
// latch group does not name).  The inverter is a gate-level $_NOT_ so that
// latches on one enable share it and ABC maps it onto an inverter cell.
module \$_DLATCH_P_ (input E, input D, output Q);
  wire en_n;
  \$_NOT_ inv (.A(E), .Y(en_n));
  redly_sc7__plat_1 _TECHMAP_REPLACE_ (.D(D), .P(E), .PN(en_n), .Q(Q));
endmodule

// transparent while E is low: P is the inverted enable, PN the enable itself
module \$_DLATCH_N_ (input E, input D, output Q);
  wire en_n;
  \$_NOT_ inv (.A(E), .Y(en_n));
  redly_sc7__plat_1 _TECHMAP_REPLACE_ (.D(D), .P(en_n), .PN(E), .Q(Q));
endmodule
