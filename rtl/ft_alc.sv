// ft_alc: automatic level control of the tank. Trims the DCO tail DAC (tail[4:0], higher = more
// current) so that the differential swing sits inside the window vsw_lo..vsw_hi of the peak
// detector (0.94 and 1.06 of the programmed target).
//
// The peak detector's clocked comparator decides on the rising edge of the reference against the
// reference that win selected during the cycle before that edge (win = 0: vsw_lo, win = 1:
// vsw_hi); swing_hi = 1 means the swing is above that reference. swing_hi is captured here on the
// falling edge. One measurement a PERIOD (cycles c = 0 .. PERIOD-1 of a counter):
//   win = 1 during cycles PERIOD-3 and PERIOD-2, 0 otherwise;
//   end of cycle PERIOD-3: below_lo = !swing_hi (decided on win = 0, that of cycle PERIOD-4);
//   end of cycle PERIOD-1: above_hi =  swing_hi (decided on win = 1 after one cycle to settle);
//   below_lo -> tail + 1, above_hi -> tail - 1, neither -> no step (both: comparator fault, no step).
// A step lands at the end of a period, so the swing has PERIOD-3 cycles to settle before the next
// decision.
// Modes (from ft_seq): TRIM steps until a measurement needs no step, then sets done and stops
// measuring; FREEZE holds; TRACK measures every period and steps only when the swing has left
// the window (a step a period would put a tone in the loop band). A step needed with the tail at 31 sets fail_top, at 0 fail_bot (sticky until
// restart or reset; the sequencer reads them). restart (one cycle) clears done and both flags for
// a new trim. force_up / force_dn step the tail at once whatever the mode (STEP_CAL).
// step_up / step_dn say that the tail moves at this edge, so that the PI filter can move its
// integrator in the same cycle.
module ft_alc #(
  parameter int PERIOD = 16     // cycles per measurement and at most one step; >= 4
) (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous, active low (released synchronously)
  input  logic [1:0] mode,      // ft_pkg ALC_*
  input  logic       restart,   // clear done and the fail flags (a new trim)
  input  logic       force_up,  // step the tail up at this edge (STEP_CAL)
  input  logic       force_dn,  // step the tail down at this edge (STEP_CAL)
  input  logic       load,      // load the tail from load_tail (held through reset)
  input  logic [4:0] load_tail,
  input  logic       swing_hi,  // peak detector's comparator, sampled on the falling edge
  output logic [4:0] tail,      // tail DAC code
  output logic       win,       // 1: compare with vsw_hi, 0: with vsw_lo
  output logic       done,      // trim found the swing inside the window
  output logic       fail_top,  // a step up was needed with the tail at 31
  output logic       fail_bot,  // a step down was needed with the tail at 0
  output logic       step_up,   // the tail steps up at this edge
  output logic       step_dn    // the tail steps down at this edge
);
  import ft_pkg::*;

  localparam int CW = $clog2(PERIOD);

  // ---- falling-edge capture of the comparator ----
  logic swing_f;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) swing_f <= 1'b0;
    else        swing_f <= swing_hi;
  end

  logic          meas_on;
  logic [CW-1:0] cnt;
  logic          below_lo;
  logic          last, up_req, dn_req;

  assign meas_on = ((mode == ALC_TRIM) && !done) || (mode == ALC_TRACK);
  assign last    = meas_on && (cnt == CW'(PERIOD - 1));
  assign up_req  = (last &&  below_lo && !swing_f) || force_up;  // below vsw_lo, not above vsw_hi
  assign dn_req  = (last && !below_lo &&  swing_f) || force_dn;  // above vsw_hi, not below vsw_lo
  assign step_up = up_req && !dn_req && (tail != 5'd31);
  assign step_dn = dn_req && !up_req && (tail != 5'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt      <= '0;
      win      <= 1'b0;
      below_lo <= 1'b0;
      done     <= 1'b0;
      fail_top <= 1'b0;
      fail_bot <= 1'b0;
    end else if (restart) begin
      cnt      <= '0;
      win      <= 1'b0;
      done     <= 1'b0;
      fail_top <= 1'b0;
      fail_bot <= 1'b0;
    end else begin
      if (up_req && !dn_req && (tail == 5'd31)) fail_top <= 1'b1;
      if (dn_req && !up_req && (tail == 5'd0))  fail_bot <= 1'b1;
      if (!meas_on) begin
        cnt <= '0;
        win <= 1'b0;
      end else begin
        cnt <= last ? '0 : cnt + 1'b1;
        win <= (cnt == CW'(PERIOD - 4)) || (cnt == CW'(PERIOD - 3));
        if (cnt == CW'(PERIOD - 3)) below_lo <= !swing_f;
        if (last && (mode == ALC_TRIM) && !up_req && !dn_req) done <= 1'b1;
      end
    end
  end

  // Data register: no asynchronous reset, loaded on every edge while load is held (reset).
  always_ff @(posedge clk) begin
    if (load)         tail <= load_tail;
    else if (step_up) tail <= tail + 5'd1;
    else if (step_dn) tail <= tail - 5'd1;
  end
endmodule
