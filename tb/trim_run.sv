`timescale 1ns/1ps

// One trim search of trim_calibration against carrier_model
module trim_run #(
    parameter real K_UP    = 3.305785,
    parameter real K_DN    = 3.305785,
    parameter real I_HI    = 10.0,
    parameter real I_LO    = 2.0,
    parameter real T_HI    = 0.04,
    parameter real T_LO    = 0.04,
    parameter real I_MID   = 1.0,
    parameter real T_START = 2.0,
    parameter ITUN_FILE = ""
);

  localparam real RESET_RELEASE_NS = 1000.0;
  localparam real TIMEOUT_NS = 20.0e6;
  localparam int SETTLE_PERIODS = 4;
  localparam int MEASURED_PERIODS = 32;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic [5:0] held_code;
  logic fixed = 1'b0;
  logic [5:0] trim, carrier_trim;
  logic done, fault, sq;
  real i_tri;

  always #250 clk = ~clk;

  assign carrier_trim = fixed ? held_code : trim;

  carrier_model #(
      .K_UP(K_UP), .K_DN(K_DN), .I_HI(I_HI), .I_LO(I_LO), .T_HI(T_HI), .T_LO(T_LO),
      .I_MID(I_MID), .T_START(T_START), .ITUN_FILE(ITUN_FILE)
  ) carrier (
      .run(run), .trim(carrier_trim), .sq(sq), .i_tri(i_tri)
  );

  trim_calibration logic_under_test (
      .clk(clk), .rst_n(rst_n), .sq(sq), .trim(trim), .done(done), .fault(fault)
  );

  // search trace for the datasheet
  always @(trim)
    if (!fixed && rst_n) $display("trace %.3f us code %0d", ($realtime - RESET_RELEASE_NS) / 1000.0, trim);

  // frequency over whole periods at the held code
  task automatic measure_khz(output real khz);
    real first;
    repeat (SETTLE_PERIODS) @(posedge sq);
    first = $realtime;
    repeat (MEASURED_PERIODS) @(posedge sq);
    khz = MEASURED_PERIODS * 1.0e6 / ($realtime - first);
  endtask

  initial begin
    integer code;
    real release_time, khz;

    if ($value$plusargs("fixed_code=%d", code)) begin
      fixed = 1'b1;
      held_code = code[5:0];
      run = 1'b1;
      measure_khz(khz);
      $display("model_khz = %.4f", khz);
      $finish;
    end

    run = 1'b1;
    #(RESET_RELEASE_NS);
    rst_n = 1'b1;
    release_time = $realtime;

    wait (done === 1'b1);
    $display("code = %0d", trim);
    $display("fault = %0d", fault);
    $display("done_us = %.3f", ($realtime - release_time) / 1000.0);
    measure_khz(khz);
    $display("model_khz = %.4f", khz);
    $finish;
  end

  initial begin
    #(TIMEOUT_NS);
    $fatal(1, "trim_run: timeout after %.0f us, done %b, sq never settled or stopped",
           TIMEOUT_NS / 1000.0, done);
  end

endmodule
