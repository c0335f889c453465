// ft_logic_ng: ft_logic for ngspice's d_cosim (Verilator, built by `ngspice vlnggen`), with one
// input vector and one output vector, since vlnggen orders separate ports its own way.
// In a d_cosim instance  `A1 [in...] [out...] model`  the FIRST node of each bracket list is the
// vector's MOST significant bit. Both vectors stay at 32 bits or fewer (the d_cosim shim shifts
// an int per bit). The register bus is not brought out: the registers keep their reset values
// (set at build time through the parameters below), and ft_bias's trims stay tied in ft_top.
//
// in_vec[28:0], nodes in this order (first = in_vec[28]):
//   28 ref_clk   27 rst_n   26 hold   25 early   24 swing_hi   23 div_clk
//   22..17 pre_band[5:0]   16..9 pre_fine[7:0]   8..5 pre_frac[3:0]   4..0 pre_tail[4:0]
// out_vec[30:0], nodes in this order (first = out_vec[30]):
//   30..25 band[5:0]   24..17 fine[7:0]   16 pp   15 pn   14..10 tail[4:0]
//   9 win   8 dco_en   7 div_rst   6..3 state[3:0]   2..1 gear[1:0]   0 lock
// Outputs change d_cosim's delay (default 1 ns) after the input edge that caused them.
module ft_logic_ng #(
  parameter int         FRAC     = ft_pkg::FRAC,
  parameter logic [7:0] CTRL     = ft_pkg::DEF_CTRL,
  parameter int         KP_HIGH  = ft_pkg::DEF_KP_HIGH,
  parameter int         KP_MED   = ft_pkg::DEF_KP_MED,
  parameter int         KI_HIGH  = ft_pkg::DEF_KI_HIGH,
  parameter int         KI_MED   = ft_pkg::DEF_KI_MED,
  parameter int         KI_LOW   = ft_pkg::DEF_KI_LOW,
  parameter int         D_RST    = ft_pkg::DEF_D_RST,
  parameter int         SLIP     = ft_pkg::DEF_SLIP,
  parameter int         T_ACQ    = ft_pkg::DEF_T_ACQ,
  parameter int         T_SET    = ft_pkg::DEF_T_SET,
  parameter int         T_WALK   = ft_pkg::DEF_T_WALK,
  parameter int         T_CAL8   = ft_pkg::DEF_T_CAL8,
  parameter int         W_LOG2   = ft_pkg::DEF_W_LOG2,
  parameter int         BSTEP    = ft_pkg::DEF_BSTEP,
  parameter int         TSTEP    = ft_pkg::DEF_TSTEP,
  parameter int         BAL2     = ft_pkg::DEF_BAL2,
  parameter int         RUN8     = ft_pkg::DEF_RUN8,
  parameter int         LOCKINT  = ft_pkg::DEF_LOCKINT,
  parameter int         ALC_PERIOD = ft_pkg::ALC_PERIOD,
  parameter bit         PIPE     = 1'b0
) (
  input  logic [28:0] in_vec,
  output logic [30:0] out_vec
);
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] rdata;                 // register reads: no bus on this wrapper
  logic [2:0] vref_trim, swing_sel;  // tied in ft_top
  /* verilator lint_on UNUSEDSIGNAL */

  ft_logic #(
    .FRAC(FRAC), .CTRL(CTRL), .KP_HIGH(KP_HIGH), .KP_MED(KP_MED), .KI_HIGH(KI_HIGH), .KI_MED(KI_MED),
    .KI_LOW(KI_LOW), .D_RST(D_RST), .SLIP(SLIP), .T_ACQ(T_ACQ), .T_SET(T_SET),
    .T_WALK(T_WALK), .T_CAL8(T_CAL8), .W_LOG2(W_LOG2), .BSTEP(BSTEP), .TSTEP(TSTEP),
    .BAL2(BAL2), .RUN8(RUN8), .LOCKINT(LOCKINT), .ALC_PERIOD(ALC_PERIOD), .PIPE(PIPE)
  ) u_logic (
    .ref_clk   (in_vec[28]),
    .rst_n     (in_vec[27]),
    .hold      (in_vec[26]),
    .early     (in_vec[25]),
    .swing_hi  (in_vec[24]),
    .div_clk   (in_vec[23]),
    .pre_band  (in_vec[22:17]),
    .pre_fine  (in_vec[16:9]),
    .pre_frac  (in_vec[8:5]),
    .pre_tail  (in_vec[4:0]),
    .reg_addr  (4'h0),
    .reg_wdata (8'h00),
    .reg_we    (1'b0),
    .reg_rdata (rdata),
    .band      (out_vec[30:25]),
    .fine      (out_vec[24:17]),
    .pp        (out_vec[16]),
    .pn        (out_vec[15]),
    .tail      (out_vec[14:10]),
    .win       (out_vec[9]),
    .dco_en    (out_vec[8]),
    .div_rst   (out_vec[7]),
    .state     (out_vec[6:3]),
    .gear      (out_vec[2:1]),
    .lock      (out_vec[0]),
    .vref_trim (vref_trim),
    .swing_sel (swing_sel)
  );
endmodule
