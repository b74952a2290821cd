`timescale 1ps / 1ps

// d_cosim connects its pins to these vectors in listed order, one input vector and one output vector
module pll_ctrl_cosim #(
    parameter int BAND = 8,
    parameter int ICP = 12,
    parameter int RTRIM = 20,
    parameter int TRIM = 32,
    parameter int RATIO = 4,
    parameter int REQUEST = 48,
    parameter int RELEASE = 500
) (
    input  logic [0:8]  pins,
    output logic [0:26] levels
);

  logic ref_clk, fb, ref_ok, fb_ok, flag;
  logic [3:0] state;

  assign {ref_clk, fb, ref_ok, fb_ok, flag} = pins[0:4];
  assign state = {pins[8], pins[7], pins[6], pins[5]};

  // reset asserted by a falling edge after time 0, so that no process can miss it, and released
  // at RELEASE ps
  logic rst_n;

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #(RELEASE - 1) rst_n = 1'b1;
  end

  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic en, preset, bleed, start, cal, clear, locked, cal_fail;
  logic [1:0] psel;
  logic [3:0] band;
  logic [4:0] icp, rtrim;
  logic [2:0] ratio;
  logic [5:0] trim;

  // rc_cal is left out of the deck; start stays low in track, which holds its replica
  // discharged, so done is tied low as the cell would drive it
  pll_ctrl dut (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .fb(fb),
      .state(state),
      .ref_ok(ref_ok),
      .fb_ok(fb_ok),
      .flag(flag),
      .done(1'b0),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_write(reg_write),
      .reg_rdata(reg_rdata),
      .en(en),
      .preset(preset),
      .psel(psel),
      .band(band),
      .icp(icp),
      .rtrim(rtrim),
      .bleed(bleed),
      .ratio(ratio),
      .start(start),
      .cal(cal),
      .clear(clear),
      .trim(trim),
      .locked(locked),
      .cal_fail(cal_fail)
  );

  // The load below stands for the end of the logic's own cold start with these codes, which the
  // model bench runs, so that the run begins in track.
  logic loaded = 1'b0;

  // loaded 1 ps after the releasing edge, once the reset values of that edge are in place
  initial begin
    @(posedge dut.reset_n);
    #1;
    dut.seq = dut.SEQ_TRACK;
    dut.cycles = '0;
    dut.en = 1'b1;
    dut.preset = 1'b0;
    dut.psel = 2'd1;
    dut.band = 4'(BAND);
    dut.icp = 5'(ICP);
    dut.ratio = 3'(RATIO);
    dut.resistor.code = 5'(RTRIM);
    dut.monitor.code = 6'(TRIM);
    dut.locked = 1'b1;
    dut.mask = 1'b0;
    dut.detector_run = 1'b1;
    dut.detector.locked = 1'b1;
    dut.clear_hold = 3'd4;

    // the first count window waits until the feedback synchronisers hold real values
    dut.measure = dut.MEASURE_SETTLE;
    dut.measure_cycles = 10'd4;
    dut.measure_long = 1'b0;
    loaded = 1'b1;
  end

  // self-test request, written on a falling edge and taken on rising edge REQUEST after the load
  int cycle = 0;

  always @(posedge ref_clk) if (loaded) cycle <= cycle + 1;

  always @(negedge ref_clk) begin
    reg_write <= loaded && cycle == REQUEST - 1;
    reg_addr <= 4'h0;
    reg_wdata <= 8'h02;
  end

  // Until the load the pins carry the loaded levels. The reset levels would preset the filter to the
  // middle tap and hold the detector off for two cycles, while the filter starts at its lock voltage.
  localparam logic [4:0] IcpCode = 5'(ICP);
  localparam logic [4:0] RtrimCode = 5'(RTRIM);
  localparam logic [5:0] TrimCode = 6'(TRIM);

  logic [0:26] live, held;

  assign live = {en, preset, psel[0], psel[1], icp[0], icp[1], icp[2], icp[3], icp[4],
                 rtrim[0], rtrim[1], rtrim[2], rtrim[3], rtrim[4], bleed, cal, clear,
                 trim[0], trim[1], trim[2], trim[3], trim[4], trim[5],
                 locked, dut.relocked, dut.selftest_done, dut.selftest_flag};
  assign held = {1'b1, 1'b0, 1'b1, 1'b0, IcpCode[0], IcpCode[1], IcpCode[2], IcpCode[3], IcpCode[4],
                 RtrimCode[0], RtrimCode[1], RtrimCode[2], RtrimCode[3], RtrimCode[4], 1'b0, 1'b0, 1'b1,
                 TrimCode[0], TrimCode[1], TrimCode[2], TrimCode[3], TrimCode[4], TrimCode[5],
                 1'b1, 1'b0, 1'b0, 1'b0};
  assign levels = loaded ? live : held;

endmodule
