// ft_freqcnt: counts divider edges in the reference domain, for the band search and the slip test.
// A Gray counter runs on div_clk's rising edge; the reference domain samples it on ref_clk's
// FALLING edge and passes it through two rising-edge flops (a two-flop synchroniser after the
// capture). Sampling half a period away from the reference edge keeps the capture far from the
// divider's edge whenever the loop is near lock, so the slip test sees an exact count there; far
// from lock (the search) a sample may take the old or the new code, one count either way.
// dcnt is the synchronised count in binary; start begins a count of div_clk edges over 1024
// reference cycles, ended by a one-cycle done with the result in count (1024 at f = 32 f_ref).
module ft_freqcnt #(
  parameter int CW    = 12,    // counter width: 1024 +- 2047 edges are told apart
  parameter int NREF  = ft_pkg::NREF   // reference cycles in one count
) (
  input  logic          clk,       // ref_clk
  input  logic          div_clk,
  input  logic          rst_n,     // asynchronous, active low
  input  logic          start,     // begin a count (ignored while busy)
  output logic          done,      // one cycle: count is valid from here until the next start
  output logic [CW-1:0] count,     // div_clk edges in NREF reference cycles
  output logic [CW-1:0] dcnt       // synchronised running count (binary)
);
  // ---- Gray counter on div_clk ----
  logic [CW-1:0] bin_d, gray_d;
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      bin_d  <= '0;
      gray_d <= '0;
    end else begin
      bin_d  <= bin_d + 1'b1;
      gray_d <= (bin_d + 1'b1) ^ ((bin_d + 1'b1) >> 1);
    end
  end

  // ---- capture on the falling edge, two flops on the rising edge ----
  logic [CW-1:0] g_n, g_1, g_2;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) g_n <= '0;
    else        g_n <= gray_d;
  end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_1 <= '0;
      g_2 <= '0;
    end else begin
      g_1 <= g_n;
      g_2 <= g_1;
    end
  end

  // Gray to binary
  always_comb begin
    dcnt[CW-1] = g_2[CW-1];
    for (int i = CW - 2; i >= 0; i--) dcnt[i] = dcnt[i+1] ^ g_2[i];
  end

  // ---- one count of NREF reference cycles ----
  localparam int TW = $clog2(NREF + 1);
  logic          busy;
  logic [TW-1:0] t;
  logic [CW-1:0] base;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      done  <= 1'b0;
      t     <= '0;
      base  <= '0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) begin
          busy <= 1'b1;
          base <= dcnt;
          t    <= TW'(NREF - 1);
        end
      end else if (t == '0) begin
        busy  <= 1'b0;
        done  <= 1'b1;
        count <= dcnt - base;
      end else begin
        t <= t - 1'b1;
      end
    end
  end
endmodule
