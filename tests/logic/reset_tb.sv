// reset_tb: reset test of ft_logic in Icarus. Holds rst_n low for four reference cycles with the
// clock running, releases it, then for NCYC cycles drives early and swing_hi from a seeded
// pseudo-random sequence (changing 0.5 ns after each rising edge, as the detector's would), runs
// div_clk at a slightly different rate from the reference, walks the register address through all
// sixteen registers, and counts the output bits of ft_logic that are ever X or Z after the release.
// The registers keep their reset values (no write), so the run covers BIAS_WAIT, the level-control
// trim and the band search (HOLD = 0), or HOLD and the closed loop after it (HOLD = 1, released
// after 100 cycles).
// Prints "RESET_UNKNOWNS <n>" (and each unknown bit) for benches/logic.sh.
// Parameters PIPE and HOLD select the pipeline stage and the HOLD path.
`timescale 1ns/1ps
module reset_tb;
  parameter bit PIPE = 1'b0;
  parameter bit HOLD = 1'b0;
  // BIAS_WAIT at its reset length, then 2000 cycles of level-control trim and search
  parameter int NCYC = (ft_pkg::T_BIAS_UNIT << ft_pkg::DEF_CTRL[7:6]) + 2000;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic       hold    = HOLD;
  logic       early   = 1'b0;
  logic       swing_hi = 1'b0;
  logic [5:0] pre_band = 6'd37;
  logic [7:0] pre_fine = 8'd141;
  logic [3:0] pre_frac = 4'd9;
  logic [4:0] pre_tail = 5'd13;
  logic [3:0] reg_addr = 4'h0;

  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [7:0] fine;
  logic       pp, pn;
  logic [4:0] tail;
  logic       win, dco_en, div_rst, lock;
  logic [3:0] state;
  logic [1:0] gear;
  logic [2:0] vref_trim, swing_sel;

  always #3.3333 ref_clk = ~ref_clk;   // 150 MHz
  always #3.3    div_clk = ~div_clk;   // 151.5 MHz: the divider off lock

  ft_logic #(.PIPE(PIPE)) dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .hold(hold), .early(early), .swing_hi(swing_hi),
    .div_clk(div_clk), .pre_band(pre_band), .pre_fine(pre_fine), .pre_frac(pre_frac),
    .pre_tail(pre_tail),
    .reg_addr(reg_addr), .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata(reg_rdata),
    .band(band), .fine(fine), .pp(pp), .pn(pn), .tail(tail), .win(win), .dco_en(dco_en),
    .div_rst(div_rst), .state(state), .gear(gear), .lock(lock), .vref_trim(vref_trim),
    .swing_sel(swing_sel)
  );

  // All outputs as one vector: ft_logic_ng's out_vec order, then the register read and trims.
  localparam int NB = 45;
  wire [NB-1:0] outs = {band, fine, pp, pn, tail, win, dco_en, div_rst, state, gear, lock,
                        reg_rdata, vref_trim, swing_sel};
  logic [NB-1:0] seen_unknown = '0;
  integer seed = 12345;
  integer i, n;

  initial begin
    repeat (4) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    for (i = 0; i < NCYC; i = i + 1) begin
      @(posedge ref_clk);
      #0.5;
      early    = $random(seed);
      swing_hi = $random(seed);
      reg_addr = reg_addr + 4'h1;
      if (i == 100) hold = 1'b0;
      #2;
      for (n = 0; n < NB; n = n + 1)
        if (outs[n] === 1'bx || outs[n] === 1'bz) seen_unknown[n] = 1'b1;
    end
    n = 0;
    for (i = 0; i < NB; i = i + 1)
      if (seen_unknown[i]) begin
        n = n + 1;
        $display("unknown output bit %0d (from the right: swing_sel, vref_trim, reg_rdata, lock, ...)", i);
      end
    $display("state at the end %0d", state);
    $display("RESET_UNKNOWNS %0d", n);
    $finish;
  end
endmodule
