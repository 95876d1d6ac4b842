module ilcm_regs (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  // bits 7 and 6 of every register are reserved
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic [2:0] state,
  input  logic [2:0] band,
  input  logic [1:0] range_trim,
  input  logic [5:0] code,
  output logic [1:0] ratio,
  output logic       inj_off,
  output logic       override,
  output logic [2:0] band_override,
  output logic [1:0] range_override,
  output logic [5:0] code_override,
  output logic       restart
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] BAND_OVR = 3'd1;
  localparam logic [2:0] CODE_OVR = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] BAND = 3'd4;
  localparam logic [2:0] CODE = 3'd5;

  logic       ctrl_write;
  logic [1:0] ratio_next;

  assign ctrl_write = reg_we && reg_addr == CTRL;
  assign ratio_next = reg_wdata[1:0] == 2'd3 ? ratio : reg_wdata[1:0];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      ratio <= 2'd1;
      inj_off <= 1'b0;
      override <= 1'b0;
      band_override <= 3'd3;
      range_override <= 2'd1;
      code_override <= 6'd32;
      restart <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (ctrl_write) begin
        ratio <= ratio_next;
        inj_off <= reg_wdata[2];
        override <= reg_wdata[3];
        // setting inj_off or override freezes, clearing either restarts
        restart <= reg_wdata[4] || ratio_next != ratio || (inj_off && !reg_wdata[2])
                   || (override && !reg_wdata[3]);
      end
      if (reg_we && reg_addr == BAND_OVR) begin
        band_override <= reg_wdata[2:0];
        range_override <= reg_wdata[4:3];
      end
      if (reg_we && reg_addr == CODE_OVR) code_override <= reg_wdata[5:0];
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CTRL: reg_rdata <= {4'b0, override, inj_off, ratio};
        BAND_OVR: reg_rdata <= {3'b0, range_override, band_override};
        CODE_OVR: reg_rdata <= {2'b0, code_override};
        STATUS: reg_rdata <= {2'b0, state, cal_fail, lol, lock};
        BAND: reg_rdata <= {3'b0, range_trim, band};
        CODE: reg_rdata <= {2'b0, code};
        default: reg_rdata <= '0;
      endcase
    end
  end

endmodule
