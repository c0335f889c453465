// ft_pkg: encodings shared by the Funnel-Tank logic (sequencer states, gears, level-control modes).
// Plain localparams rather than enums so that every tool of the flow (Verilator, Icarus, Yosys)
// reads the same widths.
package ft_pkg;
  // Sequencer states, on the state[2:0] output.
  localparam logic [2:0] ST_RESET   = 3'd0;  // reset held: presets load, DCO off
  localparam logic [2:0] ST_HOLD    = 3'd1;  // codes at the presets, level-control trim, PI off
  localparam logic [2:0] ST_ACQUIRE = 3'd2;  // high gear for T_ACQ cycles, level-control trim
  localparam logic [2:0] ST_SETTLE  = 3'd3;  // medium gear for T_SETTLE cycles, level control frozen
  localparam logic [2:0] ST_TRACK   = 3'd4;  // low gear, level control tracks the window
  // Codes 5..7 are kept for the full start-up: BIAS_WAIT, BAND_SEARCH and CAL_FAIL.

  // Gears, on the gear[1:0] output.
  localparam logic [1:0] GEAR_OFF  = 2'd0;   // PI off, integrator held
  localparam logic [1:0] GEAR_HIGH = 2'd1;   // KP_HIGH on the fine code, KI_HIGH
  localparam logic [1:0] GEAR_MED  = 2'd2;   // KP_MED on the fine code, KI_MED
  localparam logic [1:0] GEAR_LOW  = 2'd3;   // P unit pulse (pp/pn) only, KI_LOW

  // Level-control modes (internal, sequencer to ft_alc).
  localparam logic [1:0] ALC_OFF    = 2'd0;  // no measurement, win = 0
  localparam logic [1:0] ALC_TRIM   = 2'd1;  // step until a measurement needs no step, then done
  localparam logic [1:0] ALC_FREEZE = 2'd2;  // no measurement, tail held
  localparam logic [1:0] ALC_TRACK  = 2'd3;  // measure every period, step only outside the window
endpackage
