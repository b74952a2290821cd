`timescale 1ps / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES = 16,
    parameter int WINDOW = 16,
    parameter int LOSS_MISSES = 4
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic ref_ok,
    input  logic fb_ok,
    output logic locked
);

  localparam int RunBits = $clog2(LOCK_CYCLES + 1);
  localparam int CountBits = $clog2(WINDOW + 2);
  localparam logic [RunBits-1:0] LastGood = RunBits'(LOCK_CYCLES - 1);
  localparam logic [CountBits-1:0] LossLimit = CountBits'(LOSS_MISSES);

  logic [RunBits-1:0] good_run;
  logic [WINDOW-1:0] misses;
  logic [CountBits-1:0] miss_count;
  logic miss;

  assign miss = !(ref_ok && fb_ok);

  always_comb begin
    miss_count = CountBits'(miss);
    for (int i = 0; i < WINDOW - 1; i++) miss_count += CountBits'(misses[i]);
  end

  // the window flip-flops update within about 100 ps of the rising edges, so sample on the falling edge
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      good_run <= '0;
      misses <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      if (miss) good_run <= '0;
      else if (good_run == LastGood) begin
        good_run <= '0;
        locked <= 1'b1;
      end else good_run <= good_run + 1'b1;
    end else if (miss_count >= LossLimit) begin
      misses <= '0;
      locked <= 1'b0;
    end else misses <= {misses[WINDOW-2:0], miss};
  end

endmodule
