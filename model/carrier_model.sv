`timescale 1ns/1ps

// Real-number model of the luntri carrier
//
// I_tri ramps up at s_up = K_UP * I_tun(trim) and down at s_dn = K_DN * I_tun(trim).
// The trigger decides at I_HI and I_LO and reverses the ramp T_HI or T_LO later,
// so the ramp turns at I_HI + s_up * T_HI and at I_LO - s_dn * T_LO. We step from
// turn to turn: each event computes the time to the next turn exactly, and a change
// of trim restarts that computation from the current value with the new slopes.
// I_tun comes from ITUN_FILE when it is set (64 lines, one real in uA each, code 0
// first, read with $fscanf "%f"), and otherwise from I_MID * (0.5 + code / 64).
// Currents are in uA, times in us and slopes in uA/us. sq is high while I_tri
// rises. The i_tri port is a real output port, exact at every turn and refreshed
// every 10 ns in between.

module carrier_model #(
    parameter real K_UP    = 3.305785,
    parameter real K_DN    = 3.305785,
    parameter real I_HI    = 10.0,
    parameter real I_LO    = 2.0,
    parameter real T_HI    = 0.04,
    parameter real T_LO    = 0.04,
    parameter real I_MID   = 1.0,
    parameter real T_START = 2.0,
    parameter ITUN_FILE = ""
) (
    input  wire       run,
    input  wire [5:0] trim,
    output logic      sq,
    output real       i_tri
);

  real itun_table [0:63];
  real base_current;
  real base_time;
  real slope;
  real turn_level;
  real wait_ns;
  logic running;
  logic turned;

  function automatic real itun(input logic [5:0] code);
    if (ITUN_FILE != "") return itun_table[code];
    return I_MID * (0.5 + code / 64.0);
  endfunction

  // I_tun table
  initial begin
    integer file, line, matched;
    if (ITUN_FILE != "") begin
      file = $fopen(ITUN_FILE, "r");
      if (file == 0) $fatal(1, "carrier_model: cannot open %s", ITUN_FILE);
      for (line = 0; line < 64; line = line + 1) begin
        matched = $fscanf(file, "%f", itun_table[line]);
        if (matched != 1) $fatal(1, "carrier_model: %s has no value for code %0d", ITUN_FILE, line);
      end
      $fclose(file);
    end
  end

  // ramp from turn to turn
  initial begin
    sq = 1'b0;
    i_tri = 0.0;
    running = 1'b0;
    base_current = 0.0;
    base_time = 0.0;
    slope = 0.0;

    forever begin
      wait (run === 1'b1);
      #(T_START * 1000.0);

      if (run === 1'b1) begin
        base_current = I_LO;
        base_time = $realtime;
        i_tri = I_LO;
        sq = 1'b1;
        running = 1'b1;

        while (run === 1'b1) begin
          if (sq) begin
            slope = K_UP * itun(trim);
            turn_level = I_HI + slope * T_HI;
          end else begin
            slope = -K_DN * itun(trim);
            turn_level = I_LO + slope * T_LO;
          end

          // A ramp that has no slope, or has already passed its turn after a
          // trim change, is handled here rather than by a zero or negative delay.
          if (slope == 0.0) wait_ns = 1.0e12;
          else wait_ns = (turn_level - base_current) / slope * 1000.0;
          if (wait_ns < 0.0) wait_ns = 0.0;

          turned = 1'b0;
          fork
            begin
              #(wait_ns);
              turned = 1'b1;
            end
            @(trim);
            @(run);
          join_any
          disable fork;

          if (turned) begin
            base_current = turn_level;
            sq = ~sq;
          end else begin
            base_current = base_current + slope * ($realtime - base_time) / 1000.0;
          end
          base_time = $realtime;
          i_tri = base_current;
        end

        running = 1'b0;
        sq = 1'b0;
        i_tri = 0.0;
      end
    end
  end

  // readout between turns
  always #10 if (running) i_tri = base_current + slope * ($realtime - base_time) / 1000.0;

endmodule
