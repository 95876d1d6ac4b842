`timescale 1ns/1ps

module ilcm_ctrl_reset_tb;

  logic       clk_ref = 1'b0;
  logic       div = 1'b0;
  logic       rst_n;
  logic       early;
  logic       late;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  wire  [7:0] reg_rdata;
  wire        band1, band2, band3, band4, band5, band6, band7;
  wire        range0, range1;
  wire        d0, d1, d2, d3, d4, d5;
  wire        inj_en, r0, r1, div_rst_n;
  wire        lock, lol, cal_fail;
  logic       div_running = 1'b0;

  ilcm_ctrl dut (.*);

  // every output bit, in one wire, since Icarus misreads $isunknown of a concatenation
  wire [29:0] outputs = {reg_rdata, band1, band2, band3, band4, band5, band6, band7, range0, range1,
                         d0, d1, d2, d3, d4, d5, inj_en, r0, r1, div_rst_n, lock, lol, cal_fail};
  logic [29:0] unknown = '0;

  // divider 3 % off the reference, started late as a ring would be
  always #2 clk_ref = ~clk_ref;
  always #2.06 if (div_running) div = ~div;

  task automatic sample();
    for (int i = 0; i < 30; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    // unknown inputs while reset is asserted
    rst_n = 1'b0;
    early = 1'bx;
    late = 1'bx;
    reg_we = 1'bx;
    reg_addr = 'x;
    reg_wdata = 'x;
    #1;
    sample();
    repeat (4) @(posedge clk_ref);
    #0.5;
    sample();

    early = 1'b0;
    late = 1'b0;
    reg_we = 1'b0;
    reg_addr = 3'd3;
    reg_wdata = '0;
    repeat (2) @(posedge clk_ref);
    #1.3 rst_n = 1'b1;

    // every register read back, and the sequence into RANGE with the divider running
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(posedge clk_ref);
      #0.5;
      sample();
      reg_addr = 3'(cycle % 6);
      if (cycle == 70) div_running = 1'b1;
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0) $display("unknown output bits %b", unknown);
    $finish;
  end

endmodule
