// Trim calibration of the luntri carrier
//
// After reset we hold trim at 32 until sq shows three carrier periods that
// agree, then search the six trim bits by successive approximation from code
// 32. Each step counts 2 MHz cycles over 32 carrier periods and keeps its bit
// when the count shows the frequency half a code below still under 200 kHz,
// which rounds the result to the nearest code. A stalled sq, a carrier that
// never settles and a carrier outside the trim range end with fault and done,
// and a carrier too slow for any code does so as soon as it qualifies.

module trim_calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sq,
    output logic [5:0] trim,
    output logic       done,
    output logic       fault
);

  localparam logic [1:0] QUALIFY  = 2'd0;
  localparam logic [1:0] DISCARD  = 2'd1;
  localparam logic [1:0] COUNT    = 2'd2;
  localparam logic [1:0] FINISHED = 2'd3;

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [5:0] TOP_CODE = 6'd63;
  localparam logic [9:0] COUNT_MAX = 10'd1023;

  // A qualifying period must be 4 clocks (2 us) or longer. This rejects the
  // fast bursts that follow a power-up glitch, and still passes a 420 kHz
  // carrier, which must reach the range check.
  localparam logic [9:0] PERIOD_MIN = 10'd4;

  // Range check at the end codes, on the product of the last step. Code 63
  // faults when its own count gives less than 196 kHz (N >= 327, times
  // 190). Code 0 faults when code 1 ran above 210.4 kHz (N <= 304, times
  // 66), which puts code 0 above 204 kHz.
  localparam logic [17:0] TOP_BOUND    = 18'd62129;
  localparam logic [17:0] BOTTOM_BOUND = 18'd20064;

  // Slow carrier, on the last two qualifying periods at code 32. Code 63
  // gives 1.485 times the tuning current of mid code, so a carrier that it
  // can bring to 196 kHz runs at 132 kHz or more and spans at most 31 clocks
  // over two periods. A span of 32 clocks (16 us) or more is below 129 kHz,
  // and every carrier at 125 kHz or less reads at least 32.
  localparam logic [10:0] SLOW_SPAN = 11'd32;

  logic [1:0] state;
  logic [5:0] code;
  logic [5:0] step_bit;
  logic [9:0] count;
  logic [17:0] product;
  logic [9:0] last_period;
  logic [1:0] agreed;
  logic [4:0] periods;
  logic [6:0] idle;

  // synchroniser and edges
  logic [2:0] sq_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sq_sync <= 3'b000;
    else        sq_sync <= {sq_sync[1:0], sq};
  end

  logic rise, toggle;
  assign rise   = sq_sync[1] & ~sq_sync[2];
  assign toggle = sq_sync[1] ^ sq_sync[2];

  // period agreement, within 20% plus one clock of quantisation
  logic [9:0]  difference;
  logic [12:0] scaled_difference;
  logic        agree, plausible;

  assign difference = (count > last_period) ? count - last_period : last_period - count;
  assign scaled_difference = {1'b0, difference, 2'b00} + {3'b000, difference};
  assign agree = scaled_difference <= {3'b000, last_period} + 13'd5;
  assign plausible = count >= PERIOD_MIN;

  // span of the last two periods
  logic [10:0] span;
  logic        too_slow;

  assign span     = {1'b0, last_period} + {1'b0, count};
  assign too_slow = span >= SLOW_SPAN;

  // keep test, N * (64 + 2c) > 320 * (63 + 2c)
  // The product is accumulated alongside the count, which is far smaller
  // than a multiplier. Both restart and saturate together.
  logic [7:0]  scale;
  logic [17:0] bound;
  logic        keep, out_of_range;

  assign scale   = 8'd64 + {1'b0, code, 1'b0};
  assign bound   = 18'd20160 + {3'b000, code, 9'b0} + {5'b00000, code, 7'b0};
  assign keep    = product > bound;
  assign out_of_range = (code == 6'd63 && product > TOP_BOUND) ||
                        (code == 6'd1 && product <= BOTTOM_BOUND);

  // state machine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= QUALIFY;
      code        <= MID_CODE;
      step_bit    <= 6'b100000;
      count       <= 10'd0;
      product     <= 18'd0;
      last_period <= 10'd0;
      agreed      <= 2'd0;
      periods     <= 5'd0;
      idle        <= 7'd0;
      done        <= 1'b0;
      fault       <= 1'b0;
    end else if (state != FINISHED) begin
      idle <= toggle ? 7'd0 : idle + 7'd1;

      // the count runs across the 32 periods of a step
      if (rise && state != COUNT) begin
        count   <= 10'd1;
        product <= {10'd0, scale};
      end else if (count != COUNT_MAX) begin
        count   <= count + 10'd1;
        product <= product + {10'd0, scale};
      end

      case (state)
        QUALIFY: if (rise) begin
          last_period <= count;
          periods     <= periods + 5'd1;

          if (agreed == 2'd0)
            agreed <= 2'd1;
          else if (!plausible)
            agreed <= 2'd1;
          else if (agreed == 2'd1 || !agree)
            agreed <= 2'd2;
          else if (agreed == 2'd2)
            agreed <= 2'd3;
          else if (too_slow) begin
            code  <= TOP_CODE;
            state <= FINISHED;
            done  <= 1'b1;
            fault <= 1'b1;
          end else begin
            state   <= COUNT;
            periods <= 5'd0;
          end

          if (periods == 5'd31 && !(agreed == 2'd3 && plausible && agree)) begin
            state <= FINISHED;
            done  <= 1'b1;
            fault <= 1'b1;
          end
        end

        DISCARD: if (rise) begin
          state   <= COUNT;
          periods <= 5'd0;
        end

        COUNT: if (rise) begin
          periods <= periods + 5'd1;

          if (periods == 5'd31) begin
            if (step_bit[0]) begin
              code  <= keep ? code : code & ~step_bit;
              state <= FINISHED;
              done  <= 1'b1;
              fault <= out_of_range;
            end else begin
              code     <= (keep ? code : code & ~step_bit) | (step_bit >> 1);
              step_bit <= step_bit >> 1;
              state    <= DISCARD;
            end
          end
        end

        default: ;
      endcase

      // stalled carrier, 128 clocks (64 us) without an edge
      if (!toggle && idle == 7'd127) begin
        state <= FINISHED;
        code  <= MID_CODE;
        done  <= 1'b1;
        fault <= 1'b1;
      end
    end
  end

  assign trim = code;

endmodule
