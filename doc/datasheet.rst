luntri datasheet
================

luntri is a 200 kHz triangular-current carrier for the class-D audio PWM of
a low-power sky130 microcontroller. A MOS translinear loop in weak inversion
turns the voltage on a 9 pF MIM capacitor into a current that ramps linearly
between 2 and 10 uA, a current-mode Schmitt trigger reverses the ramp at
those two levels, and an output mirror copies the ramp into the PWM
comparator's input. A 6-bit DAC on the loop's tuning current sets the
frequency, and a small state machine on the 2 MHz system clock finds the
trim code nearest to 200 kHz after reset. It runs from 1.4 to 1.95 V and
0 to 70 C, from a 1 uA reference.

Block diagram
-------------

::

    iref ──► bias_dac ──┬─ I_ref1, I_ref2 ───────────┐
    trim[5:0] ──►       ├─ I_tun(code) ──────────────┤
         ▲              └─ threshold and bias feed ──┼─────────────┐
         │                                           ▼             │
         │          ┌────────────── luntri_core ─────────────────┐ │
         │          │ translinear_loop ── I_tri ──┬──────────────┼─┼──► output_mirror ──► iout
         │          │  M1..M9, M2B                ▼              │ │
         │          │      │ I_C            schmitt_trigger ◄────┼─┘
         │          │      ▼                 │ dir       │ sq    │
         │          │ current_switch ◄───────┘           │       │
         │          │      │ ±I_C                        │       │
         │          │ V_TRI ── 9 pF cap_mim_m3_1         │       │
         │          └────────────────────────────────────┼───────┘
         │                                               ▼
         └──────────── trim_calibration (2 MHz clk, rst_n) ──► done, fault

In the loop, M1 to M4 hold I_tri · I_C = I_ref · I_tun · K, and the capacitor
current ±I_C makes V_TRI ramp by about 55 mV, so I_tri ramps at
dI_tri/dt = ±I_ref · I_tun · K / (nU_T · C). The trim code scales I_tun
from 0.5 to 1.48 times its mid-code value, 1/64 per LSB. The design and its
verification are described in doc/calibration.rst (trim logic), doc/model.rst
(real-number model), doc/layout.rst (drawn core) and doc/flow.rst (logic
flow). doc/design_review.rst and doc/design_notes.rst keep the review
findings and the failures met on the way.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.4 to 1.95 V
   * - vss
     - ground
     -
   * - iref
     - input
     - 1 uA reference, drawn out of the pin
   * - trim0 to trim5
     - input
     - trim code, CMOS levels of vdd, trim5 the MSB, 32 is mid code
   * - iout
     - output
     - triangular current, sourced into the PWM comparator's input between
       0.3 V and vdd - 0.45 V. It turns near 10 uA at the top and below 2 uA
       at the bottom, because the ramp runs on past each Schmitt threshold
       while the trigger decides and the switch reverses. Its peak to peak
       is given under Electrical characteristics.
   * - sq
     - output
     - CMOS square, high while the current rises
   * - clk
     - input (logic)
     - 2 MHz system clock, to trim_calibration only
   * - rst_n
     - input (logic)
     - reset of trim_calibration, active low, asserted asynchronously and
       released from a register on clk
   * - done, fault
     - output (logic)
     - search finished; carrier stalled, unsettled or outside the trim range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.4 to 1.95 V, ramped in 10 us or less at power-up
   * - Temperature
     - 0 to 70 C
   * - Reference
     - 1 uA sink, fed in the testbenches by an nfet_01v8 mirror that ramps
       with the supply, with 1 pF on the pin
   * - iout load
     - diode-connected nfet_01v8 (W 4 um, L 1 um) with 200 fF
   * - sq load
     - sky130_fd_sc_hd__dfxtp_1 D pin and 20 fF
   * - trim drive
     - sky130_fd_sc_hd__buf_1 cells

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.4 V, 0 C, res
and cap high) and fast_hot (ff, 1.95 V, 70 C, res and cap low), and each is
also run at 0 C and 70 C where a row asks for the temperature range.

