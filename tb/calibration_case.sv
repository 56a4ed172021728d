`timescale 1ns/1ps

// One trim search against the model, with its own checks
//
// The carrier is set by its untrimmed frequency at code 32 and the ratio of its
// slopes. Glitch patterns are added to sq on its way to the logic only, so the
// model keeps its own timing. Every failed check prints a line and is counted.
module calibration_case #(
    parameter NAME = "case",
    parameter real UNTRIMMED_KHZ = 200.0,
    parameter real SLOPE_RATIO = 1.0,
    parameter int  EXPECT_FAULT = 0,
    parameter int  EXPECT_CODE = -1,
    parameter real DONE_LIMIT_US = 1500.0,
    parameter real DONE_AFTER_US = 0.0,
    parameter int  CARRIER = 1,
    parameter real STOP_AT_US = 0.0,
    parameter int  GLITCH = 0,
    parameter real T_START = 2.0,
    parameter real RESET_AT_US = 0.0
) (
    input  logic clk,
    output int   failures,
    output logic finished
);

  localparam real I_HI = 10.0;
  localparam real I_LO = 2.0;
  localparam real T_DECIDE = 0.04;
  localparam real TARGET_KHZ = 200.0;
  localparam real RELEASE_NS = 1000.0;
  localparam int  HOLD_CYCLES = 400;

  // slopes for the untrimmed frequency, I_tun(32) = 1 uA
  localparam real K_UP = (I_HI - I_LO) * (1.0 + SLOPE_RATIO) /
      (1000.0 / UNTRIMMED_KHZ - T_DECIDE * (1.0 + 1.0 / SLOPE_RATIO) * (1.0 + SLOPE_RATIO));
  localparam real K_DN = K_UP / SLOPE_RATIO;

  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic glitch = 1'b0;
  logic sq, sq_logic, done, fault;
  logic [5:0] trim;
  real i_tri;

  assign sq_logic = sq ^ glitch;

  carrier_model #(
      .K_UP(K_UP), .K_DN(K_DN), .I_HI(I_HI), .I_LO(I_LO), .T_HI(T_DECIDE), .T_LO(T_DECIDE),
      .I_MID(1.0), .T_START(T_START)
  ) carrier (
      .run(run), .trim(trim), .sq(sq), .i_tri(i_tri)
  );

  trim_calibration dut (
      .clk(clk), .rst_n(rst_n), .sq(sq_logic), .trim(trim), .done(done), .fault(fault)
  );

  // frequency of the equations at a real code
  function automatic real equation_khz(input real code);
    real itun, up, down, swing;
    itun = 0.5 + code / 64.0;
    up = K_UP * itun;
    down = K_DN * itun;
    swing = I_HI - I_LO + up * T_DECIDE + down * T_DECIDE;
    return 1000.0 / (swing / up + swing / down);
  endfunction

  // nearest code by the rounding rule, from the equations
  function automatic int rounded_code();
    int code;
    rounded_code = 0;
    for (code = 1; code < 64; code++)
      if (equation_khz(code - 0.5) < TARGET_KHZ) rounded_code = code;
  endfunction

  function automatic logic near_target(input real code);
    return equation_khz(code) > TARGET_KHZ - 1.0 && equation_khz(code) < TARGET_KHZ + 1.0;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", NAME, message);
  endtask

  task automatic wait_done(input real limit_us, output logic seen);
    seen = 1'b0;
    fork
      begin
        wait (done === 1'b1);
        seen = 1'b1;
      end
      #(limit_us * 1000.0);
    join_any
    disable fork;
  endtask

  task automatic measure_khz(output real khz);
    real first;
    khz = 0.0;
    fork
      begin
        repeat (4) @(posedge sq);
        first = $realtime;
        repeat (32) @(posedge sq);
        khz = 32.0e6 / ($realtime - first);
      end
      #(2.0e6);
    join_any
    disable fork;
  endtask

  // glitches on the way to the logic
  initial begin
    // Each spike straddles a rising clk edge, so the synchroniser sees it.
    if (GLITCH == 1) begin
      // A short spike, then a fast burst, both before the first carrier edge
      #2200 glitch = 1'b1;
      #127 glitch = 1'b0;
      #1673;
      repeat (8) #850 glitch = ~glitch;
    end else if (GLITCH == 2) begin
      // A spike in the first high half of the carrier
      #(T_START * 1000.0 + 1200.0) glitch = 1'b1;
      #127 glitch = 1'b0;
    end else if (GLITCH == 3) begin
      // Irregular pulses before the carrier: periods of 3.0, 3.2, 9.0 and
      // 4.0 us, where only the first two agree, then about 24 us to the carrier
      real pulses_us [5];
      pulses_us = '{2.0, 5.0, 8.2, 17.2, 21.2};
      foreach (pulses_us[index]) begin
        #(pulses_us[index] * 1000.0 - $realtime) glitch = 1'b1;
        #1200 glitch = 1'b0;
      end
    end
  end

  // carrier that stops in the middle of a search
  initial begin
    if (CARRIER == 1 && STOP_AT_US > 0.0) begin
      #(RELEASE_NS + STOP_AT_US * 1000.0);
      run = 1'b0;
    end
  end

  initial begin
    real release_time, done_us, khz;
    logic seen;
    int expected;
    logic [5:0] final_code;

    failures = 0;
    finished = 1'b0;
    khz = 0.0;
    run = CARRIER != 0;
    #(RELEASE_NS);
    rst_n = 1'b1;
    release_time = $realtime;

    // reset in the middle of the search
    if (RESET_AT_US > 0.0) begin
      #(RESET_AT_US * 1000.0);
      if (done === 1'b1) fail("done before the mid-search reset");
      rst_n = 1'b0;
      #1;
      if (trim !== 6'd32 || done !== 1'b0 || fault !== 1'b0)
        fail($sformatf("reset gives trim %0d, done %b, fault %b", trim, done, fault));
      #3000;
      @(negedge clk) rst_n = 1'b1;
      release_time = $realtime;
    end

    wait_done(DONE_LIMIT_US, seen);
    done_us = ($realtime - release_time) / 1000.0;

    if (!seen) begin
      fail($sformatf("no done within %.1f us", DONE_LIMIT_US));
    end else begin
      final_code = trim;
      if (done_us < DONE_AFTER_US)
        fail($sformatf("done at %.2f us, expected after %.1f us", done_us, DONE_AFTER_US));
      if (fault !== EXPECT_FAULT[0])
        fail($sformatf("fault %b, expected %0d", fault, EXPECT_FAULT));

      // A neighbour of the rounded code is accepted only when the midpoint
      // between them lies within the count's resolution of 200 kHz.
      expected = EXPECT_CODE >= 0 ? EXPECT_CODE : rounded_code();
      if (trim !== expected[5:0]) begin
        if (EXPECT_CODE >= 0 || !(trim == expected + 1 || trim + 1 == expected) ||
            !near_target(trim > expected ? trim - 0.5 : trim + 0.5))
          fail($sformatf("code %0d, expected %0d", trim, expected));
      end

      if (EXPECT_FAULT == 0) begin
        measure_khz(khz);
        if (khz < 0.98 * TARGET_KHZ || khz > 1.02 * TARGET_KHZ)
          fail($sformatf("trimmed to %.2f kHz at code %0d", khz, trim));
        if (done !== 1'b1 || fault !== 1'b0 || trim !== final_code)
          fail("outputs moved after done");
      end else begin
        // A faulted search must hold its outputs, even when sq starts or
        // changes afterwards.
        repeat (HOLD_CYCLES) @(posedge clk);
        if (done !== 1'b1 || fault !== 1'b1 || trim !== final_code)
          fail("outputs moved after done");
      end

      $display("case %s: untrimmed %.1f kHz, code %0d (rounded %0d), fault %b, done %.2f us, trimmed %.2f kHz",
               NAME, equation_khz(32.0), trim, expected, fault, done_us, khz);
    end

    finished = 1'b1;
  end

endmodule
