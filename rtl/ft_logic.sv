// ft_logic: the logic of Funnel-Tank, clocked by ref_clk (150 MHz).
// This version runs the loop from preset codes: reset synchroniser, sequencer (ft_seq), PI filter
// with gear shifting and sigma-delta (ft_pi), and automatic level control of the tank (ft_alc).
// Later additions: ft_freqcnt and ft_bandsearch (band search), ft_lockdet (lock and loss of
// lock), ft_regs (register block driving the gains, timers and presets now set by parameters),
// and the divider phase reset on div_rst (DR5).
//
// Reset: rst_n asserts asynchronously and is released through two flops on ref_clk's rising
// edge. The preset codes load on every rising edge while reset is held and on the two edges of
// its release, so band, fine and tail show the presets as soon as one of those edges has come.
// Inputs early and swing_hi are sampled on ref_clk's falling edge (DR9); everything else on the
// rising edge. hold and pre_* are straps, read while in RESET; in HOLD (an open-loop test mode)
// band and fine follow pre_band and pre_fine on every edge, and the integrator with them.
//
// Outputs (all registered except gear, decoded from the state register):
//   band[5:0]  band bank code (the preset in this version)
//   fine[7:0]  fine bank code, higher = higher frequency
//   pp, pn     P-unit requests, one reference cycle each, low gear only
//   tail[4:0]  tail DAC code, higher = more current
//   win        peak detector window: 1 = compare with vsw_hi, 0 = with vsw_lo
//   dco_en     0 while reset is held
//   div_rst    0 in this version
//   state[2:0] ft_pkg ST_*: 0 RESET, 1 HOLD, 2 ACQUIRE, 3 SETTLE, 4 TRACK
//   gear[1:0]  ft_pkg GEAR_*: 0 off, 1 high, 2 medium, 3 low
module ft_logic #(
  parameter int FRAC       = 6,   // integrator fraction bits
  parameter int KP_HIGH    = 8,   // fine LSB
  parameter int KP_MED     = 3,   // fine LSB
  parameter int KI_HIGH    = 16,  // 2^-FRAC LSB: 1/4
  parameter int KI_MED     = 16,  // 1/4
  parameter int KI_LOW     = 1,   // 1/64
  parameter int T_ACQ      = 10,  // cycles of high gear
  parameter int T_SETTLE   = 24,  // cycles of medium gear
  parameter int ALC_PERIOD = 8,   // cycles per level-control measurement and step
  parameter bit PIPE       = 1'b0 // one pipeline stage in the PI filter
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       early,
  input  logic       swing_hi,
  input  logic [5:0] pre_band,
  input  logic [7:0] pre_fine,
  input  logic [4:0] pre_tail,
  output logic [5:0] band,
  output logic [7:0] fine,
  output logic       pp,
  output logic       pn,
  output logic [4:0] tail,
  output logic       win,
  output logic       dco_en,
  output logic       div_rst,
  output logic [2:0] state,
  output logic [1:0] gear
);
  // ---- reset: asynchronous assertion, synchronous release ----
  logic [1:0] rst_sync;
  logic       rst_s_n;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_s_n = rst_sync[1];

  logic [1:0] alc_mode;
  logic       load, follow;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       alc_done, alc_fail, alc_stepped;  // read by CAL_FAIL, lock detector, status: later
  /* verilator lint_on UNUSEDSIGNAL */

  ft_seq #(.T_ACQ(T_ACQ), .T_SETTLE(T_SETTLE)) u_seq (
    .clk(ref_clk), .rst_n(rst_s_n), .hold(hold), .pre_band(pre_band),
    .state(state), .gear(gear), .alc_mode(alc_mode), .load(load), .follow(follow), .band(band),
    .dco_en(dco_en), .div_rst(div_rst)
  );

  ft_pi #(
    .FRAC(FRAC), .KP_HIGH(KP_HIGH), .KP_MED(KP_MED),
    .KI_HIGH(KI_HIGH), .KI_MED(KI_MED), .KI_LOW(KI_LOW), .PIPE(PIPE)
  ) u_pi (
    .clk(ref_clk), .rst_n(rst_s_n), .early(early), .gear(gear),
    .load(load || follow), .load_fine(pre_fine), .fine(fine), .pp(pp), .pn(pn)
  );

  // alc_done, alc_fail and alc_stepped go to the sequencer's CAL_FAIL, the lock detector and the
  // status register later.
  ft_alc #(.PERIOD(ALC_PERIOD)) u_alc (
    .clk(ref_clk), .rst_n(rst_s_n), .mode(alc_mode), .load(load), .load_tail(pre_tail),
    .swing_hi(swing_hi), .tail(tail), .win(win), .done(alc_done), .alc_fail(alc_fail),
    .stepped(alc_stepped)
  );
endmodule
