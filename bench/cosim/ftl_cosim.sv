`timescale 1ps/1ps

// d_cosim maps the first node of each bracket to the vector's top bit
module ftl_cosim (
  input  wire [11:0] din,
  output wire [7:0]  dout
);

  wire       clk_ref;
  wire       rst_n;
  wire       enable;
  wire       early;
  wire       late;
  wire       load;
  wire [5:0] code_load;
  wire [5:0] code;
  wire       step_up;
  wire       step_down;

  assign {clk_ref, rst_n, enable, early, late, load, code_load} = din;
  // the dac takes the loaded code while load is high, as it takes the sequencer's code
  // before tracking starts, so a deck can start at its preset before the first clock
  assign dout = {load ? code_load : code, step_up, step_down};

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

endmodule
