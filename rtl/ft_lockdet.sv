// ft_lockdet: lock and loss of lock from the detector's signs, the integrator and the slip count.
// Windows of 64 reference cycles run back to back from the divider's release: the first starts
// on the count sampled 1.5 cycles after the release edge (restart, then three cycles for the
// capture and the synchroniser of ft_freqcnt); they start again on TRACK's first cycle (wstart),
// so that the first window in TRACK is wholly in it whatever the gear timers. A window is good
// when |#early - #late| <= lock_bal, the integrator's integer part moved by at most lock_int since
// the previous window's end, the divider gave 64 +- slip_tol edges, and the state was TRACK at
// each of its edges. Two good windows in a row set lock; it holds until a loss or the end of TRACK.
// A run of run_len equal signs gives run_hit, on which the sequencer starts a spell of medium
// gear: a legitimate frequency step (the low gear's integral takes a 200 kHz step in about 100
// cycles) is taken up by it, and loss needs the run to outlast the spell's medium gear (run_len
// + t_walk signs). Sizing a loss run from the low gear's slew instead would need about 200 signs
// at the smallest fine LSB and would let a real runaway go on that long. Loss, in TRACK: that
// run, the integrator at 0 or 255, or a window with a slip; all ignored through the window of an
// event (level-control step, gear shift, band walk) and the two windows after it.
module ft_lockdet #(
  parameter int CW = 12
) (
  input  logic          clk,
  input  logic          rst_n,      // asynchronous, active low
  input  logic          run,        // windows run (divider released and the loop closed)
  input  logic          restart,    // one cycle: the divider was released at the last edge
  input  logic          wstart,     // one cycle: a window starts at this edge (TRACK's first)
  input  logic          e_bit,      // detector bit as captured by the PI filter (1 = early)
  input  logic [7:0]    acc_int,    // integer part of the integrator
  input  logic [CW-1:0] dcnt,       // ft_freqcnt's synchronised divider count
  input  logic          track,      // state is TRACK
  input  logic          event_in,   // level-control step, gear shift or band walk this cycle
  input  logic [5:0]    lock_bal,
  input  logic [1:0]    lock_int,
  input  logic [6:0]    run_len,
  input  logic [7:0]    t_walk,
  input  logic [1:0]    slip_tol,
  output logic          lock,
  output logic          loss,       // one cycle
  output logic          run_hit     // one cycle: a run of run_len equal signs ended at the last edge
);
  import ft_pkg::*;

  localparam int WW = $clog2(WIN);

  logic [2:0]    pend;              // restart delayed to the window's first base sample
  logic          on;                // a window is running
  logic [WW-1:0] wcnt;
  logic [CW-1:0] base;
  logic [7:0]    acc_prev;
  logic [WW:0]   n_early;
  logic          all_track;
  logic [1:0]    good_n;
  logic [1:0]    ign;
  logic [7:0]    run_n;             // length of the run of equal signs ending with e_last
  logic          e_last;

  // ---- window end figures (combinational) ----
  logic                 w_end;
  logic signed [CW-1:0] diff;
  logic [WW:0]          n_e;
  logic signed [WW+2:0] bal;
  logic [8:0]           dacc;
  logic                 bal_ok, steady, slip_ok, good;
  always_comb begin
    w_end   = on && (wcnt == WW'(WIN - 1));
    diff    = $signed(dcnt - base - CW'(WIN));
    n_e     = n_early + (WW+1)'(e_bit);
    bal     = $signed({1'b0, n_e, 1'b0}) - (WW+3)'(WIN);
    if (bal < 0) bal = -bal;
    dacc    = (acc_int >= acc_prev) ? {1'b0, acc_int - acc_prev} : {1'b0, acc_prev - acc_int};
    bal_ok  = (bal <= $signed({3'b000, lock_bal}));
    steady  = (dacc <= {7'd0, lock_int});
    slip_ok = (diff <= $signed({{(CW-2){1'b0}}, slip_tol})) &&
              (diff >= -$signed({{(CW-2){1'b0}}, slip_tol}));
    good    = bal_ok && steady && slip_ok && all_track && track;
  end

  // ---- loss (combinational, registered below) ----
  logic [7:0] run_now;
  logic       run_long, rail, loss_now;
  always_comb begin
    run_now  = (e_bit == e_last) ? ((run_n == 8'd255) ? run_n : run_n + 8'd1) : 8'd1;
    run_long = on && (run_len != 7'd0) && ({1'b0, run_now} >= {2'b00, run_len} + {1'b0, t_walk});
    rail     = on && ((acc_int == 8'd0) || (acc_int == 8'd255));
    loss_now = track && (ign == 2'd0) && !event_in && (run_long || rail || (w_end && !slip_ok));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pend      <= '0;
      on        <= 1'b0;
      wcnt      <= '0;
      base      <= '0;
      acc_prev  <= '0;
      n_early   <= '0;
      all_track <= 1'b0;
      good_n    <= '0;
      ign       <= '0;
      run_n     <= '0;
      e_last    <= 1'b0;
      lock      <= 1'b0;
      loss      <= 1'b0;
      run_hit   <= 1'b0;
    end else if (!run) begin
      pend    <= '0;
      on      <= 1'b0;
      good_n  <= '0;
      ign     <= '0;
      run_n   <= '0;
      lock    <= 1'b0;
      loss    <= 1'b0;
      run_hit <= 1'b0;
    end else begin
      loss    <= loss_now;
      run_hit <= on && track && (run_len != 7'd0) && (run_now == {1'b0, run_len});
      pend    <= {pend[1:0], restart};
      // run of equal signs: run_n is the length of the run that ends with e_last
      e_last  <= e_bit;
      run_n   <= (event_in || !on) ? '0 : run_now;
      // windows
      if (pend[2] || wstart) begin
        on        <= 1'b1;
        wcnt      <= '0;
        base      <= dcnt;
        acc_prev  <= acc_int;
        n_early   <= '0;
        all_track <= 1'b1;
        good_n    <= '0;
      end else if (on) begin
        if (w_end) begin
          wcnt      <= '0;
          base      <= dcnt;
          acc_prev  <= acc_int;
          n_early   <= '0;
          all_track <= 1'b1;
          good_n    <= good ? ((good_n == 2'd2) ? 2'd2 : good_n + 2'd1) : 2'd0;
          if (good && (good_n != 2'd0) && track) lock <= 1'b1;
        end else begin
          wcnt      <= wcnt + 1'b1;
          n_early   <= n_e;
          all_track <= all_track && track;
        end
      end
      // ignore period: the event's window and two more
      if (event_in)               ign <= 2'd3;
      else if (w_end && ign != 0) ign <= ign - 2'd1;
      if (!track || loss_now) lock <= 1'b0;
    end
  end
endmodule