Electrical characteristics
--------------------------

The figures come from one ``signoff run signoff/luntri.toml`` at commit
00ccc33, at mid code (32) unless the row says otherwise. Min and max are taken over the three corners,
and over 0 C and 70 C where the conditions say so; typ is the typical
corner. The source column says what was simulated: the extracted core is
luntri_core from its Magic layout (capacitance only) with bias_dac and
output_mirror as schematics, the schematic rows simulate one block alone,
and the model rows run carrier_model.sv with parameters fitted to the
extracted core at the same corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Frequency
     - 1.8 V, 27 C
     -
     - 198.2 kHz
     -
     - 190 to 210 kHz
     - carrier, extracted core
   * - Frequency, untrimmed
     - every corner, 0 C and 70 C
     - 164.5 kHz
     - 198.2 kHz
     - 230.7 kHz
     - 140 to 280 kHz
     - carrier, extracted core
   * - Peak to peak of iout
     - every corner, 0 C and 70 C
     - 8.58 uA
     - 8.65 uA
     - 8.71 uA
     - 6.8 to 9.2 uA
     - carrier, extracted core
   * - Duty cycle
     - every corner, 0 C and 70 C
     - 48.46%
     - 49.29%
     - 50.37%
     - 48.5 to 51.5%, **missed** at fast_hot and 0 C
     - carrier, extracted core
   * - Deviation from a straight line, central 80% of each ramp
     - typical
     -
     - 2.15%
     -
     - at most 4% of peak to peak
     - carrier, extracted core
   * - Supply current
     - 1.8 V, 27 C
     -
     - 32.8 uA
     -
     - at most 60 uA
     - carrier, extracted core
   * - Frequency sigma over mean
     - slow_cold, 30 seeds
     -
     - 2.16%
     -
     - at most 5%
     - carrier, extracted core
   * - Samples that oscillate
     - slow_cold, 30 seeds
     -
     - 30 of 30
     -
     - all
     - carrier, extracted core
   * - Start-up after a 10 us supply ramp
     - every corner
     - 1.17 us
     - 2.27 us
     - 8.05 us
     - at most 20 us
     - startup, extracted core
   * - Phase margin, follower loops
     - I_tri at 2 and 10 uA, every corner
     - 68.0 deg
     - 75.4 deg
     -
     - at least 45 deg
     - stability, schematic
   * - Trimmed frequency
     - every corner at its own temperature, 0 C and 70 C
     - 198.64 kHz
     - 200.91 kHz
     - 200.91 kHz
     - 196 to 204 kHz
     - model
   * - Time from reset release to done
     - as above
     - 955 us
     - 1059 us
     - 1077 us
     - at most 1500 us
     - model
   * - Transistor frequency at the chosen code against the model
     - as above
     - 0.00%
     - 0.18%
     - 0.23%
     - at most 3%
     - model and extracted core
   * - Frequency at 1.2 V (stretch)
     - typical
     -
     - 136.7 kHz
     -
     - 140 to 280 kHz, **missed**
     - carrier, extracted core
   * - Output current noise, 1 kHz
     - I_tri held at 6 uA, every corner
     - 40.5 pA/√Hz
     - 44.1 pA/√Hz
     - 46.8 pA/√Hz
     - estimate
     - noise, schematic
   * - Output current noise, 20 Hz to 20 kHz
     - as above
     - 3.42 nA rms
     - 3.71 nA rms
     - 3.92 nA rms
     - estimate
     - noise, schematic

The noise lines are an estimate from an ngspice .noise analysis (``signoff
sim signoff/luntri.toml noise`` at the three corners) with V_TRI held by a
source at the level that gives 6 uA, because ngspice has no periodic noise
analysis and its devices are silent in transient. They hold the noise of
the reference fixture, the bias DAC, the loop and the output mirror at one
point of the ramp, not the jitter of the carrier's turns. The typical trim
figures are those of typical at 27 C, and the time to done and the
agreement rows take the worst of the three temperatures of each corner.

