`timescale 1ns/1ps

module ilcm_ftl_tb;

  localparam int WINDOW = 32;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       enable;
  logic       early;
  logic       late;
  logic       load;
  logic [5:0] code_load;
  logic [5:0] code;
  logic       step_up;
  logic       step_down;

  int passed = 0;
  int failed = 0;

  ilcm_ftl ftl (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .enable(enable),
    .early(early),
    .late(late),
    .load(load),
    .code_load(code_load),
    .code(code),
    .step_up(step_up),
    .step_down(step_down)
  );

  // 250 MHz reference
  always #2 clk_ref = ~clk_ref;

  // Icarus returns 1 from $isunknown of a concatenation of known variables
  wire [7:0] outputs = {code, step_up, step_down};

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s (code %0d, up %b, down %b)", $time, what, code, step_up, step_down);
    end
  endtask

  task automatic check_known(input string what);
    check(!$isunknown(outputs), what);
  endtask

  task automatic check_state(input int expect_code, input bit expect_up, input bit expect_down,
                             input string what);
    check(code === 6'(expect_code) && step_up === expect_up && step_down === expect_down,
          $sformatf("%s: expected code %0d, up %b, down %b", what, expect_code, expect_up, expect_down));
  endtask

  // inputs change just after a rising edge and count at the next one
  task automatic step();
    @(posedge clk_ref);
    #0.5;
  endtask

  task automatic drive(input bit is_early, input bit is_late);
    early = is_early;
    late = is_late;
    step();
  endtask

  // vote of cycle i in a window of blocks: late, early, both, then neither
  function automatic logic [1:0] vote(input int i, input int lates, input int earlies, input int boths);
    if (i < lates) return 2'b01;
    if (i < lates + earlies) return 2'b10;
    if (i < lates + earlies + boths) return 2'b11;
    return 2'b00;
  endfunction

  // a whole window, with the last window's strobe cleared after its first edge
  task automatic window(input int lates, input int earlies, input int boths,
                        input int expect_code, input bit expect_up, input bit expect_down,
                        input string what);
    logic [5:0] start_code;
    logic [1:0] pattern;
    bit steady;
    start_code = code;
    steady = 1'b1;
    for (int i = 0; i < WINDOW; i++) begin
      pattern = vote(i, lates, earlies, boths);
      drive(pattern[1], pattern[0]);
      if (i < WINDOW - 1) steady &= code === start_code && step_up === 1'b0 && step_down === 1'b0;
    end
    check(steady, $sformatf("%s: code and strobes steady inside the window", what));
    check_state(expect_code, expect_up, expect_down, what);
  endtask

  // synchronous load, which restarts the window
  task automatic load_code(input int value);
    load = 1'b1;
    code_load = 6'(value);
    drive(1'b0, 1'b0);
    load = 1'b0;
    check_state(value, 1'b0, 1'b0, $sformatf("load of %0d", value));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    enable = 1'bx;
    early = 1'bx;
    late = 1'bx;
    load = 1'bx;
    code_load = 'x;
    #1;
    check_known("outputs known in reset with unknown inputs");
    check_state(32, 1'b0, 1'b0, "reset state");

    enable = 1'b1;
    early = 1'b0;
    late = 1'b0;
    load = 1'b0;
    code_load = '0;
    repeat (3) step();
    rst_n = 1'b1;
    repeat (2) step();
    check_known("outputs known after reset");
    check_state(32, 1'b0, 1'b0, "code holds after reset with no votes");
    load_code(32);

    // threshold, both signs
    window(24, 0, 0, 33, 1'b1, 1'b0, "24 lates step up");
    window(23, 0, 0, 33, 1'b0, 1'b0, "23 lates hold");
    window(0, 24, 0, 32, 1'b0, 1'b1, "24 earlies step down");
    window(0, 23, 0, 32, 1'b0, 1'b0, "23 earlies hold");
    window(32, 0, 0, 33, 1'b1, 1'b0, "32 lates step up");
    window(0, 32, 0, 32, 1'b0, 1'b1, "32 earlies step down");
    window(0, 0, 0, 32, 1'b0, 1'b0, "no votes hold");
    window(0, 0, 32, 32, 1'b0, 1'b0, "both on every cycle hold");

    // mixtures, where both counts zero and early cancels late
    window(24, 0, 8, 33, 1'b1, 1'b0, "24 lates with 8 both step up");
    window(23, 0, 9, 33, 1'b0, 1'b0, "23 lates with 9 both hold");
    window(26, 2, 4, 34, 1'b1, 1'b0, "26 lates less 2 earlies step up");
    window(26, 3, 0, 34, 1'b0, 1'b0, "26 lates less 3 earlies hold");
    window(4, 28, 0, 33, 1'b0, 1'b1, "28 earlies less 4 lates step down");
    window(4, 27, 1, 33, 1'b0, 1'b0, "27 earlies less 4 lates hold");
    window(16, 16, 0, 33, 1'b0, 1'b0, "16 lates and 16 earlies hold");

    // upper end stop, where the strobe still marks the decision
    load_code(62);
    window(24, 0, 0, 63, 1'b1, 1'b0, "step up to 63");
    window(32, 0, 0, 63, 1'b1, 1'b0, "saturate at 63");
    window(0, 24, 0, 62, 1'b0, 1'b1, "step down from 63");

    // lower end stop
    load_code(1);
    window(0, 24, 0, 0, 1'b0, 1'b1, "step down to 0");
    window(0, 32, 0, 0, 1'b0, 1'b1, "saturate at 0");
    window(24, 0, 0, 1, 1'b1, 1'b0, "step up from 0");

    // enable low clears the sum and holds the code
    load_code(40);
    repeat (20) drive(1'b0, 1'b1);
    enable = 1'b0;
    repeat (3 * WINDOW) begin
      drive(1'b0, 1'b1);
      check_state(40, 1'b0, 1'b0, "enable low holds the code");
    end
    enable = 1'b1;
    window(23, 0, 0, 40, 1'b0, 1'b0, "votes before enable low are discarded");
    window(24, 0, 0, 41, 1'b1, 1'b0, "tracking resumes after enable");

    // load while tracking is off
    enable = 1'b0;
    load_code(17);
    drive(1'b1, 1'b0);
    enable = 1'b1;
    window(0, 24, 0, 16, 1'b0, 1'b1, "tracking from a code loaded while off");

    // load inside a window restarts it
    repeat (20) drive(1'b0, 1'b1);
    load_code(10);
    window(23, 0, 0, 10, 1'b0, 1'b0, "votes before a load are discarded");
    window(24, 0, 0, 11, 1'b1, 1'b0, "tracking from a code loaded inside a window");

    // load wins over a decision on the same edge
    repeat (WINDOW - 1) drive(1'b0, 1'b1);
    load = 1'b1;
    code_load = 6'd50;
    drive(1'b0, 1'b1);
    check_state(50, 1'b0, 1'b0, "load on the last cycle of a window");
    load = 1'b0;
    window(24, 0, 0, 51, 1'b1, 1'b0, "window after a load on its last cycle");

    // asynchronous reset between edges
    repeat (10) drive(1'b0, 1'b1);
    #1;
    rst_n = 1'b0;
    #0.1;
    check_state(32, 1'b0, 1'b0, "asynchronous reset");
    check_known("outputs known in a reset between edges");
    drive(1'b0, 1'b1);
    check_state(32, 1'b0, 1'b0, "reset holds over an edge");
    rst_n = 1'b1;
    window(24, 0, 0, 33, 1'b1, 1'b0, "tracking after reset");

    $display("ilcm_ftl_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "ilcm_ftl_tb: %0d checks failed", failed);
    $finish;
  end

  initial begin
    #100us;
    $fatal(1, "ilcm_ftl_tb: timeout");
  end

endmodule
