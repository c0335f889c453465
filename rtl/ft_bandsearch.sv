// ft_bandsearch: binary search of the band on the divider count, and the final band's check.
// From start, bits 5..0 are tried in turn: the trial band (bits above decided, this bit set)
// settles for T_BS cycles, ft_freqcnt counts 1024 reference cycles, and the bit stays set only
// if the count is at most the target (1024, f = 32 f_ref; a higher band is a higher frequency)
// plus half a band step (HALF counts), so that the search ends in the band nearest the target
// rather than the one below it.
// A last count at the chosen band tells whether the target lies past the ends of the range:
// band 63 still more than C_OOB counts low, or band 0 more than C_OOB counts high (one count is
// 4.7 MHz). After SETTLE the sequencer asks where the settled integrator lies: in the
// outer quarter of the fine range, the band is stepped toward the middle and the loop
// re-acquires; this module only decodes that (qstep).
module ft_bandsearch #(
  parameter int CW     = 12,
  parameter int TARGET = ft_pkg::NREF,   // divider edges in NREF reference cycles at f = 32 f_ref
  parameter int T_BS   = ft_pkg::T_BS,   // cycles for the band bank and the DCO to settle
  parameter int HALF   = ft_pkg::HALF,   // half a band step in counts (16-19 MHz, 4.7 MHz a count)
  parameter int C_OOB  = ft_pkg::C_OOB   // counts past the end band that the fine bank can't reach
) (
  input  logic          clk,
  input  logic          rst_n,       // asynchronous, active low
  input  logic          start,       // one cycle: begin a search
  output logic          done,        // one cycle: band, oob_lo and oob_hi are valid
  output logic [5:0]    band,        // trial band while busy, the result after done
  output logic          oob_lo,      // target below band 0's reach
  output logic          oob_hi,      // target above band 63's reach
  // frequency counter
  output logic          cnt_start,
  input  logic          cnt_done,
  input  logic [CW-1:0] count,
  // settled-integrator check (combinational)
  input  logic [7:0]    acc_int,     // integer part of the integrator at SETTLE's end
  output logic signed [1:0] qstep    // +1: step the band up, -1: down, 0: keep
);
  import ft_pkg::*;

  localparam logic [1:0] S_IDLE = 2'd0, S_WAIT = 2'd1, S_COUNT = 2'd2;
  logic [1:0] s;
  logic [2:0] bitn;            // bit under trial, 5..0
  logic [4:0] t;
  logic       last;            // the count in progress is the final band's

  wire  [CW-1:0] tgt  = CW'(TARGET);
  wire           high = (count > tgt + CW'(HALF));

  // the band after the bit under trial is decided: cleared when the count was high, and the next
  // bit down set for its trial
  logic [5:0] band_next;
  always_comb begin
    band_next = band;
    if (high) band_next[bitn] = 1'b0;
    if (bitn != 3'd0) band_next[bitn - 3'd1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s         <= S_IDLE;
      bitn      <= 3'd5;
      t         <= '0;
      last      <= 1'b0;
      band      <= 6'd32;
      oob_lo    <= 1'b0;
      oob_hi    <= 1'b0;
      done      <= 1'b0;
      cnt_start <= 1'b0;
    end else begin
      done      <= 1'b0;
      cnt_start <= 1'b0;
      case (s)
        S_IDLE: if (start) begin
          s      <= S_WAIT;
          bitn   <= 3'd5;
          last   <= 1'b0;
          band   <= 6'd32;
          oob_lo <= 1'b0;
          oob_hi <= 1'b0;
          t      <= 5'(T_BS - 1);
        end
        S_WAIT: if (t == '0) begin
          s         <= S_COUNT;
          cnt_start <= 1'b1;
        end else begin
          t <= t - 1'b1;
        end
        S_COUNT: if (cnt_done) begin
          if (last) begin
            s      <= S_IDLE;
            done   <= 1'b1;
            oob_hi <= (band == 6'd63) && (count < tgt - CW'(C_OOB));
            oob_lo <= (band == 6'd0)  && (count > tgt + CW'(C_OOB));
          end else begin
            // decide the bit under trial and set the next one, or go to the last count
            band <= band_next;
            if (bitn == 3'd0) last <= 1'b1;
            else              bitn <= bitn - 3'd1;
            s <= S_WAIT;
            t <= 5'(T_BS - 1);
          end
        end
        default: s <= S_IDLE;
      endcase
    end
  end


  always_comb begin
    if (acc_int > 8'(QUART_HI))      qstep = 2'sd1;
    else if (acc_int < 8'(QUART_LO)) qstep = -2'sd1;
    else                             qstep = 2'sd0;
  end
endmodule
