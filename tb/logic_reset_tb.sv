`timescale 1ns/1ps

// Reset test of trim_calibration: every output bit must be known after reset
module logic_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic sq = 1'bx;
  logic [5:0] trim;
  logic done, fault;
  int unknown, samples;

  always #250 clk = ~clk;

  trim_calibration dut (
      .clk(clk), .rst_n(rst_n), .sq(sq), .trim(trim), .done(done), .fault(fault)
  );

  task automatic sample(input string phase);
    logic [7:0] outputs;
    outputs = {trim, done, fault};
    samples++;
    foreach (outputs[bit_index]) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %s at %.1f us: trim %b, done %b, fault %b",
                 phase, $realtime / 1000.0, trim, done, fault);
      end
    end
  endtask

  // sq as a 200 kHz square once the carrier runs
  logic carrier = 1'b0;
  always #2500 if (carrier) sq = ~sq;

  initial begin
    unknown = 0;
    samples = 0;

    // Power-up: reset and sq are unknown until the reset is asserted
    #1200 rst_n = 1'b0;
    #10 sample("reset asserted");
    repeat (4) @(negedge clk) sample("in reset, sq unknown");

    // No carrier after release
    sq = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (200) @(negedge clk) sample("no carrier");

    // Reset again, then a running carrier through a whole search
    rst_n = 1'b0;
    #10 sample("second reset");
    @(negedge clk) rst_n = 1'b1;
    carrier = 1'b1;
    repeat (2400) @(negedge clk) sample("search");

    // Reset while the clock is stopped must still clear the outputs
    rst_n = 1'b0;
    #10 sample("reset without clock edge");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
