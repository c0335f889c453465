// ft_seq: start-up sequencer of the loop, built here from preset codes:
//   RESET --hold=1--> HOLD (band and fine follow their presets, level-control trim, PI off)
//   --hold=0--> ACQUIRE
//   RESET --hold=0--> ACQUIRE (high gear, T_ACQ cycles, trim) -> SETTLE (medium gear, T_SETTLE
//   cycles, level control frozen) -> TRACK (low gear, level control tracking its window).
// Gears shift on cycle-count timers, never on a lock flag (DR3). The presets (band here; fine and
// tail in ft_pi and ft_alc) load on every edge while reset is held, through load = (state ==
// RESET). dco_en is 0 while reset is held and 1 from the first edge after its release.
// Not built yet, with their state codes kept in ft_pkg: BIAS_WAIT (wait for the bias and LDOs),
// BAND_SEARCH with ALC at mid band and at the chosen band (ft_freqcnt, ft_bandsearch), the
// divider phase reset on entry to ACQUIRE (div_rst, DR5), CAL_FAIL on alc_fail or an exhausted
// search, and the return to BAND_SEARCH on loss of lock. band is a register here so that the
// search and the band walk (DR6) can drive it later.
module ft_seq #(
  parameter int T_ACQ    = 16,  // cycles in ACQUIRE (high gear), >= 1
  parameter int T_SETTLE = 32,  // cycles in SETTLE (medium gear), >= 1
  parameter int TW       = 12   // timer width (up to 4095 cycles, 27 us at 150 MHz)
) (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous, active low (released synchronously)
  input  logic       hold,      // quasi-static strap: 1 = stop in HOLD after reset
  input  logic [5:0] pre_band,
  output logic [2:0] state,     // ft_pkg ST_*
  output logic [1:0] gear,      // ft_pkg GEAR_*
  output logic [1:0] alc_mode,  // ft_pkg ALC_*
  output logic       load,      // presets load while this is 1 (reset)
  output logic       follow,    // HOLD: band and fine follow their presets (open-loop test mode)
  output logic [5:0] band,
  output logic       dco_en,
  output logic       div_rst
);
  import ft_pkg::*;

  logic [TW-1:0] timer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= ST_RESET;
      timer  <= '0;
      dco_en <= 1'b0;
    end else begin
      dco_en <= 1'b1;
      case (state)
        ST_RESET: begin
          state <= hold ? ST_HOLD : ST_ACQUIRE;
          timer <= '0;
        end
        ST_HOLD: begin
          if (!hold) state <= ST_ACQUIRE;
          timer <= '0;
        end
        ST_ACQUIRE: begin
          if (timer == TW'(T_ACQ - 1)) begin
            state <= ST_SETTLE;
            timer <= '0;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        ST_SETTLE: begin
          if (timer == TW'(T_SETTLE - 1)) begin
            state <= ST_TRACK;
            timer <= '0;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        ST_TRACK: timer <= '0;
        default: begin            // unused codes: restart the sequence
          state <= ST_RESET;
          timer <= '0;
        end
      endcase
    end
  end

  always_comb begin
    case (state)
      ST_HOLD:    begin gear = GEAR_OFF;  alc_mode = ALC_TRIM;   end
      ST_ACQUIRE: begin gear = GEAR_HIGH; alc_mode = ALC_TRIM;   end
      ST_SETTLE:  begin gear = GEAR_MED;  alc_mode = ALC_FREEZE; end
      ST_TRACK:   begin gear = GEAR_LOW;  alc_mode = ALC_TRACK;  end
      default:    begin gear = GEAR_OFF;  alc_mode = ALC_OFF;    end
    endcase
  end

  assign load    = (state == ST_RESET);
  assign follow  = (state == ST_HOLD);
  assign div_rst = 1'b0;           // divider phase reset (DR5): later

  // Data register: no asynchronous reset, loaded on every edge while load is held (reset).
  always_ff @(posedge clk) begin
    if (load || follow) band <= pre_band;
  end
endmodule
