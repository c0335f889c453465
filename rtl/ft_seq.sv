// ft_seq: start-up sequencer of the loop, and the band and tail steps it makes with the integrator.
// From reset it waits for the bias with the DCO off, trims the swing at band 32, searches the
// band, trims again, acquires from a divider reset, settles, measures the band and tail steps
// (STEP_CAL) and tracks, its gears shifted on timers and never on lock; loss of lock returns to the
// search, and a search or trim that runs out of codes ends in CAL_FAIL. HOLD (strap) is the
// open-loop test mode from presets, released straight into ACQUIRE, SETTLE and TRACK with the
// nominal steps, as the first closed loop ran. In TRACK the band walks when the integrator passes
// 85% of the fine range, and the level control may step the tail, each with its measured step
// moved onto the integrator in the same cycle and a spell of medium gear after it.
module ft_seq #(
  parameter int AW    = 14,     // integrator width (8 + FRAC)
  parameter int T_BS  = 16,     // cycles for the DCO to start or the band bank to settle
  parameter int MAXRQ = 2       // re-acquisitions at most after the settled-integrator check
) (
  input  logic        clk,
  input  logic        rst_n,        // asynchronous, active low (released synchronously)
  // straps
  input  logic        hold,         // 1 at reset: stop in HOLD
  input  logic [5:0]  pre_band,
  input  logic [7:0]  pre_fine,
  // registers
  input  logic        search_byp,
  input  logic        cal_byp,
  input  logic        walk_en,
  input  logic        alc_trk_en,
  input  logic        relock_en,
  input  logic        restart,
  input  logic [9:0]  t_bias,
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
  input  logic [AW-1:0] acc,
  output logic [1:0]  gear,
  output logic        load,         // load the integrator from load_fine
  output logic [7:0]  load_fine,
  output logic        adj_en,
  output logic signed [16:0] adj,
  // lock detector
  input  logic        loss,
  output logic        ld_run,
  output logic        ld_restart,
  output logic        walk,         // a band walk at this edge
  // outputs
  output logic [3:0]  state,
  output logic [5:0]  band,
  output logic        dco_en,
  output logic        div_rst,
  output logic signed [15:0] sband,
  output logic signed [15:0] stail,
  output logic [2:0]  cause
);
  import ft_pkg::*;

  localparam int SUMW = AW + 8;     // sum of up to 2^7 integrator values

  // ---- registers ----
  logic [15:0]          tm;        // cycles in the present state or phase
  logic [2:0]           ph;        // phase within a state
  logic                 from_hold; // ACQUIRE entered from HOLD: no divider reset, no STEP_CAL
  logic [1:0]           rq;        // re-acquisitions after the settled-integrator check
  logic [SUMW-1:0]      asum;      // running sum for the averages
  logic signed [16:0]   a0;        // first average of a STEP_CAL pair, or the walk's start
  logic                 dir;       // 1: the step under way is downward (band or tail - 1)
  logic                 sp;        // TRACK: a spell of medium gear runs
  logic                 sp_ref;    // ... that ends with a refresh of S_band
  logic                 sp_avg;    // ... and is in its averaging part

  // ---- decoded values ----
  logic [7:0]           acc_int;
  logic [2:0]           d_eff;
  logic signed [16:0]   nom_b, nom_t;
  logic [SUMW-1:0]      asum_all;
  logic signed [16:0]   avg;
  logic [7:0]           w_len;     // 2^W - 1
  assign acc_int  = acc[AW-1:AW-8];
  assign d_eff    = (d_rst == 3'd0) ? 3'd1 : d_rst;
  assign nom_b    = 17'(bstep_nom) <<< FRAC;                     // fine LSB to 2^-FRAC LSB
  assign nom_t    = 17'(tstep_nom) <<< (FRAC - 4);               // 1/16 LSB to 2^-FRAC LSB
  assign asum_all = asum + SUMW'(acc);
  assign avg      = $signed({1'b0, 16'(asum_all >> w_log2)});
  assign w_len    = 8'((9'd1 << w_log2) - 9'd1);

  // d S for a step up (d = +1) or down (-1) of the present direction
  function automatic logic signed [16:0] signed_by(input logic down, input logic signed [16:0] v);
    return down ? -v : v;
  endfunction

  // ---- STEP_CAL's measured steps, and the walk's refresh ----
  logic signed [16:0] s_meas;       // dir-corrected a0 - avg
  assign s_meas = signed_by(dir, a0 - avg);

  // ---- outputs decoded from the state ----
  always_comb begin
    gear         = GEAR_OFF;
    alc_mode     = ALC_OFF;
    alc_restart  = 1'b0;
    load         = 1'b0;
    load_fine    = 8'(FINE_MID);
    ld_run       = 1'b0;
    ld_restart   = 1'b0;
    case (state)
      ST_RESET:     begin load = 1'b1; load_fine = pre_fine; end
      ST_HOLD:      begin load = 1'b1; load_fine = pre_fine; alc_mode = ALC_TRIM; end
      ST_BIAS_WAIT: load = 1'b1;
      ST_ALC_MID, ST_ALC_BAND: begin
        load = 1'b1;
        if (ph == 3'd0) alc_restart = 1'b1;            // the DCO starts or the band settles
        else            alc_mode = ALC_TRIM;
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
        gear     = sp ? GEAR_MED : GEAR_LOW;
        alc_mode = (sp || !alc_trk_en) ? ALC_FREEZE : ALC_TRACK;
      end
      ST_CAL_FAIL:  alc_mode = ALC_FREEZE;
      default: ;
    endcase
  end

  // ---- the state machine ----
  // ends(n): the present state or phase has run n cycles (at least one)
  function automatic logic ends(input logic [15:0] t, input logic [15:0] n);
    return (t + 16'd1) >= n;
  endfunction

  logic               walk_up, walk_dn, at_edge_hi, at_edge_lo;
  logic               tail_stepped;
  logic               cal_end_wait;

  assign tail_stepped = alc_step_up || alc_step_dn;
  assign at_edge_hi   = (acc_int > 8'(WALK_HI)) && (band == 6'd63);
  assign at_edge_lo   = (acc_int < 8'(WALK_LO)) && (band == 6'd0);
  assign walk_up      = (state == ST_TRACK) && !sp && walk_en && !tail_stepped &&
                        (acc_int > 8'(WALK_HI)) && (band != 6'd63);
  assign walk_dn      = (state == ST_TRACK) && !sp && walk_en && !tail_stepped &&
                        (acc_int < 8'(WALK_LO)) && (band != 6'd0);
  assign walk         = walk_up || walk_dn;
  assign cal_end_wait = ends(tm, 16'(t_cal));

  // STEP_CAL's tail steps, forced on the level control at the end of phases 4 and 6
  always_comb begin
    alc_force_up = 1'b0;
    alc_force_dn = 1'b0;
    if (state == ST_STEP_CAL && tm == 16'(w_len)) begin
      if (ph == 3'd4) begin
        alc_force_up = (tail != 5'd31);
        alc_force_dn = (tail == 5'd31);
      end else if (ph == 3'd6) begin
        alc_force_up = dir;
        alc_force_dn = !dir;
      end
    end
  end

  // integrator moves that go with a band or tail step
  always_comb begin
    adj_en       = 1'b0;
    adj          = '0;
    case (state)
      ST_SETTLE:
        if (ends(tm, 16'(t_set)) && !from_hold && bs_qstep != 2'sd0 && rq != 2'(MAXRQ) &&
            !((bs_qstep > 0) && band == 6'd63) && !((bs_qstep < 0) && band == 6'd0)) begin
          adj_en = 1'b1;
          adj    = (bs_qstep > 0) ? -nom_b : nom_b;
        end
      ST_STEP_CAL: begin
        if (ph == 3'd0 && tm == 16'(w_len)) begin               // band step, nominal off
          adj_en = 1'b1;
          adj    = (band == 6'd63) ? nom_b : -nom_b;
        end
        if (ph == 3'd2 && tm == 16'(w_len)) begin               // band back: undo A0 -> A1
          adj_en = 1'b1;
          adj    = a0 - avg;
        end
        if (ph == 3'd4 && tm == 16'(w_len)) begin               // tail step, nominal off
          adj_en = 1'b1;
          adj    = (tail == 5'd31) ? nom_t : -nom_t;
        end
        if (ph == 3'd6 && tm == 16'(w_len)) begin               // tail back: undo A0 -> A1
          adj_en = 1'b1;
          adj    = a0 - avg;
        end
      end
      ST_TRACK: begin
        if (tail_stepped) begin
          adj_en = 1'b1;
          adj    = alc_step_up ? -17'(stail) : 17'(stail);
        end else if (walk_up) begin
          adj_en = 1'b1;
          adj    = -17'(sband);
        end else if (walk_dn) begin
          adj_en = 1'b1;
          adj    = 17'(sband);
        end
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= ST_RESET;
      tm        <= '0;
      ph        <= '0;
      from_hold <= 1'b0;
      rq        <= '0;
      asum      <= '0;
      a0        <= '0;
      dir       <= 1'b0;
      sp        <= 1'b0;
      sp_ref    <= 1'b0;
      sp_avg    <= 1'b0;
      dco_en    <= 1'b0;
      div_rst   <= 1'b0;
      bs_start  <= 1'b0;
      sband     <= '0;
      stail     <= '0;
      cause     <= CAUSE_NONE;
    end else begin
      bs_start <= 1'b0;
      tm       <= tm + 16'd1;
      if (restart) begin
        state   <= ST_BIAS_WAIT;
        tm      <= '0;
        ph      <= '0;
        sp      <= 1'b0;
        dco_en  <= 1'b0;
        div_rst <= 1'b0;
        cause   <= CAUSE_NONE;
      end else begin
        case (state)
          ST_RESET: begin
            tm    <= '0;
            sband <= nom_b[15:0];
            stail <= nom_t[15:0];
            if (hold) begin
              state  <= ST_HOLD;
              dco_en <= 1'b1;
            end else begin
              state  <= ST_BIAS_WAIT;
            end
          end

          ST_HOLD: begin
            tm    <= '0;
            sband <= nom_b[15:0];
            stail <= nom_t[15:0];
            if (!hold) begin
              state     <= ST_ACQUIRE;
              from_hold <= 1'b1;
            end
          end

          ST_BIAS_WAIT: begin
            sband <= nom_b[15:0];
            stail <= nom_t[15:0];
            if (ends(tm, 16'(t_bias))) begin
              state  <= search_byp ? ST_ALC_BAND : ST_ALC_MID;
              tm     <= '0;
              ph     <= '0;
              dco_en <= 1'b1;
              rq     <= '0;
            end
          end

          ST_ALC_MID, ST_ALC_BAND: begin
            if (ph == 3'd0) begin
              if (tm == 16'(T_BS - 1)) begin
                ph <= 3'd1;
                tm <= '0;
              end
            end else if (alc_fail_top || alc_fail_bot) begin
              state <= ST_CAL_FAIL;
              cause <= alc_fail_top ? CAUSE_TAIL_TOP : CAUSE_TAIL_BOT;
            end else if (alc_done) begin
              tm <= '0;
              ph <= '0;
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

          ST_SEARCH: begin
            sband <= nom_b[15:0];
            stail <= nom_t[15:0];
            rq    <= '0;
            if (bs_done) begin
              tm <= '0;
              ph <= '0;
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
          ST_ACQUIRE: begin
            if (!from_hold && tm == 16'(d_eff) - 16'd1) div_rst <= 1'b0;   // release edge
            if (from_hold ? ends(tm, 16'(t_acq)) : (tm >= 16'(d_eff) + 16'(t_acq))) begin
              state <= ST_SETTLE;
              tm    <= '0;
            end
          end

          // SETTLE: T_SET cycles of medium gear; then a settled integrator in the outer quarter of
          // the fine range steps the band toward the middle (the nominal step moved onto the
          // integrator) and re-acquires, MAXRQ times at most, so that the band is the one the
          // settled loop needs rather than the search's count, which is one count (4.7 MHz) loose.
          ST_SETTLE: begin
            if (ends(tm, 16'(t_set))) begin
              tm <= '0;
              ph <= '0;
              asum <= '0;
              if (from_hold) begin
                state <= ST_TRACK;
                sp    <= 1'b0;
              end else if (adj_en) begin                 // outer quarter: step and re-acquire
                state   <= ST_ACQUIRE;
                div_rst <= 1'b1;
                rq      <= rq + 2'd1;
              end else if (cal_byp) begin
                state <= ST_TRACK;
                sp    <= 1'b0;
              end else begin
                state <= ST_STEP_CAL;
              end
            end
          end

          // STEP_CAL, phases 0-7 in medium gear, even phases averaging the integrator over 2^W
          // cycles and odd ones waiting T_CAL: A0; band + 1 (- 1 at 63) with the nominal step taken
          // off the integrator; wait; A1, S_band = d (A0 - A1) and the band back with A0 - A1 put
          // back; wait; the same for the tail (+ 1, - 1 at 31) with the nominal tail step: S_tail;
          // wait. S_band and S_tail are the fine-code equivalents of a step up, 2^-FRAC LSB.
          ST_STEP_CAL: begin
            if (!ph[0]) begin
              asum <= asum_all;
              if (tm == 16'(w_len)) begin
                tm   <= '0;
                asum <= '0;
                ph   <= ph + 3'd1;
                case (ph)
                  3'd0, 3'd4: begin a0 <= avg; dir <= (ph == 3'd0) ? (band == 6'd63) : (tail == 5'd31); end
                  3'd2: if (s_meas > 17'sd0 && s_meas < (nom_b <<< 1)) sband <= s_meas[15:0];
                  3'd6: stail <= s_meas[15:0];
                  default: ;
                endcase
              end
            end else if (cal_end_wait) begin
              tm <= '0;
              if (ph == 3'd7) begin
                state <= ST_TRACK;
                sp    <= 1'b0;
              end else begin
                ph <= ph + 3'd1;
              end
            end
          end

          // TRACK: past WALK_HI (below WALK_LO) the band steps up (down) and S_band leaves (joins)
          // the integrator in the same cycle; a tail step of the level control moves it by S_tail
          // the same way. Each starts T_WALK cycles of medium gear; after a walk, 2^W more cycles
          // average the integrator and S_band is refreshed from the move it settled to.
          ST_TRACK: begin
            if (alc_fail_top || alc_fail_bot || at_edge_hi || at_edge_lo) begin
              if (cause == CAUSE_NONE)
                cause <= (alc_fail_top || alc_fail_bot) ? CAUSE_TAIL_RAIL : CAUSE_WALK_EDGE;
            end
            if (loss && relock_en) begin
              state <= ST_SEARCH;
              tm    <= '0;
              sp    <= 1'b0;
              bs_start <= 1'b1;
            end else if (!sp) begin
              if (tail_stepped || walk) begin
                sp     <= 1'b1;
                sp_ref <= walk;
                sp_avg <= 1'b0;
                dir    <= walk_dn;
                a0     <= 17'(acc);
                asum   <= '0;
                tm     <= '0;
              end
            end else if (!sp_avg) begin
              if (ends(tm, 16'(t_walk))) begin
                tm <= '0;
                if (sp_ref) sp_avg <= 1'b1;
                else        sp     <= 1'b0;
              end
            end else begin
              asum <= asum_all;
              if (tm == 16'(w_len)) begin
                sp     <= 1'b0;
                sp_avg <= 1'b0;
                sp_ref <= 1'b0;
                asum   <= '0;
                if (s_meas > 17'sd0 && s_meas < (nom_b <<< 1)) sband <= s_meas[15:0];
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
        ST_SETTLE:    if (adj_en) band <= (bs_qstep > 0) ? band + 6'd1 : band - 6'd1;
        ST_STEP_CAL:
          if (!ph[0] && tm == 16'(w_len)) begin
            if (ph == 3'd0)      band <= (band == 6'd63) ? band - 6'd1 : band + 6'd1;
            else if (ph == 3'd2) band <= dir ? band + 6'd1 : band - 6'd1;
          end
        ST_TRACK:
          if (walk_up)      band <= band + 6'd1;
          else if (walk_dn) band <= band - 6'd1;
        default: ;
      endcase
    end
  end

endmodule
