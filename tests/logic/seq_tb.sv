// seq_tb: directed self-checking test of the start-up sequencer, band search, lock detector,
// band walk, STEP_CAL and register block of ft_logic (Icarus), with the loop left open: the
// bench drives early itself, and div_clk comes either from a behavioural DCO whose frequency is
// a straight line in band and fine (for the frequency counts), or from a copy of ref_clk 0.3 ns
// late from which single edges can be dropped (a divider in lock, and a slip).
// Cases: register reset values, write and read back, read-only addresses, restart; start-up
// order, BIAS_WAIT length (at reset and at both ends of its select), dco_en, search result and
// counts, divider reset width and release on a reference edge; CAL_FAIL with its cause for a target above and below the bands and for the
// tail at either rail; lock after two good windows in TRACK, loss on a slip returning to the
// search; a run of equal signs starting a spell of medium gear, and a run outlasting the spell
// giving loss; a slip ignored after a tail step and caught after the ignore period; band walk up
// with the nominal step and a refreshed one, the walk at band 63, a walk across an unmeasured carry
// opening its spell in high gear; STEP_CAL's schedule and the
// steps it measures (both signs), from an even band (bit 0 flipped up) and an odd one (down); the
// settled-integrator check re-acquiring a band up, twice at most; ACQUIRE's pull-in after a
// release ending with the integrator put back, once. Timings follow the register reset values
// (ft_pkg's DEF_*).
// Prints "FAIL ..." for each failed check and "DIRECTED_FAILURES <n>" at the end.
`timescale 1ns/1fs
module seq_tb;
  import ft_pkg::*;

  localparam real T_REF  = 6.6666;           // ns
  localparam real F_REF  = 1.0e9 / T_REF;    // Hz
  localparam real F_TGT  = 32.0 * F_REF;
  localparam real BS_HZ  = 18.8e6;           // band step of the behavioural DCO
  localparam real FL_HZ  = 252.6e3;          // fine LSB
  localparam logic [7:0] CTRL_DEF = ft_pkg::DEF_CTRL;
  localparam integer T_BW = T_BIAS_UNIT << CTRL_DEF[7:6];   // BIAS_WAIT at reset, cycles

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1, hold = 1'b1, early = 1'b0, swing_hi = 1'b0;
  logic [5:0] pre_band = 6'd20;
  logic [7:0] pre_fine = 8'd128;
  logic [3:0] pre_frac = 4'd0;
  logic [4:0] pre_tail = 5'd9;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;

  logic [7:0] rdata;
  logic [5:0] band;
  logic [7:0] fine;
  logic       pp, pn, win, dco_en, div_rst, lock;
  logic [4:0] tail;
  logic [3:0] state;
  logic [1:0] gear;
  logic [2:0] vref_trim, swing_sel;

  always #(T_REF / 2) ref_clk = ~ref_clk;

  // ---- div_clk: behavioural DCO (div_mode 0) or a copy of ref_clk (div_mode 1) ----
  logic div_clk, div_free = 1'b0, div_lock = 1'b0;
  integer div_mode = 1;
  integer skip_n = 0;
  real    f0 = F_TGT - 20.3 * BS_HZ;         // band 20 + 0.3 at fine 128 holds the target
  real    f_dco;
  always @* f_dco = f0 + band * BS_HZ + (fine - 128.0) * FL_HZ;
  always begin
    #((f_dco > 1.0e9) ? 16.0e9 / f_dco : T_REF / 2);
    if (dco_en && !div_rst) div_free = ~div_free;
    else                    div_free = 1'b0;
  end
  always @(posedge ref_clk) begin
    #0.3;
    if (skip_n > 0) skip_n = skip_n - 1;
    else begin
      div_lock = 1'b1;
      #(T_REF / 2) div_lock = 1'b0;
    end
  end
  assign div_clk = (div_mode == 0) ? div_free : div_lock;

  // ---- swing comparator: swing = 70 + 3 tail + s_off (% of target), window 94..106 ----
  integer s_off = 0;
  integer swing;                                  // signed arithmetic: a plain integer
  always @(posedge ref_clk) begin
    swing = 70 + 3 * integer'(tail) + s_off;
    swing_hi <= #0.2 (win ? (swing > 106) : (swing > 94));
  end

  // ---- early: 0 alternating, 1 zeros, 2 ones, 3 seeded random; 0.5 ns after each edge. The
  //      alternation runs on underneath, so a spell of zeros or ones leaves its phase alone ----
  integer e_mode = 0, seed = 77;
  logic   alt = 1'b0;
  always @(posedge ref_clk) begin
    #0.5;
    alt = ~alt;
    case (e_mode)
      0: early = alt;
      1: early = 1'b0;
      2: early = 1'b1;
      default: early = $random(seed);
    endcase
  end

  ft_logic dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .hold(hold), .early(early), .swing_hi(swing_hi),
    .div_clk(div_clk), .pre_band(pre_band), .pre_fine(pre_fine), .pre_frac(pre_frac),
    .pre_tail(pre_tail),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(rdata),
    .band(band), .fine(fine), .pp(pp), .pn(pn), .tail(tail), .win(win), .dco_en(dco_en),
    .div_rst(div_rst), .state(state), .gear(gear), .lock(lock), .vref_trim(vref_trim),
    .swing_sel(swing_sel)
  );

  // ---- bookkeeping ----
  integer failures = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL t=%0t %s", $time, what);
    end
  endtask

  integer edge_n = 0;   // rising edges since the reset release
  realtime t_rise = 0;  // time of the last rising edge
  always @(posedge ref_clk) begin
    edge_n = rst_n ? edge_n + 1 : 0;
    t_rise = $realtime;
  end

  // wait until just after rising edge n since the release (outputs settled)
  task automatic to_edge(input integer n);
    while (edge_n < n) begin
      @(posedge ref_clk);
      #0.1;
    end
    #1.9;
  endtask

  // the edge (since the release) at which state first equals st, waiting at most n edges; -1 if not
  task automatic wait_state(input logic [3:0] st, input integer n, output integer e);
    integer k;
    e = -1;
    for (k = 0; k < n && e < 0; k = k + 1) begin
      if (state == st) e = edge_n;
      else to_edge(edge_n + 1);
    end
    if (e < 0 && state == st) e = edge_n;
  endtask

  task automatic do_reset(input bit h, input logic [5:0] b, input logic [7:0] f,
                          input logic [4:0] t, input integer off, input integer dm);
    @(posedge ref_clk);
    #3 rst_n = 1'b0;
    hold = h;  pre_band = b;  pre_fine = f;  pre_tail = t;  s_off = off;  div_mode = dm;
    e_mode = 0;  skip_n = 0;  reg_we = 1'b0;
    repeat (3) @(posedge ref_clk);
    #3 rst_n = 1'b1;
  endtask

  // HOLD path: reset with hold strapped, released after edge 3 (ACQUIRE from edge 4)
  task automatic hold_start(input logic [5:0] b, input logic [7:0] f);
    do_reset(1'b1, b, f, 5'd9, 0, 1);
    to_edge(3);
    hold = 1'b0;
  endtask

  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(posedge ref_clk);
    #1 reg_addr = a;  reg_wdata = d;  reg_we = 1'b1;
    @(posedge ref_clk);
    #1 reg_we = 1'b0;
  endtask

  // combinational read: the value shows once the address has settled
  task automatic reg_rd(input logic [3:0] a, output logic [7:0] d);
    reg_addr = a;
    #0.01;
    d = rdata;
  endtask

  // ---- the cases ----
  integer e1, e2, e3, e_trk, k, n, f_a, f_b, b_a, t_a;
  logic [7:0] v, w;
  logic [7:0] defaults [0:12];

  initial begin
    defaults[0]  = CTRL_DEF;
    defaults[1]  = {3'(DEF_KP_MED), 5'(DEF_KP_HIGH)};
    defaults[2]  = 8'(DEF_KI_HIGH);
    defaults[3]  = 8'(DEF_KI_MED);
    defaults[4]  = {2'(DEF_SLIP), 3'(DEF_D_RST), 3'(DEF_KI_LOW)};
    defaults[5]  = 8'(DEF_T_ACQ);
    defaults[6]  = 8'(DEF_T_SET);
    defaults[7]  = 8'(DEF_T_WALK);
    defaults[8]  = {1'b0, 3'(DEF_W_LOG2), 4'(DEF_T_CAL8)};
    defaults[9]  = 8'(DEF_BSTEP);
    defaults[10] = 8'(DEF_TSTEP);
    defaults[11] = {4'(DEF_RUN8), 4'(DEF_BAL2)};
    defaults[12] = {3'(DEF_SWING), 3'(DEF_TRIM), 2'(DEF_LOCKINT)};

    // 1. registers: reset values, write and read back, read-only addresses, restart
    do_reset(1'b1, 6'd20, 8'd128, 5'd9, 0, 1);
    to_edge(5);
    for (k = 0; k < 13; k = k + 1) begin
      reg_rd(4'(k), v);
      check(v == defaults[k], $sformatf("register %0h reads %02h after reset, expected %02h",
                                        k, v, defaults[k]));
    end
    reg_rd(A_STATUS, v);
    check(v == {CAUSE_NONE, 1'b0, ST_HOLD}, $sformatf("STATUS %02h in HOLD", v));
    reg_rd(A_SBAND, v);
    reg_rd(A_STAIL, w);
    check(v == 8'(DEF_BSTEP) && w == 8'(DEF_TSTEP),
          "band and tail steps in use read their nominal values");
    check(vref_trim == 3'(DEF_TRIM) && swing_sel == 3'(DEF_SWING), "trim outputs at reset");
    for (k = 1; k < 13; k = k + 1) reg_write(4'(k), 8'(8'h5A ^ (k * 8'h11)));
    for (k = 1; k < 13; k = k + 1) begin
      reg_rd(4'(k), v);
      check(v == 8'(8'h5A ^ (k * 8'h11)), $sformatf("register %0h reads %02h after a write", k, v));
    end
    check(vref_trim == 3'((8'h5A ^ 8'hCC) >> 2) && swing_sel == 3'((8'h5A ^ 8'hCC) >> 5),
          "trim outputs follow register C");
    for (k = 13; k < 16; k = k + 1) begin
      reg_rd(4'(k), v);
      reg_write(4'(k), ~v);
      reg_rd(4'(k), w);
      check(w == v, $sformatf("read-only register %0h took a write", k));
    end
    reg_write(A_CTRL, CTRL_DEF | 8'h20);                  // restart
    reg_rd(A_CTRL, v);
    check(v == CTRL_DEF, "CTRL's restart bit reads 0");
    to_edge(edge_n + 1);
    check(state == ST_BIAS_WAIT && dco_en == 1'b0, $sformatf("restart: state %0d", state));

    // 2. start-up: BIAS_WAIT T_BW cycles, ALC_MID at band 32, search to band 20, ALC_BAND,
    //    ACQUIRE with the divider held two cycles and released on a reference edge
    do_reset(1'b0, 6'd5, 8'd128, 5'd9, 0, 0);
    to_edge(3);
    check(state == ST_BIAS_WAIT && dco_en == 1'b0, $sformatf("edge 3: state %0d dco_en %0d",
                                                        state, dco_en));
    wait_state(ST_ALC_MID, T_BW + 40, e1);
    check(e1 == 3 + T_BW, $sformatf("ALC_MID from edge %0d, expected %0d", e1, 3 + T_BW));
    check(dco_en && band == 6'd32 && fine == 8'd128, $sformatf("ALC_MID: dco_en %0d band %0d fine %0d",
                                                          dco_en, band, fine));
    wait_state(ST_SEARCH, 300, e2);
    check(e2 > e1 + 16, $sformatf("search from edge %0d", e2));
    wait_state(ST_ALC_BAND, 8000, e3);
    check(e3 > 0 && band == 6'd20, $sformatf("search: band %0d at edge %0d, expected 20", band, e3));
    // seven counts (bits 5..0 and the chosen band), each 16 cycles of settling, one to start the
    // counter, 1024 counted and one to hand over the result; one more at either end
    check(e3 - e2 == 7 * (16 + 1 + 1024 + 1) + 2, $sformatf("search took %0d cycles", e3 - e2));
    wait_state(ST_ACQUIRE, 400, e1);
    check(e1 > 0 && div_rst == 1'b1, $sformatf("ACQUIRE at %0d with div_rst %0d", e1, div_rst));
    @(negedge div_rst);
    check(edge_n == e1 + 2, $sformatf("div_rst released at edge %0d, expected %0d", edge_n, e1 + 2));
    check($realtime - t_rise < 0.001 && ref_clk == 1'b1, "div_rst falls on a rising reference edge");

    // 2b. BIAS_WAIT lasts what CTRL[7:6] selects, T_BIAS_UNIT << select cycles: the register
    //     map's 8192 cycles (54.6 us) at reset, measured in case 2, and both ends of the select,
    //     2048 (13.7 us) and 16384 (109 us), each entered by a restart written with the select
    check(T_BW == 8192, $sformatf("BIAS_WAIT at reset is %0d cycles, the map says 8192", T_BW));
    for (k = 0; k < 2; k = k + 1) begin
      n = (k == 0) ? 2048 : 16384;
      reg_write(A_CTRL, {(k == 0) ? 2'd0 : 2'd3, CTRL_DEF[5:0]} | 8'h20);
      wait_state(ST_BIAS_WAIT, 4, e1);
      check(e1 > 0 && dco_en == 1'b0, $sformatf("select %0d: BIAS_WAIT at %0d, dco_en %0d",
                                              3 * k, e1, dco_en));
      wait_state(ST_ALC_MID, n + 40, e2);
      check(e2 - e1 == n, $sformatf("select %0d: BIAS_WAIT lasted %0d cycles, expected %0d",
                                    3 * k, e2 - e1, n));
      check(dco_en == 1'b1, $sformatf("select %0d: dco_en %0d after BIAS_WAIT", 3 * k, dco_en));
    end

    // 3. CAL_FAIL: target above band 63 (band 63 at fine 128 is 30 MHz low), below band 0, and
    //    the tail at either rail; STATUS shows the cause
    f0 = F_TGT - 30.0e6 - 63.0 * BS_HZ;
    do_reset(1'b0, 6'd5, 8'd128, 5'd9, 0, 0);
    wait_state(ST_CAL_FAIL, T_BW + 9000, e1);
    reg_rd(A_STATUS, v);
    check(e1 > 0 && band == 6'd63 && v == {CAUSE_ABOVE, 1'b0, ST_CAL_FAIL},
          $sformatf("above: CAL_FAIL at %0d, band %0d, STATUS %02h", e1, band, v));
    f0 = F_TGT + 30.0e6;
    do_reset(1'b0, 6'd5, 8'd128, 5'd9, 0, 0);
    wait_state(ST_CAL_FAIL, T_BW + 9000, e1);
    reg_rd(A_STATUS, v);
    check(e1 > 0 && band == 6'd0 && v == {CAUSE_BELOW, 1'b0, ST_CAL_FAIL},
          $sformatf("below: CAL_FAIL at %0d, band %0d, STATUS %02h", e1, band, v));
    f0 = F_TGT - 20.3 * BS_HZ;
    do_reset(1'b0, 6'd5, 8'd128, 5'd13, -200, 0);
    wait_state(ST_CAL_FAIL, T_BW + 1000, e1);
    reg_rd(A_STATUS, v);
    check(e1 > 0 && tail == 5'd31 && v == {CAUSE_TAIL_TOP, 1'b0, ST_CAL_FAIL},
          $sformatf("swing low: CAL_FAIL at %0d, tail %0d, STATUS %02h", e1, tail, v));
    do_reset(1'b0, 6'd5, 8'd128, 5'd3, 200, 0);
    wait_state(ST_CAL_FAIL, T_BW + 1000, e1);
    reg_rd(A_STATUS, v);
    check(e1 > 0 && tail == 5'd0 && v == {CAUSE_TAIL_BOT, 1'b0, ST_CAL_FAIL},
          $sformatf("swing high: CAL_FAIL at %0d, tail %0d, STATUS %02h", e1, tail, v));
    reg_write(A_CTRL, CTRL_DEF | 8'h20);
    to_edge(edge_n + 1);
    reg_rd(A_STATUS, v);
    check(state == ST_BIAS_WAIT && v == {CAUSE_NONE, 1'b0, ST_BIAS_WAIT},
          "restart leaves CAL_FAIL and clears the cause");

    // 4. lock on the HOLD path (divider in lock, signs alternating): TRACK from edge
    //    4 + T_ACQ + T_SET; the windows start again on TRACK's first cycle (the edge after),
    //    and two good windows later lock sets
    e_trk = 4 + DEF_T_ACQ + DEF_T_SET;
    hold_start(6'd20, 8'd128);
    wait_state(ST_TRACK, e_trk + 10, e1);
    check(e1 == e_trk, $sformatf("TRACK from edge %0d, expected %0d", e1, e_trk));
    to_edge(e_trk + 2 * 64);
    check(lock == 1'b0, "no lock before the second good window in TRACK");
    to_edge(e_trk + 1 + 2 * 64);
    check(lock == 1'b1, "lock after two good windows in TRACK");
    //    a slip (one divider edge dropped) after the ignore period that TRACK's entry began gives
    //    loss at the window's end, and the search
    to_edge(e_trk + 1 + 3 * 64 + 30);
    skip_n = 1;
    wait_state(ST_SEARCH, 80, e2);
    check(e2 == e_trk + 1 + 4 * 64 + 1, $sformatf("slip: search from edge %0d, expected %0d", e2,
                                                e_trk + 1 + 4 * 64 + 1));
    check(lock == 1'b0, "lock cleared by the loss");

    // 5. a run of RUN equal signs starts a spell of medium gear, not a loss; a run that outlasts
    //    the spell's T_WALK cycles gives loss
    k = 8 * DEF_RUN8;
    hold_start(6'd20, 8'd128);
    to_edge(e_trk + 1 + 3 * 64 + 5);
    check(lock == 1'b1, "locked before the runs");
    e1 = edge_n;
    e_mode = 1;                                          // a run of k + 10 zeros, then alternation
    to_edge(e1 + k + 10);
    e_mode = 0;
    to_edge(e1 + k + 6);
    check(gear == GEAR_MED && state == ST_TRACK, $sformatf("a run of %0d: gear %0d state %0d",
                                                          k + 6, gear, state));
    to_edge(e1 + k + 2 + DEF_T_WALK + (1 << DEF_W_LOG2) + 2);
    check(gear == GEAR_LOW && state == ST_TRACK && lock == 1'b1,
          $sformatf("after the spell: gear %0d state %0d lock %0d", gear, state, lock));
    to_edge(edge_n + 3 * 64 + 10);                       // past the spell's end's ignore period
    e1 = edge_n;
    e_mode = 2;
    wait_state(ST_SEARCH, k + DEF_T_WALK + 20, e2);
    check(e2 >= e1 + k + DEF_T_WALK && e2 <= e1 + k + DEF_T_WALK + 3,
          $sformatf("a run from edge %0d: search from %0d, expected %0d", e1 + 1, e2,
                    e1 + k + DEF_T_WALK + 1));

    // 6. after a tail step (swing pushed above the window) loss is ignored for two windows:
    //    a slip inside them passes, one after them gives loss
    hold_start(6'd20, 8'd128);
    to_edge(e_trk + 1 + 3 * 64 + 5);
    t_a = tail;
    s_off = 15;
    k = 0;
    while (tail == t_a && k < 40) begin
      to_edge(edge_n + 1);
      k = k + 1;
    end
    e1 = edge_n;
    check(tail == t_a - 1 && gear == GEAR_MED, $sformatf("tail step at %0d: tail %0d gear %0d",
                                                        e1, tail, gear));
    s_off = 12;                                  // back inside the window after one step
    to_edge(e1 + DEF_T_WALK + (1 << DEF_W_LOG2) + 5);
    check(gear == GEAR_LOW, "low gear after the spell");
    skip_n = 1;                                  // within the ignore period
    to_edge(e1 + DEF_T_WALK + (1 << DEF_W_LOG2) + 5 + 70);
    check(state == ST_TRACK, $sformatf("slip after a tail step: state %0d, expected TRACK", state));
    to_edge(e1 + DEF_T_WALK + (1 << DEF_W_LOG2) + 5 + 260);
    skip_n = 1;                                  // after it
    wait_state(ST_SEARCH, 80, e2);
    check(e2 > 0, "slip after the ignore period gives loss");

    // 7. band walk: fine preset 230 (past 217): at TRACK's first edge the band steps up and the
    //    integrator loses the nominal step in the same cycle; medium gear for T_WALK + 2^W
    //    cycles, whose average loads the integrator and refreshes the band step
    hold_start(6'd20, 8'd230);
    wait_state(ST_TRACK, e_trk + 10, e1);
    f_a = fine;
    to_edge(e1 + 1);
    check(band == 6'd21 && $signed({1'b0, fine}) - $signed({1'b0, 8'(f_a)}) <= -65 && gear == GEAR_MED,
          $sformatf("walk: band %0d fine %0d -> %0d gear %0d", band, f_a, fine, gear));
    to_edge(e1 + DEF_T_WALK + (1 << DEF_W_LOG2));
    check(gear == GEAR_MED, "medium gear through the spell and its average");
    to_edge(e1 + 1 + DEF_T_WALK + (1 << DEF_W_LOG2));
    reg_rd(A_SBAND, v);
    check(gear == GEAR_LOW && v == 8'(DEF_BSTEP),
          $sformatf("after the walk: gear %0d, band step %0d", gear, v));
    //    again, with the integrator driven up 16 KI_MED during the spell: the refresh gives the
    //    nominal step less that
    hold_start(6'd20, 8'd230);
    wait_state(ST_TRACK, e_trk + 10, e1);
    to_edge(e1 + 3);
    e_mode = 1;
    to_edge(e1 + 3 + 16);
    e_mode = 0;
    to_edge(e1 + 2 + DEF_T_WALK + (1 << DEF_W_LOG2));
    reg_rd(A_SBAND, v);
    n = DEF_BSTEP - 16 * DEF_KI_MED / (1 << FRAC);
    check(v == 8'(n), $sformatf("refreshed band step %0d, expected %0d", v, n));
    //    at band 63 there is no band to walk to: a warning in STATUS
    hold_start(6'd63, 8'd230);
    wait_state(ST_TRACK, e_trk + 10, e1);
    to_edge(e1 + 3);
    reg_rd(A_STATUS, v);
    check(band == 6'd63 && v[7:5] == CAUSE_WALK_EDGE, $sformatf("walk at band 63: STATUS %02h", v));
    //    across a carry (23 to 24 flips four bits), whose step no walk has measured yet: the
    //    integrator loses the lowest bit's step as the guess, the spell opens with T_LEARN cycles
    //    of high gear before its T_WALK + 2^W of medium gear, and its measurement is the carry's,
    //    not the lowest bit's (the band step register keeps the nominal)
    hold_start(6'd23, 8'd230);
    wait_state(ST_TRACK, e_trk + 10, e1);
    f_a = fine;
    to_edge(e1 + 1);
    check(band == 6'd24 && gear == GEAR_HIGH && f_a - $signed({1'b0, fine}) >= DEF_BSTEP - DEF_KP_HIGH - 2,
          $sformatf("walk across a carry: band %0d fine %0d -> %0d gear %0d", band, f_a, fine, gear));
    to_edge(e1 + T_LEARN);
    check(gear == GEAR_HIGH, $sformatf("high gear through T_LEARN: gear %0d", gear));
    to_edge(e1 + T_LEARN + 1);
    check(gear == GEAR_MED, $sformatf("medium gear after T_LEARN: gear %0d", gear));
    to_edge(e1 + T_LEARN + DEF_T_WALK + (1 << DEF_W_LOG2));
    check(gear == GEAR_MED, "medium gear through the spell and its average");
    to_edge(e1 + 1 + T_LEARN + DEF_T_WALK + (1 << DEF_W_LOG2));
    reg_rd(A_SBAND, v);
    check(gear == GEAR_LOW && v == 8'(DEF_BSTEP),
          $sformatf("after the walk across the carry: gear %0d, band step %0d", gear, v));

    // 8. STEP_CAL on the normal path with the search bypassed: schedule and measured steps.
    //    W = 2^W_LOG2 cycles of each average, T = T_CAL cycles of each wait: A0 over W; band + 1
    //    (integrator from A0 less the nominal step); wait T; A1 over W; band back and tail + 1;
    //    wait T; A1 over W; tail back and TRACK, 3 W + 2 T cycles in all. The signs are driven
    //    so that the band step reads 16 KI_MED smaller and the tail step 8 KI_MED larger than
    //    nominal.
    k = 1 << DEF_W_LOG2;                                  // W
    n = 8 * DEF_T_CAL8;                                   // T
    do_reset(1'b0, 6'd40, 8'd128, 5'd9, 0, 1);
    reg_write(A_CTRL, CTRL_DEF | 8'h01);
    reg_write(A_CTRL, CTRL_DEF | 8'h21);                  // restart with the bypass
    wait_state(ST_STEP_CAL, T_BW + 800, e1);
    b_a = band;  t_a = tail;
    check(e1 > 0 && b_a == 40, $sformatf("STEP_CAL at %0d, band %0d", e1, b_a));
    to_edge(e1 + k - 1);
    check(band == b_a, "band held through the first average");
    to_edge(e1 + k);
    check(band == b_a + 1, $sformatf("band + 1 at STEP_CAL + W: %0d", band));
    e_mode = 1;                                           // + 16 KI_MED in the wait
    to_edge(e1 + k + 16);
    e_mode = 0;
    to_edge(e1 + 2 * k + n - 1);
    check(band == b_a + 1 && tail == t_a, "band trial held through its average");
    to_edge(e1 + 2 * k + n);
    check(band == b_a && tail == t_a + 1, $sformatf("band back and tail + 1 at + 2W + T: band %0d tail %0d",
                                                    band, tail));
    e_mode = 2;                                           // - 8 KI_MED in the wait
    to_edge(e1 + 2 * k + n + 8);
    e_mode = 0;
    to_edge(e1 + 3 * k + 2 * n - 1);
    check(state == ST_STEP_CAL && tail == t_a + 1, "STEP_CAL lasts 3 W + 2 T cycles");
    to_edge(e1 + 3 * k + 2 * n);
    check(state == ST_TRACK && tail == t_a, $sformatf("TRACK and tail back at + 3W + 2T: state %0d tail %0d",
                                                      state, tail));
    reg_rd(A_SBAND, v);
    reg_rd(A_STAIL, w);
    f_a = DEF_BSTEP - 16 * DEF_KI_MED / (1 << FRAC);      // fine LSB
    f_b = DEF_TSTEP + 8 * DEF_KI_MED * 16 / (1 << FRAC);  // 1/16 LSB
    // the alternation's phase at the tail trial's load puts its average half a KI_MED (1.5/16
    // LSB) either side, which the read-out rounds: f_b - 2 .. f_b + 2
    check(v == 8'(f_a) && $signed(w) >= f_b - 2 && $signed(w) <= f_b + 2,
          $sformatf("measured steps: band %0d (%0d), tail %0d (%0d +- 2)", v, f_a, w, f_b));

    // 9. settled integrator in the outer quarter: step the band up and re-acquire, twice at most
    do_reset(1'b0, 6'd40, 8'd128, 5'd9, 0, 1);
    reg_write(A_CTRL, CTRL_DEF | 8'h01);
    reg_write(A_KI_HIGH, 8'd255);
    reg_write(A_KI_MED, 8'd200);
    reg_write(A_CTRL, CTRL_DEF | 8'h21);
    wait_state(ST_ACQUIRE, T_BW + 800, e1);
    e_mode = 1;                                           // drive the integrator up
    n = 0;
    f_a = 1;                                              // div_rst of the last edge
    k = 0;
    while (state != ST_STEP_CAL && k < 4 * (DEF_D_RST + DEF_T_ACQ + DEF_T_SET + 8)) begin
      to_edge(edge_n + 1);
      if (div_rst && f_a == 0) n = n + 1;                 // a new divider reset
      f_a = div_rst;
      k = k + 1;
    end
    check(state == ST_STEP_CAL, $sformatf("then STEP_CAL: state %0d", state));
    check(n == 2 && band == 6'd42, $sformatf("re-acquisitions %0d, band %0d at STEP_CAL, expected 2 and 42",
                                             n, band));

    // 10. STEP_CAL from an odd band: the trial flips bit 0, so the band steps down (41 to 40) and
    //     back, the integrator starts from A0 plus the nominal step, and the step is read as a
    //     step up: the signs driven as in 8 (16 KI_MED up in the wait) read 16 KI_MED larger
    k = 1 << DEF_W_LOG2;                                  // W
    n = 8 * DEF_T_CAL8;                                   // T
    do_reset(1'b0, 6'd41, 8'd128, 5'd9, 0, 1);
    reg_write(A_CTRL, CTRL_DEF | 8'h01);
    reg_write(A_CTRL, CTRL_DEF | 8'h21);                  // restart with the bypass
    wait_state(ST_STEP_CAL, T_BW + 800, e1);
    b_a = band;
    check(e1 > 0 && b_a == 41, $sformatf("odd band: STEP_CAL at %0d, band %0d", e1, b_a));
    to_edge(e1 + k);
    check(band == b_a - 1, $sformatf("odd band: band - 1 at STEP_CAL + W: %0d", band));
    e_mode = 1;                                           // + 16 KI_MED in the wait
    to_edge(e1 + k + 16);
    e_mode = 0;
    to_edge(e1 + 2 * k + n - 1);
    check(band == b_a - 1, "odd band: the trial held through its average");
    to_edge(e1 + 2 * k + n);
    check(band == b_a, $sformatf("odd band: band back at + 2W + T: %0d", band));
    wait_state(ST_TRACK, 2 * k + n, e2);
    reg_rd(A_SBAND, v);
    f_a = DEF_BSTEP + 16 * DEF_KI_MED / (1 << FRAC);
    check(e2 > 0 && v == 8'(f_a), $sformatf("odd band: measured band step %0d, expected %0d", v, f_a));

    // 11. ACQUIRE after a release: high gear's first run of equal decisions (here late: the
    //     integrator ramps up KI_HIGH a cycle) ends at the first early decision with the
    //     integrator back at its value before high gear (fine 128 less KP_HIGH); only once, so a
    //     second change of sign finds the integrator where the run left it
    do_reset(1'b0, 6'd40, 8'd128, 5'd9, 0, 1);
    reg_write(A_CTRL, CTRL_DEF | 8'h01);
    e_mode = 1;
    reg_write(A_CTRL, CTRL_DEF | 8'h21);
    wait_state(ST_ACQUIRE, T_BW + 800, e1);
    to_edge(e1 + DEF_D_RST + 1 + 20);                     // 21 edges of high gear, all late
    check(state == ST_ACQUIRE && fine > 8'(128 + DEF_KP_HIGH + 15),
          $sformatf("pull-in: fine %0d after 21 late decisions", fine));
    e_mode = 2;                                           // early from the edge after next
    to_edge(edge_n + 1);
    f_a = fine;
    to_edge(edge_n + 1);
    check(f_a > 8'(128 + DEF_KP_HIGH + 15) && fine == 8'(128 - DEF_KP_HIGH),
          $sformatf("pull-in's end: fine %0d -> %0d, expected %0d", f_a, fine, 128 - DEF_KP_HIGH));
    e_mode = 1;
    to_edge(edge_n + 12);
    e_mode = 2;
    to_edge(edge_n + 2);
    check(state == ST_ACQUIRE && fine > 8'(128 - DEF_KP_HIGH + 5),
          $sformatf("a second change of sign keeps the integrator: fine %0d", fine));

    $display("DIRECTED_CHECKS %0d", checks);
    $display("DIRECTED_FAILURES %0d", failures);
    $finish;
  end
endmodule
