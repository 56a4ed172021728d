Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand
and from the kit's model files. A second reading of the plan added case S1.
The table keeps each finding, the fix taken and the run that covers it.
Figures in the failing cases are the reviewers' hand calculations. The
specific current in R6 comes from a design-time DC sweep of an nfet_01v8
diode on the schematic. A
cover that does not exist yet is marked as such, and its row stands in the
pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every node that carries a copy of I_C swings by about n U_T ln 5 on
       each ramp, and its charge comes out of I_C. Mirrors sized for a 1%
       switch sigma put the duty cycle near 36%, and smaller ones push the
       frequency sigma past 5%.
     - critical
     - The down current comes from M2B, a twin of M2 on G1 and S2. The up
       copy M8C is scaled to 0.78 of M8 to absorb the gate charge. The dumps
       sit at mid-ramp V_TRI, and cascodes MC2 and MC2B hold the drains of
       M2 and M2B alike.
     - carrier testbench (duty_cycle, slopes up and down) at every corner on
       the schematic; freq_sigma over 30 seeds. The extracted core and the
       300-seed run do not exist yet.
   * - R2
     - A Schmitt decision of 100 ns on a high-impedance node overshoots the
       peak-to-peak budget by 8% and slows the carrier by 7%.
     - major
     - Decision in 50 ns or less at each threshold and corner, through a
       low-impedance comparison node.
     - schmitt testbench (row schmitt_delay, at most 50 ns) and
       peak_to_peak at every corner.
   * - R3
     - A model with one slope is off by 1/(2D) - 1, which is 3.1% at a duty
       cycle of 48.5%.
     - major
     - The model takes both slopes and both delays.
     - carrier testbench prints both slopes. The model, its agreement row
       and its check at codes 16, 32 and 48 are not built yet.
   * - R4
     - With K = 1 the typical carrier runs at 145 to 178 kHz.
     - major
     - K = 1.99 drawn, from the kit's n, the
       gate load on V_TRI and the Schmitt delay, with the MIM kept at 9 pF.
     - freq_typical on the schematic. The extracted core is not drawn yet.
   * - R5
     - At slow_cold the I_tri branch needs 1.37 to 1.49 V of a 1.4 V supply
       unless M8, M9 and their copies are in weak inversion.
     - major
     - M9 at W/L = 100, M8 at W/L = 60 with I_C under 1 uA, V_S1 near
       160 mV with a wide M6.
     - headroom testbench (row headroom, 50 mV or more above V_DSsat with
       I_tri at 13 uA) at every corner; start_up and oscillation_yield at
       slow_cold.
   * - R6
     - With the EKV specific current the loop devices come out four times
       too small, and the loop alone takes 2.2 to 3.6% of frequency sigma.
     - major
     - I_SH extracted from the kit in the UICM convention (0.30 uA per
       square), L = 2 um on M1 to M4.
     - freq_sigma over 30 seeds at slow_cold. The 300-seed run is not built
       yet.
   * - R7
     - A carrier outside the trim range ends at code 0 or 63 with done high
       and fault low.
     - minor
     - fault rises with done when the end code's keep test still points
       outward.
     - Not built yet. The logic testbench must run model carriers at 30,
       120 and 420 kHz and expect done and fault.
   * - S1
     - Temperature and MIM shifts cancel at the judged corners, so every
       trim search ends near code 32. A bias DAC with the 8-unit and 16-unit
       sources swapped leaves codes 24 to 39 unchanged and passes. At ss,
       70 C with the MIM high the carrier needs code 51, and the swapped DAC
       ends near 191 kHz with done high and fault low.
     - major
     - The model testbench must also run each corner at 0 C and 70 C, with
       the block parameters taken at that temperature, and report the worst
       trimmed frequency, done time and agreement. The bias DAC testbench
       sweeps every code and checks monotonicity and DNL on the transistors.
     - bias DAC testbench (every code, every corner). The model testbench
       is not built yet, so the rule stands in the pending list.
