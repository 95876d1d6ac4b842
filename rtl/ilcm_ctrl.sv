module ilcm_ctrl (
  input  logic       clk_ref,
  input  logic       div,
  input  logic       rst_n,
  input  logic       early,
  input  logic       late,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       band1,
  output logic       band2,
  output logic       band3,
  output logic       band4,
  output logic       band5,
  output logic       band6,
  output logic       band7,
  output logic       range0,
  output logic       range1,
  output logic       d0,
  output logic       d1,
  output logic       d2,
  output logic       d3,
  output logic       d4,
  output logic       d5,
  output logic       inj_en,
  output logic       r0,
  output logic       r1,
  output logic       div_rst_n,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  logic [1:0]  ratio;
  logic        inj_off;
  logic        override;
  logic [2:0]  band_override;
  logic [1:0]  range_override;
  logic [5:0]  code_override;
  logic        restart;
  logic [2:0]  state;
  logic [2:0]  band;
  logic [1:0]  range_trim;
  logic [5:0]  code;
  logic        code_load;
  logic [5:0]  code_value;
  logic        ftl_enable;
  logic        step_up;
  logic        step_down;
  logic        count_enable;
  logic [11:0] count;
  logic        watchdog;
  logic        watchdog_synced;
  logic        watchdog_seen;
  logic        window_end;
  logic        lock_held;
  logic        lol_held;
  logic        clean;
  logic        lost;

  ilcm_regs regs (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .lock(lock_held && !watchdog_synced),
    .lol(lol_held || watchdog_synced),
    .cal_fail(cal_fail),
    .state(state),
    .band(band),
    .range_trim(range_trim),
    .code(code),
    .ratio(ratio),
    .inj_off(inj_off),
    .override(override),
    .band_override(band_override),
    .range_override(range_override),
    .code_override(code_override),
    .restart(restart)
  );

  ilcm_seq seq (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .restart(restart),
    .inj_off(inj_off),
    .override(override),
    .band_override(band_override),
    .range_override(range_override),
    .code_override(code_override),
    .lost(lost),
    .clean(clean),
    .watchdog_seen(watchdog_seen),
    .count(count),
    .code(code),
    .step_up(step_up),
    .step_down(step_down),
    .count_enable(count_enable),
    .window_end(window_end),
    .state(state),
    .band(band),
    .range_trim(range_trim),
    .code_load(code_load),
    .code_value(code_value),
    .ftl_enable(ftl_enable),
    .inj_en(inj_en),
    .div_rst_n(div_rst_n),
    .cal_fail(cal_fail)
  );

  ilcm_fcount fcount (
    .clk_ref(clk_ref),
    .div(div),
    .rst_n(rst_n),
    .enable(count_enable),
    .count(count),
    .watchdog(watchdog),
    .watchdog_synced(watchdog_synced),
    .watchdog_seen(watchdog_seen)
  );

  ilcm_ftl ftl (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .enable(ftl_enable),
    .early(early),
    .late(late),
    .load(code_load),
    .code_load(code_value),
    .code(code),
    .step_up(step_up),
    .step_down(step_down)
  );

  ilcm_lockdet lockdet (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .track(state == 3'd5),
    .hop(state == 3'd6),
    .restart(restart),
    .freeze(inj_off || override),
    .window_end(window_end),
    .count(count),
    .early(early),
    .late(late),
    .step(step_up || step_down),
    .inj_en(inj_en),
    .watchdog_seen(watchdog_seen),
    .lock(lock_held),
    .lol(lol_held),
    .clean(clean),
    .lost(lost)
  );

  // the watchdog acts on the ports at once, while the reference domain has no clock. The
  // status register reads its synchronised copy, as it is read on clk_ref
  assign lock = lock_held && !watchdog;
  assign lol = lol_held || watchdog;

  // band k and above raise line k
  assign {band7, band6, band5, band4, band3, band2, band1} =
    {band >= 3'd7, band >= 3'd6, band >= 3'd5, band >= 3'd4, band >= 3'd3, band >= 3'd2, band >= 3'd1};
  assign {range1, range0} = range_trim;
  assign {d5, d4, d3, d2, d1, d0} = code;
  assign {r1, r0} = ratio;

endmodule
