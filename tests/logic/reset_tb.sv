// reset_tb: reset test of ft_logic in Icarus. Holds rst_n low for four reference cycles with the
// clock running, releases it, then for 200 cycles drives early and swing_hi from a seeded
// pseudo-random sequence (changing 0.5 ns after each rising edge, as the detector's would) and
// counts the output bits of ft_logic that are ever X or Z after the release.
// Prints "RESET_UNKNOWNS <n>" (and each unknown bit) for benches/logic.sh.
// Parameters PIPE and HOLD select the pipeline stage and the HOLD path.
`timescale 1ns/1ps
module reset_tb;
  parameter bit PIPE = 1'b0;
  parameter bit HOLD = 1'b0;

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic       hold    = HOLD;
  logic       early   = 1'b0;
  logic       swing_hi = 1'b0;
  logic [5:0] pre_band = 6'd37;
  logic [7:0] pre_fine = 8'd141;
  logic [4:0] pre_tail = 5'd13;

  logic [5:0] band;
  logic [7:0] fine;
  logic       pp, pn;
  logic [4:0] tail;
  logic       win, dco_en, div_rst;
  logic [2:0] state;
  logic [1:0] gear;

  always #3.3333 ref_clk = ~ref_clk;   // 150 MHz

  ft_logic #(.PIPE(PIPE)) dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .hold(hold), .early(early), .swing_hi(swing_hi),
    .pre_band(pre_band), .pre_fine(pre_fine), .pre_tail(pre_tail),
    .band(band), .fine(fine), .pp(pp), .pn(pn), .tail(tail), .win(win), .dco_en(dco_en),
    .div_rst(div_rst), .state(state), .gear(gear)
  );

  // All outputs as one vector, in the order of ft_logic_ng's out_vec.
  wire [28:0] outs = {band, fine, pp, pn, tail, win, dco_en, div_rst, state, gear};
  logic [28:0] seen_unknown = '0;
  integer seed = 12345;
  integer i, n;

  initial begin
    repeat (4) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    for (i = 0; i < 200; i = i + 1) begin
      @(posedge ref_clk);
      #0.5;
      early    = $random(seed);
      swing_hi = $random(seed);
      #2;
      for (n = 0; n < 29; n = n + 1)
        if (outs[n] === 1'bx || outs[n] === 1'bz) seen_unknown[n] = 1'b1;
    end
    n = 0;
    for (i = 0; i < 29; i = i + 1)
      if (seen_unknown[i]) begin
        n = n + 1;
        $display("unknown output bit out_vec[%0d]", i);
      end
    $display("RESET_UNKNOWNS %0d", n);
    $finish;
  end
endmodule
