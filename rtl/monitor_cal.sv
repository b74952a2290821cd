`timescale 1ps / 1ps

module monitor_cal #(
    parameter logic [5:0] NOMINAL = 6'd32,
    parameter int HOLD_CYCLES = 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       flag_sync,
    input  logic       write,
    input  logic [5:0] write_code,
    output logic       cal,
    output logic       clear_request,
    output logic [5:0] code,
    output logic       busy,
    output logic       fail
);

  typedef enum logic [2:0] {
    IDLE,
    ENTER,
    SCAN_UP,
    SCAN_DOWN,
    EXIT,
    LEAVE
  } phase_t;

  phase_t phase;
  logic [5:0] rise_code, result;
  logic [3:0] cycles;
  logic failed;

  logic hold_done;

  assign hold_done = cycles == 4'(HOLD_CYCLES - 1);

  // cal changes only two cycles into a clear request, and the request is dropped two cycles
  // after it, so the falling-edge clear flop covers every change of cal. Code 0 is applied with
  // cal and held 16 cycles before the scan, because the averaging filter may still carry the
  // phase error of the loop.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      cycles <= '0;
      rise_code <= '0;
      result <= NOMINAL;
      failed <= 1'b0;
      cal <= 1'b0;
      clear_request <= 1'b0;
      code <= NOMINAL;
      busy <= 1'b0;
      fail <= 1'b0;
    end else if (run) begin
      phase <= ENTER;
      cycles <= '0;
      failed <= 1'b0;
      clear_request <= 1'b1;
      busy <= 1'b1;
      fail <= 1'b0;
    end else begin
      case (phase)
        IDLE: if (write) code <= write_code;

        ENTER: begin
          cycles <= cycles + 1'b1;
          if (cycles == 4'd1) begin
            cal <= 1'b1;
            code <= '0;
          end
          if (cycles == 4'd3) clear_request <= 1'b0;
          if (cycles == 4'd15) phase <= SCAN_UP;
        end

        // upward from code 0 until the flag rises
        SCAN_UP: begin
          cycles <= cycles + 1'b1;
          if (hold_done) begin
            cycles <= '0;
            if (flag_sync && code == '0) begin
              failed <= 1'b1;
              phase <= EXIT;
            end else if (flag_sync) begin
              rise_code <= code;
              code <= 6'd63;
              phase <= SCAN_DOWN;
            end else if (code == 6'd63) begin
              failed <= 1'b1;
              phase <= EXIT;
            end else code <= code + 1'b1;
          end
        end

        // downward from code 63 until it falls
        SCAN_DOWN: begin
          cycles <= cycles + 1'b1;
          if (hold_done) begin
            cycles <= '0;
            if (!flag_sync && code == 6'd63) begin
              failed <= 1'b1;
              phase <= EXIT;
            end else if (!flag_sync) begin
              result <= 6'((7'(rise_code) + 7'(code) + 7'd1) >> 1);
              phase <= EXIT;
            end else if (code == '0) begin
              failed <= 1'b1;
              phase <= EXIT;
            end else code <= code - 1'b1;
          end
        end

        EXIT: begin
          clear_request <= 1'b1;
          cycles <= '0;
          phase <= LEAVE;
        end

        LEAVE: begin
          cycles <= cycles + 1'b1;
          if (cycles == 4'd1) begin
            cal <= 1'b0;
            code <= failed ? NOMINAL : result;
          end
          if (cycles == 4'd3) begin
            clear_request <= 1'b0;
            busy <= 1'b0;
            fail <= failed;
            phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
