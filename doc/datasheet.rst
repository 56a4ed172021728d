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
     - triangular current, 2 to 10 uA, sourced into the PWM comparator's
       input between 0.3 V and vdd - 0.45 V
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
