`timescale 1ps / 1ps

module rtrim_cal #(
    parameter logic [7:0] TARGET = 8'd83,
    parameter logic [7:0] TOLERANCE = 8'd4,
    parameter logic [4:0] NOMINAL = 5'd20,
    parameter int DISCHARGE_CYCLES = 4
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       done,
    input  logic       write,
    input  logic [4:0] write_code,
    output logic       start,
    output logic [4:0] code,
    output logic       busy,
    output logic       fail
);

  localparam logic [6:0] Timeout = 7'd127;

  typedef enum logic [1:0] {
    IDLE,
    DISCHARGE,
    CHARGE
  } phase_t;

  phase_t phase;
  logic [2:0] step;
  logic [4:0] found;
  logic [6:0] cycles;
  logic [7:0] low_count;

  // done is taken on both edges, so the count resolves half periods
  logic done_rise_meta, done_rise_sync, done_fall_meta, done_fall_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      done_rise_meta <= 1'b0;
      done_rise_sync <= 1'b0;
      done_fall_sync <= 1'b0;
    end else begin
      done_rise_meta <= done;
      done_rise_sync <= done_rise_meta;
      done_fall_sync <= done_fall_meta;
    end
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) done_fall_meta <= 1'b0;
    else done_fall_meta <= done;
  end

  // half periods from the rise of start to the first edge that saw done high; at cycle m the
  // rising-edge sample is from half period 2m - 4 and the falling-edge sample from 2m - 3.
  // No done by cycle 127 reads as 255.
  logic seen;
  logic [7:0] measured, error_low, error_high;
  logic [4:0] kept;

  assign seen = done_rise_sync || done_fall_sync;
  assign measured = !seen ? 8'hff : cycles < 7'd2 ? 8'd0
                  : {cycles, 1'b0} - (done_rise_sync ? 8'd4 : 8'd3);

  assign kept = measured <= TARGET ? code : found;
  assign error_low = low_count > TARGET ? low_count - TARGET : TARGET - low_count;
  assign error_high = measured > TARGET ? measured - TARGET : TARGET - measured;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      step <= '0;
      found <= '0;
      cycles <= '0;
      low_count <= '0;
      start <= 1'b0;
      code <= NOMINAL;
      busy <= 1'b0;
      fail <= 1'b0;
    end else if (run) begin
      phase <= DISCHARGE;
      step <= '0;
      found <= '0;
      cycles <= '0;
      start <= 1'b0;
      code <= 5'b10000;
      busy <= 1'b1;
      fail <= 1'b0;
    end else begin
      case (phase)
        IDLE: if (write) code <= write_code;

        DISCHARGE: begin
          if (cycles == 7'(DISCHARGE_CYCLES - 1)) begin
            start <= 1'b1;
            cycles <= 7'd1;
            phase <= CHARGE;
          end else cycles <= cycles + 1'b1;
        end

        CHARGE: begin
          if (seen || cycles == Timeout) begin
            start <= 1'b0;
            cycles <= '0;
            phase <= DISCHARGE;

            // successive approximation from the MSB
            if (step < 3'd4) begin
              found <= kept;
              code <= kept | (5'b01000 >> step);
              step <= step + 1'b1;
            end else if (step == 3'd4) begin
              found <= kept;
              code <= kept;
              step <= 3'd5;

            // the code found against the one above it
            end else if (step == 3'd5 && found != 5'd31) begin
              low_count <= measured;
              code <= found + 1'b1;
              step <= 3'd6;
            end else begin
              if (step == 3'd6 && error_high < error_low) begin
                fail <= error_high > TOLERANCE;
              end else begin
                code <= found;
                fail <= (step == 3'd5 ? error_high : error_low) > TOLERANCE;
              end
              busy <= 1'b0;
              phase <= IDLE;
            end
          end else cycles <= cycles + 1'b1;
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
