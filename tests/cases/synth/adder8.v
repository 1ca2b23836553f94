// Hand-written RTL: an 8-bit ripple-carry adder, one full adder per bit,
// the carry rippling from cin to cout.  Synthesis may restructure it; the
// equivalence check holds the mapped netlist to this function.
module adder8 (input [7:0] a, input [7:0] b, input cin, output [7:0] sum, output cout);
  wire [8:0] c;
  assign c[0] = cin;
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bit
      assign sum[i] = a[i] ^ b[i] ^ c[i];
      assign c[i + 1] = (a[i] & b[i]) | (c[i] & (a[i] ^ b[i]));
    end
  endgenerate
  assign cout = c[8];
endmodule
