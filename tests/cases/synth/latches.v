// Hand-written RTL with level-sensitive latches: four open while en is high
// (one enable, one shared inverter), one open while enn is low.
module latches (input en, input enn, input [3:0] d, input e, output reg [3:0] q, output reg qn);
  always @* if (en) q = d;
  always @* if (!enn) qn = e;
endmodule
