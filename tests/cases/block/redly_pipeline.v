// redly_pipeline: a trimmed pulsed-latch pipeline, written by hand.
//
// clk drives two pulse generators.  pg0 (code fixed by tie cells) opens the
// input latches, pg1 (code from the pcode port) the output latches.  Between
// the two ranks each bit runs through trim-coded delay cells (codes from the
// dcode port), inverters and buffers: the delay that keeps the output latches
// from catching data launched by the same clock edge.  Every row cell of the
// library appears at least once; taps and fillers come from the flow.
module redly_pipeline (
    input        clk,
    input  [3:0] din,
    input  [5:0] dcode,
    input  [1:0] pcode,
    output [3:0] dout
);
    wire lo, hi;
    wire p0, pn0, p1, pn1;
    wire [3:0] qa, qb, da, dh;
    wire [13:0] n;

    redly_sc7__tielo_1 u_lo (.LO(lo));
    redly_sc7__tiehi_1 u_hi (.HI(hi));

    // pulse generators: pg0 at code 1 (T0 high), pg1 at the port's code
    redly_sc7__pulsegen_2 pg0 (.CLK(clk), .T0(hi), .T1(lo), .P(p0), .PN(pn0));
    redly_sc7__pulsegen_4 pg1 (.CLK(clk), .T0(pcode[0]), .T1(pcode[1]), .P(p1), .PN(pn1));

    // input hold: the input rank's pulse closes about 1 ns after clk (ss), and
    // an upstream stage on the same clk may launch before that; a delay cell at
    // code 0 on each input keeps the launched value out of the closing pulse
    redly_sc7__dlytrim1_1 h0 (.A(din[0]), .T0(lo), .X(dh[0]));
    redly_sc7__dlytrim1_1 h1 (.A(din[1]), .T0(lo), .X(dh[1]));
    redly_sc7__dlytrim1_1 h2 (.A(din[2]), .T0(lo), .X(dh[2]));
    redly_sc7__dlytrim1_1 h3 (.A(din[3]), .T0(lo), .X(dh[3]));

    // input rank
    redly_sc7__plat_1 la0 (.D(dh[0]), .P(p0), .PN(pn0), .Q(qa[0]));
    redly_sc7__plat_1 la1 (.D(dh[1]), .P(p0), .PN(pn0), .Q(qa[1]));
    redly_sc7__plat_1 la2 (.D(dh[2]), .P(p0), .PN(pn0), .Q(qa[2]));
    redly_sc7__plat_1 la3 (.D(dh[3]), .P(p0), .PN(pn0), .Q(qa[3]));

    // bit 0: the 1-bit delay cells, then inv_1, inv_2 (two inversions)
    redly_sc7__dlytrim1_1 d10 (.A(qa[0]), .T0(dcode[0]), .X(n[0]));
    redly_sc7__dlytrim1_2 d11 (.A(n[0]), .T0(dcode[0]), .X(n[1]));
    redly_sc7__dlytrim1_4 d12 (.A(n[1]), .T0(dcode[0]), .X(n[2]));
    redly_sc7__inv_1 i0 (.A(n[2]), .Y(n[3]));
    redly_sc7__inv_2 i1 (.A(n[3]), .Y(da[0]));

    // bit 1: the 2-bit delay cells, then inv_4, inv_8
    redly_sc7__dlytrim2_1 d20 (.A(qa[1]), .T0(dcode[1]), .T1(dcode[2]), .X(n[4]));
    redly_sc7__dlytrim2_2 d21 (.A(n[4]), .T0(dcode[1]), .T1(dcode[2]), .X(n[5]));
    redly_sc7__dlytrim2_4 d22 (.A(n[5]), .T0(dcode[1]), .T1(dcode[2]), .X(n[6]));
    redly_sc7__inv_4 i2 (.A(n[6]), .Y(n[7]));
    redly_sc7__inv_8 i3 (.A(n[7]), .Y(da[1]));

    // bit 2: the 3-bit delay cells, then buf_2
    redly_sc7__dlytrim3_1 d30 (.A(qa[2]), .T0(dcode[3]), .T1(dcode[4]), .T2(dcode[5]), .X(n[8]));
    redly_sc7__dlytrim3_2 d31 (.A(n[8]), .T0(dcode[3]), .T1(dcode[4]), .T2(dcode[5]), .X(n[9]));
    redly_sc7__dlytrim3_4 d32 (.A(n[9]), .T0(dcode[3]), .T1(dcode[4]), .T2(dcode[5]), .X(n[10]));
    redly_sc7__buf_2 b0 (.A(n[10]), .X(da[2]));

    // bit 3: buffers only, with a 3-bit delay cell at code 7 from the tie cells
    redly_sc7__buf_4 b1 (.A(qa[3]), .X(n[11]));
    redly_sc7__dlytrim3_1 d33 (.A(n[11]), .T0(hi), .T1(hi), .T2(hi), .X(n[12]));
    redly_sc7__buf_2 b2 (.A(n[12]), .X(da[3]));

    // output rank
    redly_sc7__plat_2 lb0 (.D(da[0]), .P(p1), .PN(pn1), .Q(qb[0]));
    redly_sc7__plat_2 lb1 (.D(da[1]), .P(p1), .PN(pn1), .Q(qb[1]));
    redly_sc7__plat_1 lb2 (.D(da[2]), .P(p1), .PN(pn1), .Q(qb[2]));
    redly_sc7__plat_1 lb3 (.D(da[3]), .P(p1), .PN(pn1), .Q(qb[3]));
    redly_sc7__buf_2 o0 (.A(qb[0]), .X(dout[0]));
    redly_sc7__buf_2 o1 (.A(qb[1]), .X(dout[1]));
    redly_sc7__buf_2 o2 (.A(qb[2]), .X(dout[2]));
    redly_sc7__buf_2 o3 (.A(qb[3]), .X(dout[3]));

    // decoupling
    redly_sc7__decap_4 c0 ();
    redly_sc7__decap_8 c1 ();
endmodule
