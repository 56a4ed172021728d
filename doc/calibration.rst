Trim calibration
================

trim_calibration (rtl/trim_calibration.sv) sets the carrier's trim code
once after reset. It waits until sq shows a running carrier, then finds the
six trim bits by successive approximation from code 32, counting 2 MHz clock
cycles over 32 carrier periods at each trial code. The result is the code
nearest to 200 kHz, held with done high until the next reset. The logic
runs on the 2 MHz clock alone and takes sq through a two-flop synchroniser.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 2 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sq
     - input
     - carrier square, asynchronous, high while the current rises
   * - trim[5:0]
     - output
     - trim code to the bias DAC, 32 from reset
   * - done
     - output
     - search finished, code held
   * - fault
     - output
     - the carrier stalled, never settled or lies outside the trim range;
       rises together with done

Operation
---------

The state machine has four states.

.. list-table::
   :header-rows: 1

   * - State
     - trim
     - Leaves on
   * - QUALIFY
     - 32
     - the third of three sq periods that agree (to COUNT, or to FINISHED
       when they are too slow)
   * - COUNT
     - trial code
     - the 32nd sq rise (to DISCARD, or to FINISHED after the last bit)
   * - DISCARD
     - trial code
     - the next sq rise (to COUNT)
   * - FINISHED
     - final code, 63 for a slow carrier, or 32 after a stall
     - reset only

The registers are listed below. All of them are cleared or preset by rst_n,
so every output is defined from the moment reset is asserted.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Use
   * - sq_sync
     - 3
     - 0
     - synchroniser and the previous sample, for edges
   * - state
     - 2
     - QUALIFY
     -
   * - code
     - 6
     - 32
     - trial code, drives trim
   * - step_bit
     - 6
     - 100000
     - bit under test
   * - count
     - 10
     - 0
     - clock cycles, saturating at 1023
   * - product
     - 18
     - 0
     - count times (64 + 2c), accumulated with the count
   * - last_period
     - 10
     - 0
     - previous period while qualifying
   * - agreed
     - 2
     - 0
     - qualification progress
   * - periods
     - 5
     - 0
     - sq rises in a count, or while qualifying
   * - idle
     - 7
     - 0
     - clock cycles since the last sq edge
   * - done, fault
     - 1 each
     - 0
     -

Qualification
-------------

A power-up can give sq a short pulse and a burst of fast edges before the
carrier settles (finding R17 of the design review). We therefore measure
each sq period from rise to rise and start the search only after three
consecutive periods that agree. A period agrees with the one before when
they differ by at most 20% plus one clock cycle. The extra cycle covers the
quantisation of a short period: a 420 kHz carrier reads 4 or 5 cycles,
which differ by 25%. A period that reads under 4 cycles does not count
towards qualification, so a glitch burst at 0.85 us half-periods, which
reads 3 and 4 cycles in turn, never gives three plausible periods in a row.
Any period above 1.5 us can read 4 cycles, so a steady burst at 2 us can
still qualify. If 32 rises pass without three agreeing periods, the search
ends with fault.

The qualifying periods also bound the carrier from below. Code 63 gives
95/64 = 1.485 times the tuning current of mid code, and the frequency rises
at most in proportion (the decision delays make it rise a little less). A
carrier that code 63 can bring to 196 kHz therefore runs at 132 kHz or more
at code 32, with a period of at most 7.58 us (15.2 cycles). We add the last
two qualifying periods and end the search at once, with done, fault and
trim 63, when they span 32 cycles (16 us) or more. Two periods of 15.2
cycles read 30 or 31, so such a carrier never trips the bound. A reading of
32 means a carrier below 129 kHz, and every carrier at 125 kHz or less reads
at least 32. Between 125 and 129 kHz the reading depends on the phase of sq,
and a carrier that passes runs the full search and faults at the range check
of code 63, which brings it to 191.6 kHz at most.

We use two periods because one period reads to a whole cycle, about 6% at
16 cycles, which would either put a 133 kHz carrier at risk or let carriers
as slow as 117.6 kHz through. The count at code 32 is finer but needs 32
periods, 320 us at 100 kHz. With a missing reference the whole carrier runs
at about 52 kHz (38.5 cycles a period), so it now ends after four sq rises
instead of walking to code 63 through six full counts.

Counting and search
-------------------

The count of a step starts on an sq rise and stops on the 32nd rise after
it, so at 200 kHz it reads N = 320. The first step runs at code 32 straight
after qualification. Every later trial code is set at the end of a count,
and the period that follows is discarded because the trim DAC and the ramp
settle within it.

