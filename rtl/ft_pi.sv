// ft_pi: bang-bang proportional-integral filter of the loop, one update per reference cycle.
//
//   e       = early ? -1 : +1          (early = 1: DCO phase leads, lower the frequency)
//   acc    <= sat(acc + e * KI[gear] + adj), or set_val when set   (8-bit integer . FRAC bits)
//   fine   <= clamp(int(acc) + c_sd + e * KP[gear], 0, 255)
//   pp/pn  <= e > 0 / e < 0 in low gear only: one reference cycle of P-unit request
//
// c_sd is the carry of a first-order sigma-delta on the fraction (ft_sd1), so the mean of the
// fine code carries the integrator's fraction. KI is in units of 2^-FRAC fine LSB: with FRAC = 8,
// KI = 64 is 1/4 LSB a cycle, KI = 1 is 1/256. The gains come from the register block.
// adj (signed, 2^-FRAC LSB, with adj_en) moves the integrator in the same cycle as a band or
// tail step, so that the fine code takes over the step's frequency at once (band walk, level
// control in TRACK); it acts in every gear, GEAR_OFF included. set puts set_val, fraction and
// all, in the integrator instead of the sum (STEP_CAL's trials start from its first average, and
// a spell of medium gear ends on its own average), the proportional term acting as usual.
//
// Timing: early is captured on the FALLING edge of clk (half a period after the detector decided
// on the rising edge, so the latency is fixed), and used at the next rising edge; every other
// flop is on the rising edge. A decision at rising edge k therefore moves fine at rising edge
// k+1 (k+2 with PIPE = 1). In GEAR_OFF the integrator holds and fine shows its integer part.
// load puts load_fine in the integer part and load_frac in the fraction's top four bits (the rest
// zero, whatever FRAC); fine shows load_fine while load is held, and from the first cycle after it
// the sigma-delta dithers the fraction.
module ft_pi #(
  parameter int FRAC    = ft_pkg::FRAC,  // fractional bits of the integrator
  parameter bit PIPE    = 1'b0           // one more stage on fine/pp/pn: one more cycle of latency
) (
  input  logic              clk,
  input  logic              rst_n,      // asynchronous, active low (released synchronously)
  input  logic              early,      // detector bit, sampled on the falling edge of clk
  input  logic [1:0]        gear,       // ft_pkg GEAR_*
  input  logic [4:0]        kp_high,    // fine LSB
  input  logic [2:0]        kp_med,     // fine LSB
  input  logic [7:0]        ki_high,    // 2^-FRAC LSB
  input  logic [7:0]        ki_med,
  input  logic [2:0]        ki_low,
  input  logic              load,       // load the integrator from load_fine
  input  logic [7:0]        load_fine,
  input  logic [3:0]        load_frac,  // the fraction's top four bits
  input  logic              adj_en,     // add adj to the integrator this cycle
  input  logic signed [8+FRAC:0] adj,   // 2^-FRAC LSB
  input  logic              set,        // the integrator takes set_val this cycle
  input  logic [8+FRAC-1:0] set_val,    // 2^-FRAC LSB
  output logic [7:0]        fine,       // fine bank code, higher = higher frequency
  output logic              pp,         // P unit: faster for one reference cycle (low gear)
  output logic              pn,         // P unit: slower for one reference cycle (low gear)
  output logic [8+FRAC-1:0] acc,        // the integrator (for STEP_CAL, band walk, lock)
  output logic              e_bit       // the captured detector bit (for the lock detector)
);
  import ft_pkg::GEAR_HIGH, ft_pkg::GEAR_MED, ft_pkg::GEAR_LOW;

  localparam int AW = 8 + FRAC;                 // integrator width
  localparam int SW = AW + 3;                   // signed working width: acc + KI + adj
  localparam logic signed [SW-1:0] ACC_MAX = (SW)'((1 << AW) - 1);

  // ---- falling-edge capture of the detector bit ----
  logic early_f;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) early_f <= 1'b0;
    else        early_f <= early;
  end

  // ---- gains of the present gear ----
  logic              pi_on;
  logic signed [SW-1:0] ki;
  logic signed [11:0]   kp;
  always_comb begin
    pi_on = 1'b1;
    ki    = '0;
    kp    = '0;
    case (gear)
      GEAR_HIGH: begin ki = (SW)'(ki_high); kp = 12'(kp_high); end
      GEAR_MED:  begin ki = (SW)'(ki_med);  kp = 12'(kp_med);  end
      GEAR_LOW:  begin ki = (SW)'(ki_low);  kp = '0;           end
      default:   pi_on = 1'b0;             // GEAR_OFF
    endcase
  end

  // ---- integrator with saturation ----
  logic [AW-1:0]        acc_next;
  logic signed [SW-1:0] acc_sum, ki_e;
  assign ki_e    = pi_on ? (early_f ? -ki : ki) : '0;
  assign acc_sum = $signed({{(SW-AW){1'b0}}, acc}) + ki_e + (adj_en ? (SW)'(adj) : '0);
  always_comb begin
    if (set)                    acc_next = set_val;
    else if (acc_sum < 0)       acc_next = '0;
    else if (acc_sum > ACC_MAX) acc_next = ACC_MAX[AW-1:0];
    else                        acc_next = acc_sum[AW-1:0];
  end

  // Data register: no asynchronous reset, loaded on every edge while load is held (reset).
  always_ff @(posedge clk) begin
    if (load)                         acc <= AW'({load_fine, load_frac}) << (FRAC - 4);
    else if (pi_on || adj_en || set)  acc <= acc_next;
  end

  // ---- sigma-delta on the new fraction ----
  logic c_sd;
  ft_sd1 #(.FRAC(FRAC)) u_sd (
    .clk(clk), .rst_n(rst_n), .en(pi_on && !load), .clr(load),
    .frac(acc_next[FRAC-1:0]), .carry(c_sd)
  );

  // ---- fine code: integer + carry + proportional term, clamped ----
  logic signed [11:0] fine_sum;
  logic [7:0]         fine_d;
  assign fine_sum = $signed({4'b0000, acc_next[AW-1:FRAC]}) + $signed({11'd0, c_sd})
                  + (early_f ? -kp : kp);
  assign e_bit    = early_f;
  always_comb begin
    if (fine_sum < 0)         fine_d = 8'd0;
    else if (fine_sum > 255)  fine_d = 8'd255;
    else                      fine_d = fine_sum[7:0];
  end

  logic [7:0] fine_q;
  logic       pp_q, pn_q;
  always_ff @(posedge clk) begin
    if (load)       fine_q <= load_fine;
    else if (pi_on) fine_q <= fine_d;
    else            fine_q <= acc_next[AW-1:FRAC];   // GEAR_OFF: the integer part (with any adj)
  end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pp_q <= 1'b0;
      pn_q <= 1'b0;
    end else begin
      pp_q <= (gear == GEAR_LOW) && !early_f && !load;
      pn_q <= (gear == GEAR_LOW) &&  early_f && !load;
    end
  end

  // ---- optional pipeline stage ----
  generate
    if (PIPE) begin : g_pipe
      logic [7:0] fine_p;
      logic       pp_p, pn_p;
      always_ff @(posedge clk) begin
        if (load) fine_p <= load_fine;
        else      fine_p <= fine_q;
      end
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          pp_p <= 1'b0;
          pn_p <= 1'b0;
        end else begin
          pp_p <= pp_q;
          pn_p <= pn_q;
        end
      end
      assign fine = fine_p;
      assign pp   = pp_p;
      assign pn   = pn_p;
    end else begin : g_nopipe
      assign fine = fine_q;
      assign pp   = pp_q;
      assign pn   = pn_q;
    end
  endgenerate
endmodule
