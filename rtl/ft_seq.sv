// ft_seq: start-up sequencer of the loop, and the band and tail steps it makes with the integrator.
// From reset it waits for the bias with the DCO off, trims the swing at band 32, searches the
// band, trims again, acquires from a divider reset, settles, measures the band and tail steps
// (STEP_CAL) and tracks, its gears shifted on timers and never on lock; loss of lock returns to the
// search, and a search or trim that runs out of codes ends in CAL_FAIL. HOLD (strap) is the
// open-loop test mode from presets, released straight into ACQUIRE, SETTLE and TRACK with the
// nominal steps. After a divider release, ACQUIRE's first run of equal decisions (the phase
// pull-in) ends by putting back the integrator it started from. In TRACK a spell of medium gear
// follows a band walk (past 85% of the fine range), a level-control tail step, or a run of equal
// signs, and ends by loading its settled average. A walk moves the integrator by the step of the
// bits it changes: the binary bank's step across a carry is not its lowest bit's, so the steps
// are kept by carry length (how many bits below the changed high bit flip), each measured by the
// first walk across such a carry, whose spell opens in high gear to take up the unknown step.
module ft_seq #(
  parameter int FRAC = ft_pkg::FRAC     // integrator fraction bits
) (
  input  logic        clk,
  input  logic        rst_n,        // asynchronous, active low (released synchronously)
  // straps
  input  logic        hold,         // 1 at reset: stop in HOLD
  input  logic [5:0]  pre_band,
  input  logic [7:0]  pre_fine,
  input  logic [3:0]  pre_frac,     // the integrator's top four fraction bits with pre_fine
  // registers
  input  logic        search_byp,
  input  logic        cal_byp,
  input  logic        walk_en,
  input  logic        alc_trk_en,
  input  logic        relock_en,
  input  logic        restart,
  input  logic [14:0] t_bias,       // cycles of BIAS_WAIT
  input  logic [2:0]  d_rst,
  input  logic [7:0]  t_acq,
  input  logic [7:0]  t_set,
  input  logic [7:0]  t_walk,
  input  logic [7:0]  t_cal,
  input  logic [2:0]  w_log2,
  input  logic [7:0]  bstep_nom,    // fine LSB
  input  logic signed [7:0] tstep_nom,  // 1/16 fine LSB
  // band search
  output logic        bs_start,
  input  logic        bs_done,
  input  logic [5:0]  bs_band,
  input  logic        bs_oob_lo,
  input  logic        bs_oob_hi,
  input  logic signed [1:0] bs_qstep,
  // level control
  output logic [1:0]  alc_mode,
  output logic        alc_restart,
  output logic        alc_force_up,
  output logic        alc_force_dn,
  input  logic        alc_done,
  input  logic        alc_fail_top,
  input  logic        alc_fail_bot,
  input  logic        alc_step_up,
  input  logic        alc_step_dn,
  input  logic [4:0]  tail,
  // PI filter
  input  logic [8+FRAC-1:0] acc,
  input  logic        e_bit,        // the detector bit the PI filter uses at this edge (1: early)
  output logic [1:0]  gear,
  output logic        load,         // load the integrator from load_fine and load_frac
  output logic [7:0]  load_fine,
  output logic [3:0]  load_frac,    // top four fraction bits (the rest zero)
  output logic        adj_en,       // move the integrator by adj
  output logic signed [8+FRAC:0] adj,  // 2^-FRAC LSB
  output logic        set,          // put set_val in the integrator
  output logic [8+FRAC-1:0] set_val,
  // lock detector
  input  logic        loss,
  input  logic        run_hit,      // a run of RUN equal signs ended at the last edge
  output logic        ld_run,
  output logic        ld_restart,   // the divider was released: windows from its first edges
  output logic        ld_wstart,    // first cycle of TRACK: a window starts here
  output logic        walk,         // a band walk at this edge
  output logic        run_sp,       // the spell under way was started by a run of equal signs
  // outputs
  output logic [3:0]  state,
  output logic [5:0]  band,
  output logic        dco_en,
  output logic        div_rst,
  output logic signed [8+FRAC:0] sband,  // the band's lowest bit's step, 2^-FRAC LSB
  output logic signed [8+FRAC:0] stail,  // tail step in use, 2^-FRAC LSB
  output logic [2:0]  cause
);
  import ft_pkg::*;

  localparam int AW   = 8 + FRAC;   // integrator width
  localparam int SUMW = AW + 9;     // sum of up to 4 x 2^7 integrator values
  localparam int SW   = AW + 1;     // a step in the integrator's units, signed (adj, S_band, S_tail)
  localparam int NW   = AW + 2;     // the integrator plus or minus a nominal step, signed

  // ---- registers ----
  logic [15:0]          tm;        // cycles in the present state
  logic                 from_hold; // ACQUIRE entered from HOLD: no divider reset, no STEP_CAL
  logic [1:0]           rq;        // re-acquisitions after the settled-integrator check
  logic [SUMW-1:0]      asum;      // running sum for the averages
  logic [AW-1:0]        a0;        // STEP_CAL's first average, the integrator at a walk, or
                                   // ACQUIRE's integrator before its high gear
  logic                 dir_b;     // STEP_CAL: the band trial goes down (odd band); walk: down
  logic                 pull;      // ACQUIRE: the first run of equal decisions is under way
  logic                 e_pull;    // ... its decision
  logic                 dir_t;     // STEP_CAL: the tail trial goes down (tail 31)
  logic [8:0]           sp_n;      // TRACK: cycles left in a spell (0: none)
  logic                 sp_ref;    // ... a walk's spell, which refreshes its step at its end
  logic [2:0]           sp_c;      // ... the carry length of its walk
  logic [5:1][SW-1:0]   scar;      // the band step across a carry of length 1..5, 2^-FRAC LSB
  logic [5:1]           scar_ok;   // ... measured since the last search (or HOLD)
  logic                 trk_first; // first cycle of TRACK

  // ---- decoded values ----
  logic [7:0]           acc_int;
  logic [2:0]           d_eff;
  logic signed [NW-1:0] nom_b, nom_t;
  logic [SUMW-1:0]      asum_all;
  logic [AW-1:0]        avg;
  logic [15:0]          w16;       // 2^W
  logic [15:0]          c_a0, c_b, c_t;   // STEP_CAL: ends of the three averages
  logic                 cal_avg;   // STEP_CAL: this cycle is averaged
  logic                 long_avg;  // A0: the average is over 4 x 2^W
  logic                 go_cal;    // SETTLE goes on to STEP_CAL (unless it re-acquires)
  assign acc_int  = acc[AW-1:AW-8];
  assign d_eff    = (d_rst == 3'd0) ? 3'd1 : d_rst;
  assign nom_b    = NW'(bstep_nom) <<< FRAC;                     // fine LSB to 2^-FRAC LSB
  assign nom_t    = NW'(tstep_nom) <<< (FRAC - 4);               // 1/16 LSB to 2^-FRAC LSB
  assign asum_all = asum + SUMW'(acc);
  assign w16      = 16'd1 << w_log2;
  assign c_a0     = w16 - 16'd1;
  // STEP_CAL's A0, which TRACK starts from, averages 4 x 2^W cycles of medium gear: its limit
  // cycle and noise leave a 2^W average 0.1-0.2 LSB off, more than the P unit holds at the
  // hand-over; the trials' own averages stay at 2^W.
  assign long_avg = (state == ST_STEP_CAL) && (tm == c_a0);
  assign avg      = AW'(asum_all >> (long_avg ? 4'(w_log2) + 4'd2 : 4'(w_log2)));
  assign go_cal   = !from_hold && !cal_byp;
  assign c_b      = 16'd2 * w16 + 16'(t_cal) - 16'd1;
  assign c_t      = 16'd3 * w16 + 16'd2 * 16'(t_cal) - 16'd1;
  logic [8:0]           sp_med;    // a spell's cycles of medium gear, its average included
  logic                 sp_learn;  // the spell is a walk's across a carry it has yet to measure
  assign sp_med   = 9'(t_walk) + 9'(w16);
  assign sp_learn = sp_ref && (sp_c != 3'd0) && !scar_ok[sp_c];
  assign cal_avg  = (tm < w16) || (tm >= w16 + 16'(t_cal) && tm < 16'd2 * w16 + 16'(t_cal)) ||
                    (tm >= 16'd2 * w16 + 16'd2 * 16'(t_cal));

  // a step measured as the integrator's move from a0 to the present average, signed so that it
  // is the fine-code equivalent of a step up (2^-FRAC LSB)
  logic signed [AW:0] s_band_meas, s_tail_meas;
  assign s_band_meas = dir_b ? $signed({1'b0, avg}) - $signed({1'b0, a0}) : $signed({1'b0, a0}) - $signed({1'b0, avg});
  assign s_tail_meas = dir_t ? $signed({1'b0, avg}) - $signed({1'b0, a0}) : $signed({1'b0, a0}) - $signed({1'b0, avg});

  // a value for the integrator, saturated to its range
  function automatic logic [AW-1:0] sat_acc(input logic signed [NW-1:0] v);
    if (v < 0)                        return '0;
    else if (v > NW'((1 << AW) - 1))  return AW'((1 << AW) - 1);
    else                              return v[AW-1:0];
  endfunction

  // the carry length of the step between bands b and b + 1: the ones below b's lowest zero (b =
  // 31 to 32 flips six bits: length 5); 0 is a step of bit 0 alone
  function automatic logic [2:0] carry_len(input logic [5:0] b);
    logic [2:0] n;
    logic       run;
    n   = 3'd0;
    run = 1'b1;
    for (int i = 0; i < 5; i++) begin
      run = run & b[i];
      if (run) n = n + 3'd1;
    end
    return n;
  endfunction

  // ---- outputs decoded from the state ----
  always_comb begin
    gear         = GEAR_OFF;
    alc_mode     = ALC_OFF;
    alc_restart  = 1'b0;
    load         = 1'b0;
    load_fine    = 8'(FINE_MID);
    load_frac    = 4'd0;
    ld_run       = 1'b0;
    ld_restart   = 1'b0;
    case (state)
      ST_RESET:     begin load = 1'b1; load_fine = pre_fine; load_frac = pre_frac; end
      ST_HOLD:      begin
        load = 1'b1; load_fine = pre_fine; load_frac = pre_frac; alc_mode = ALC_TRIM;
      end
      ST_BIAS_WAIT: load = 1'b1;
      ST_ALC_MID, ST_ALC_BAND: begin
        load = 1'b1;
        if (tm < 16'(T_BS)) alc_restart = 1'b1;       // the DCO starts or the band settles
        else                alc_mode = ALC_TRIM;
      end
      ST_SEARCH:    begin load = 1'b1; alc_mode = ALC_FREEZE; end
      ST_ACQUIRE: begin
        alc_mode = ALC_TRIM;                           // finishes a trim that HOLD left undone
        if (from_hold) begin
          gear = GEAR_HIGH;
          ld_run = 1'b1;
          ld_restart = (tm == 16'd0);
        end else begin
          gear = (tm > 16'(d_eff)) ? GEAR_HIGH : GEAR_OFF;
          ld_run = !div_rst;
          ld_restart = (tm == 16'(d_eff));
        end
      end
      ST_SETTLE:    begin gear = GEAR_MED; alc_mode = ALC_FREEZE; ld_run = 1'b1; end
      ST_STEP_CAL:  begin gear = GEAR_MED; alc_mode = ALC_FREEZE; ld_run = 1'b1; end
      ST_TRACK: begin
        ld_run   = 1'b1;
        gear     = (sp_n == 9'd0) ? GEAR_LOW : (sp_learn && sp_n > sp_med) ? GEAR_HIGH : GEAR_MED;
        alc_mode = (sp_n != 9'd0 || !alc_trk_en) ? ALC_FREEZE : ALC_TRACK;
      end
      ST_CAL_FAIL:  alc_mode = ALC_FREEZE;
      default: ;
    endcase
  end
  assign ld_wstart = trk_first;

  // ---- the state machine ----
  // ends(n): the present state has run n cycles (at least one)
  function automatic logic ends(input logic [15:0] t, input logic [15:0] n);
    return (t + 16'd1) >= n;
  endfunction

  logic walk_up, walk_dn, at_edge_hi, at_edge_lo, tail_stepped, sp_end, settle_end, requal, to_track;
  logic pull_end;
  assign tail_stepped = alc_step_up || alc_step_dn;
  assign at_edge_hi   = (acc_int > 8'(WALK_HI)) && (band == 6'd63);
  assign at_edge_lo   = (acc_int < 8'(WALK_LO)) && (band == 6'd0);
  assign walk_up      = (state == ST_TRACK) && (sp_n == 9'd0) && walk_en && !tail_stepped &&
                        (acc_int > 8'(WALK_HI)) && (band != 6'd63);
  assign walk_dn      = (state == ST_TRACK) && (sp_n == 9'd0) && walk_en && !tail_stepped &&
                        (acc_int < 8'(WALK_LO)) && (band != 6'd0);
  assign walk         = walk_up || walk_dn;

  // the step of a walk from the present band (up, or down with walk_dn) and whether it is known:
  // bit 0's is (STEP_CAL's, or the nominal), a carry's once a walk across it has measured it;
  // until then bit 0's stands for it, the step that an ideal binary bank would give
  logic [2:0]           wc;
  logic signed [SW-1:0] wstep;
  logic                 wknown;
  assign wc     = walk_dn ? carry_len(band - 6'd1) : carry_len(band);
  assign wknown = (wc == 3'd0) || scar_ok[wc];
  assign wstep  = (wc != 3'd0 && scar_ok[wc]) ? $signed(scar[wc]) : sband;

  assign sp_end       = (state == ST_TRACK) && (sp_n == 9'd1);
  // SETTLE's end: re-acquire a band over (requal), or go straight on to TRACK (from HOLD, or
  // STEP_CAL bypassed) with SETTLE's own average of its last 2^W cycles in the integrator
  assign settle_end   = (state == ST_SETTLE) && ends(tm, 16'(t_set));
  assign requal       = settle_end && !from_hold && bs_qstep != 2'sd0 && rq != 2'(MAXRQ) &&
                        !((bs_qstep > 0) && band == 6'd63) && !((bs_qstep < 0) && band == 6'd0);
  assign to_track     = settle_end && (from_hold || (cal_byp && !requal));
  // ACQUIRE after a release: the first decision that differs from the run's first one (the phase
  // has crossed the reference edge)
  assign pull_end     = (state == ST_ACQUIRE) && pull && (e_bit != e_pull);

  // STEP_CAL's tail trial and its return, forced on the level control
  always_comb begin
    alc_force_up = 1'b0;
    alc_force_dn = 1'b0;
    if (state == ST_STEP_CAL && tm == c_b) begin
      alc_force_up = (tail != 5'd31);
      alc_force_dn = (tail == 5'd31);
    end else if (state == ST_STEP_CAL && tm == c_t) begin
      alc_force_up = dir_t;
      alc_force_dn = !dir_t;
    end
  end

  // integrator moves that go with a band or tail step, and the loads from averages
  always_comb begin
    adj_en  = 1'b0;
    adj     = '0;
    set     = 1'b0;
    set_val = acc;
    case (state)
      ST_ACQUIRE:
        if (pull_end) begin                         // the pull-in's integral excess taken back
          set     = 1'b1;
          set_val = a0;
        end
      ST_SETTLE:
        if (requal) begin
          adj_en = 1'b1;
          adj    = (bs_qstep > 0) ? SW'(-nom_b) : SW'(nom_b);
        end else if (to_track && 16'(t_set) >= w16) begin
          set     = 1'b1;
          set_val = avg;
        end
      ST_STEP_CAL: begin
        if (tm == c_a0) begin                       // band trial from A0, nominal step off
          set     = 1'b1;
          set_val = sat_acc(band[0] ? NW'(avg) + nom_b : NW'(avg) - nom_b);
        end else if (tm == c_b) begin               // band back; tail trial from A0
          set     = 1'b1;
          set_val = sat_acc((tail == 5'd31) ? NW'(a0) + nom_t : NW'(a0) - nom_t);
        end else if (tm == c_t) begin               // tail back: A0
          set     = 1'b1;
          set_val = a0;
        end
      end
      ST_TRACK:
        if (sp_end) begin                           // the spell's settled average
          set     = 1'b1;
          set_val = avg;
        end else if (sp_n == 9'd0 && tail_stepped) begin
          adj_en = 1'b1;
          adj    = alc_step_up ? -SW'(stail) : SW'(stail);
        end else if (walk_up) begin
          adj_en = 1'b1;
          adj    = -SW'(wstep);
        end else if (walk_dn) begin
          adj_en = 1'b1;
          adj    = SW'(wstep);
        end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= ST_RESET;
      tm        <= '0;
      from_hold <= 1'b0;
      rq        <= '0;
      asum      <= '0;
      a0        <= '0;
      dir_b     <= 1'b0;
      dir_t     <= 1'b0;
      pull      <= 1'b0;
      e_pull    <= 1'b0;
      sp_n      <= '0;
      sp_ref    <= 1'b0;
      sp_c      <= 3'd0;
      scar      <= '0;
      scar_ok   <= '0;
      run_sp    <= 1'b0;
      trk_first <= 1'b0;
      dco_en    <= 1'b0;
      div_rst   <= 1'b0;
      bs_start  <= 1'b0;
      sband     <= '0;
      stail     <= '0;
      cause     <= CAUSE_NONE;
    end else begin
      bs_start  <= 1'b0;
      trk_first <= 1'b0;
      tm        <= tm + 16'd1;
      if (restart) begin
        state   <= ST_BIAS_WAIT;
        tm      <= '0;
        pull    <= 1'b0;
        sp_n    <= '0;
        sp_ref  <= 1'b0;
        run_sp  <= 1'b0;
        dco_en  <= 1'b0;
        div_rst <= 1'b0;
        cause   <= CAUSE_NONE;
      end else begin
        case (state)
          ST_RESET: begin
            tm      <= '0;
            sband   <= SW'(nom_b);
            stail   <= SW'(nom_t);
            scar_ok <= '0;
            if (hold) begin
              state  <= ST_HOLD;
              dco_en <= 1'b1;
            end else begin
              state  <= ST_BIAS_WAIT;
            end
          end

          ST_HOLD: begin
            tm      <= '0;
            sband   <= SW'(nom_b);
            stail   <= SW'(nom_t);
            scar_ok <= '0;
            if (!hold) begin
              state     <= ST_ACQUIRE;
              from_hold <= 1'b1;
            end
          end

          ST_BIAS_WAIT: begin
            sband   <= SW'(nom_b);
            stail   <= SW'(nom_t);
            scar_ok <= '0;
            if (ends(tm, 16'(t_bias))) begin
              state  <= search_byp ? ST_ALC_BAND : ST_ALC_MID;
              tm     <= '0;
              dco_en <= 1'b1;
              rq     <= '0;
            end
          end

          // level-control trim: T_BS cycles for the DCO to start (or the band to settle) with
          // the trim restarted, then the trim; a failed trim ends in CAL_FAIL
          ST_ALC_MID, ST_ALC_BAND: begin
            if (tm >= 16'(T_BS)) begin
              tm <= tm;
              if (alc_fail_top || alc_fail_bot) begin
                state <= ST_CAL_FAIL;
                cause <= alc_fail_top ? CAUSE_TAIL_TOP : CAUSE_TAIL_BOT;
              end else if (alc_done) begin
                tm <= '0;
                if (state == ST_ALC_MID) begin
                  state    <= ST_SEARCH;
                  bs_start <= 1'b1;
                end else begin
                  state     <= ST_ACQUIRE;
                  from_hold <= 1'b0;
                  div_rst   <= 1'b1;
                end
              end
            end
          end

          ST_SEARCH: begin
            sband   <= SW'(nom_b);
            stail   <= SW'(nom_t);
            scar_ok <= '0;
            rq      <= '0;
            tm      <= '0;
            if (bs_done) begin
              if (bs_oob_lo) begin
                state <= ST_CAL_FAIL;
                cause <= CAUSE_BELOW;
              end else if (bs_oob_hi) begin
                state <= ST_CAL_FAIL;
                cause <= CAUSE_ABOVE;
              end else begin
                state <= ST_ALC_BAND;
              end
            end
          end

          // ACQUIRE: the divider held D_RST cycles and released on a reference edge, so that its
          // first edge comes near the next one; the PI off for one more cycle (no divided edge
          // reached the detector yet), then T_ACQ cycles of high gear. From HOLD the divider runs
          // on and high gear starts at once.
          // After a release the first divided edge lands a good fraction of a nanosecond from the
          // reference edge (the divider's release delay against the logic's clock to output), and
          // high gear first pulls that phase in: one run of equal decisions, through which the
          // integral ramps KI_HIGH a cycle. When the phase crosses, that ramp is frequency the
          // DCO does not need (tens of LSB for a nanosecond), and carried on it rings through
          // ACQUIRE and SETTLE at several hundred ps. So the run's end puts the integrator back
          // where high gear started it: what is left is the preset's own frequency error, which
          // high gear then takes from a phase near zero. Once per release; from HOLD the divider
          // runs on and there is no pull-in.
          ST_ACQUIRE: begin
            if (!from_hold && tm == 16'(d_eff) - 16'd1) div_rst <= 1'b0;   // release edge
            if (!from_hold && tm == 16'(d_eff) + 16'd1) begin              // high gear's first edge
              a0     <= acc;
              e_pull <= e_bit;
              pull   <= 1'b1;
            end else if (pull_end) begin
              pull   <= 1'b0;
            end
            if (from_hold ? ends(tm, 16'(t_acq)) : (tm >= 16'(d_eff) + 16'(t_acq))) begin
              state <= ST_SETTLE;
              tm    <= '0;
              pull  <= 1'b0;
            end
          end

          // SETTLE: T_SET cycles of medium gear; then a settled integrator in the outer quarter of
          // the fine range steps the band toward the middle (the nominal step moved onto the
          // integrator) and re-acquires, MAXRQ times at most, so that the band is the one the
          // settled loop needs rather than the search's count, which is one count (4.7 MHz) loose.
          // Straight on to TRACK the integrator takes the average of SETTLE's last 2^W cycles (if
          // T_SET holds them): the running value rides the medium gear's limit cycle, more than
          // the low gear's P step can hold at the shift. Toward STEP_CAL the sum runs over
          // SETTLE's last 3 x 2^W cycles (T_SET must hold them) and on through STEP_CAL's first
          // 2^W: A0 is the average of those 4 x 2^W, at no cost in time.
          ST_SETTLE: begin
            if (tm + (go_cal ? 16'd3 * w16 : w16) >= 16'(t_set)) asum <= asum_all;
            if (settle_end) begin
              tm   <= '0;
              asum <= '0;
              if (to_track) begin
                state     <= ST_TRACK;
                trk_first <= 1'b1;
              end else if (requal) begin                 // outer quarter: step and re-acquire
                state   <= ST_ACQUIRE;
                div_rst <= 1'b1;
                rq      <= rq + 2'd1;
              end else begin
                state <= ST_STEP_CAL;
                asum  <= asum_all;                       // A0's window goes on
              end
            end
          end

          // STEP_CAL in medium gear: A0, the integrator averaged over SETTLE's last 3 x 2^W cycles
          // and STEP_CAL's first 2^W; the band's lowest bit flipped (band + 1 from an even band, - 1 from an odd one) with the
          // integrator loaded from A0 less the nominal step; T_CAL cycles; A1 and
          // S_band = A0 - A1; band back and tail + 1 (- 1 at 31) with the integrator loaded from
          // A0 less the nominal tail step; T_CAL cycles; A1 and S_tail; tail back with the
          // integrator at A0, and TRACK. Every trial starts from the settled average, not from
          // the running integrator, which rides the medium gear's limit cycle (a few KI_MED): the
          // low gear's P step could not hold that much at the shift. A band step outside 0..2
          // nominal is not taken (the nominal stays).
          // The trial flips bit 0 alone, never across a carry: the binary bank's step across a
          // carry is the difference of several capacitors and their switches' parasitics, up to
          // half the LSB's off at a corner, and a trial loaded with the nominal step there left
          // the medium gear tens of LSB to slew, hundreds of ps of phase that TRACK then had to
          // pull in. The lowest bit's step is the one capacitor the nominal describes, so the
          // trial starts within a few LSB of its frequency and settles within T_CAL.
          ST_STEP_CAL: begin
            if (cal_avg) asum <= asum_all;
            if (tm == c_a0) begin
              a0    <= avg;
              asum  <= '0;
              dir_b <= band[0];
            end else if (tm == c_b) begin
              asum  <= '0;
              dir_t <= (tail == 5'd31);
              if (s_band_meas > 0 && NW'(s_band_meas) < (nom_b <<< 1)) sband <= SW'(s_band_meas);
            end else if (tm == c_t) begin
              asum      <= '0;
              stail     <= SW'(s_tail_meas);
              state     <= ST_TRACK;
              trk_first <= 1'b1;
              tm        <= '0;
            end
          end

          // TRACK: past WALK_HI (below WALK_LO) the band steps up (down) and the step of the bits
          // it changes leaves (joins) the integrator in the same cycle: S_band for bit 0 alone,
          // the step kept for the carry's length otherwise; a tail step of the level control
          // moves it by S_tail the same way; a run of RUN equal signs (the loop is slewing: a
          // frequency step the low gear's integral follows too slowly) changes nothing at once.
          // Each starts T_WALK + 2^W cycles of medium gear, whose last 2^W are averaged and
          // loaded into the integrator at the shift back to low gear; after a walk that average
          // refreshes the step it used. A walk across a carry not measured since the search or HOLD
          // (its step a guess: bit 0's, which an ideal binary bank would give) opens with T_LEARN
          // cycles of high gear, which take up the guess's error before the phase runs far.
          ST_TRACK: begin
            tm <= '0;
            if (alc_fail_top || alc_fail_bot || at_edge_hi || at_edge_lo) begin
              if (cause == CAUSE_NONE)
                cause <= (alc_fail_top || alc_fail_bot) ? CAUSE_TAIL_RAIL : CAUSE_WALK_EDGE;
            end
            if (loss && relock_en) begin
              state    <= ST_SEARCH;
              sp_n     <= '0;
              sp_ref   <= 1'b0;
              run_sp   <= 1'b0;
              asum     <= '0;
              bs_start <= 1'b1;
            end else if (sp_n == 9'd0) begin
              if (tail_stepped || walk || run_hit) begin
                sp_n   <= sp_med + ((!tail_stepped && walk && !wknown) ? 9'(T_LEARN) : 9'd0);
                sp_ref <= !tail_stepped && walk;
                sp_c   <= wc;
                run_sp <= !tail_stepped && !walk;
                dir_b  <= walk_dn;
                a0     <= acc;
                asum   <= '0;
              end
            end else begin
              sp_n <= sp_n - 9'd1;
              if (sp_n <= 9'(w16)) asum <= asum_all;
              if (sp_n == 9'd1) begin
                asum   <= '0;
                sp_ref <= 1'b0;
                run_sp <= 1'b0;
                if (sp_ref && s_band_meas > 0 && NW'(s_band_meas) < (nom_b <<< 1)) begin
                  if (sp_c == 3'd0) sband <= SW'(s_band_meas);
                  else begin
                    scar[sp_c]    <= SW'(s_band_meas);
                    scar_ok[sp_c] <= 1'b1;
                  end
                end
              end
            end
          end

          ST_CAL_FAIL: tm <= '0;

          default: begin
            state <= ST_RESET;
            tm    <= '0;
          end
        endcase
      end
    end
  end

  // Band register: no asynchronous reset, loaded from the preset in RESET (and followed in HOLD).
  always_ff @(posedge clk) begin
    if (state == ST_RESET || state == ST_HOLD) band <= pre_band;
    else if (restart) band <= band;
    else begin
      case (state)
        ST_BIAS_WAIT: if (ends(tm, 16'(t_bias))) band <= search_byp ? pre_band : 6'd32;
        ST_SEARCH:    band <= bs_band;
        ST_SETTLE:    if (requal)  band <= (bs_qstep > 0) ? band + 6'd1 : band - 6'd1;
        ST_STEP_CAL:
          if (tm == c_a0 || tm == c_b) band <= {band[5:1], ~band[0]};   // the trial and back
        ST_TRACK:
          if (walk_up)      band <= band + 6'd1;
          else if (walk_dn) band <= band - 6'd1;
        default: ;
      endcase
    end
  end

endmodule
