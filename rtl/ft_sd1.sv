// ft_sd1: first-order sigma-delta (error feedback) on the integrator's fraction.
// Each enabled cycle the residue r takes r + frac modulo 2^FRAC and the carry out of that sum is
// added to the fine code. For a constant frac the carry is 1 in exactly frac of every 2^FRAC
// cycles, so the mean fine code equals integer + frac / 2^FRAC, and the quantisation error is
// first-order shaped to high frequency (out of the loop band).
module ft_sd1 #(
  parameter int FRAC = ft_pkg::FRAC      // fractional bits of the integrator
) (
  input  logic            clk,
  input  logic            rst_n,         // asynchronous, active low (released synchronously)
  input  logic            en,            // advance the residue this cycle
  input  logic            clr,           // clear the residue (integrator load)
  input  logic [FRAC-1:0] frac,          // fraction to be dithered
  output logic            carry          // carry of this cycle's sum (combinational)
);
  logic [FRAC-1:0] r;
  logic [FRAC:0]   sum;

  assign sum   = {1'b0, r} + {1'b0, frac};
  assign carry = sum[FRAC];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)   r <= '0;
    else if (clr) r <= '0;
    else if (en)  r <= sum[FRAC-1:0];
  end
endmodule
