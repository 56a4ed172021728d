Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The first cut of the whole carrier was then read
the same way, with its netlists, testbenches and the waveforms of its
sign-off run (rows R8 to R20), and the drawn core with the model and the
logic after it (rows R21 to R25), then the slow-carrier bound and the
first loop-free trigger (rows R26 and R27). They worked concrete cases
through it by hand and from the kit's model files. A second reading of the plan added case S1.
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
     - model testbench: model_agreement at every corner, and row
       model_codes (at most 3% at codes 16, 32 and 48, typical); pytest
       cases with unequal slopes in both orders (tests/test_model_bench.py)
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
     - fault rises with done when the end code leaves the carrier outside
       200 kHz within 2%.
     - row logic_bench: the logic testbench runs model carriers at 30, 120
       and 420 kHz and expects done and fault, and carriers at 133, 134.5
       and 392 kHz on either side of the 2% edge; row trim_range_faults
       (no fault on model carriers from 140 to 280 kHz on each corner's
       DAC)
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
     - bias DAC testbench (every code, every corner); the model testbench
       trims every corner at its own temperature and at 0 C and 70 C. The
       swap still trims to 197.6 kHz at worst there, because those
       carriers need codes 24 to 48, so the model testbench also trims
       model carriers from 140 to 280 kHz on each corner's fitted DAC (row
       trim_range, at most 2%), and fault_dac_bit_swap fails that row.
   * - R8
     - The dump replica returned the steered capacitor currents into S1, so
       S1 stepped by about 2 I_C at every reversal and iout moved 0.28 uA
       (3.4% of peak to peak) against its new direction at the trough.
       Once the dump was moved, S1 still stepped by about 7 mV at each
       trough: G1 was a 1 uA diode, and the gate capacitance of M2 and M2B
       coupled the slope of S2 into it.
     - critical
     - The dumps return to vss through the diode MD in the current switch,
       outside the loop. G1 is fed 4 uA, with M5 four times wider, so its
       impedance is a quarter.
     - row turn_reversal (at most 1% at every corner) from the carrier
       testbench, with measurement tests on triangles with a planted notch
       at the trough and at the peak. It holds on the schematic (0.07% at
       most over 300 seeds) and on the extracted core (0.20 to 0.41%) once
       the trunk of the copy's cascode gate kg was moved away from dirb in
       the trigger's layout
   * - R9, R18
     - Duty cycle judged only at the nominal corners: 6 of the 30 mismatch
       samples at slow_cold exceeded 51.5%, and at ss, 1.4 V, 70 C the
       nominal duty was 51.22%.
     - major
     - The up copy is re-derived after R8 and sized against the worst of
       the corners, both temperatures and the mismatch samples.
     - rows duty_temperature and peak_to_peak_temperature (0 and 70 C at
       every corner), duty_mismatch and peak_to_peak_mismatch (every one
       of 30 samples at slow_cold); the 300-sample make target. Two of 30
       samples exceed 9.2 uA of peak to peak on the extracted core, which
       is listed in signoff/pending
   * - R10
     - The benches' ideal 1 uA sink drove the iref pin to -9.6 V during the
       supply ramp.
     - major
     - One reference fixture, benches/reference.spice, in every testbench
       that feeds iref: an nfet_01v8 mirror whose input ramps with the
       supply, with 1 pF on the pin.
     - start_up at every corner with the fixture
   * - R11, R15
     - The Schmitt trigger's transimpedance stage had no stability figure,
       and its 1.3 Mohm feedback resistor carries 160 to 210 fF along its
       body that neither the schematic nor the extraction sees. With that
       capacitance spread along it the lower threshold moved to 2.128 uA
       at slow_cold.
     - major
     - The feedback resistor is replaced by a series nfet and pfet pair,
       whose capacitances the kit model and the extraction both carry, and
       the block holds no ideal element. The stability testbench prints the
       stage's phase margin in both states at every corner.
     - row stability (missed by the trigger stage at slow_cold and
       fast_hot, 42.8 and 13.8 degrees, and listed in signoff/pending);
       Schmitt threshold and delay rows
   * - R12, R19
     - The bias DAC was a generated netlist of 591 unit devices, and its
       DNL and monotonicity were judged without mismatch (about 0.32 LSB
       of DNL sigma at the mid-code carry by hand calculation).
     - major
     - A hand-written bias_dac.spice of fingered kit devices. The units
       are enlarged until the 3-sigma DNL over 30 samples holds.
     - DAC rows at every corner and over 30 samples
   * - R13
     - ``make carrier`` ran the mismatch samples and took 3.5 minutes.
     - minor
     - It runs the typical carrier once. ``make mismatch300`` and ``make
       crossings`` are separate targets.
     - the README's first command
   * - R14
     - The Schmitt testbench took the carrier slope from the supply value.
     - minor
     - The delays are measured at the least and the greatest slope the
       carrier shows, with margin.
     - row schmitt_delay at every corner
   * - R16
     - The loop devices shared no unit wider than 1 um, so no common
       centroid existed.
     - major
     - Every loop device is built from 8 by 2 um fingers in nf = 2 pairs
       (M1, M2 and M2B 8 fingers, M3 20, M4 44, K = 2.2), drawn in one
       point-symmetric array with dummies all round.
     - freq_typical and the carrier rows on the extracted core; LVS of
       luntri_core; the planted fault that wires one M4 pair to M3
   * - R17
     - The start-up figure counted a 127 ns power-up glitch on sq.
     - major
     - Start-up runs from the end of the supply ramp to the first of three
       consecutive half-periods within 20% of the settled one, each with
       iout crossing 3 and 9 uA. The trim logic starts its search only
       after three consecutive sq periods that agree within 20% plus one
       clock cycle, each of 2 us or longer.
     - row start_up at every corner, with measurement tests on a glitch,
       a growing swing and a stall; row logic_bench with a glitch burst
       before the first period, a spike within it and irregular pulses
       before a late carrier, each failing a logic that qualifies on fewer
       than three agreeing periods
   * - R20
     - The carrier moved by about 14% per volt of supply at tt and 27 C,
       because M4's drain is tri_gate, a V_SG below vdd, and drain-induced
       barrier lowering in M4 followed the supply.
     - major
     - The cascode MC4, gated by icas, holds M4's drain near 0.17 V above
       S1 at every supply.
     - rows supply_frequency_change (at most 3%) and supply_duty (48.5 to
       51.5% at 1.4, 1.8 and 1.95 V), supply testbench at typical
   * - R21
     - A trim change kicks pcas, the switch drivers' low rail and the
       cascode gate of every fixed output of bias_dac, by 140 to 150 mV.
       itun, ith and iref1 drop for about 50 ns, and iout notches by 17%
       of peak to peak (30% at the worst phase) on each of the six changes
       of a calibration.
     - major
     - Not built yet. The switch drivers get a rail of their own and the
       fixed outputs a quiet cascode bias, with charge-balanced switches.
     - not yet: a trim-step testbench with rows on the notch and the turn
       levels; listed as bias_rail in the pending list
   * - R22
     - The Schmitt trigger's transimpedance stage has no operating point
       to compensate, because its loop gain and its second pole at x are
       set by currents that sweep through zero at the trip. It reads
       13.4 deg of phase margin, chatters at power-up (sq pulses of 3.9 to
       68.6 ns), takes 49.9 ns to decide at slow_cold, and leaves 2 of 30
       slow mismatch samples above 9.2 uA of peak to peak.
     - critical
     - A comparison with no amplifier loop: a half copy of I_tri against
       1 or 5 uA of threshold units on a clamped node, with the four
       steered units leaving the node as soon as a sense device starts to
       conduct. The hysteresis is positive feedback, so the stability
       testbench measures the follower loops only.
     - locked row stability; rows startup_runts (0 at every corner),
       schmitt_edges and schmitt_edges_mismatch (one sq edge per crossing,
       30 samples at slow_cold), schmitt_upper_threshold_mismatch and
       schmitt_lower_threshold_mismatch (three sigma, unmet and listed in
       the pending list), trigger_supply and peak_to_peak_mismatch
   * - R23
     - With the reference missing the carrier runs at about 52 kHz. The
       logic qualified it, kept every bit and raised fault only at code
       63, 3854 us after reset release (2009 us at 100 kHz).
     - major
     - The logic ends the search with done and fault as soon as two
       qualifying periods span 32 clocks or more (below 129 kHz).
     - logic testbench cases 52k_no_reference, 100k, late_start_100us and
       130k_above_bound in row logic_bench; flow rows
   * - R24
     - The up ramp is curved. M8C copies I_C through a gate line of about
       3.4 pF that I_C itself charges, so the up slope falls by 13% along
       the ramp while the down slope holds within 1.4%, and naturally
       sampled PWM of a sine has 1.5 to 1.8% THD.
     - major
     - Not built yet. An up current that follows I_C without lag.
     - not yet: rows on slope flatness, linearity at every corner and PWM
       distortion; listed as up_ramp in the pending list
   * - R25
     - The carrier draws 46.0 uA, of which the Schmitt trigger 20.2 uA
       and the bias DAC 12.1 uA.
     - major
     - The new trigger draws 7.1 to 7.9 uA over the corners (Schmitt
       testbench, schematic).
     - locked row supply_current; row trigger_supply (at most 8 uA at
       typical)
   * - R26
     - The first loop-free trigger decided in 43 to 81 ns, because its
       comparison node integrates the difference current, which grows at
       the copy's slope, and 30 to 35 fF sat on the node with about 90 mV
       to move.
     - major
     - The unit drains sit behind cascodes, the steered units leave the
       node through a current-mode sense (XSG into XON's gate diode), so
       the threshold current steers from the first move of the node. A
       second cut without that sense, recorded in the design notes, put
       24 fF on the node and missed the delay row at the least slope.
     - row schmitt_delay at 2 and 5 uA/us at every corner, on the
       schematic block
   * - R27
     - ``make carrier`` on a fresh clone stopped at once, because the
       carrier testbench simulates the drawn core and nothing had drawn
       it.
     - minor
     - Every make target whose testbench simulates the drawn core depends
       on the core's GDS, which is drawn when the layout scripts are newer.
     - ``make carrier`` as the first command in a fresh clone, which drew
       the core and printed every carrier row in 52 s

The changed loop, switch and bias DAC were then given with the
specification to a reviewer who had no part in them, who worked the
corners, the turns, power-up and mismatch through them in ngspice (rows S2
and S3). The new Schmitt trigger was reviewed the same way before it was
drawn (rows S4 and S5). The reviewer also confirmed the threshold spread
over mismatch that the pending list records, and found no runt at
power-up, no second edge per crossing and no fault at slope changes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2
     - Once M9 was drawn in 10 um fingers, the Schmitt trigger's single
       finger copy carried 0.92 of M9's current, so the thresholds read
       8.7% high in I_tri (10.90 and 2.16 uA at typical) and 16 of 30
       mismatch samples at slow_cold had more than 9.2 uA peak to peak.
     - major
     - The copy is drawn in M9's 10 um fingers, as are the stand-ins in
       the Schmitt testbench, and the carrier is retuned.
     - rows schmitt_upper_threshold, schmitt_lower_threshold,
       peak_to_peak_temperature and peak_to_peak_mismatch
   * - S3
     - The supply testbench still gave 3.63% of frequency change at
       typical. With V_TRI held, M4 moved only 0.06% from 1.4 to 1.8 V,
       but the Schmitt copy (1.78%) and the up copy M8C (0.95%) see a
       V_SD that follows vdd, because the gates of XMK and of SU1 and SU2
       sit at vss.
     - major
     - The copy's cascode in the Schmitt trigger is referred to vdd.
     - row supply_frequency_change
   * - S4
     - The new trigger's lower threshold, held at a fixed current at
       slow_cold, lay at 2.062 to 2.066 uA, while the Schmitt testbench
       read 2.045 uA from the sink, which also feeds the 100 Mohm stand-in
       on tri_gate. XFD still draws 36 to 41 nA from x at the trip.
     - major
     - The testbench reads M9's own current at each dir edge, and the
       fixed unit XN1 is drawn 2% narrow.
     - rows schmitt_lower_threshold and schmitt_upper_threshold
   * - S5
     - Over mismatch at slow_cold the new trigger's decision delay reached
       58.6 ns in one of ten samples (67.6 ns in 30), because the clamp
       level of x and the firing level of XSG move with small devices.
     - major
     - Not mended yet.
     - none yet; listed as trigger_delay_mismatch in the pending list
