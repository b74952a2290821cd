`timescale 1ps / 1ps

module lock_detect_tb;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic ref_ok = 1'b0;
  logic fb_ok = 1'b0;
  logic locked;
  int errors = 0;

  lock_detect dut (.*);

  always #2000 ref_clk = !ref_clk;

  task automatic cycle(input logic good_ref, input logic good_fb);
    @(posedge ref_clk);
    #100;
    ref_ok = good_ref;
    fb_ok = good_fb;
    @(negedge ref_clk);
    #10;
  endtask

  task automatic expect_lock(input logic value, input string label);
    if (locked !== value) begin
      $display("FAIL %s: locked = %b, expected %b", label, locked, value);
      errors++;
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #1;
    expect_lock(1'b0, "in reset");
    #5000 rst_n = 1'b1;

    repeat (15) cycle(1, 1);
    expect_lock(1'b0, "after 15 good cycles");
    cycle(1, 0);
    expect_lock(1'b0, "a fb miss restarts the count");
    repeat (15) cycle(1, 1);
    expect_lock(1'b0, "15 good cycles after a miss");
    cycle(1, 1);
    expect_lock(1'b1, "16th good cycle");

    repeat (3) begin
      cycle(0, 1);
      repeat (3) cycle(1, 1);
    end
    expect_lock(1'b1, "3 misses in 16");
    repeat (16) cycle(1, 1);
    cycle(0, 1);
    repeat (5) cycle(1, 1);
    cycle(1, 0);
    repeat (5) cycle(1, 1);
    cycle(0, 0);
    repeat (3) cycle(1, 1);
    expect_lock(1'b1, "3 misses in 16, then clean");
    cycle(1, 0);
    expect_lock(1'b1, "4 misses spread over 17 cycles");
    repeat (16) cycle(1, 1);
    repeat (3) begin
      cycle(0, 1);
      repeat (4) cycle(1, 1);
    end
    expect_lock(1'b1, "3 misses in 15 cycles");
    cycle(1, 0);
    expect_lock(1'b0, "4th miss in the 16th cycle");

    repeat (16) cycle(1, 1);
    expect_lock(1'b1, "relock after 16 good cycles");
    rst_n = 1'b0;
    #1;
    expect_lock(1'b0, "asynchronous reset");

    if (errors == 0) $display("PASS lock_detect_tb");
    $finish;
  end

endmodule
