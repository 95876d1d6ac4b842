module ilcm_ftl #(
  parameter int WINDOW = 32,
  parameter int THRESHOLD = 24
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       early,
  input  logic       late,
  input  logic       load,
  input  logic [5:0] code_load,
  output logic [5:0] code,
  output logic       step_up,
  output logic       step_down
);

  localparam int COUNT_WIDTH = $clog2(WINDOW);
  localparam int SUM_WIDTH = $clog2(WINDOW + 1) + 1;
  localparam logic signed [SUM_WIDTH-1:0] LIMIT = SUM_WIDTH'(THRESHOLD);
  localparam logic [COUNT_WIDTH-1:0] LAST = COUNT_WIDTH'(WINDOW - 1);
  localparam logic [5:0] CODE_RESET = 6'd32;

  logic [COUNT_WIDTH-1:0] count;
  logic signed [SUM_WIDTH-1:0] sum;
  logic signed [SUM_WIDTH-1:0] vote;
  logic signed [SUM_WIDTH-1:0] total;
  logic window_end;
  logic up;
  logic down;

  // votes of both or neither cancel
  always_comb begin
    vote = '0;
    if (late && !early) vote = SUM_WIDTH'(1);
    if (early && !late) vote = -SUM_WIDTH'(1);
  end

  assign total = sum + vote;
  assign window_end = count == LAST;
  assign up = window_end && total >= LIMIT;
  assign down = window_end && total <= -LIMIT;

  // strobes mark the decision, also at an end stop where the code holds
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      sum <= '0;
      code <= CODE_RESET;
      step_up <= 1'b0;
      step_down <= 1'b0;
    end else begin
      step_up <= 1'b0;
      step_down <= 1'b0;
      if (load) begin
        // restart the window, its votes were for the old code
        code <= code_load;
        count <= '0;
        sum <= '0;
      end else if (!enable) begin
        count <= '0;
        sum <= '0;
      end else if (window_end) begin
        count <= '0;
        sum <= '0;
        step_up <= up;
        step_down <= down;
        if (up && code != 6'd63) code <= code + 6'd1;
        if (down && code != 6'd0) code <= code - 6'd1;
      end else begin
        count <= count + COUNT_WIDTH'(1);
        sum <= total;
      end
    end
  end

endmodule
