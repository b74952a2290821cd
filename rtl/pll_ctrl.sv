`timescale 1ps / 1ps

module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic [3:0] state,
    input  logic       ref_ok,
    input  logic       fb_ok,
    input  logic       flag,
    input  logic       done,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       preset,
    output logic [1:0] psel,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic [4:0] rtrim,
    output logic       bleed,
    output logic [2:0] ratio,
    output logic       start,
    output logic       cal,
    output logic       clear,
    output logic [5:0] trim,
    output logic       locked,
    output logic       cal_fail
);

  // registers
  localparam logic [3:0] AddrControl = 4'h0;
  localparam logic [3:0] AddrStatus = 4'h1;
  localparam logic [3:0] AddrFail = 4'h2;
  localparam logic [3:0] AddrBand = 4'h3;
  localparam logic [3:0] AddrIcp = 4'h4;
  localparam logic [3:0] AddrRtrim = 4'h5;
  localparam logic [3:0] AddrTrim = 4'h6;
  localparam logic [3:0] AddrRatio = 4'h7;
  localparam logic [3:0] AddrCountLow = 4'h8;
  localparam logic [3:0] AddrCountHigh = 4'h9;
  localparam logic [3:0] AddrSequence = 4'ha;

  // codes after reset
  localparam logic [3:0] BandStart = 4'd8;
  localparam logic [4:0] IcpNominal = 5'd12;
  localparam logic [2:0] RatioReset = 3'd4;

  // sequence timing in reference cycles
  localparam logic [9:0] ResetCycles = 10'd8;
  localparam logic [9:0] PresetSettle = 10'd8;
  localparam logic [9:0] BandSettle = 10'd2;
  localparam logic [9:0] ShortWindow = 10'd32;
  localparam logic [9:0] LongWindow = 10'd64;
  localparam logic [9:0] AcquireLimit = 10'd512;
  localparam logic [9:0] BleedCycles = 10'd128;
  localparam logic [9:0] RecoverCycles = 10'd32;
  localparam logic [2:0] ClearCycles = 3'd4;
  localparam logic [11:0] CountTolerance = 12'd2;

  typedef enum logic [3:0] {
    SEQ_RESET = 4'd0,
    SEQ_BAND = 4'd1,
    SEQ_PUMP = 4'd2,
    SEQ_WAIT = 4'd3,
    SEQ_ACQUIRE = 4'd4,
    SEQ_TRACK = 4'd5,
    SEQ_SELFTEST = 4'd6,
    SEQ_RELOCK = 4'd7,
    SEQ_FAIL = 4'd8
  } sequence_t;

  typedef enum logic [1:0] {
    MEASURE_IDLE,
    MEASURE_SETTLE,
    MEASURE_WINDOW,
    MEASURE_RESULT
  } measure_t;

  // reset release synchronised to the reference
  logic reset_meta, reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // monitor flag synchroniser
  logic flag_meta, flag_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= flag;
      flag_sync <= flag_meta;
    end
  end

  sequence_t seq;
  measure_t measure;
  logic [9:0] cycles, measure_cycles;
  logic measure_long;
  logic [2:0] clear_hold;
  logic detector_run, mask;

  // frequency counts
  logic window_start, window_end;
  logic [11:0] count;

  assign window_start = measure == MEASURE_SETTLE && measure_cycles == '0;
  assign window_end = measure == MEASURE_WINDOW && measure_cycles == '0;

  freq_count counter (
      .ref_clk(ref_clk),
      .rst_n(reset_n),
      .fb(fb),
      .state(state),
      .ratio(ratio),
      .window_start(window_start),
      .window_end(window_end),
      .count(count)
  );

  // lock detection; the mask feeds it good cycles, which also empties its miss history
  logic detector_rst_n, detector_locked;

  assign detector_rst_n = reset_n & detector_run;

  lock_detect detector (
      .ref_clk(ref_clk),
      .rst_n(detector_rst_n),
      .ref_ok(ref_ok | mask),
      .fb_ok(fb_ok | mask),
      .locked(detector_locked)
  );

  // register writes
  logic write_control, write_status, write_band, write_icp, write_rtrim, write_trim, write_ratio;
  logic engines_busy, codes_writable, ratio_legal;
  logic restart, selftest_request;

  assign write_control = reg_write && reg_addr == AddrControl;
  assign write_status = reg_write && reg_addr == AddrStatus;
  assign write_band = reg_write && reg_addr == AddrBand;
  assign write_icp = reg_write && reg_addr == AddrIcp;
  assign write_rtrim = reg_write && reg_addr == AddrRtrim;
  assign write_trim = reg_write && reg_addr == AddrTrim;
  assign write_ratio = reg_write && reg_addr == AddrRatio;

  assign restart = write_control && reg_wdata[0];
  assign selftest_request = write_control && reg_wdata[1] && !reg_wdata[0];
  assign ratio_legal = reg_wdata <= 8'd4;
  assign codes_writable = (seq == SEQ_TRACK || seq == SEQ_FAIL) && !engines_busy;

  // resistor and monitor trims start with the reset state and run beside band search
  logic engines_run;
  logic rtrim_busy, rtrim_fail, monitor_busy, monitor_fail, monitor_clear;

  assign engines_busy = rtrim_busy || monitor_busy;
  assign engines_run = seq == SEQ_RESET && cycles == '0;

  rtrim_cal resistor (
      .ref_clk(ref_clk),
      .rst_n(reset_n),
      .run(engines_run),
      .done(done),
      .write(write_rtrim && codes_writable),
      .write_code(reg_wdata[4:0]),
      .start(start),
      .code(rtrim),
      .busy(rtrim_busy),
      .fail(rtrim_fail)
  );

  monitor_cal monitor (
      .ref_clk(ref_clk),
      .rst_n(reset_n),
      .run(engines_run),
      .flag_sync(flag_sync),
      .write(write_trim && codes_writable),
      .write_code(reg_wdata[5:0]),
      .cal(cal),
      .clear_request(monitor_clear),
      .code(trim),
      .busy(monitor_busy),
      .fail(monitor_fail)
  );

  // R5: clear changes only on a falling edge
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) clear <= 1'b1;
    else clear <= seq == SEQ_RESET || clear_hold != '0 || monitor_clear;
  end

  // count targets, 16 N and 32 N
  logic [11:0] target_short, target_long, target, count_error;
  logic [4:0] ratio_n;

  assign ratio_n = 5'd8 + {1'b0, ratio, 1'b0};
  assign target_short = {3'b0, ratio_n, 4'b0};
  assign target_long = {2'b0, ratio_n, 5'b0};
  assign target = measure_long ? target_long : target_short;
  assign count_error = count > target ? count - target : target - count;


  // band search
  logic [2:0] band_step;
  logic [3:0] band_found, band_best, band_kept, band_last;
  logic [11:0] best_error, kept_error;
  logic band_better;

  assign band_kept = count >= target ? band : band_found;
  assign band_last = band_found == 4'd15 ? 4'd15 : band_found + 1'b1;
  assign band_better = band_step == 3'd4 || count_error < best_error;
  assign kept_error = band_better ? count_error : best_error;

  // pump trim, u = 144 N / delta rounded and icp = u - 11, by restoring division
  typedef enum logic [1:0] {
    PUMP_LOW,
    PUMP_HIGH,
    PUMP_RANGE,
    PUMP_DIVIDE
  } pump_t;

  pump_t pump_step;
  logic [11:0] low_count, delta;
  logic [20:0] gain_term;
  logic [16:0] dividend, divisor;
  logic [21:0] remainder, shifted_divisor;
  logic [2:0] divide_bit;
  logic [5:0] quotient;
  logic gain_out_of_range;

  assign gain_term = 21'd1440 * 21'(ratio_n);
  assign gain_out_of_range = delta == '0 || gain_term < 21'd105 * 21'(delta)
                           || gain_term > 21'd425 * 21'(delta);
  assign dividend = 17'd2880 * 17'(ratio_n) + 17'd10 * 17'(delta);
  assign divisor = 17'd20 * 17'(delta);
  assign shifted_divisor = 22'(divisor) << divide_bit;

  // sequencer events
  logic start_band, enter_track, enter_relock, selftest_recover;

  always_comb begin
    start_band = 1'b0;
    enter_track = 1'b0;
    enter_relock = 1'b0;
    case (seq)
      SEQ_RESET: start_band = cycles == ResetCycles - 1'b1;
      SEQ_RELOCK: start_band = cycles == PresetSettle - 1'b1;
      SEQ_ACQUIRE: begin
        enter_track = detector_locked;
        enter_relock = !detector_locked && cycles == AcquireLimit - 1'b1;
      end
      SEQ_TRACK:
      enter_relock = !detector_locked || measure == MEASURE_RESULT && count_error > CountTolerance;
      SEQ_SELFTEST: enter_track = selftest_recover && cycles == RecoverCycles - 1'b1;
      default: ;
    endcase
  end

  // status
  logic band_fail, pump_fail, selftest_done, selftest_flag, ratio_refused, write_refused, relocked;
  logic [3:0] fail_cause;
  logic calibrating;

  assign fail_cause = {monitor_fail, pump_fail, band_fail, rtrim_fail};
  assign cal_fail = |fail_cause;
  assign calibrating = seq != SEQ_TRACK && seq != SEQ_SELFTEST && seq != SEQ_FAIL || engines_busy;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      seq <= SEQ_RESET;
      cycles <= '0;
      measure <= MEASURE_IDLE;
      measure_cycles <= '0;
      measure_long <= 1'b0;
      clear_hold <= '0;
      detector_run <= 1'b0;
      mask <= 1'b0;
      en <= 1'b0;
      preset <= 1'b1;
      psel <= 2'd1;
      band <= BandStart;
      icp <= IcpNominal;
      bleed <= 1'b0;
      ratio <= RatioReset;
      locked <= 1'b0;
      band_step <= '0;
      band_found <= '0;
      band_best <= '0;
      best_error <= '0;
      pump_step <= PUMP_LOW;
      low_count <= '0;
      delta <= '0;
      remainder <= '0;
      divide_bit <= '0;
      quotient <= '0;
      selftest_recover <= 1'b0;
      band_fail <= 1'b0;
      pump_fail <= 1'b0;
      selftest_done <= 1'b0;
      selftest_flag <= 1'b0;
      ratio_refused <= 1'b0;
      write_refused <= 1'b0;
      relocked <= 1'b0;
    end else begin
      cycles <= cycles + 1'b1;
      if (clear_hold != '0) clear_hold <= clear_hold - 1'b1;

      // measurement windows
      case (measure)
        MEASURE_SETTLE, MEASURE_WINDOW:
        if (measure_cycles == '0) begin
          if (measure == MEASURE_SETTLE) measure <= MEASURE_WINDOW;
          else measure <= MEASURE_RESULT;
          measure_cycles <= (measure_long ? LongWindow : ShortWindow) - 1'b1;
        end else measure_cycles <= measure_cycles - 1'b1;
        MEASURE_RESULT: measure <= MEASURE_IDLE;
        default: ;
      endcase

      case (seq)
        // successive approximation at the middle tap, then the band found and its neighbours
        SEQ_BAND:
        if (measure == MEASURE_RESULT) begin
          band_step <= band_step + 1'b1;
          measure <= MEASURE_SETTLE;
          measure_cycles <= BandSettle;
          if (band_step < 3'd3) begin
            band_found <= band_kept;
            band <= band_kept | (4'b0100 >> band_step);
          end else if (band_step == 3'd3) begin
            band_found <= band_kept;
            band <= band_kept == '0 ? '0 : band_kept - 1'b1;
          end else begin
            if (band_better) begin
              band_best <= band;
              best_error <= count_error;
            end
            if (band != band_last) band <= band + 1'b1;

            // R8: fail above 8% of the target
            else if (17'd25 * 17'(kept_error) > 17'({target, 1'b0})) begin
              band <= band_better ? band : band_best;
              band_fail <= 1'b1;
              measure <= MEASURE_IDLE;
              seq <= SEQ_FAIL;
            end else begin
              band <= band_better ? band : band_best;
              psel <= 2'd0;
              pump_step <= PUMP_LOW;
              measure_cycles <= PresetSettle;
              measure_long <= 1'b1;
              seq <= SEQ_PUMP;
            end
          end
        end

        // counts at the low and high taps, then the division
        SEQ_PUMP:
        case (pump_step)
          PUMP_LOW:
          if (measure == MEASURE_RESULT) begin
            low_count <= count;
            psel <= 2'd2;
            measure <= MEASURE_SETTLE;
            measure_cycles <= PresetSettle;
            pump_step <= PUMP_HIGH;
          end
          PUMP_HIGH:
          if (measure == MEASURE_RESULT) begin
            delta <= count > low_count ? count - low_count : '0;
            psel <= 2'd1;
            pump_step <= PUMP_RANGE;
          end
          PUMP_RANGE: begin
            remainder <= 22'(dividend);
            divide_bit <= 3'd5;
            quotient <= '0;
            if (gain_out_of_range) begin
              pump_fail <= 1'b1;
              seq <= SEQ_FAIL;
            end else pump_step <= PUMP_DIVIDE;
          end
          default: begin
            divide_bit <= divide_bit - 1'b1;
            if (remainder >= shifted_divisor) begin
              remainder <= remainder - shifted_divisor;
              quotient[divide_bit] <= 1'b1;
            end
            if (divide_bit == '0) begin
              icp <= 5'((remainder >= shifted_divisor ? quotient | 6'd1 : quotient) - 6'd11);
              cycles <= '0;
              seq <= SEQ_WAIT;
            end
          end
        endcase

        // the resistor and monitor trims must be done, and the middle tap settled
        SEQ_WAIT:
        if (cycles >= PresetSettle - 1'b1 && !engines_busy) begin
          cycles <= '0;
          if (cal_fail) seq <= SEQ_FAIL;
          else begin
            preset <= 1'b0;
            en <= 1'b1;
            detector_run <= 1'b1;
            seq <= SEQ_ACQUIRE;
          end
        end

        SEQ_TRACK:
        if (measure == MEASURE_RESULT) begin
          measure <= MEASURE_SETTLE;
          measure_cycles <= '0;
        end

        // R4, R11: bleed with loss of lock masked, then 32 masked cycles after it
        SEQ_SELFTEST:
        if (!selftest_recover && cycles == BleedCycles - 1'b1) begin
          selftest_flag <= flag_sync;
          bleed <= 1'b0;
          selftest_recover <= 1'b1;
          cycles <= '0;
        end

        default: ;
      endcase

      if (start_band) begin
        band <= BandStart;
        band_found <= '0;
        band_step <= '0;
        measure <= MEASURE_SETTLE;
        measure_cycles <= BandSettle;
        measure_long <= 1'b0;
        seq <= SEQ_BAND;
      end

      if (enter_track) begin
        locked <= 1'b1;
        mask <= 1'b0;
        selftest_done <= selftest_done || seq == SEQ_SELFTEST;
        clear_hold <= ClearCycles;
        measure <= MEASURE_SETTLE;
        measure_cycles <= '0;
        measure_long <= 1'b0;
        seq <= SEQ_TRACK;
      end

      if (enter_relock) begin
        relocked <= 1'b1;
        cycles <= '0;
        en <= 1'b0;
        preset <= 1'b1;
        psel <= 2'd1;
        bleed <= 1'b0;
        mask <= 1'b0;
        detector_run <= 1'b0;
        locked <= 1'b0;
        clear_hold <= ClearCycles;
        measure <= MEASURE_IDLE;
        seq <= SEQ_RELOCK;
      end

      // register writes
      if (write_status) begin
        relocked <= relocked && !reg_wdata[7];
        write_refused <= write_refused && !reg_wdata[6];
        ratio_refused <= ratio_refused && !reg_wdata[5];
        selftest_done <= selftest_done && !reg_wdata[3];
      end

      if (write_band || write_icp || write_rtrim || write_trim) begin
        if (!codes_writable) write_refused <= 1'b1;
        else if (write_band) band <= reg_wdata[3:0];
        else if (write_icp) icp <= reg_wdata[4:0];
      end

      if (selftest_request) begin
        if (seq == SEQ_TRACK) begin
          bleed <= 1'b1;
          mask <= 1'b1;
          selftest_recover <= 1'b0;
          selftest_done <= 1'b0;
          cycles <= '0;
          measure <= MEASURE_IDLE;
          seq <= SEQ_SELFTEST;
        end else write_refused <= 1'b1;
      end

      if (write_ratio && !ratio_legal) ratio_refused <= 1'b1;
      else if (write_ratio) begin
        ratio <= reg_wdata[2:0];
        band_fail <= 1'b0;
        pump_fail <= 1'b0;
        if (seq != SEQ_RESET) begin
          cycles <= '0;
          en <= 1'b0;
          preset <= 1'b1;
          psel <= 2'd1;
          bleed <= 1'b0;
          mask <= 1'b0;
          detector_run <= 1'b0;
          locked <= 1'b0;
          clear_hold <= ClearCycles;
          measure <= MEASURE_IDLE;
          seq <= SEQ_RELOCK;
        end
      end

      if (restart) begin
        cycles <= '0;
        en <= 1'b0;
        preset <= 1'b1;
        psel <= 2'd1;
        band <= BandStart;
        icp <= IcpNominal;
        bleed <= 1'b0;
        mask <= 1'b0;
        detector_run <= 1'b0;
        locked <= 1'b0;
        measure <= MEASURE_IDLE;
        band_fail <= 1'b0;
        pump_fail <= 1'b0;
        selftest_done <= 1'b0;
        selftest_flag <= 1'b0;
        seq <= SEQ_RESET;
      end
    end
  end

  // read data, one cycle after the address; the high byte of the count is taken with the low
  logic [3:0] count_high;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      reg_rdata <= '0;
      count_high <= '0;
    end else begin
      case (reg_addr)
        AddrStatus:
        reg_rdata <= {relocked, write_refused, ratio_refused, selftest_flag, selftest_done,
                      calibrating, cal_fail, locked};
        AddrFail: reg_rdata <= {4'b0, fail_cause};
        AddrBand: reg_rdata <= {4'b0, band};
        AddrIcp: reg_rdata <= {3'b0, icp};
        AddrRtrim: reg_rdata <= {3'b0, rtrim};
        AddrTrim: reg_rdata <= {2'b0, trim};
        AddrRatio: reg_rdata <= {5'b0, ratio};
        AddrCountLow: reg_rdata <= count[7:0];
        AddrCountHigh: reg_rdata <= {4'b0, count_high};
        AddrSequence: reg_rdata <= {4'b0, seq};
        default: reg_rdata <= '0;
      endcase
      if (reg_addr == AddrCountLow) count_high <= count[11:8];
    end
  end

endmodule