Trim at every corner and temperature
------------------------------------

The model testbench fits the model to the extracted core at each corner and
temperature, runs the trim search in Icarus against it, and simulates the
transistors at the chosen code (same run as above).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Untrimmed
     - Code
     - Trimmed, model
     - Transistors at the code
     - Agreement
     - Done
   * - typical
     - 27 C
     - 198.21 kHz
     - 33
     - 200.91 kHz
     - 200.91 kHz
     - 0.00%
     - 955 us
   * - typical
     - 0 C
     - 208.01 kHz
     - 29
     - 199.47 kHz
     - 199.63 kHz
     - 0.08%
     - 1059 us
   * - typical
     - 70 C
     - 183.41 kHz
     - 39
     - 200.77 kHz
     - 200.40 kHz
     - 0.18%
     - 1016 us
   * - slow_cold
     - 0 C
     - 184.92 kHz
     - 38
     - 199.87 kHz
     - 199.76 kHz
     - 0.05%
     - 1007 us
   * - slow_cold
     - 70 C
     - 164.42 kHz
     - 48
     - 199.44 kHz
     - 199.00 kHz
     - 0.22%
     - 1035 us
   * - fast_hot
     - 70 C
     - 203.58 kHz
     - 31
     - 200.90 kHz
     - 200.89 kHz
     - 0.01%
     - 1077 us
   * - fast_hot
     - 0 C
     - 230.48 kHz
     - 22
     - 198.64 kHz
     - 199.10 kHz
     - 0.23%
     - 1009 us

No search ended with fault. Model carriers spread from 140 to 280 kHz on
each corner's own fitted DAC trim to within 1.19% (typical), 0.75%
(slow_cold) and 0.71% (fast_hot) of 200 kHz, none with fault (row
trim_range). At typical the model is within 0.28% of the transistors at
codes 16, 32 and 48.

Block figures
-------------

These rows are the project's own, from the same run. The carrier rows
simulate the extracted core, the others one block on its schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Reversal of iout within a turn
     - every corner
     - 0.00%
     - 0.004%
     - 0.04%
     - at most 1% of peak to peak
     - carrier, extracted core
   * - Duty cycle over mismatch
     - slow_cold, 30 seeds
     - 49.44%
     -
     - 50.90%
     - 48.5 to 51.5%
     - carrier, extracted core
   * - Peak to peak over mismatch
     - slow_cold, 30 seeds
     - 8.31 uA
     -
     - 9.07 uA
     - 6.8 to 9.2 uA
     - carrier, extracted core
   * - Frequency change from 1.4 to 1.95 V
     - typical process, 27 C
     -
     - 1.90%
     -
     - at most 3%
     - supply, extracted core
   * - Duty cycle at 1.4, 1.8 and 1.95 V
     - typical process, 27 C
     - 49.15%
     -
     - 49.67%
     - 48.5 to 51.5%
     - supply, extracted core
   * - Headroom above V_DSsat, I_tri at 13 uA
     - every corner
     - 76.7 mV
     - 81.2 mV
     - 89.0 mV
     - at least 50 mV
     - headroom, schematic
   * - Schmitt decision delay, 2 and 5 uA/us
     - every corner
     - 15.9 ns
     - 46.4 ns
     - 48.5 ns
     - at most 50 ns
     - schmitt, schematic
   * - Schmitt upper threshold
     - every corner
     - 9.830 uA
     - 9.948 uA
     - 10.029 uA
     - 9.7 to 10.3 uA
     - schmitt, schematic
   * - Schmitt lower threshold
     - every corner
     - 1.997 uA
     - 2.006 uA
     - 2.028 uA
     - 1.94 to 2.06 uA
     - schmitt, schematic
   * - Schmitt thresholds over mismatch, 3 sigma about the mean
     - slow_cold, 30 seeds
     - 9.33 and 1.858 uA
     -
     - 10.70 and 2.248 uA
     - inside the threshold rows, **missed**
     - schmitt, schematic
   * - sq edges in each threshold crossing
     - every corner, and slow_cold over 30 seeds
     - 1
     -
     - 1
     - exactly 1
     - schmitt, schematic
   * - Schmitt trigger supply current
     - typical
     -
     - 7.58 uA
     -
     - at most 8 uA
     - schmitt, schematic
   * - sq pulses under 100 ns after the supply passes 90%
     - every corner
     -
     - 0
     -
     - 0
     - startup, extracted core
   * - Tuning DAC DNL, codes 0 to 63
     - every corner
     - 0.008 LSB
     - 0.016 LSB
     - 0.037 LSB
     - at most 0.5 LSB
     - dac, schematic
   * - DAC DNL at the mid-code carry, 3 sigma about the mean
     - typical, 30 seeds
     - -0.36 LSB
     -
     - 0.35 LSB
     - -0.5 to 0.5 LSB
     - dac, schematic
   * - Output mirror gain error, 2 to 10 uA
     - every corner
     - 0.10%
     - 0.82%
     - 1.47%
     - at most 2%
     - mirror, schematic

