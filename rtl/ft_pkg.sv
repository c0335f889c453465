// ft_pkg: encodings and register defaults shared by the Funnel-Tank logic.
// Plain localparams rather than enums so that every tool of the flow (Verilator, Icarus, Yosys)
// reads the same widths. Each register's reset value is defined here once; ft_logic and
// ft_logic_ng take them as parameter defaults, so a build can override them (-G) in one place.
package ft_pkg;
  // Sequencer states, on the state[3:0] output. 0..4 keep the codes of the first loop.
  localparam logic [3:0] ST_RESET     = 4'd0;   // reset held: presets load, DCO off
  localparam logic [3:0] ST_HOLD      = 4'd1;   // open-loop test mode: codes follow the presets
  localparam logic [3:0] ST_ACQUIRE   = 4'd2;   // divider reset and release, then high gear
  localparam logic [3:0] ST_SETTLE    = 4'd3;   // medium gear on a timer
  localparam logic [3:0] ST_TRACK     = 4'd4;   // low gear, band walk, level control in its window
  localparam logic [3:0] ST_BIAS_WAIT = 4'd5;   // vref and both LDOs settle, DCO off
  localparam logic [3:0] ST_ALC_MID   = 4'd6;   // level-control trim at band 32
  localparam logic [3:0] ST_SEARCH    = 4'd7;   // binary band search on the frequency count
  localparam logic [3:0] ST_ALC_BAND  = 4'd8;   // level-control trim at the chosen band
  localparam logic [3:0] ST_STEP_CAL  = 4'd9;   // band and tail steps measured in medium gear
  localparam logic [3:0] ST_CAL_FAIL  = 4'd10;  // calibration failed: status says why

  // Gears, on the gear[1:0] output.
  localparam logic [1:0] GEAR_OFF  = 2'd0;      // PI off, integrator held
  localparam logic [1:0] GEAR_HIGH = 2'd1;      // KP_HIGH on the fine code, KI_HIGH
  localparam logic [1:0] GEAR_MED  = 2'd2;      // KP_MED on the fine code, KI_MED
  localparam logic [1:0] GEAR_LOW  = 2'd3;      // P unit pulse (pp/pn) only, KI_LOW

  // Level-control modes (internal, sequencer to ft_alc).
  localparam logic [1:0] ALC_OFF    = 2'd0;     // no measurement, win = 0
  localparam logic [1:0] ALC_TRIM   = 2'd1;     // step until a measurement needs no step, then done
  localparam logic [1:0] ALC_FREEZE = 2'd2;     // no measurement, tail held
  localparam logic [1:0] ALC_TRACK  = 2'd3;     // measure every period, step only outside the window

  // Cause codes in STATUS[7:5]: why CAL_FAIL was entered (1..4), or a warning met in TRACK (5, 6).
  localparam logic [2:0] CAUSE_NONE      = 3'd0;
  localparam logic [2:0] CAUSE_BELOW     = 3'd1; // target below band 0 (search out of bands)
  localparam logic [2:0] CAUSE_ABOVE     = 3'd2; // target above band 63 (search out of bands)
  localparam logic [2:0] CAUSE_TAIL_TOP  = 3'd3; // swing below the window with the tail at 31
  localparam logic [2:0] CAUSE_TAIL_BOT  = 3'd4; // swing above the window with the tail at 0
  localparam logic [2:0] CAUSE_WALK_EDGE = 3'd5; // TRACK: a band walk needed past band 0 or 63
  localparam logic [2:0] CAUSE_TAIL_RAIL = 3'd6; // TRACK: a tail step needed past 0 or 31

  // Register addresses (4-bit address, 8-bit data). 0x0-0xC read and write, 0xD-0xF read only.
  localparam logic [3:0] A_CTRL    = 4'h0;  // [0] search bypass (band from pre_band), [1] STEP_CAL
                                            // bypass (nominal steps), [2] band walk on, [3] level
                                            // control in TRACK on, [4] relock on loss on,
                                            // [5] restart (write 1; reads 0), [7:6] T_BIAS
                                            // select: BIAS_WAIT lasts T_BIAS_UNIT << select
                                            // cycles, 0..3 = 13.7, 27.3, 54.6, 109 us
  localparam logic [3:0] A_KP      = 4'h1;  // [4:0] KP_HIGH, [7:5] KP_MED (fine LSB)
  localparam logic [3:0] A_KI_HIGH = 4'h2;  // KI_HIGH (2^-FRAC LSB)
  localparam logic [3:0] A_KI_MED  = 4'h3;  // KI_MED  (2^-FRAC LSB)
  localparam logic [3:0] A_MISC    = 4'h4;  // [2:0] KI_LOW, [5:3] D_RST (cycles), [7:6] SLIP
  localparam logic [3:0] A_T_ACQ   = 4'h5;  // cycles of high gear
  localparam logic [3:0] A_T_SET   = 4'h6;  // cycles of medium gear in SETTLE
  localparam logic [3:0] A_T_WALK  = 4'h7;  // cycles of medium gear after a band walk or tail step
  localparam logic [3:0] A_CAL     = 4'h8;  // [3:0] T_CAL in units of 8 cycles, [6:4] log2 W_CAL
  localparam logic [3:0] A_BSTEP   = 4'h9;  // nominal band step (fine LSB)
  localparam logic [3:0] A_TSTEP   = 4'hA;  // nominal tail step (signed, 1/16 fine LSB)
  localparam logic [3:0] A_LOCK    = 4'hB;  // [3:0] LOCK_BAL / 2, [7:4] RUN / 8
  localparam logic [3:0] A_ANALOG  = 4'hC;  // [1:0] LOCK_INT, [4:2] vref trim, [7:5] swing target
  localparam logic [3:0] A_STATUS  = 4'hD;  // [3:0] state, [4] lock, [7:5] cause
  localparam logic [3:0] A_SBAND   = 4'hE;  // band bit 0's step (fine LSB, rounded, saturated)
  localparam logic [3:0] A_STAIL   = 4'hF;  // tail step in use (signed, 1/16 fine LSB, saturated)

  // Register reset values: the one place each default is set. Chosen with the loop model's lock
  // sweep (from a preset band with +-10 MHz and any start phase, fine gain 0.75-1.25 of typ, band
  // step 64-75 LSB): a strong high gear pulls in the release's phase spread and the frequency
  // error, a medium gear weak enough that the low gear takes over from its settled average, and a
  // low-gear integral small enough for the 2-5 MHz bandwidth.
  localparam logic [7:0] DEF_CTRL    = 8'b10_0_111_00; // T_BIAS 8192 cycles; walk, ALC, relock on
  // BIAS_WAIT: from a 2 us supply ramp, vref (ft_bias's output filter loaded by both LDOs'
  // reference filters) and so vdco and vclk come within 1% of their final values only tens of
  // microseconds after the ramp starts (slowest at slow), and level control and the band search
  // must not start on rising rails. The default (select 2) is half as long again as the slowest
  // corner's settling counted from the start of the ramp (ref_clk itself starts later, once vclk
  // runs the receiver); select 3 doubles it, 0 and 1 serve a supply that was up before reset.
  localparam int         T_BIAS_UNIT = 2048; // cycles of the shortest BIAS_WAIT (13.7 us)
  localparam int         DEF_KP_HIGH = 28;   // fine LSB: 10 ps a cycle pulls in the release phase
  localparam int         DEF_KP_MED  = 3;    // fine LSB: about 1 ps a cycle
  localparam int         DEF_KI_HIGH = 255;  // 255/256 LSB a cycle (the field's top): +-10 MHz
                                             // (40-53 LSB) in about 50
  localparam int         DEF_KI_MED  = 48;   // 3/16 LSB a cycle: KP_MED / KI_MED well above the
                                             // loop delay's 2 cycles, so the medium gear is damped
  localparam int         DEF_KI_LOW  = 1;    // 1/256 LSB a cycle: with the P unit's 0.08 ps step
                                             // its zero stays far enough below the crossover for
                                             // 60 degrees of margin and 2 dB of peaking at slow
  localparam int         DEF_D_RST   = 2;    // cycles of divider reset in ACQUIRE
  localparam int         DEF_SLIP    = 0;    // divider minus reference edges allowed in a window
  localparam int         DEF_T_ACQ   = 160;  // cycles of high gear: the divider's first edge
                                             // after its release lands well after the reference
                                             // edge; the pull-in of that phase, then the
                                             // preset's frequency error, settle in this
  localparam int         DEF_T_SET   = 120;  // cycles of medium gear in SETTLE: the last 48 start
                                             // A0's 64-cycle average well after high gear's end
  localparam int         DEF_T_WALK  = 128;  // cycles of medium gear in a spell (walk, tail step,
                                             // run of equal signs), before its average: the low
                                             // gear's P step (about 0.08 ps) holds at most about
                                             // 0.2 LSB of frequency error, so the spell settles fully
  localparam int         DEF_T_CAL8  = 2;    // STEP_CAL's settling after a trial step, units of 8
  localparam int         DEF_W_LOG2  = 4;    // STEP_CAL's trials and the spells average 2^4 = 16
                                             // cycles; A0, TRACK's start, 4 x 16
  localparam int         DEF_BSTEP   = 69;   // nominal band step, fine LSB: between fast's 64 and
                                             // typ's 74; STEP_CAL measures the true one
  localparam int         DEF_TSTEP   = 12;   // nominal tail step at typ: 196 kHz, 0.78 LSB ~ 12/16
  localparam int         DEF_BAL2    = 14;   // sign balance |early - late| <= 28 of 64: a low
                                             // gear left r ps a cycle off balances at a mean
                                             // decision r / p (p, the P step: 0.07-0.09 ps),
                                             // so 28 of 64 accepts about 0.09 LSB, the hand-
                                             // over's budget; a loop parked on one side is not
                                             // locked
  localparam int         DEF_RUN8    = 3;    // a run of 24 equal signs starts a spell of medium
                                             // gear, before the phase runs far; loss when the run
                                             // outlasts it (24 + T_WALK)
  localparam int         DEF_LOCKINT = 2;    // integrator steady within +-2 LSB
  localparam int         DEF_TRIM    = 4;    // vref trim, mid-scale
  localparam int         DEF_SWING   = 4;    // swing target code 4: 0.50 V differential peak
  localparam int         ALC_PERIOD  = 8;    // cycles per level-control measurement (not a register)

  // Fixed by the frequency plan and the fine bank, not registers.
  localparam int FRAC       = 8;     // integrator fraction bits (a build parameter of ft_logic):
                                     // KI_LOW's least step, 1/256 LSB a cycle, is the low gear's
  localparam int WIN        = 64;    // lock-detector window, reference cycles
  localparam int WALK_HI    = 217;   // band walk above this integer part (85% of the range)
  localparam int WALK_LO    = 38;    // band walk below this integer part
  localparam int T_LEARN    = 64;    // cycles of high gear that open the spell of a walk across a
                                     // carry whose step is not measured yet: the bank's step there
                                     // can miss its lowest bit's by tens of LSB, which the medium
                                     // gear's 3/16 LSB a cycle would slew for some 200 cycles while
                                     // the phase ran off; KI_HIGH takes them up in this many
  localparam int QUART_HI   = 191;   // settled integrator above: outer quarter, step the band up
  localparam int QUART_LO   = 64;    // settled integrator below: outer quarter, step the band down
  localparam int FINE_MID   = 128;   // fine code during the search and at each acquisition start
  localparam int T_BS       = 16;    // cycles for the DCO to start or the band bank to settle
  localparam int MAXRQ      = 2;     // re-acquisitions at most after the settled-integrator check
  localparam int NREF       = 1024;  // reference cycles of a frequency count (4.7 MHz a count)
  localparam int HALF       = 2;     // half a band step in counts (16-19 MHz a band)
  localparam int C_OOB      = 5;     // counts past the end band that the fine bank can't reach
endpackage
