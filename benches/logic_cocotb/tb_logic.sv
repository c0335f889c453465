// tb_logic: ft_logic in Icarus with the inputs that the cocotb cases (cases.py) drive from the
// loop model's plant, one reference cycle at a time.
// ref_clk runs at 150 MHz while ref_run is 1 and rests low otherwise (the receiver's clock is
// withheld until the bias and LDO B are up). Each cycle the cases write es = {early, swing_hi}
// and div = {bank, dn[1:0], d1[31:0], d0[31:0]}: the divider's rising edges of the coming
// cycle, dn of them, d0 and d1 femtoseconds after the write. Two banks take alternate cycles, so
// a bank's pulses are over before it is written again; each edge is a 50 ps pulse (two edges
// of one step can lie 0.2 ns apart when the plant slips a cycle).
// The logic's outputs come back as one vector, outs, read once a cycle.
`timescale 1ns/1fs
module tb_logic;
  logic       ref_run = 1'b0;
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       hold = 1'b0;
  logic [1:0] es = 2'b00;
  logic [5:0] pre_band = 6'd32;
  logic [7:0] pre_fine = 8'd128;
  logic [3:0] pre_frac = 4'd0;
  logic [4:0] pre_tail = 5'd16;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [66:0] div = '0;

  always begin
    #3.333333;
    ref_clk = ref_run ? ~ref_clk : 1'b0;
  end

  // ---- the divider's edges ----
  logic [1:0]  dna = 2'd0, dnb = 2'd0;
  logic [31:0] da0 = '0, da1 = '0, db0 = '0, db1 = '0;
  logic        pa0 = 1'b0, pa1 = 1'b0, pb0 = 1'b0, pb1 = 1'b0;
  event        goa, gob;
  always @(div) begin
    if (!div[66]) begin {dna, da1, da0} = div[65:0]; -> goa; end
    else          begin {dnb, db1, db0} = div[65:0]; -> gob; end
  end
  always @(goa) if (dna > 0) begin #(da0 * 1.0e-6) pa0 = 1'b1; #0.05 pa0 = 1'b0; end
  always @(goa) if (dna > 1) begin #(da1 * 1.0e-6) pa1 = 1'b1; #0.05 pa1 = 1'b0; end
  always @(gob) if (dnb > 0) begin #(db0 * 1.0e-6) pb0 = 1'b1; #0.05 pb0 = 1'b0; end
  always @(gob) if (dnb > 1) begin #(db1 * 1.0e-6) pb1 = 1'b1; #0.05 pb1 = 1'b0; end
  wire div_clk = pa0 | pa1 | pb0 | pb1;

  // ---- the logic ----
  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [7:0] fine;
  logic       pp, pn, win, dco_en, div_rst, lock;
  logic [4:0] tail;
  logic [3:0] state;
  logic [1:0] gear;
  logic [2:0] vref_trim, swing_sel;

  ft_logic dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .hold(hold), .early(es[1]), .swing_hi(es[0]),
    .div_clk(div_clk), .pre_band(pre_band), .pre_fine(pre_fine), .pre_frac(pre_frac),
    .pre_tail(pre_tail),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .fine(fine), .pp(pp), .pn(pn), .tail(tail), .win(win), .dco_en(dco_en),
    .div_rst(div_rst), .state(state), .gear(gear), .lock(lock), .vref_trim(vref_trim),
    .swing_sel(swing_sel)
  );

  // outs[46:0]: band 46..41, fine 40..33, pp 32, pn 31, tail 30..26, win 25, dco_en 24,
  // div_rst 23, state 22..19, gear 18..17, lock 16, reg_rdata 15..8, acc's integer part 7..0
  // (the integrator is read for the figures only, never fed back)
  wire [46:0] outs = {band, fine, pp, pn, tail, win, dco_en, div_rst, state, gear, lock,
                      reg_rdata, dut.u_pi.acc[ft_pkg::FRAC +: 8]};
endmodule
