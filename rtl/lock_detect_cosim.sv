`timescale 1ps / 1ps

// d_cosim connects its pins to these vectors in listed order, one input vector and one output vector
module lock_detect_cosim (
    input  logic [0:3] pins,
    output logic [0:0] lock
);

  lock_detect detector (
      .ref_clk(pins[0]),
      .rst_n(pins[1]),
      .ref_ok(pins[2]),
      .fb_ok(pins[3]),
      .locked(lock[0])
  );

endmodule