Curves
------

The curves are drawn by ``python3 -m luntri.plots`` (``make plots``) from
the run folders of the signoff run above.

.. figure:: carrier_corners.png

   iout over two settled periods at the three corners (carrier testbench,
   extracted core).

.. figure:: frequency_code.png

   Frequency against trim code: the fitted model at each corner's own
   temperature, with the transistor carrier (circles) at code 32, at the
   chosen code and, at typical, at codes 16 and 48 (model testbench).

.. figure:: frequency_temperature.png

   Untrimmed frequency at mid code against temperature (carrier testbench,
   extracted core).

.. figure:: trim_search.png

   Trim code during the search at typical and 27 C, from reset release to
   done (model testbench, Icarus).

Layout
------

The core (loop, switch, Schmitt trigger and the 9 pF capacitor) measures
150.6 by 123.1 um, 18,534 um² (luntri_core.area_um2 in ``signoff run
signoff/luntri_core.toml`` at commit a635851), and passes DRC, LVS and
extraction there, with its carrier at 184.9 to 203.5 kHz over the three
corners (row core_frequency, extracted core, in the clean-clone CI run at
commit 9bb951b). doc/layout.rst
describes its floorplan and matching. The trim logic, placed and routed on
sky130hd by the stock OpenROAD flow, is 131.8 by 131.8 um with 917 cells,
routed with no violation, with a worst setup slack of 8.59 ns and a worst
hold slack of 0.114 ns at its slow and fast corners with a 5% derate (flow
bench of the signoff run of signoff/luntri.toml above).

.. figure:: luntri_core.png

   The drawn core (layout/plot.py).

Known limitations
-----------------

Three rows miss and are listed in signoff/pending and doc/design_notes.rst.
The duty cycle at fast_hot and 0 C is 48.46%, below 48.5%, because the
trigger's lower decision (about 45 ns there) comes later than its upper one
(about 15 ns) and the up ramp is steepest near the bottom. Over 30 mismatch
samples at slow_cold the trigger's thresholds spread with sigmas of about
2.3% (upper) and 3.3% (lower), mostly the half copy of I_tri against M9,
so their three-sigma bands leave the threshold rows; the carrier's peak to
peak over the same samples still holds its row (at most 9.07 uA). The
trigger's decision delay holds its 50 ns row at the three corners but
spans -2.9 to 67.6 ns over mismatch at slow_cold (Schmitt testbench,
schematic). At 1.2 V (stretch) the carrier runs at 136.7 kHz, because M9
alone needs about 1.1 V of V_SG at slow corners.
