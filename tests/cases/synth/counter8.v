// Hand-written RTL: an 8-bit up counter with an asynchronous active-low
// reset and a count enable; it needs eight flip-flops with a clear.
module counter8 (input clk, input rst_n, input en, output reg [7:0] q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 8'd0;
    else if (en) q <= q + 8'd1;
endmodule