The bit under test is kept when the frequency half a code below the trial
code is still under 200 kHz. With the DAC's tuning current proportional to
32 + c, this is

    keep bit  ⇔  N(c) · (64 + 2c) > 320 · (63 + 2c)

and the search then ends at the code nearest to 200 kHz, instead of the
highest code below it. The product on the left is accumulated alongside the
count, adding 64 + 2c at each clock cycle, because that is much smaller than
a multiplier.

As an example, take a carrier that needs code 21 (the 240 kHz carrier of
the testbench runs at 200.07 kHz there). At the last step the trial code is
21 and the bound is 320 · 105 = 33,600. The count reads 320, and
320 · 106 = 33,920 is above the bound, so bit 0 is kept. The bit would be
cleared below 317 counts, which is a carrier above about 201.9 kHz at code
21 and therefore above 200 kHz at code 20.5.

A search takes about 200 carrier periods, 0.94 ms at 200 kHz and 1.11 ms
for the 140 kHz carrier of the testbench. A count of 1023 saturates, which
is 32 periods at 62.5 kHz, and reads as "keep". A carrier that passes the
slow bound runs at 125 kHz or more at code 32, and so at 62.5 kHz or more
even at code 0.

Faults
------

.. list-table::
   :header-rows: 1

   * - Case
     - Detected by
     - trim at done
   * - sq stalled
     - 128 clock cycles (64 us) without an sq edge, in any state but FINISHED
     - 32
   * - sq never settles
     - 32 rises without three agreeing periods
     - 32
   * - carrier above the trim range
     - final code 0 and N(1) ≤ 304, so code 1 ran above 210.4 kHz and code 0
       stays above 204 kHz
     - 0
   * - carrier below the trim range
     - final code 63 and N(63) ≥ 327, so code 63 runs below 196 kHz
     - 63
   * - carrier too slow for any code
     - two qualifying periods that span 32 cycles (16 us) or more, so below
       129 kHz at code 32
     - 63

The range checks flag an end code that leaves the carrier outside 200 kHz
within 2%, to the resolution of one count (about 0.3%, so the edge lies
between 195.7 and 196.3 kHz with the phase of sq), using the count of the
last step, so no extra count is needed.
They compare the accumulated product N · (64 + 2c) of that step with 62,129
at code 63 and 20,064 at code 1. A first version applied the keep test half
a code beyond the end code, and so raised fault on a 140 kHz carrier that
code 63 trimmed to 199.3 kHz.

The stall watchdog runs from reset release, so it also ends the search when
the carrier needs more than 64 us to give its first sq edge. Done and fault
then rise with trim at 32, and the carrier that starts afterwards is ignored
until the next reset. A carrier that starts 100 us after reset release
therefore ends with done and fault about 64 us after reset release, and
rst_n must be held until the carrier runs when it can start that late. The
extracted core starts within 8.08 us of a 10 us supply ramp (luntri
datasheet, Electrical characteristics), well inside the 64 us.

Reset
-----

rst_n clears every register asynchronously, and a reset in the middle of a
search starts a new one from qualification. The reset test drives rst_n and
sq unknown at power-up, then checks every output bit on each clock cycle
after reset, with no carrier, through a whole search, and after a reset
without a clock edge. It runs on the RTL and on Yosys's generic gates.

Carrier model
-------------

carrier_model (model/carrier_model.sv) is the carrier in real numbers. I_tri
rises at s_up = K_UP · I_tun(c) and falls at s_dn = K_DN · I_tun(c), and it
turns at I_HI + s_up · T_HI and I_LO − s_dn · T_LO. Its frequency is
therefore

    f(c) = 1 / (P / s_up + P / s_dn),  with  P = I_HI − I_LO + s_up · T_HI + s_dn · T_LO

The model steps from turn to turn and computes each turn time exactly, to
the 1 ps resolution of the simulator. A trim change restarts the ramp from
its present value with the new slopes. I_tun comes from a file of 64 lines
(code 0 first) when ITUN_FILE is set, else I_MID · (0.5 + c / 64).

.. list-table::
   :header-rows: 1

   * - Parameter or port
     - Default
     - Description
   * - K_UP, K_DN
     - 3.305785
     - slope in uA/us per uA of I_tun
   * - I_HI, I_LO
     - 10, 2
     - static thresholds (uA)
   * - T_HI, T_LO
     - 0.04, 0.04
     - decision delays (us)
   * - I_MID
     - 1.0
     - I_tun at code 32 without a table (uA)
   * - T_START
     - 2.0
     - from run rising to the first sq edge (us)
   * - ITUN_FILE
     - empty
     - I_tun table, one real in uA a line, read with $fscanf "%f"
   * - run
     - input
     - supply up; sq stays low and I_tri at 0 while it is low
   * - trim[5:0]
     - input
     - trim code
   * - sq
     - output
     - high while I_tri rises
   * - i_tri
     - output real
     - I_tri in uA, exact at each turn and refreshed every 10 ns

