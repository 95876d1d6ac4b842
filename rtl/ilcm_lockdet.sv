module ilcm_lockdet #(
  parameter int WINDOW = 256
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        track,
  input  logic        hop,
  input  logic        restart,
  input  logic        freeze,
  input  logic        window_end,
  input  logic [11:0] count,
  input  logic        early,
  input  logic        late,
  input  logic        step,
  input  logic        inj_en,
  input  logic        watchdog_seen,
  output logic        lock,
  output logic        lol,
  output logic        clean,
  output logic        lost
);

  localparam logic [11:0] COUNT_LOW = 12'(WINDOW - 1);
  localparam logic [11:0] COUNT_HIGH = 12'(WINDOW + 1);

  logic early_seen;
  logic late_seen;
  logic stepped;
  logic injection_dropped;
  logic both_last;
  logic both;
  logic count_good;
  logic window_clean;
  logic window_lost;

  // flags cover every cycle since the previous window's end
  assign both = (early_seen || early) && (late_seen || late);
  assign count_good = count >= COUNT_LOW && count <= COUNT_HIGH;
  assign window_clean = count_good && !both && !(stepped || step) && !injection_dropped && inj_en;
  assign window_lost = !count_good || (both && both_last);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      early_seen <= 1'b0;
      late_seen <= 1'b0;
      stepped <= 1'b0;
      injection_dropped <= 1'b0;
      both_last <= 1'b0;
      lock <= 1'b0;
      lol <= 1'b0;
      clean <= 1'b0;
      lost <= 1'b0;
    end else begin
      clean <= 1'b0;
      lost <= 1'b0;
      if (!track || window_end) begin
        early_seen <= 1'b0;
        late_seen <= 1'b0;
        stepped <= 1'b0;
        injection_dropped <= 1'b0;
      end else begin
        early_seen <= early_seen || early;
        late_seen <= late_seen || late;
        stepped <= stepped || step;
        injection_dropped <= injection_dropped || !inj_en;
      end

      if (!track) begin
        both_last <= 1'b0;
        lock <= 1'b0;
      end else if (window_end) begin
        both_last <= both;
        clean <= window_clean;
        lost <= window_lost;
        if (window_clean) begin
          lock <= 1'b1;
          lol <= 1'b0;
        end
        if (window_lost) begin
          lock <= 1'b0;
          lol <= 1'b1;
        end
      end

      if (restart || freeze) lock <= 1'b0;
      if (hop || watchdog_seen) begin
        lock <= 1'b0;
        lol <= 1'b1;
      end
    end
  end

endmodule
