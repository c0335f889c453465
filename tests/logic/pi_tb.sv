// pi_tb: directed self-checking test of ft_logic's filter and level control (Icarus), on the
// HOLD path (straps, no search). Two instances share the inputs:
// dut0 with the default parameters, dut1 with the pipeline stage (PIPE = 1). A reference model
// written from the specification of the loop filter (integer arithmetic in 2^-FRAC LSB) runs beside
// them and is compared with dut0's fine, pp, pn, state and gear after every rising edge, and with
// dut1's fine, pp and pn one edge later. The peak detector is a behavioural comparator: swing
// = 70 + 3 * tail + s_off (per cent of target), window 94..106, decided on each rising edge
// against the window that win selected during the cycle before.
// Every case starts in HOLD and releases hold after the third edge, so ACQUIRE runs from edge 4.
// Relock is off (CTRL[4] = 0), so that the lock detector's loss, which these open stimuli give,
// leaves the state alone; div_clk runs at the reference's rate.
// Cases: gear timers (ACQUIRE, SETTLE, TRACK at the right edges), sign of the fine code and of
// pp/pn, sigma-delta mean (ft_sd1 alone and inside ft_pi), hold and its release (pre_frac loaded
// with pre_fine), level-control trim up and down (step edges, win pattern, done), tracking after
// SETTLE with the tail step's nominal integrator move and its spell of medium gear ending on its
// average (and SETTLE's own average loaded at TRACK's entry), the fail flags at both rails,
// saturation of the integrator and the fine code at both ends.
// Prints "FAIL ..." for each failed check and "DIRECTED_FAILURES <n>" at the end.
`timescale 1ns/1ps
module pi_tb;
  import ft_pkg::*;

  localparam int T_ACQ    = 16;
  localparam int T_SETTLE = 32;
  localparam int PERIOD   = 16;
  localparam int KP_HIGH  = 6, KP_MED = 2;
  localparam int ONE      = 1 << ft_pkg::FRAC;             // one fine LSB in the integrator
  localparam int KI_HIGH  = ONE / 2, KI_MED = ONE / 8, KI_LOW = 1;
  localparam int T_WALK   = 32;
  localparam int RUN8     = 6;      // a run of 48 equal signs starts a spell: longer than the
                                    // equal-sign stretches these cases drive (the reference
                                    // model here starts spells on tail steps only)
  localparam int W_AVG    = 1 << ft_pkg::DEF_W_LOG2;      // cycles a spell's average takes
  localparam int S_TAIL   = ft_pkg::DEF_TSTEP * ONE / 16;  // nominal tail step, 2^-FRAC LSB
  localparam logic [7:0] CTRL = ft_pkg::DEF_CTRL & ~8'h10;  // relock off

  logic       ref_clk = 1'b0, div_clk = 1'b0;
  logic       rst_n = 1'b1, hold = 1'b1, early = 1'b0, swing_hi = 1'b0;
  logic [5:0] pre_band = 6'd0;
  logic [7:0] pre_fine = 8'd128;
  logic [3:0] pre_frac = 4'd0;
  logic [4:0] pre_tail = 5'd9;

  always #3.3333 ref_clk = ~ref_clk;   // 150 MHz
  always @(ref_clk) div_clk <= #0.4 ref_clk;   // the divider near lock

  logic [7:0] rdata0, rdata1;
  logic [2:0] trim0, trim1, sw0, sw1;
  logic       lock0, lock1;

  logic [5:0] band0, band1;
  logic [7:0] fine0, fine1;
  logic       pp0, pn0, pp1, pn1, win0, win1, en0, en1, dr0, dr1;
  logic [4:0] tail0, tail1;
  logic [3:0] state0, state1;
  logic [1:0] gear0, gear1;

  ft_logic #(.T_ACQ(T_ACQ), .T_SET(T_SETTLE), .ALC_PERIOD(PERIOD), .PIPE(1'b0),
             .KP_HIGH(KP_HIGH), .KP_MED(KP_MED), .KI_HIGH(KI_HIGH), .KI_MED(KI_MED), .KI_LOW(KI_LOW),
             .T_WALK(T_WALK), .RUN8(RUN8), .CTRL(CTRL)) dut0 (
    .ref_clk(ref_clk), .rst_n(rst_n), .hold(hold), .early(early), .swing_hi(swing_hi),
    .div_clk(div_clk), .pre_band(pre_band), .pre_fine(pre_fine), .pre_frac(pre_frac),
    .pre_tail(pre_tail),
    .reg_addr(4'h0), .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata(rdata0),
    .band(band0), .fine(fine0), .pp(pp0), .pn(pn0), .tail(tail0), .win(win0), .dco_en(en0),
    .div_rst(dr0), .state(state0), .gear(gear0), .lock(lock0), .vref_trim(trim0),
    .swing_sel(sw0));

  ft_logic #(.T_ACQ(T_ACQ), .T_SET(T_SETTLE), .ALC_PERIOD(PERIOD), .PIPE(1'b1),
             .KP_HIGH(KP_HIGH), .KP_MED(KP_MED), .KI_HIGH(KI_HIGH), .KI_MED(KI_MED), .KI_LOW(KI_LOW),
             .T_WALK(T_WALK), .RUN8(RUN8), .CTRL(CTRL)) dut1 (
    .ref_clk(ref_clk), .rst_n(rst_n), .hold(hold), .early(early), .swing_hi(swing_hi),
    .div_clk(div_clk), .pre_band(pre_band), .pre_fine(pre_fine), .pre_frac(pre_frac),
    .pre_tail(pre_tail),
    .reg_addr(4'h0), .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata(rdata1),
    .band(band1), .fine(fine1), .pp(pp1), .pn(pn1), .tail(tail1), .win(win1), .dco_en(en1),
    .div_rst(dr1), .state(state1), .gear(gear1), .lock(lock1), .vref_trim(trim1),
    .swing_sel(sw1));

  // ---- bookkeeping ----
  integer failures = 0;
  integer checks = 0;
  integer mism_printed = 0;
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL t=%0t %s", $time, what);
    end
  endtask

  // ---- behavioural peak detector and comparator ----
  integer s_off = 0;
  function automatic integer swing(input logic [4:0] t);
    swing = 70 + 3 * t + s_off;
  endfunction
  always @(posedge ref_clk)
    swing_hi <= #0.2 (win0 ? (swing(tail0) > 106) : (swing(tail0) > 94));

  // edge_n: rising edges since the reset release (edge 1 = first rising edge with rst_n high),
  // counted in the model's block below so that the model never reads a stale count.
  integer edge_n = 0;

  // ---- reference model of the sequencer and loop filter ----
  logic   early_neg = 1'b0;
  integer m_state = 0, m_t = 0, m_acc = 0, m_r = 0, m_fine = 0, m_fine_d = 0, m_sp_n = 0, m_asum = 0;
  bit     m_pp = 0, m_pn = 0, m_pp_d = 0, m_pn_d = 0, m_valid = 0, m_sp = 0;
  always @(negedge ref_clk) early_neg = early;

  // gear of a state; TRACK runs in medium gear during the spell after a tail step (T_WALK cycles,
  // then W_AVG more whose average the integrator takes at the spell's last edge)
  function automatic integer gear_of(input integer st, input bit spell);
    case (st)
      2: gear_of = 1;  3: gear_of = 2;  4: gear_of = spell ? 2 : 3;  default: gear_of = 0;
    endcase
  endfunction

  always @(posedge ref_clk) begin : model
    integer g, e, ki, kp, sum, carry, f, adj, acc_b;
    bit     stepped, set_en;
    edge_n = rst_n ? edge_n + 1 : 0;
    // a tail step of the level control at this edge (read before the edge's updates): in TRACK
    // the integrator takes the nominal step off (step up) or back (step down) in the same cycle
    stepped = (m_state == 4) && !m_sp && (dut0.u_alc.step_up || dut0.u_alc.step_dn);
    adj = !stepped ? 0 : dut0.u_alc.step_up ? -S_TAIL : S_TAIL;
    acc_b = m_acc;
    // the integrator takes an average at the end of a spell, and at SETTLE's end (straight on to
    // TRACK from HOLD) the average of SETTLE's last W_AVG cycles
    set_en = ((m_state == 4) && m_sp && (m_sp_n == 1)) ||
             ((m_state == 3) && (m_t + 1 == T_SETTLE) && (T_SETTLE >= W_AVG));
    // the pipelined instance shows last edge's result, or the preset while loading
    m_fine_d = (!rst_n || m_state == 0 || m_state == 1) ? pre_fine : m_fine;
    m_pp_d   = (!rst_n) ? 0 : m_pp;
    m_pn_d   = (!rst_n) ? 0 : m_pn;
    // filter update with the gear of the cycle that ends at this edge
    if (!rst_n || m_state == 0 || m_state == 1) begin   // RESET loads, HOLD follows the presets
      m_acc = pre_fine * ONE + pre_frac * (ONE / 16);  m_r = 0;  m_fine = pre_fine;  m_pp = 0;  m_pn = 0;
    end else begin
      g = gear_of(m_state, m_sp);
      if (g == 0) begin
        m_fine = m_acc / ONE;  m_pp = 0;  m_pn = 0;
      end else begin
        e  = early_neg ? -1 : 1;
        ki = (g == 1) ? KI_HIGH : (g == 2) ? KI_MED : KI_LOW;
        kp = (g == 1) ? KP_HIGH : (g == 2) ? KP_MED : 0;
        if (set_en) m_acc = (m_asum + m_acc) / W_AVG;
        else        m_acc = m_acc + e * ki + adj;
        if (m_acc < 0) m_acc = 0;
        if (m_acc > 256 * ONE - 1) m_acc = 256 * ONE - 1;
        sum   = m_r + (m_acc % ONE);
        carry = (sum >= ONE);
        m_r   = sum % ONE;
        f = m_acc / ONE + carry + e * kp;
        m_fine = (f < 0) ? 0 : (f > 255) ? 255 : f;
        m_pp = (g == 3) && (e > 0);
        m_pn = (g == 3) && (e < 0);
      end
    end
    // sequencer: RESET for two edges after release, then HOLD or ACQUIRE, timers
    if (!rst_n) begin
      m_state = 0;  m_t = 0;  m_valid = 1;
    end else if (edge_n < 3) begin
      m_state = 0;
    end else begin
      case (m_state)
        0: begin m_state = hold ? 1 : 2; m_t = 0; end
        1: if (!hold) begin m_state = 2; m_t = 0; end
        2: begin m_t = m_t + 1; if (m_t == T_ACQ) begin m_state = 3; m_t = 0; end end
        3: begin
             if (m_t + W_AVG >= T_SETTLE) m_asum = m_asum + acc_b;
             m_t = m_t + 1;
             if (m_t == T_SETTLE) begin m_state = 4; m_t = 0; m_sp = 0; m_asum = 0; end
           end
        4: if (stepped) begin
             m_sp = 1;  m_sp_n = T_WALK + W_AVG;  m_asum = 0;
           end else if (m_sp) begin
             if (m_sp_n <= W_AVG) m_asum = m_asum + acc_b;
             m_sp_n = m_sp_n - 1;
             if (m_sp_n == 0) begin m_sp = 0;  m_asum = 0; end
           end
        default: ;
      endcase
    end
  end

  // compare 2 ns after each rising edge
  integer model_mismatches = 0;
  always @(posedge ref_clk) begin
    #2;
    if (m_valid) begin
      if (fine0 !== m_fine[7:0] || pp0 !== m_pp || pn0 !== m_pn || state0 !== m_state[3:0] ||
          gear0 !== gear_of(m_state, m_sp)) begin
        model_mismatches = model_mismatches + 1;
        if (mism_printed < 10) begin
          mism_printed = mism_printed + 1;
          $display("FAIL t=%0t edge %0d model: fine %0d/%0d pp %0d/%0d pn %0d/%0d state %0d/%0d gear %0d/%0d",
                   $time, edge_n, fine0, m_fine, pp0, m_pp, pn0, m_pn, state0, m_state, gear0,
                   gear_of(m_state, m_sp));
        end
      end
      if (fine1 !== m_fine_d[7:0] || pp1 !== m_pp_d || pn1 !== m_pn_d) begin
        model_mismatches = model_mismatches + 1;
        if (mism_printed < 10) begin
          mism_printed = mism_printed + 1;
          $display("FAIL t=%0t model (PIPE=1): fine %0d/%0d pp %0d/%0d pn %0d/%0d",
                   $time, fine1, m_fine_d, pp1, m_pp_d, pn1, m_pn_d);
        end
      end
    end
  end

  // ---- stimulus tasks ----
  // reset with hold strapped; h = 0 releases hold after edge 3 (HOLD from edge 3, ACQUIRE from 4)
  task automatic do_reset(input bit h, input logic [5:0] b, input logic [7:0] f,
                          input logic [4:0] t, input integer off);
    @(posedge ref_clk);
    #3 rst_n = 1'b0;
    hold = 1'b1;  pre_band = b;  pre_fine = f;  pre_frac = 4'd0;  pre_tail = t;  s_off = off;
    early = 1'b0;
    repeat (3) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    if (!h) fork
      begin
        to_edge(3);
        hold = 1'b0;
      end
    join_none
  endtask

  // wait until just after rising edge number n since the release (outputs settled)
  task automatic to_edge(input integer n);
    while (edge_n < n) begin
      @(posedge ref_clk);
      #0.1;                 // let the edge counter move first
    end
    #1.9;
  endtask

  // drive early 0.5 ns after each rising edge for n cycles: 0 = zeros, 1 = ones,
  // 2 = alternating, 3 = seeded pseudo-random
  integer seed = 2024;
  integer alt = 0;
  task automatic drive_early(input integer kind, input integer n);
    integer k;
    for (k = 0; k < n; k = k + 1) begin
      @(posedge ref_clk);
      #0.5;
      case (kind)
        0: early = 1'b0;
        1: early = 1'b1;
        2: begin alt = 1 - alt; early = alt[0]; end
        default: early = $random(seed);
      endcase
    end
  endtask

  // background alternation of early while a case tests something else (ft_sd1 alone), so that
  // the loop left running never sees a run of equal signs
  bit bg_alt = 1'b0;
  always @(posedge ref_clk) if (bg_alt) begin
    #0.5;
    alt = 1 - alt;
    early = alt[0];
  end

  // record the edges at which tail changes, from edge a to edge b
  integer step_edges[0:31];
  integer n_steps;
  task automatic watch_tail(input integer a, input integer b);
    logic [4:0] last;
    to_edge(a);
    last = tail0;
    n_steps = 0;
    while (edge_n < b) begin
      @(posedge ref_clk);
      #2;
      if (tail0 !== last) begin
        if (n_steps < 32) step_edges[n_steps] = edge_n;
        n_steps = n_steps + 1;
        last = tail0;
      end
    end
  endtask

  // ---- ft_sd1 alone ----
  logic       sd_en = 1'b0, sd_clr = 1'b1;
  logic [5:0] sd_frac = 6'd0;
  logic       sd_carry;
  ft_sd1 #(.FRAC(6)) u_sd (.clk(ref_clk), .rst_n(rst_n), .en(sd_en), .clr(sd_clr),
                           .frac(sd_frac), .carry(sd_carry));

  // ---- the cases ----
  integer k, e_acq, e_set, e_trk, f_a, f_b, cnt;
  real    sum_f, sum_a;
  integer fracs[0:5];

  initial begin
    // 1. gear timers and model agreement over all gears, seeded random early
    do_reset(1'b0, 6'd33, 8'd128, 5'd9, 0);
    e_acq = -1;  e_set = -1;  e_trk = -1;
    fork
      drive_early(3, 3 + T_ACQ + T_SETTLE + 60);
      begin
        while (edge_n < 3 + T_ACQ + T_SETTLE + 40) begin
          @(posedge ref_clk);
          #2;
          if (state0 == ST_ACQUIRE && e_acq < 0) e_acq = edge_n;
          if (state0 == ST_SETTLE  && e_set < 0) e_set = edge_n;
          if (state0 == ST_TRACK   && e_trk < 0) e_trk = edge_n;
        end
      end
    join
    check(e_acq == 4, $sformatf("ACQUIRE from edge %0d, expected 4", e_acq));
    check(e_set == 4 + T_ACQ, $sformatf("SETTLE from edge %0d, expected %0d", e_set, 4 + T_ACQ));
    check(e_trk == 4 + T_ACQ + T_SETTLE,
          $sformatf("TRACK from edge %0d, expected %0d", e_trk, 4 + T_ACQ + T_SETTLE));
    check(band0 == 6'd33 && dr0 == 1'b0 && en0 == 1'b1, "band preset, div_rst 0, dco_en 1");

    // 2. sign of the fine code in each gear, and of pp/pn in low gear
    do_reset(1'b0, 6'd10, 8'd128, 5'd9, 0);
    to_edge(3);                                     // ACQUIRE from edge 4
    drive_early(1, 1);                              // early = 1 for the first update (edge 5)
    to_edge(5);
    check(fine0 == 8'd121, $sformatf("high gear, early=1: fine %0d, expected 121", fine0));
    drive_early(1, 8);
    f_a = fine0;
    check(f_a < 121 - 3, $sformatf("high gear, early=1 x9: fine %0d falls", f_a));
    drive_early(0, 6);
    check(fine0 > f_a + 2 * KP_HIGH, $sformatf("high gear, early=0: fine %0d rises from %0d",
                                               fine0, f_a));
    to_edge(4 + T_ACQ + 2);                         // SETTLE
    drive_early(1, 1);
    to_edge(4 + T_ACQ + 4);
    f_a = fine0;
    drive_early(1, 16);
    check(fine0 == f_a - 2, $sformatf("medium gear, early=1 x16: fine %0d, expected %0d",
                                      fine0, f_a - 2));
    to_edge(4 + T_ACQ + T_SETTLE + 2);              // TRACK
    drive_early(1, 2);
    #2;
    check(pn0 == 1'b1 && pp0 == 1'b0, "low gear, early=1: pn");
    f_a = fine0;
    f_b = dut0.u_pi.acc;
    drive_early(1, 40);                             // (a run of 48 would start a spell)
    #2;
    check(dut0.u_pi.acc == f_b - 40 * KI_LOW,
          $sformatf("low gear, early=1 x40: integrator %0d, expected %0d", dut0.u_pi.acc,
                    f_b - 40 * KI_LOW));
    check(fine0 <= f_a, $sformatf("low gear, early=1 x40: fine %0d not above %0d", fine0, f_a));
    drive_early(0, 2);
    #2;
    check(pp0 == 1'b1 && pn0 == 1'b0, "low gear, early=0: pp");

    // 3. sigma-delta: ft_sd1 alone, carries in 64 and 640 cycles equal the fraction
    fracs[0] = 0; fracs[1] = 1; fracs[2] = 5; fracs[3] = 21; fracs[4] = 32; fracs[5] = 63;
    bg_alt = 1'b1;
    for (k = 0; k < 6; k = k + 1) begin
      @(posedge ref_clk); #1;
      sd_frac = fracs[k][5:0];  sd_clr = 1'b1;  sd_en = 1'b0;
      @(posedge ref_clk); #1;
      sd_clr = 1'b0;  sd_en = 1'b1;
      cnt = 0;
      repeat (640) begin
        #1 cnt = cnt + sd_carry;       // carry of the cycle, before the edge takes the sum
        @(posedge ref_clk);
      end
      check(cnt == 10 * fracs[k], $sformatf("sd1 frac %0d: %0d carries in 640, expected %0d",
                                           fracs[k], cnt, 10 * fracs[k]));
    end
    sd_en = 1'b0;
    bg_alt = 1'b0;
    //    and inside ft_pi: low gear, early alternating, mean fine = mean integrator
    do_reset(1'b0, 6'd10, 8'd77, 5'd9, 0);
    to_edge(4 + T_ACQ + T_SETTLE + 1);
    drive_early(2, 21);                            // leave a fraction in the integrator
    sum_f = 0.0;  sum_a = 0.0;
    for (k = 0; k < 1024; k = k + 1) begin
      drive_early(2, 1);
      #2;
      sum_f = sum_f + fine0;
      sum_a = sum_a + dut0.u_pi.acc / real'(ONE);
    end
    check((sum_f - sum_a) / 1024.0 < 0.002 && (sum_a - sum_f) / 1024.0 < 0.002,
          $sformatf("mean fine %f, mean integrator %f", sum_f / 1024.0, sum_a / 1024.0));
    check(dut0.u_pi.acc % ONE != 0, "integrator holds a fraction during the mean test");

    // 4. HOLD: PI off, codes at the presets, ACQUIRE on hold's release
    do_reset(1'b1, 6'd20, 8'd200, 5'd9, 0);
    drive_early(3, 40);
    #2;
    check(state0 == ST_HOLD && gear0 == GEAR_OFF && fine0 == 8'd200 && pp0 == 0 && pn0 == 0,
          $sformatf("HOLD: state %0d gear %0d fine %0d", state0, gear0, fine0));
    //    in HOLD band and fine follow their presets from edge to edge (open-loop code sweeps)
    pre_band = 6'd33;  pre_fine = 8'd17;
    to_edge(edge_n + 1);
    #2;
    check(band0 == 6'd33 && fine0 == 8'd17 && state0 == ST_HOLD,
          $sformatf("HOLD follows presets: band %0d fine %0d, expected 33 17", band0, fine0));
    pre_band = 6'd20;  pre_fine = 8'd200;
    to_edge(edge_n + 1);
    #2;
    check(band0 == 6'd20 && fine0 == 8'd200, $sformatf("HOLD follows presets back: band %0d fine %0d", band0, fine0));
    //    pre_frac: the integrator's top four fraction bits, loaded with pre_fine; fine stays
    //    pre_fine in HOLD, and the release (compared with the model edge by edge) starts from it
    pre_frac = 4'd11;
    to_edge(edge_n + 1);
    #2;
    check(dut0.u_pi.acc == 200 * ONE + 11 * (ONE / 16) && fine0 == 8'd200,
          $sformatf("HOLD loads pre_frac: integrator %0d fine %0d, expected %0d 200",
                    dut0.u_pi.acc, fine0, 200 * ONE + 11 * (ONE / 16)));
    k = edge_n;
    @(posedge ref_clk); #3 hold = 1'b0;
    to_edge(k + 2);
    check(state0 == ST_ACQUIRE, $sformatf("hold released: state %0d, expected ACQUIRE", state0));
    hold = 1'b0;

    // 5. level-control trim up in HOLD: tail 5 -> 9, steps at edges 19, 35, 51, 67, then done
    do_reset(1'b1, 6'd0, 8'd128, 5'd5, 0);
    fork
      watch_tail(3, 140);
      begin
        to_edge(15);
        check(win0 == 1'b0, "win 0 after edge 15");
        to_edge(16);
        check(win0 == 1'b1, "win 1 after edge 16");
        to_edge(17);
        check(win0 == 1'b1, "win 1 after edge 17");
        to_edge(18);
        check(win0 == 1'b0, "win 0 after edge 18");
      end
    join
    check(n_steps == 4 && step_edges[0] == 19 && step_edges[1] == 35 && step_edges[2] == 51 &&
          step_edges[3] == 67, $sformatf("trim up: %0d steps, first at %0d", n_steps,
          step_edges[0]));
    check(tail0 == 5'd9 && dut0.u_alc.done == 1'b1 && !dut0.u_alc.fail_top,
          $sformatf("trim up: tail %0d done %0d", tail0, dut0.u_alc.done));
    check(win0 == 1'b0, "trim done: win back to 0");

    // 6. trim down in HOLD: tail 20 (swing 130) -> 12 (swing 106: not above vsw_hi), 8 steps
    do_reset(1'b1, 6'd0, 8'd128, 5'd20, 0);
    watch_tail(3, 3 + 12 * PERIOD);
    check(n_steps == 8 && tail0 == 5'd12 && dut0.u_alc.done == 1'b1,
          $sformatf("trim down: %0d steps, tail %0d", n_steps, tail0));

    // 7. tracking: in window at ACQUIRE, swing pushed up 15% during SETTLE: no step in SETTLE,
    //    a step down in TRACK (edge 68, a period after TRACK began at 52), level control frozen
    //    for the spell of medium gear (T_WALK + W_AVG cycles), the second step a period after it
    //    (edge 132), then inside the window again; the model follows the integrator's moves, the
    //    spell's average and the gears
    do_reset(1'b0, 6'd0, 8'd128, 5'd9, 0);
    fork
      drive_early(2, 140);
      begin
        to_edge(25);
        s_off = 15;
      end
      watch_tail(3, 140);
    join
    check(n_steps == 2 && step_edges[0] == 68 && step_edges[1] == 68 + T_WALK + W_AVG + PERIOD &&
          tail0 == 5'd7,
          $sformatf("track: %0d steps, at %0d and %0d, tail %0d", n_steps, step_edges[0],
                    step_edges[1], tail0));
    check(!dut0.u_alc.fail_top && !dut0.u_alc.fail_bot, "track: no fail flag");

    // 8. fail_top at the top rail: swing far below, tail 29 -> 31, fail at edge 51
    do_reset(1'b1, 6'd0, 8'd128, 5'd29, -100);
    to_edge(50);
    check(tail0 == 5'd31 && dut0.u_alc.fail_top == 1'b0, "top rail reached, no fail yet");
    to_edge(52);
    check(tail0 == 5'd31 && dut0.u_alc.fail_top == 1'b1 && !dut0.u_alc.fail_bot,
          "fail_top at the top rail");

    // 9. fail_bot at the bottom rail: swing far above, tail 2 -> 0, fail at edge 51
    do_reset(1'b1, 6'd0, 8'd128, 5'd2, 100);
    to_edge(50);
    check(tail0 == 5'd0 && dut0.u_alc.fail_bot == 1'b0, "bottom rail reached, no fail yet");
    to_edge(52);
    check(tail0 == 5'd0 && dut0.u_alc.fail_bot == 1'b1 && !dut0.u_alc.fail_top,
          "fail_bot at the bottom rail");

    // 10. integrator and fine code saturate at both ends (high gear)
    do_reset(1'b0, 6'd0, 8'd2, 5'd9, 0);
    to_edge(2);
    drive_early(1, 12);
    #2;
    check(dut0.u_pi.acc == 0 && fine0 == 8'd0,
          $sformatf("bottom: integrator %0d fine %0d, expected 0 0", dut0.u_pi.acc, fine0));
    do_reset(1'b0, 6'd0, 8'd253, 5'd9, 0);
    to_edge(2);
    drive_early(0, 12);
    #2;
    check(dut0.u_pi.acc == 256 * ONE - 1 && fine0 == 8'd255,
          $sformatf("top: integrator %0d fine %0d, expected %0d 255", dut0.u_pi.acc, fine0,
                    256 * ONE - 1));

    check(model_mismatches == 0, $sformatf("%0d cycles differ from the reference model",
                                           model_mismatches));
    $display("DIRECTED_CHECKS %0d", checks);
    $display("DIRECTED_FAILURES %0d", failures);
    $finish;
  end
endmodule
