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
  localparam logic [3:0] ST_BIAS_WAIT = 4'd5;   // bias and LDO A settle, DCO off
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
                                            // [5] restart (write 1; reads 0), [7:6] T_BIAS select
  localparam logic [3:0] A_KP      = 4'h1;  // [4:0] KP_HIGH, [7:5] KP_MED (fine LSB)
  localparam logic [3:0] A_KI_HIGH = 4'h2;  // KI_HIGH (2^-FRAC LSB)
  localparam logic [3:0] A_KI_MED  = 4'h3;  // KI_MED  (2^-FRAC LSB)
  localparam logic [3:0] A_MISC    = 4'h4;  // [2:0] KI_LOW, [5:3] D_RST (cycles), [7:6] SLIP_TOL
  localparam logic [3:0] A_T_ACQ   = 4'h5;  // cycles of high gear
  localparam logic [3:0] A_T_SET   = 4'h6;  // cycles of medium gear in SETTLE
  localparam logic [3:0] A_T_WALK  = 4'h7;  // cycles of medium gear after a band walk or tail step
  localparam logic [3:0] A_CAL     = 4'h8;  // [3:0] T_CAL in units of 8 cycles, [6:4] log2 W_CAL
  localparam logic [3:0] A_BSTEP   = 4'h9;  // nominal band step (fine LSB)
  localparam logic [3:0] A_TSTEP   = 4'hA;  // nominal tail step (signed, 1/16 fine LSB)
  localparam logic [3:0] A_LOCK    = 4'hB;  // [3:0] LOCK_BAL / 2, [7:4] LOSS_RUN / 16
  localparam logic [3:0] A_ANALOG  = 4'hC;  // [1:0] LOCK_INT, [4:2] vref trim, [7:5] swing target
  localparam logic [3:0] A_STATUS  = 4'hD;  // [3:0] state, [4] lock, [7:5] cause
  localparam logic [3:0] A_SBAND   = 4'hE;  // band step in use (fine LSB, rounded, saturated)
  localparam logic [3:0] A_STAIL   = 4'hF;  // tail step in use (signed, 1/16 fine LSB, saturated)

  // Register reset values: the one place each default is set.
  localparam logic [7:0] DEF_CTRL    = 8'b10_0_111_00; // T_BIAS 256 cycles; walk, ALC, relock on
  localparam int         DEF_KP_HIGH = 8;    // fine LSB
  localparam int         DEF_KP_MED  = 3;    // fine LSB
  localparam int         DEF_KI_HIGH = 16;   // 1/4 LSB a cycle
  localparam int         DEF_KI_MED  = 16;   // 1/4 LSB a cycle
  localparam int         DEF_KI_LOW  = 1;    // 1/64 LSB a cycle
  localparam int         DEF_D_RST   = 2;    // cycles of divider reset in ACQUIRE
  localparam int         DEF_SLIP    = 0;    // divider minus reference edges allowed in a window
  localparam int         DEF_T_ACQ   = 10;   // cycles of high gear
  localparam int         DEF_T_SET   = 24;   // cycles of medium gear in SETTLE
  localparam int         DEF_T_WALK  = 32;   // cycles of medium gear after a walk or tail step
  localparam int         DEF_T_CAL8  = 4;    // STEP_CAL wait, units of 8 cycles (32)
  localparam int         DEF_W_LOG2  = 4;    // STEP_CAL and walk averages over 2^4 = 16 cycles
  localparam int         DEF_BSTEP   = 74;   // band step at typ: 18.8 MHz / 252.6 kHz
  localparam int         DEF_TSTEP   = 12;   // tail step at typ: 196 kHz, 0.78 LSB ~ 12/16
  localparam int         DEF_BAL2    = 8;    // sign balance |early - late| <= 16 of 64
  localparam int         DEF_RUN16   = 6;    // loss on a run of 96 equal signs: a 200 kHz step in
                                             // low gear gives runs of 60 at typ (logic bench), more
                                             // where the fine LSB is smaller (slow)
  localparam int         DEF_LOCKINT = 2;    // integrator steady within +-2 LSB
  localparam int         DEF_TRIM    = 4;    // vref trim, mid-scale
  localparam int         DEF_SWING   = 4;    // swing target code 4: 0.50 V differential peak
  localparam int         ALC_PERIOD  = 8;    // cycles per level-control measurement (not a register)

  // Fixed by the frequency plan and the fine bank, not registers.
  localparam int FRAC       = 6;     // integrator fraction bits
  localparam int WIN        = 64;    // lock-detector window, reference cycles
  localparam int WALK_HI    = 217;   // band walk above this integer part (85% of the range)
  localparam int WALK_LO    = 38;    // band walk below this integer part
  localparam int QUART_HI   = 191;   // settled integrator above: outer quarter, step the band up
  localparam int QUART_LO   = 64;    // settled integrator below: outer quarter, step the band down
  localparam int FINE_MID   = 128;   // fine code during the search and at each acquisition start
endpackage
