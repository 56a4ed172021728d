`timescale 1ns/1ps

// Self-checking testbench of trim_calibration around carrier_model
module logic_tb;

  localparam int CASES = 25;
  localparam real TIMEOUT_NS = 12.0e6;

  logic clk = 1'b0;
  always #250 clk = ~clk;

  int   failures [CASES];
  logic finished [CASES];

  // carriers inside the trim range
  calibration_case #(.NAME("140k"), .UNTRIMMED_KHZ(140.0))
      case_140 (.clk(clk), .failures(failures[0]), .finished(finished[0]));
  calibration_case #(.NAME("160k_slow_up"), .UNTRIMMED_KHZ(160.0), .SLOPE_RATIO(0.8))
      case_160 (.clk(clk), .failures(failures[1]), .finished(finished[1]));
  calibration_case #(.NAME("200k"), .UNTRIMMED_KHZ(200.0))
      case_200 (.clk(clk), .failures(failures[2]), .finished(finished[2]));
  calibration_case #(.NAME("200k_fast_up"), .UNTRIMMED_KHZ(200.0), .SLOPE_RATIO(1.3))
      case_200_skewed (.clk(clk), .failures(failures[3]), .finished(finished[3]));
  calibration_case #(.NAME("240k"), .UNTRIMMED_KHZ(240.0))
      case_240 (.clk(clk), .failures(failures[4]), .finished(finished[4]));
  calibration_case #(.NAME("280k_fast_up"), .UNTRIMMED_KHZ(280.0), .SLOPE_RATIO(1.2))
      case_280 (.clk(clk), .failures(failures[5]), .finished(finished[5]));

  // carriers outside the trim range
  calibration_case #(.NAME("30k"), .UNTRIMMED_KHZ(30.0), .EXPECT_FAULT(1), .EXPECT_CODE(63),
                     .DONE_LIMIT_US(200.0))
      case_30 (.clk(clk), .failures(failures[6]), .finished(finished[6]));
  calibration_case #(.NAME("52k_no_reference"), .UNTRIMMED_KHZ(52.0), .EXPECT_FAULT(1),
                     .EXPECT_CODE(63), .DONE_LIMIT_US(200.0))
      case_52 (.clk(clk), .failures(failures[21]), .finished(finished[21]));
  calibration_case #(.NAME("100k"), .UNTRIMMED_KHZ(100.0), .EXPECT_FAULT(1), .EXPECT_CODE(63),
                     .DONE_LIMIT_US(200.0))
      case_100 (.clk(clk), .failures(failures[22]), .finished(finished[22]));
  calibration_case #(.NAME("120k"), .UNTRIMMED_KHZ(120.0), .EXPECT_FAULT(1), .EXPECT_CODE(63),
                     .DONE_LIMIT_US(200.0))
      case_120 (.clk(clk), .failures(failures[7]), .finished(finished[7]));
  calibration_case #(.NAME("420k"), .UNTRIMMED_KHZ(420.0), .EXPECT_FAULT(1), .EXPECT_CODE(0))
      case_420 (.clk(clk), .failures(failures[8]), .finished(finished[8]));

  // carriers that need an end code, just inside and just outside 2%
  calibration_case #(.NAME("134k5_edge"), .UNTRIMMED_KHZ(134.5), .EXPECT_CODE(63))
      case_134 (.clk(clk), .failures(failures[15]), .finished(finished[15]));
  calibration_case #(.NAME("133k_edge"), .UNTRIMMED_KHZ(133.0), .EXPECT_FAULT(1), .EXPECT_CODE(63))
      case_133 (.clk(clk), .failures(failures[16]), .finished(finished[16]));
  calibration_case #(.NAME("392k_edge"), .UNTRIMMED_KHZ(392.0), .EXPECT_CODE(0))
      case_392 (.clk(clk), .failures(failures[17]), .finished(finished[17]));

  // just above the slow bound, so the search runs to the range check at code 63
  calibration_case #(.NAME("130k_above_bound"), .UNTRIMMED_KHZ(130.0), .EXPECT_FAULT(1),
                     .EXPECT_CODE(63), .DONE_AFTER_US(500.0))
      case_130 (.clk(clk), .failures(failures[23]), .finished(finished[23]));

  // no sq, and sq that stops during the search
  calibration_case #(.NAME("no_sq"), .CARRIER(0), .EXPECT_FAULT(1), .EXPECT_CODE(32),
                     .DONE_LIMIT_US(66.0))
      case_no_sq (.clk(clk), .failures(failures[9]), .finished(finished[9]));
  calibration_case #(.NAME("stop"), .UNTRIMMED_KHZ(160.0), .STOP_AT_US(300.0),
                     .EXPECT_FAULT(1), .EXPECT_CODE(32), .DONE_LIMIT_US(368.0))
      case_stop (.clk(clk), .failures(failures[10]), .finished(finished[10]));

  // start-up glitches
  calibration_case #(.NAME("glitch_burst"), .UNTRIMMED_KHZ(200.0), .GLITCH(1), .T_START(12.0))
      case_glitch_burst (.clk(clk), .failures(failures[11]), .finished(finished[11]));
  calibration_case #(.NAME("glitch_first_period"), .UNTRIMMED_KHZ(160.0), .GLITCH(2))
      case_glitch_first (.clk(clk), .failures(failures[12]), .finished(finished[12]));

  calibration_case #(.NAME("irregular_start"), .UNTRIMMED_KHZ(215.0), .GLITCH(3), .T_START(45.0))
      case_irregular (.clk(clk), .failures(failures[18]), .finished(finished[18]));

  // a carrier that never settles, and carriers that start late
  calibration_case #(.NAME("600k_unsettled"), .UNTRIMMED_KHZ(600.0), .EXPECT_FAULT(1),
                     .EXPECT_CODE(32), .DONE_LIMIT_US(100.0))
      case_600 (.clk(clk), .failures(failures[19]), .finished(finished[19]));
  calibration_case #(.NAME("late_start"), .UNTRIMMED_KHZ(180.0), .T_START(50.0))
      case_late (.clk(clk), .failures(failures[20]), .finished(finished[20]));

  // The first edge comes 100 us after reset release, so the stall watchdog
  // ends the search at 64 us with trim back at 32.
  calibration_case #(.NAME("late_start_100us"), .UNTRIMMED_KHZ(180.0), .T_START(101.0),
                     .EXPECT_FAULT(1), .EXPECT_CODE(32), .DONE_AFTER_US(63.0),
                     .DONE_LIMIT_US(66.0))
      case_late_100 (.clk(clk), .failures(failures[24]), .finished(finished[24]));

  // reset in the middle of a search
  calibration_case #(.NAME("reset_mid_search"), .UNTRIMMED_KHZ(240.0), .RESET_AT_US(400.0))
      case_reset (.clk(clk), .failures(failures[13]), .finished(finished[13]));
  calibration_case #(.NAME("reset_mid_search_slow"), .UNTRIMMED_KHZ(140.0), .RESET_AT_US(900.0))
      case_reset_slow (.clk(clk), .failures(failures[14]), .finished(finished[14]));

  initial begin
    int total;
    logic all_finished;

    fork
      begin
        do begin
          #1000;
          all_finished = 1'b1;
          foreach (finished[index]) if (finished[index] !== 1'b1) all_finished = 1'b0;
        end while (!all_finished);
      end
      begin
        #(TIMEOUT_NS);
        $fatal(1, "logic_tb: cases still running after %.0f us", TIMEOUT_NS / 1000.0);
      end
    join_any
    disable fork;

    total = 0;
    foreach (failures[index]) total += failures[index];
    $display("failures = %0d", total);
    $finish;
  end

endmodule
