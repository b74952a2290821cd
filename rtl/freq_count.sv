`timescale 1ps / 1ps

module freq_count #(
    parameter int PERIOD_BITS = 10,
    parameter int COUNT_BITS = 12
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  fb,
    input  logic [3:0]            state,
    input  logic [2:0]            ratio,
    input  logic                  window_start,
    input  logic                  window_end,
    output logic [COUNT_BITS-1:0] count
);

  localparam int ProductBits = PERIOD_BITS + 4;

  // feedback domain
  logic [PERIOD_BITS-1:0] fb_binary, fb_gray, fb_next;
  logic fb_phase;

  assign fb_next = fb_binary + 1'b1;

  // fb_binary resets asynchronously to fb, but the Gray copy is rebuilt from it at every edge
  // and only differences of the count are used, so its start value does not matter
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray <= fb_next ^ (fb_next >> 1);
    end
  end

  // state[3] toggles on every feedback rise, so its parity against the count is constant;
  // it is taken on the falling edge, where neither is moving
  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) fb_phase <= 1'b0;
    else fb_phase <= fb_binary[0] ^ state[3];
  end

  // synchronisers
  logic [PERIOD_BITS-1:0] gray_meta, gray_sync;
  logic [3:0] state_meta, state_sync;
  logic phase_meta, phase_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      state_meta <= '0;
      state_sync <= '0;
      phase_meta <= 1'b0;
      phase_sync <= 1'b0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      state_meta <= state;
      state_sync <= state_meta;
      phase_meta <= fb_phase;
      phase_sync <= phase_meta;
    end
  end

  // position in counter steps
  logic [PERIOD_BITS-1:0] periods, periods_fixed;
  logic [2:0] gray_index;
  logic [3:0] half_cycle, offset;
  logic parity_wrong;

  for (genvar i = 0; i < PERIOD_BITS; i++) begin : gray_to_binary
    assign periods[i] = ^(gray_sync >> i);
  end

  assign gray_index = {state_sync[2], state_sync[2] ^ state_sync[1],
                       state_sync[2] ^ state_sync[1] ^ state_sync[0]};
  assign half_cycle = {1'b0, ratio} + 4'd4;
  assign offset = state_sync[3] ? half_cycle - 4'd1 - {1'b0, gray_index} : {1'b0, gray_index};

  // R9: a read on the wrap can see the new state with the old period count, or the reverse
  // when the clock tree is early; the side of the period the state lies in says which
  assign parity_wrong = periods[0] != (state_sync[3] ^ phase_sync);

  always_comb begin
    periods_fixed = periods;
    if (parity_wrong) begin
      if ({offset, 1'b0} < {1'b0, half_cycle}) periods_fixed = periods + 1'b1;
      else periods_fixed = periods - 1'b1;
    end
  end

  // window count
  logic [PERIOD_BITS-1:0] start_periods, period_delta;
  logic [3:0] start_offset;
  logic [ProductBits-1:0] steps;

  assign period_delta = periods_fixed - start_periods;
  assign steps = ProductBits'(period_delta) * ProductBits'(half_cycle)
               + ProductBits'(offset) - ProductBits'(start_offset);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      start_periods <= '0;
      start_offset <= '0;
      count <= '0;
    end else begin
      if (window_start) begin
        start_periods <= periods_fixed;
        start_offset <= offset;
      end
      if (window_end) count <= steps > ProductBits'({COUNT_BITS{1'b1}}) ? '1 : COUNT_BITS'(steps);
    end
  end

endmodule
