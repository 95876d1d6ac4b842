module ilcm_fcount #(
  parameter int QUIET_LIMIT = 6,
  parameter int RETURN_LIMIT = 4
) (
  input  logic        clk_ref,
  input  logic        div,
  input  logic        rst_n,
  input  logic        enable,
  output logic [11:0] count,
  output logic        watchdog,
  output logic        watchdog_synced,
  output logic        watchdog_seen
);

  localparam logic [2:0] QUIET_LAST = 3'(QUIET_LIMIT);
  localparam logic [2:0] RETURN_LAST = 3'(RETURN_LIMIT);

  // reference domain

  logic [2:0] tick;
  logic [2:0] tick_next;
  logic [2:0] gray;
  logic [1:0] fired_sync;
  logic       fired_last;

  assign tick_next = tick + 3'd1;

  // a 3-bit Gray count aliases only for a divider period of 8 reference periods
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      tick <= '0;
      gray <= '0;
      fired_sync <= '0;
      fired_last <= 1'b0;
    end else begin
      tick <= tick_next;
      gray <= tick_next ^ (tick_next >> 1);
      fired_sync <= {fired_sync[0], watchdog};
      fired_last <= fired_sync[1];
    end
  end

  assign watchdog_synced = fired_sync[1];
  assign watchdog_seen = fired_sync[1] && !fired_last;

  // divider domain

  logic [2:0] enable_sync;
  logic [2:0] gray_meta;
  logic [2:0] gray_sync;
  logic [2:0] gray_last;
  logic [2:0] quiet;
  logic [2:0] returned;
  logic       moved;

  assign moved = gray_sync != gray_last;

  // the count covers the divider edges that see the synchronised enable high
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= '0;
      count <= '0;
    end else begin
      enable_sync <= {enable_sync[1:0], enable};
      if (enable_sync[1] && !enable_sync[2]) count <= 12'd1;
      else if (enable_sync[1] && count != 12'hfff) count <= count + 12'd1;
    end
  end

  // the two synchroniser stages make up the rest of the 8 quiet divider cycles
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      gray_last <= '0;
      quiet <= '0;
      returned <= '0;
      watchdog <= 1'b0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      if (moved) quiet <= '0;
      else if (quiet != QUIET_LAST) quiet <= quiet + 3'd1;
      if (!moved && quiet == QUIET_LAST - 3'd1) watchdog <= 1'b1;
      // hold the flag after the reference returns, long enough for its synchroniser
      if (!watchdog) returned <= '0;
      else if (moved) begin
        returned <= returned + 3'd1;
        if (returned == RETURN_LAST - 3'd1) watchdog <= 1'b0;
      end
    end
  end

endmodule
