// ft_logic: the logic of Funnel-Tank, clocked by ref_clk (150 MHz).
// Reset synchroniser, register block (ft_regs), sequencer (ft_seq), PI filter with gears and
// sigma-delta (ft_pi), level control (ft_alc), divider-edge counter (ft_freqcnt), band search
// (ft_bandsearch) and lock detector (ft_lockdet). Parameters set the registers' reset values
// (defaults in ft_pkg) and the structure (pipeline stage).
//
// Reset: rst_n asserts asynchronously and is released through two flops on ref_clk's rising
// edge, so the logic starts on the reference's first edges whenever they come (ref_clk is
// withheld until the bias, LDO B and the receiver are up). Presets load on every edge while reset
// is held and on the two edges of its release. early and swing_hi are sampled on ref_clk's falling
// edge (a fixed latency, away from the detector's decision), div_clk's count on its falling edge too (ft_freqcnt); all else on the rising edge.
// hold and pre_* are straps: pre_fine and pre_frac (the integrator's top four fraction bits) load
// the integrator in RESET and HOLD, where fine shows pre_fine; the sigma-delta dithers the
// fraction from the release on.
//
// Outputs (registered, except gear and state's decode, which are status):
//   band[5:0]  band bank code, higher = higher frequency
//   fine[7:0]  fine bank code, higher = higher frequency
//   pp, pn     P-unit requests, one reference cycle each, low gear only
//   tail[4:0]  tail DAC code, higher = more current
//   win        peak detector window: 1 = compare with vsw_hi, 0 = with vsw_lo
//   dco_en     0 in reset and BIAS_WAIT
//   div_rst    1 holds the dividers (ACQUIRE's first D_RST cycles)
//   state[3:0] ft_pkg ST_*;  gear[1:0] ft_pkg GEAR_*;  lock
//   vref_trim[2:0], swing_sel[2:0]  ft_bias trims from the register block
module ft_logic #(
  parameter int         FRAC     = ft_pkg::FRAC,   // integrator fraction bits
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
  parameter int         TRIM     = ft_pkg::DEF_TRIM,
  parameter int         SWING    = ft_pkg::DEF_SWING,
  parameter int         ALC_PERIOD = ft_pkg::ALC_PERIOD,  // cycles per level-control step
  parameter bit         PIPE     = 1'b0   // one pipeline stage on the codes (one more cycle of latency)
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       early,
  input  logic       swing_hi,
  input  logic       div_clk,
  input  logic [5:0] pre_band,
  input  logic [7:0] pre_fine,
  input  logic [3:0] pre_frac,
  input  logic [4:0] pre_tail,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [5:0] band,
  output logic [7:0] fine,
  output logic       pp,
  output logic       pn,
  output logic [4:0] tail,
  output logic       win,
  output logic       dco_en,
  output logic       div_rst,
  output logic [3:0] state,
  output logic [1:0] gear,
  output logic       lock,
  output logic [2:0] vref_trim,
  output logic [2:0] swing_sel
);
  import ft_pkg::*;

  localparam int AW = 8 + FRAC;
  localparam int CW = 12;

  // ---- reset: asynchronous assertion, synchronous release ----
  logic [1:0] rst_sync;
  logic       rst_s_n;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_s_n = rst_sync[1];

  // ---- register block ----
  logic        search_byp, cal_byp, walk_en, alc_trk_en, relock_en, restart;
  logic [14:0] t_bias;
  logic [4:0]  kp_high;
  logic [2:0]  kp_med;
  logic [7:0]  ki_high, ki_med;
  logic [2:0]  ki_low, d_rst, w_log2;
  logic [1:0]  slip_tol, lock_int;
  logic [7:0]  t_acq, t_set, t_walk, t_cal, bstep_nom;
  logic signed [7:0] tstep_nom;
  logic [5:0]  lock_bal;
  logic [6:0]  run_len;
  logic signed [AW:0] sband, stail;   // 2^-FRAC LSB
  logic [2:0]  cause;

  ft_regs #(
    .FRAC(FRAC), .R_CTRL(CTRL), .R_KP_HIGH(KP_HIGH), .R_KP_MED(KP_MED), .R_KI_HIGH(KI_HIGH),
    .R_KI_MED(KI_MED), .R_KI_LOW(KI_LOW), .R_D_RST(D_RST), .R_SLIP(SLIP), .R_T_ACQ(T_ACQ),
    .R_T_SET(T_SET), .R_T_WALK(T_WALK), .R_T_CAL8(T_CAL8), .R_W_LOG2(W_LOG2),
    .R_BSTEP(BSTEP), .R_TSTEP(TSTEP), .R_BAL2(BAL2), .R_RUN8(RUN8), .R_LOCKINT(LOCKINT),
    .R_TRIM(TRIM), .R_SWING(SWING)
  ) u_regs (
    .clk(ref_clk), .rst_n(rst_s_n), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
    .rdata(reg_rdata), .st_state(state), .st_lock(lock), .st_cause(cause), .st_sband(sband),
    .st_stail(stail), .search_byp(search_byp), .cal_byp(cal_byp), .walk_en(walk_en),
    .alc_trk_en(alc_trk_en), .relock_en(relock_en), .restart(restart), .t_bias(t_bias),
    .kp_high(kp_high), .kp_med(kp_med), .ki_high(ki_high), .ki_med(ki_med), .ki_low(ki_low),
    .d_rst(d_rst), .slip_tol(slip_tol), .t_acq(t_acq), .t_set(t_set), .t_walk(t_walk),
    .t_cal(t_cal), .w_log2(w_log2), .bstep_nom(bstep_nom), .tstep_nom(tstep_nom),
    .lock_bal(lock_bal), .run_len(run_len), .lock_int(lock_int), .vref_trim(vref_trim),
    .swing_sel(swing_sel)
  );

  // ---- divider-edge counter and band search ----
  logic          cnt_start, cnt_done;
  logic [CW-1:0] count, dcnt;
  ft_freqcnt #(.CW(CW)) u_cnt (
    .clk(ref_clk), .div_clk(div_clk), .rst_n(rst_s_n), .start(cnt_start),
    .done(cnt_done), .count(count), .dcnt(dcnt)
  );

  logic [AW-1:0]     acc;
  logic              bs_start, bs_done, bs_oob_lo, bs_oob_hi;
  logic [5:0]        bs_band;
  logic signed [1:0] bs_qstep;
  ft_bandsearch #(.CW(CW)) u_bs (
    .clk(ref_clk), .rst_n(rst_s_n), .start(bs_start), .done(bs_done),
    .band(bs_band), .oob_lo(bs_oob_lo), .oob_hi(bs_oob_hi), .cnt_start(cnt_start),
    .cnt_done(cnt_done), .count(count), .acc_int(acc[AW-1:AW-8]), .qstep(bs_qstep)
  );

  // ---- sequencer ----
  logic [1:0]  alc_mode;
  logic        alc_restart, alc_force_up, alc_force_dn, alc_done, alc_fail_top, alc_fail_bot;
  logic        alc_step_up, alc_step_dn;
  logic        load, adj_en, set, ld_run, ld_restart, ld_wstart, walk, run_sp, loss, run_hit;
  logic [AW-1:0] set_val;
  logic [7:0]  load_fine;
  logic [3:0]  load_frac;
  logic signed [AW:0] adj;
  logic [5:0]  band_s;
  logic [4:0]  tail_s;
  logic        e_bit;        // the captured detector bit (ft_pi's), for ACQUIRE's pull-in

  ft_seq #(.FRAC(FRAC)) u_seq (
    .clk(ref_clk), .rst_n(rst_s_n), .hold(hold), .pre_band(pre_band), .pre_fine(pre_fine),
    .pre_frac(pre_frac),
    .search_byp(search_byp), .cal_byp(cal_byp), .walk_en(walk_en), .alc_trk_en(alc_trk_en),
    .relock_en(relock_en), .restart(restart), .t_bias(t_bias), .d_rst(d_rst), .t_acq(t_acq),
    .t_set(t_set), .t_walk(t_walk), .t_cal(t_cal), .w_log2(w_log2), .bstep_nom(bstep_nom),
    .tstep_nom(tstep_nom), .bs_start(bs_start), .bs_done(bs_done), .bs_band(bs_band),
    .bs_oob_lo(bs_oob_lo), .bs_oob_hi(bs_oob_hi), .bs_qstep(bs_qstep), .alc_mode(alc_mode),
    .alc_restart(alc_restart), .alc_force_up(alc_force_up), .alc_force_dn(alc_force_dn),
    .alc_done(alc_done), .alc_fail_top(alc_fail_top), .alc_fail_bot(alc_fail_bot),
    .alc_step_up(alc_step_up), .alc_step_dn(alc_step_dn), .tail(tail_s), .acc(acc),
    .e_bit(e_bit), .gear(gear), .load(load), .load_fine(load_fine), .adj_en(adj_en), .adj(adj),
    .load_frac(load_frac),
    .set(set), .set_val(set_val), .loss(loss), .run_hit(run_hit), .ld_run(ld_run),
    .ld_restart(ld_restart), .ld_wstart(ld_wstart), .walk(walk), .run_sp(run_sp), .state(state),
    .band(band_s),
    .dco_en(dco_en), .div_rst(div_rst), .sband(sband), .stail(stail), .cause(cause)
  );

  // ---- PI filter ----
  ft_pi #(.FRAC(FRAC), .PIPE(PIPE)) u_pi (
    .clk(ref_clk), .rst_n(rst_s_n), .early(early), .gear(gear), .kp_high(kp_high),
    .kp_med(kp_med), .ki_high(ki_high), .ki_med(ki_med), .ki_low(ki_low), .load(load),
    .load_fine(load_fine), .adj_en(adj_en), .adj(adj), .set(set), .set_val(set_val), .fine(fine),
    .load_frac(load_frac), .pp(pp), .pn(pn),
    .acc(acc), .e_bit(e_bit)
  );

  // ---- level control: the tail preset loads while reset is held ----
  // (named wires rather than expressions in the port lists: Icarus 13 gave X for a comparison
  // with a package constant written in a port connection)
  logic in_reset, in_track;
  assign in_reset = (state == ST_RESET);
  assign in_track = (state == ST_TRACK);
  ft_alc #(.PERIOD(ALC_PERIOD)) u_alc (
    .clk(ref_clk), .rst_n(rst_s_n), .mode(alc_mode), .restart(alc_restart),
    .force_up(alc_force_up), .force_dn(alc_force_dn), .load(in_reset),
    .load_tail(pre_tail), .swing_hi(swing_hi), .tail(tail_s), .win(win), .done(alc_done),
    .fail_top(alc_fail_top), .fail_bot(alc_fail_bot), .step_up(alc_step_up),
    .step_dn(alc_step_dn)
  );

  // ---- lock detector: events are gear shifts, tail steps and band walks; a spell started by a
  //      run of equal signs is no event, so that the run it answers can still end in loss ----
  logic [1:0] gear_q;
  always_ff @(posedge ref_clk or negedge rst_s_n) begin
    if (!rst_s_n) gear_q <= GEAR_OFF;
    else          gear_q <= gear;
  end

  logic ld_event;
  assign ld_event = ((gear != gear_q) && !run_sp) || alc_step_up || alc_step_dn || walk;

  ft_lockdet #(.CW(CW)) u_ld (
    .clk(ref_clk), .rst_n(rst_s_n), .run(ld_run), .restart(ld_restart), .wstart(ld_wstart),
    .e_bit(e_bit),
    .acc_int(acc[AW-1:AW-8]), .dcnt(dcnt), .track(in_track),
    .event_in(ld_event), .lock_bal(lock_bal),
    .lock_int(lock_int), .run_len(run_len), .t_walk(t_walk), .slip_tol(slip_tol), .lock(lock),
    .loss(loss), .run_hit(run_hit)
  );

  // ---- codes: with the pipeline stage, band and tail wait with fine ----
  generate
    if (PIPE) begin : g_pipe
      logic [5:0] band_p;
      logic [4:0] tail_p;
      always_ff @(posedge ref_clk) begin
        band_p <= band_s;
        tail_p <= tail_s;
      end
      assign band = band_p;
      assign tail = tail_p;
    end else begin : g_nopipe
      assign band = band_s;
      assign tail = tail_s;
    end
  endgenerate
endmodule
