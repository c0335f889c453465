// ft_regs: register block of the logic, 4-bit address and 8-bit data, written on ref_clk.
// Thirteen read-write registers (0x0-0xC) hold the controls, gains, gear timers, calibration
// timing, nominal steps, lock thresholds and the analog trims; three read-only ones (0xD-0xF)
// show the state, lock, the cause of CAL_FAIL or of a TRACK warning, and the band and tail
// steps in use. Reads are combinational; writes to 0xD-0xF are ignored. CTRL[5] (restart)
// reads 0 and gives a one-cycle pulse. Field layout: ft_pkg's A_* comments.
module ft_regs #(
  parameter int         FRAC      = ft_pkg::FRAC,
  parameter logic [7:0] R_CTRL    = ft_pkg::DEF_CTRL,
  parameter int         R_KP_HIGH = ft_pkg::DEF_KP_HIGH,
  parameter int         R_KP_MED  = ft_pkg::DEF_KP_MED,
  parameter int         R_KI_HIGH = ft_pkg::DEF_KI_HIGH,
  parameter int         R_KI_MED  = ft_pkg::DEF_KI_MED,
  parameter int         R_KI_LOW  = ft_pkg::DEF_KI_LOW,
  parameter int         R_D_RST   = ft_pkg::DEF_D_RST,
  parameter int         R_SLIP    = ft_pkg::DEF_SLIP,
  parameter int         R_T_ACQ   = ft_pkg::DEF_T_ACQ,
  parameter int         R_T_SET   = ft_pkg::DEF_T_SET,
  parameter int         R_T_WALK  = ft_pkg::DEF_T_WALK,
  parameter int         R_T_CAL8  = ft_pkg::DEF_T_CAL8,
  parameter int         R_W_LOG2  = ft_pkg::DEF_W_LOG2,
  parameter int         R_BSTEP   = ft_pkg::DEF_BSTEP,
  parameter int         R_TSTEP   = ft_pkg::DEF_TSTEP,
  parameter int         R_BAL2    = ft_pkg::DEF_BAL2,
  parameter int         R_RUN8    = ft_pkg::DEF_RUN8,
  parameter int         R_LOCKINT = ft_pkg::DEF_LOCKINT,
  parameter int         R_TRIM    = ft_pkg::DEF_TRIM,
  parameter int         R_SWING   = ft_pkg::DEF_SWING
) (
  input  logic              clk,
  input  logic              rst_n,       // asynchronous, active low (released synchronously)
  input  logic [3:0]        addr,
  input  logic [7:0]        wdata,
  input  logic              we,
  output logic [7:0]        rdata,
  // status in
  input  logic [3:0]        st_state,
  input  logic              st_lock,
  input  logic [2:0]        st_cause,
  input  logic signed [8+FRAC:0] st_sband, // the band's lowest bit's step, 2^-FRAC LSB
  input  logic signed [8+FRAC:0] st_stail, // tail step in use, 2^-FRAC LSB
  // fields out
  output logic              search_byp,
  output logic              cal_byp,
  output logic              walk_en,
  output logic              alc_trk_en,
  output logic              relock_en,
  output logic              restart,     // one-cycle pulse
  output logic [14:0]       t_bias,      // cycles of BIAS_WAIT
  output logic [4:0]        kp_high,
  output logic [2:0]        kp_med,
  output logic [7:0]        ki_high,
  output logic [7:0]        ki_med,
  output logic [2:0]        ki_low,
  output logic [2:0]        d_rst,
  output logic [1:0]        slip_tol,
  output logic [7:0]        t_acq,
  output logic [7:0]        t_set,
  output logic [7:0]        t_walk,
  output logic [7:0]        t_cal,       // cycles
  output logic [2:0]        w_log2,
  output logic [7:0]        bstep_nom,   // fine LSB
  output logic signed [7:0] tstep_nom,   // 1/16 fine LSB
  output logic [5:0]        lock_bal,
  output logic [6:0]        run_len,     // a run of this many equal signs starts a spell
  output logic [1:0]        lock_int,
  output logic [2:0]        vref_trim,
  output logic [2:0]        swing_sel
);
  import ft_pkg::T_BIAS_UNIT;
  import ft_pkg::A_CTRL, ft_pkg::A_KP, ft_pkg::A_KI_HIGH, ft_pkg::A_KI_MED, ft_pkg::A_MISC,
         ft_pkg::A_T_ACQ, ft_pkg::A_T_SET, ft_pkg::A_T_WALK, ft_pkg::A_CAL, ft_pkg::A_BSTEP,
         ft_pkg::A_TSTEP, ft_pkg::A_LOCK, ft_pkg::A_ANALOG, ft_pkg::A_STATUS, ft_pkg::A_SBAND,
         ft_pkg::A_STAIL;

  logic [7:0] r [0:12];
  logic       restart_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r[A_CTRL]    <= R_CTRL & 8'hDF;
      r[A_KP]      <= {3'(R_KP_MED), 5'(R_KP_HIGH)};
      r[A_KI_HIGH] <= 8'(R_KI_HIGH);
      r[A_KI_MED]  <= 8'(R_KI_MED);
      r[A_MISC]    <= {2'(R_SLIP), 3'(R_D_RST), 3'(R_KI_LOW)};
      r[A_T_ACQ]   <= 8'(R_T_ACQ);
      r[A_T_SET]   <= 8'(R_T_SET);
      r[A_T_WALK]  <= 8'(R_T_WALK);
      r[A_CAL]     <= {1'b0, 3'(R_W_LOG2), 4'(R_T_CAL8)};
      r[A_BSTEP]   <= 8'(R_BSTEP);
      r[A_TSTEP]   <= 8'(R_TSTEP);
      r[A_LOCK]    <= {4'(R_RUN8), 4'(R_BAL2)};
      r[A_ANALOG]  <= {3'(R_SWING), 3'(R_TRIM), 2'(R_LOCKINT)};
      restart_q    <= 1'b0;
    end else begin
      restart_q <= we && (addr == A_CTRL) && wdata[5];
      if (we && (addr <= A_ANALOG)) r[addr] <= (addr == A_CTRL) ? (wdata & 8'hDF) : wdata;
    end
  end

  // ---- read mux ----
  localparam int RW = 10 + FRAC;   // a step in use, signed, with room for the rounding's add
  logic [7:0] sband_rd, stail_rd;
  always_comb begin
    // band step: fine LSB, rounded, 0..255
    logic signed [RW-1:0] b;
    logic signed [RW-1:0] t;
    b = (RW'(st_sband) + RW'(1 << (FRAC - 1))) >>> FRAC;
    if (b < 0)        sband_rd = 8'd0;
    else if (b > 255) sband_rd = 8'd255;
    else              sband_rd = b[7:0];
    // tail step: 1/16 LSB, rounded, -128..127
    t = (RW'(st_stail) + RW'(1 << (FRAC - 5))) >>> (FRAC - 4);
    if (t < -128)     stail_rd = 8'h80;
    else if (t > 127) stail_rd = 8'h7F;
    else              stail_rd = t[7:0];
  end

  always_comb begin
    case (addr)
      A_STATUS: rdata = {st_cause, st_lock, st_state};
      A_SBAND:  rdata = sband_rd;
      A_STAIL:  rdata = stail_rd;
      default:  rdata = r[addr];
    endcase
  end

  // ---- fields ----
  assign search_byp = r[A_CTRL][0];
  assign cal_byp    = r[A_CTRL][1];
  assign walk_en    = r[A_CTRL][2];
  assign alc_trk_en = r[A_CTRL][3];
  assign relock_en  = r[A_CTRL][4];
  assign restart    = restart_q;
  assign t_bias     = 15'(T_BIAS_UNIT) << r[A_CTRL][7:6];   // 13.7, 27.3, 54.6 or 109 us
  assign kp_high    = r[A_KP][4:0];
  assign kp_med     = r[A_KP][7:5];
  assign ki_high    = r[A_KI_HIGH];
  assign ki_med     = r[A_KI_MED];
  assign ki_low     = r[A_MISC][2:0];
  assign d_rst      = r[A_MISC][5:3];
  assign slip_tol   = r[A_MISC][7:6];
  assign t_acq      = r[A_T_ACQ];
  assign t_set      = r[A_T_SET];
  assign t_walk     = r[A_T_WALK];
  assign t_cal      = {1'b0, r[A_CAL][3:0], 3'b000};
  assign w_log2     = r[A_CAL][6:4];
  assign bstep_nom  = r[A_BSTEP];
  assign tstep_nom  = r[A_TSTEP];
  assign lock_bal   = {1'b0, r[A_LOCK][3:0], 1'b0};
  assign run_len    = {r[A_LOCK][7:4], 3'b000};
  assign lock_int   = r[A_ANALOG][1:0];
  assign vref_trim  = r[A_ANALOG][4:2];
  assign swing_sel  = r[A_ANALOG][7:5];
endmodule
