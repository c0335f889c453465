// ft_logic_ng: ft_logic for ngspice's d_cosim (Verilator, built by `ngspice vlnggen`), with one
// input vector and one output vector, since vlnggen orders separate ports its own way.
// In a d_cosim instance  `A1 [in...] [out...] model`  the FIRST node of each bracket list is the
// vector's MOST significant bit. Both vectors stay at 32 bits or fewer (the d_cosim shim shifts
// an int per bit).
//
// in_vec[23:0], nodes in this order (first = in_vec[23]):
//   23 ref_clk   22 rst_n   21 hold   20 early   19 swing_hi
//   18..13 pre_band[5:0]   12..5 pre_fine[7:0]   4..0 pre_tail[4:0]
// out_vec[28:0], nodes in this order (first = out_vec[28]):
//   28..23 band[5:0]   22..15 fine[7:0]   14 pp   13 pn   12..8 tail[4:0]
//   7 win   6 dco_en   5 div_rst   4..2 state[2:0]   1..0 gear[1:0]
// Outputs change d_cosim's delay (default 1 ns) after the input edge that caused them.
module ft_logic_ng #(
  parameter int FRAC       = 6,
  parameter int KP_HIGH    = 8,
  parameter int KP_MED     = 3,
  parameter int KI_HIGH    = 16,
  parameter int KI_MED     = 16,
  parameter int KI_LOW     = 1,
  parameter int T_ACQ      = 10,
  parameter int T_SETTLE   = 24,
  parameter int ALC_PERIOD = 8,
  parameter bit PIPE       = 1'b0
) (
  input  logic [23:0] in_vec,
  output logic [28:0] out_vec
);
  ft_logic #(
    .FRAC(FRAC), .KP_HIGH(KP_HIGH), .KP_MED(KP_MED), .KI_HIGH(KI_HIGH), .KI_MED(KI_MED),
    .KI_LOW(KI_LOW), .T_ACQ(T_ACQ), .T_SETTLE(T_SETTLE), .ALC_PERIOD(ALC_PERIOD), .PIPE(PIPE)
  ) u_logic (
    .ref_clk  (in_vec[23]),
    .rst_n    (in_vec[22]),
    .hold     (in_vec[21]),
    .early    (in_vec[20]),
    .swing_hi (in_vec[19]),
    .pre_band (in_vec[18:13]),
    .pre_fine (in_vec[12:5]),
    .pre_tail (in_vec[4:0]),
    .band     (out_vec[28:23]),
    .fine     (out_vec[22:15]),
    .pp       (out_vec[14]),
    .pn       (out_vec[13]),
    .tail     (out_vec[12:8]),
    .win      (out_vec[7]),
    .dco_en   (out_vec[6]),
    .div_rst  (out_vec[5]),
    .state    (out_vec[4:2]),
    .gear     (out_vec[1:0])
  );
endmodule
