module ilcm_seq #(
  // counts of a 256-cycle window at range 1, band 3, code 32 that divide the range settings.
  // RANGE_SLOW lies under the nearest-middle counts of 181 to 206, so that 4.0 GHz stays in
  // setting 2, whose bands 4 and 5 hold the bandwidth row at ff, rather than setting 3's low bands
  parameter int RANGE_FAST = 265,
  parameter int RANGE_MIDDLE = 230,
  parameter int RANGE_SLOW = 170,
  // 1,024-cycle counts per LSB before one is measured, 23 / 16 for 0.14 %
  parameter int SLOPE_COUNT = 23,
  parameter int SLOPE_CODE = 16,
  parameter int SLOPE_MIN_CODES = 4
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        inj_off,
  input  logic        override,
  input  logic [2:0]  band_override,
  input  logic [1:0]  range_override,
  input  logic [5:0]  code_override,
  input  logic        lost,
  input  logic        clean,
  input  logic        watchdog_seen,
  input  logic [11:0] count,
  input  logic [5:0]  code,
  input  logic        step_up,
  input  logic        step_down,
  output logic        count_enable,
  output logic        window_end,
  output logic [2:0]  state,
  output logic [2:0]  band,
  output logic [1:0]  range_trim,
  output logic        code_load,
  output logic [5:0]  code_value,
  output logic        ftl_enable,
  output logic        inj_en,
  output logic        div_rst_n,
  output logic        cal_fail
);

  localparam logic [2:0] BIAS = 3'd0;
  localparam logic [2:0] RANGE = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] CODE = 3'd3;
  localparam logic [2:0] INJECT = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] HOP = 3'd6;
  localparam logic [2:0] HOLD = 3'd7;

  // timer values, the last cycle of each state and the edges of each count
  localparam logic [11:0] BIAS_LAST = 12'd127;
  localparam logic [11:0] DIVIDER_RELEASE = 12'd63;
  localparam logic [11:0] RANGE_LAST = 12'd255;
  localparam logic [11:0] SLOT_LAST = 12'd263;
  localparam logic [11:0] CODE_LAST = 12'd2351;
  localparam logic [11:0] INJECT_LAST = 12'd255;
  localparam logic [11:0] HOP_LAST = 12'd1039;
  localparam logic [11:0] TRACK_LAST = 12'd263;

  // a count is read 4 cycles after its enable drops, when the divider domain has stopped
  localparam logic [11:0] READ = 12'd4;
  localparam logic [11:0] SLOT_START = 12'd7;
  localparam logic [11:0] CODE_DECIDE = 12'd5;
  localparam logic [11:0] CODE_PRESET = 12'd6;
  localparam logic [11:0] CODE_START_1 = 12'd15;
  localparam logic [11:0] CODE_STOP_1 = 12'd271;
  localparam logic [11:0] CODE_READ_1 = 12'd276;
  localparam logic [11:0] CODE_START_2 = 12'd287;
  localparam logic [11:0] CODE_STOP_2 = 12'd1311;
  localparam logic [11:0] CODE_READ_2 = 12'd1316;
  localparam logic [11:0] CODE_START_3 = 12'd1327;
  localparam logic [11:0] QUOTIENT = 12'd9;
  localparam logic [11:0] INJECT_APPLY = READ + QUOTIENT + 12'd1;
  localparam logic [11:0] INJECT_ON = 12'd16;
  localparam logic [11:0] HOP_START = 12'd15;
  localparam logic [11:0] TRACK_STOP = 12'd255;
  localparam logic [11:0] TRACK_READ = 12'd259;
  localparam logic [11:0] TRACK_JUDGED = 12'd261;

  localparam logic [11:0] TARGET_256 = 12'd256;
  localparam logic [13:0] TARGET_1024 = 14'd1024;

  logic [11:0] timer;
  logic [1:0]  slot;
  logic        frozen;
  logic        restart_self;
  logic        restarting;

  // calibration record, counts at code 32 in 256-cycle units
  logic [2:0]  band_low;
  logic [2:0]  band_high;
  logic        low_valid;
  logic        high_valid;
  logic [11:0] count_low;
  logic [11:0] count_high;
  logic [11:0] count_low_before;
  logic [11:0] count_high_before;
  logic        probe_zero;
  logic [2:0]  band_other;
  logic        other_valid;
  logic [11:0] band_step;
  logic        retried;
  logic        hop_pending;
  logic        hop_up;

  // slope as a pair of 1,024-cycle counts and codes
  logic [13:0] slope_count;
  logic [6:0]  slope_code;
  logic [13:0] count_previous;
  logic [5:0]  code_previous;
  logic [5:0]  code_last;
  logic signed [8:0] code_target;

  assign frozen = inj_off || override;
  assign restarting = restart || lost || watchdog_seen || restart_self;

  // rounded a b / d, saturated at 127, in QUOTIENT cycles from the start
  logic        arithmetic_start;
  logic        arithmetic_active;
  logic [13:0] arithmetic_a;
  logic [6:0]  arithmetic_b;
  logic [13:0] arithmetic_d;
  logic [22:0] dividend;
  logic [22:0] remainder;
  logic [14:0] divisor;
  logic [6:0]  quotient;
  logic [2:0]  quotient_bit;
  logic [22:0] trial;

  assign dividend = 23'(arithmetic_a) * 23'(arithmetic_b) * 23'd2 + 23'(arithmetic_d);
  assign trial = 23'(divisor) << quotient_bit;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      arithmetic_active <= 1'b0;
      remainder <= '0;
      divisor <= 15'd2;
      quotient <= '0;
      quotient_bit <= '0;
    end else if (arithmetic_start) begin
      divisor <= {arithmetic_d, 1'b0};
      quotient_bit <= 3'd6;
      if (dividend >= 23'({arithmetic_d, 1'b0}) << 7) begin
        arithmetic_active <= 1'b0;
        quotient <= 7'd127;
      end else begin
        arithmetic_active <= 1'b1;
        remainder <= dividend;
        quotient <= '0;
      end
    end else if (arithmetic_active) begin
      if (remainder >= trial) begin
        remainder <= remainder - trial;
        quotient[quotient_bit] <= 1'b1;
      end
      quotient_bit <= quotient_bit - 3'd1;
      if (quotient_bit == 3'd0) arithmetic_active <= 1'b0;
    end
  end

  // measurement helpers
  logic [13:0] count_1024;
  logic [13:0] count_measured;
  logic        slow;
  logic        band_slow;
  logic [13:0] error;
  logic signed [8:0] code_signed;
  logic signed [8:0] quotient_signed;
  logic [13:0] count_change;
  logic [6:0]  code_change;
  logic        slope_valid;
  logic [11:0] error_low;
  logic [11:0] error_high;

  // CODE's first window is 256 cycles, every other code window 1,024
  assign count_1024 = {2'b0, count};
  assign count_measured = state == CODE && timer == CODE_READ_1 ? {count, 2'b0} : count_1024;
  assign slow = count_measured < TARGET_1024;
  assign error = slow ? TARGET_1024 - count_measured : count_measured - TARGET_1024;
  assign band_slow = count <= TARGET_256;
  assign code_signed = 9'(code);
  assign quotient_signed = 9'(quotient);
  assign error_low = TARGET_256 - count_low;
  assign error_high = count_high - TARGET_256;

  // a slope is taken only from a move of a few codes with the count moving the same way
  always_comb begin
    if (code >= code_previous) begin
      code_change = 7'(code - code_previous);
      count_change = count_measured - count_previous;
      slope_valid = count_measured > count_previous;
    end else begin
      code_change = 7'(code_previous - code);
      count_change = count_previous - count_measured;
      slope_valid = count_measured < count_previous;
    end
    slope_valid = slope_valid && code_change >= 7'(SLOPE_MIN_CODES);
  end

  function automatic logic [5:0] clamp_code(input logic signed [8:0] value);
    if (value < 9'sd0) return 6'd0;
    if (value > 9'sd63) return 6'd63;
    return value[5:0];
  endfunction

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      timer <= '0;
      slot <= '0;
      band <= 3'd3;
      range_trim <= 2'd1;
      code_load <= 1'b1;
      code_value <= 6'd32;
      ftl_enable <= 1'b0;
      inj_en <= 1'b0;
      div_rst_n <= 1'b0;
      cal_fail <= 1'b0;
      count_enable <= 1'b0;
      window_end <= 1'b0;
      restart_self <= 1'b0;
      band_low <= '0;
      band_high <= '0;
      low_valid <= 1'b0;
      high_valid <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      count_low_before <= '0;
      count_high_before <= '0;
      probe_zero <= 1'b0;
      band_other <= '0;
      other_valid <= 1'b0;
      band_step <= '0;
      retried <= 1'b0;
      hop_pending <= 1'b0;
      hop_up <= 1'b0;
      slope_count <= 14'(SLOPE_COUNT);
      slope_code <= 7'(SLOPE_CODE);
      count_previous <= '0;
      code_previous <= 6'd32;
      code_last <= 6'd32;
      code_target <= 9'sd32;
      arithmetic_start <= 1'b0;
      arithmetic_a <= '0;
      arithmetic_b <= 7'd1;
      arithmetic_d <= 14'd1;
    end else begin
      timer <= timer + 12'd1;
      code_load <= 1'b0;
      window_end <= 1'b0;
      restart_self <= 1'b0;
      arithmetic_start <= 1'b0;
      code_last <= code;

      if (frozen) begin
        // the codes in use hold, or follow the override registers, and nothing restarts
        state <= HOLD;
        timer <= '0;
        count_enable <= 1'b0;
        ftl_enable <= 1'b0;
        inj_en <= !inj_off;
        div_rst_n <= 1'b1;
        hop_pending <= 1'b0;
        if (override) begin
          band <= band_override;
          range_trim <= range_override;
          code_load <= 1'b1;
          code_value <= code_override;
        end
      end else if (restarting) begin
        state <= BIAS;
        timer <= '0;
        band <= 3'd3;
        range_trim <= 2'd1;
        code_load <= 1'b1;
        code_value <= 6'd32;
        ftl_enable <= 1'b0;
        inj_en <= 1'b0;
        div_rst_n <= 1'b0;
        cal_fail <= 1'b0;
        count_enable <= 1'b0;
        retried <= 1'b0;
        hop_pending <= 1'b0;
        slope_count <= 14'(SLOPE_COUNT);
        slope_code <= 7'(SLOPE_CODE);
      end else begin
        case (state)
          BIAS: begin
            if (timer == DIVIDER_RELEASE) div_rst_n <= 1'b1;
            if (timer == BIAS_LAST) begin
              state <= RANGE;
              timer <= '0;
              count_enable <= 1'b1;
            end
          end

          // one count at range 1, band 3, code 32
          RANGE: begin
            if (timer == RANGE_LAST) begin
              state <= BAND;
              timer <= '0;
              slot <= '0;
              count_enable <= 1'b0;
              low_valid <= 1'b0;
              high_valid <= 1'b0;
              probe_zero <= 1'b0;
            end
          end

          // four slots of 8 + 256 cycles: read the last count, set a band, count it
          BAND: begin
            if (timer == READ) begin
              if (slot == 2'd0) begin
                // the setting that puts the target nearest the middle of its coverage
                if (count >= 12'(RANGE_FAST)) range_trim <= 2'd0;
                else if (count >= 12'(RANGE_MIDDLE)) range_trim <= 2'd1;
                else if (count >= 12'(RANGE_SLOW)) range_trim <= 2'd2;
                else range_trim <= 2'd3;
                band <= 3'd4;
              end else begin
                // binary search for the bands either side of the target at code 32
                if (band_slow) begin
                  band_low <= band;
                  low_valid <= 1'b1;
                  count_low <= count;
                  count_low_before <= count_low;
                end else begin
                  band_high <= band;
                  high_valid <= 1'b1;
                  count_high <= count;
                  count_high_before <= count_high;
                end
                if (slot == 2'd1) band <= band_slow ? 3'd6 : 3'd2;
                else if (slot == 2'd2) band <= band_slow ? band + 3'd1 : band - 3'd1;
                else if (!band_slow && band == 3'd1) begin
                  band <= 3'd0;
                  probe_zero <= 1'b1;
                end
              end
            end
            if (timer == SLOT_START && (slot != 2'd3 || probe_zero)) count_enable <= 1'b1;
            if (timer == SLOT_LAST) begin
              count_enable <= 1'b0;
              timer <= '0;
              slot <= slot + 2'd1;
              if (slot == 2'd3) state <= CODE;
            end
          end

          // three measured-error steps on 256, 1,024 and 1,024 cycles, the third taken in INJECT
          CODE: begin
            if (!retried && timer == READ && probe_zero) begin
              if (band_slow) begin
                band_low <= 3'd0;
                low_valid <= 1'b1;
                count_low <= count;
              end else begin
                band_high <= 3'd0;
                high_valid <= 1'b1;
                count_high <= count;
                count_high_before <= count_high;
              end
            end
            if (!retried && timer == CODE_DECIDE) begin
              // keep the bracketing band nearer the target, the other is the retry
              if (low_valid && high_valid) begin
                band <= error_low <= error_high ? band_low : band_high;
                band_other <= error_low <= error_high ? band_high : band_low;
                other_valid <= 1'b1;
                band_step <= count_high - count_low;
              end else if (low_valid) begin
                band <= band_low;
                other_valid <= 1'b0;
                band_step <= count_low - count_low_before;
              end else begin
                band <= band_high;
                other_valid <= 1'b0;
                band_step <= count_high_before - count_high;
              end
            end
            if (timer == CODE_PRESET) begin
              code_load <= 1'b1;
              code_value <= 6'd32;
            end
            if (timer == CODE_START_1 || timer == CODE_START_2 || timer == CODE_START_3) count_enable <= 1'b1;
            if (timer == CODE_STOP_1 || timer == CODE_STOP_2) count_enable <= 1'b0;
            if (timer == CODE_READ_1 || timer == CODE_READ_2) begin
              count_previous <= count_measured;
              code_previous <= code;
              arithmetic_start <= 1'b1;
              arithmetic_a <= error;
              arithmetic_b <= slope_code;
              arithmetic_d <= slope_count;
              if (timer == CODE_READ_2 && slope_valid) begin
                slope_count <= count_change;
                slope_code <= code_change;
                arithmetic_b <= code_change;
                arithmetic_d <= count_change;
              end
              code_target <= slow ? 9'sd1 : -9'sd1;
            end
            if (timer == CODE_READ_1 + QUOTIENT || timer == CODE_READ_2 + QUOTIENT) begin
              code_load <= 1'b1;
              code_value <= clamp_code(code_signed + code_target * quotient_signed);
            end
            if (timer == CODE_LAST) begin
              state <= INJECT;
              timer <= '0;
              count_enable <= 1'b0;
            end
          end

          // the last step of CODE or of a hop, then injection on and the tracking filter
          INJECT: begin
            if (timer == READ) begin
              arithmetic_start <= 1'b1;
              arithmetic_a <= error;
              arithmetic_b <= slope_code;
              arithmetic_d <= slope_count;
              if (!hop_pending && slope_valid) begin
                slope_count <= count_change;
                slope_code <= code_change;
                arithmetic_b <= code_change;
                arithmetic_d <= count_change;
              end
              code_target <= slow ? 9'sd1 : -9'sd1;
            end
            if (timer == READ + QUOTIENT) code_target <= code_signed + code_target * quotient_signed;
            if (timer == INJECT_APPLY) begin
              if (code_target >= 9'sd0 && code_target <= 9'sd63) begin
                code_load <= 1'b1;
                code_value <= code_target[5:0];
              end else if (hop_pending) begin
                restart_self <= 1'b1;
              end else if (!retried && other_valid) begin
                // end stop: CODE once more in the other bracketing band
                retried <= 1'b1;
                band <= band_other;
                state <= CODE;
                timer <= '0;
                slope_count <= 14'(SLOPE_COUNT);
                slope_code <= 7'(SLOPE_CODE);
              end else begin
                cal_fail <= 1'b1;
                state <= HOLD;
              end
            end
            if (timer == INJECT_ON) begin
              inj_en <= 1'b1;
              ftl_enable <= 1'b1;
            end
            if (timer == INJECT_LAST) begin
              state <= TRACK;
              timer <= '0;
              count_enable <= 1'b1;
            end
          end

          // back-to-back lock windows of 256 cycles, judged by the lock detector
          TRACK: begin
            if (timer == TRACK_STOP) count_enable <= 1'b0;
            if (timer == TRACK_READ) window_end <= 1'b1;
            if (timer == TRACK_JUDGED && hop_pending) begin
              // a hop without a clean window restarts everything
              if (clean) hop_pending <= 1'b0;
              else restart_self <= 1'b1;
            end
            if (timer == TRACK_LAST) begin
              timer <= '0;
              count_enable <= 1'b1;
            end
            if ((step_up && code_last == 6'd63) || (step_down && code_last == 6'd0)) begin
              // end stop: to the adjacent band at the code of equal frequency
              hop_up <= step_up;
              hop_pending <= 1'b1;
              state <= HOP;
              timer <= '0;
              count_enable <= 1'b0;
              ftl_enable <= 1'b0;
              inj_en <= 1'b0;
              if ((step_up && band == 3'd7) || (step_down && band == 3'd0)) restart_self <= 1'b1;
            end
          end

          HOP: begin
            if (timer == 12'd0) begin
              arithmetic_start <= 1'b1;
              arithmetic_a <= {band_step, 2'b0};
              arithmetic_b <= slope_code;
              arithmetic_d <= slope_count;
            end
            if (timer == QUOTIENT) begin
              band <= hop_up ? band + 3'd1 : band - 3'd1;
              code_load <= 1'b1;
              code_value <= clamp_code(hop_up ? code_signed - quotient_signed : code_signed + quotient_signed);
            end
            if (timer == HOP_START) count_enable <= 1'b1;
            if (timer == HOP_LAST) begin
              state <= INJECT;
              timer <= '0;
              count_enable <= 1'b0;
            end
          end

          default: begin
            // after a calibration failure, until a restart
            timer <= '0;
            count_enable <= 1'b0;
            ftl_enable <= 1'b0;
            inj_en <= 1'b0;
            if (!cal_fail) restart_self <= 1'b1;
          end
        endcase
      end
    end
  end

endmodule