The defaults give 200.0 kHz at code 32 with 8.26 uA peak to peak, and
101.6 to 292.3 kHz over the codes.

tb/trim_run.sv runs one search with every model parameter passed through
(``iverilog -g2012 -P trim_run.K_UP=3.1 -P trim_run.ITUN_FILE="\"itun.txt\""``).
Once done rises it prints code, fault, done_us from reset release and
model_khz over 32 periods at the held code. With ``+fixed_code=N`` it
holds trim at N and prints model_khz only. A run without done in 20 ms ends
in $fatal.

Testbench
---------

``python3 -m luntri.logic_bench`` (or ``make logic``) compiles and runs the
self-checking testbench tb/logic_tb.sv and the reset test, and prints
failures and unknown_outputs for the logic_bench and logic_reset rows.
Every case runs a separate carrier and logic, side by side in one
simulation. A trimmed case must end at the nearest code by the rounding
rule (or its neighbour, when the midpoint between them lies within 1 kHz of
200 kHz), within 2% of 200 kHz on the model's sq, with fault low and done
within 1.5 ms of reset release. Both 160 kHz carriers end on such a
neighbour, code 48 at 198.7 kHz, because the frequency at code 48.5 is
199.9 kHz and a count of 32 periods resolves about 0.3%. A case that
expects fault must also hold trim, done and fault for 400 clock cycles
(200 us) after done.

.. list-table::
   :header-rows: 1

   * - Case
     - Carrier at code 32
     - Expected
   * - 140k, 160k_slow_up, 200k, 200k_fast_up, 240k, 280k_fast_up
     - 140 to 280 kHz, K_UP / K_DN of 0.8, 1.3 and 1.2 in the named cases
     - trimmed, codes 60, 48, 32, 32, 21 and 13
   * - 30k, 52k_no_reference, 100k, 120k
     - 30, 52, 100 and 120 kHz
     - code 63 and fault from the slow bound, within 200 us
   * - 130k_above_bound
     - 130 kHz, just above the slow bound
     - code 63 and fault from the range check, done after 500 us
   * - 420k
     - 420 kHz
     - code 0 and fault
   * - no_sq
     - none
     - code 32 and fault within 66 us
   * - stop
     - 160 kHz, stopped 300 us after reset release
     - code 32 and fault within 68 us of the stop
   * - glitch_burst
     - 200 kHz from 12 us, a 127 ns pulse and four fast periods before it
     - trimmed as 200k
   * - glitch_first_period
     - 160 kHz with a 127 ns pulse in its first high half
     - trimmed as 160k
   * - irregular_start
     - 215 kHz from 45 us, after pulses 3.0, 3.2, 9.0 and 4.0 us apart
     - code 27, which needs the full three-period qualification
   * - 134k5_edge, 133k_edge, 392k_edge
     - carriers that need an end code, inside and outside 2% of 200 kHz
     - code 63 without and with fault, code 0 without fault
   * - 600k_unsettled
     - 600 kHz, periods too short to qualify
     - code 32 and fault
   * - late_start
     - 180 kHz whose first edge comes 49 us after reset release
     - trimmed, no fault from the 64 us watchdog
   * - late_start_100us
     - 180 kHz whose first edge comes 100 us after reset release
     - code 32 and fault from the watchdog, done between 63 and 66 us
   * - reset_mid_search, reset_mid_search_slow
     - 240 and 140 kHz, reset at 400 and 900 us
     - outputs at 32, 0, 0 in reset, then a full new search

The planted fault tests/faults/keep_rounding.patch drops the rounding and
keeps a bit whenever N(c) > 320. The search then truncates, and five cases
fail on their code.

In ``signoff sim signoff/luntri.toml logic --corner typical`` at commit
31042eb plus the slow bound (Icarus), failures and unknown_outputs were both
0. The slow carriers reached done with fault at 102.25 us (30k), 59.75 us
(52k_no_reference), 32.25 us (100k) and 27.25 us (120k).
130k_above_bound faulted at 1187.25 us through the full search, and
late_start_100us faulted at 63.75 us with trim 32. Every trimmed case ended
at the same code and done time as with the logic of commit 31042eb.
