Design notes
============

Each entry is a failure met while designing, with its cause and the fix
that went in. Every figure here is from a schematic simulation in ngspice
with the sky130 models. Figures said to come from the signoff run are from
`signoff run signoff/luntri.toml` at the commit that added the entry. The
others come from single design-time runs of the block named, at typical
unless a corner is named, whose decks were not kept.

Specific current of the kit
---------------------------

The plan estimated I_SH at 0.13 uA per square for nfet_01v8. A sweep of a
diode-connected nfet_01v8 at L = 2 um gave 0.30 uA per square with n = 1.45,
using the UICM convention (I_SH = mu C'ox n phi_t^2 / 2). Sizing with the
estimate would have put M1 and M4 at i_f near 0.04 instead of 0.1. All loop
sizes use the extracted value.

Unloaded bias nodes in early benches
------------------------------------

Ideal current sources standing in for the bias mirror drove nodes with no
DC path to several kilovolts (the cascode gate node, and the tuning node
whenever M3 was off at power-up). The simulator accepted these operating
points without complaint. We dropped ideal sources from every deck that
feeds the loop and use the real bias block, whose pMOS outputs clamp at
vdd.

nMOS pass switch for the up current
-----------------------------------

The first switch passed M8's up copy through an nMOS with its gate at vdd.
At slow_cold V_TRI sits near 0.73 V on a 1.4 V supply, so that switch had
well under 0.1 V of overdrive and cut the up current. The up current is now
steered by a pMOS pair whose gates swing between the rails. The pair also
cascodes the copy device M8C, so its output resistance goes up.

Down current off by the drain voltage of M2B
--------------------------------------------

M2B is the twin of M2, but its drain sits at V_TRI or the dump while M2's
drain sits at the gate of M8. The difference reached 0.6 V at 1.95 V, and
the down current ran 4.5% (typical) to about 10% (fast_hot) below I_C.
Longer devices did not help enough (a 0.6 V step still moved the current by
10%, 6.7% and 6.1% at L = 2, 4 and 8 um). Both drains now go through nMOS
cascodes MC2 and MC2B whose common gate comes from the dense diode MB
stacked on S2, so M2 and M2B see the same V_DS at every corner.

Cascode bias eating the headroom
--------------------------------

With MB drawn at W = 1 um, L = 4 um the cascode gate sat high enough that
MC2 kept only 47 mV above V_DSsat at slow_cold with I_tri at 13 uA, where
the gate of M8 is lowest. MB is now W = 2 um. In the signoff run the headroom
testbench gives 90 mV on MC2 and 134 mV on M2 at slow_cold.

Follower loop phase margin
--------------------------

With 0.5 pF on D1 and D3 alone, the two flipped-voltage-follower loops had
16 to 29 degrees of phase margin, because the pole at S1 (and S2) sits close
to the crossover. Each loop now has 1.1 pF of MIM in series with a 26 kohm
poly resistor, whose zero cancels the source-node pole. The stability
testbench of `signoff run` gives 62 degrees or more at both ends of the ramp
and every corner, on the schematic.

Up copy ratio
-------------

At first the up copy M8C was drawn equal to M8, and the duty cycle came out
below 50%. A duty below 50% means the rising ramp is the faster one. The
gate charge of M8 and M8C and the lag of the follower loops both come out
of I_C on each reversal, and the up copy absorbs most of it. M8C is drawn at
0.78 of M8, which brings the typical duty cycle to 50.2% in the carrier
testbench of the signoff run.

Dumps held at V_TRI
-------------------

The plan holds the dump nodes at V_TRI so that M2B sees the same drain
voltage in both switch states. No follower amplifier fits between 0.7 V and
a 1.4 V supply at slow_cold, so the dumps are held instead by M4R, a diode
on S1 drawn at M4's current density for 1.5 uA. The dump then sits at the
V_TRI of mid ramp. The cascode MC2B makes the remaining difference between
the two states negligible for M2B.

Loop ratio above the planned range
----------------------------------

The plan expected K between 1.2 and 1.35. With the kit's I_SH, M3 and M4
come out at W = 160 um and 400 um for i_f near 0.1, and their gates add
about 3 pF to the 9 pF on V_TRI in weak inversion. The cascodes on M2 and
the Schmitt delay take a few percent more. We set K = 1.99 drawn through
the width of M2, which gives about 200 kHz at typical, rather than shrink
M3 and M4 and move them towards moderate inversion.

V_TRI stuck high after power-up
-------------------------------

The first whole carrier never oscillated. While the supply ramps, the gate
line of the bias DAC (about 600 unit gates) draws its charging current
through the reference diode, and every copy carries a multiple of its
nominal current. G1 and the up current then run far too high and V_TRI is
pushed up to about 1.1 V. Up there I_tri is hundreds of microamps, I_C is
nearly zero, and the falling ramp would take milliseconds to come back. The
translinear loop now has a guard. A 1:33 copy of I_tri (MG1) is compared
with half of I_ref (MG2), and above about 16 uA of I_tri the guard node
turns on MG3, which discharges V_TRI. The guard stays off over the normal
ramp, where the copy never exceeds 0.33 uA.

Schmitt trigger
---------------

Several first cuts of the trigger failed before the one that went in.

* The copy's drain on the comparison node chattered at the upper threshold,
  because the node's 1 V swing kicked tri_gate through the gate-drain
  capacitance. A pMOS cascode with its gate at vss now sits between them.
* Threshold devices of different widths (W = 8 um and 32 um against a 4 um
  reference) put the upper threshold 9% high through model binning. Every
  threshold is now built from identical 1 uA units.
* A 500 kohm feedback resistor with a 1 uA load could not lift the gain
  stage's output far enough, and dir came up low at power-up. The resistor
  is now about 1.3 Mohm.
* Cutting the 8 uA group off with a series switch let its units fall into
  triode, and their gate charge moved ith by 15 mV. With the comparison node
  unclamped as well, the delays were 445 ns and 138 ns. The group is now
  steered to vdd while the current falls, and a pair of followers clamps
  the comparison node.
* Gain stages at 1 uA with W = 2 um, L = 2 um devices took 35 to 50 ns. They
  now run at 2 uA with W = 1 um, L = 0.5 um devices, which gives 20 ns.
* At slow_cold the cascode leaves the copy 0.3 V of V_SD against M9's
  1.07 V, and the thresholds came out 4% high. The copy is drawn 1.7% wider
  than M9.

Bias DAC and output mirror
--------------------------

* The first cascode bias left the unit sources 58 mV of V_SD, so the weights
  depended on the cascodes' V_SG. Narrow pfets have a much lower threshold
  in this kit, which made bit 0 run 6% heavy (0.74 LSB of DNL). The cascode
  is now 1 um wide per unit and its bias diode 1 um wide, which gives 0.19
  to 0.24 V on the sources and a DNL of 0.014 LSB.
* During the supply ramp the cascode gate was dragged up through the gate
  capacitance and the bias leg took 8 us to pull it back at slow_cold.
  Shorter cascodes (L = 0.5 um) and twice the bias current bring this to
  5 us.
* The output copy runs at about 0.2 V of V_SD against M9's diode voltage,
  and drain-induced barrier lowering cost 3 to 5% of gain. The copy is drawn
  4% wider than M9, with a bias diode that holds its V_SD near 0.2 V.

Lag of tri_gate at the lower threshold
--------------------------------------

tri_gate carries the gates of M9, the trigger's copy and the output copy,
about 1.4 pF in all, and M9's transconductance is small at 2 uA. M9's
current therefore lags M4's by 33 to 37 ns at the lower threshold and by
about 6 ns at the upper one (schmitt testbench of the signoff run, lag_lo_ns and lag_hi_ns).
The trigger's decision delay is measured from M9's current, which is also
the current that iout copies. Counted from M4's current, the turn at the
lower threshold takes 42 to 46 ns. The model must take both delays from
the same current copy as the slopes.

Retuning after the real blocks went in
--------------------------------------

The loop and the switch were first sized against stand-in bias sources and
an ideal comparator. With the real Schmitt trigger and bias DAC the typical
carrier ran at 187.7 kHz, because of the trigger's delay and the extra load
on the follower nodes. M2 and M2B went from W = 47 um to 51 um, which gives
197.4 kHz. The duty cycle then fell to 49.0%, so M8C went from W = 98 um to
94 um, which gives 50.2% in the signoff run.

Testbench faults
----------------

* The first stability testbench normalised the closed-loop response at
  1 kHz and took T from it. The loop gain at 1 kHz is finite, so the
  normalisation error swamped T and the testbench printed a phase margin
  of 0.8 degrees. It now scales the response by the source
  transconductance of M1 or M3 (gm + gmbs + gds at the operating point),
  which gives T without breaking the loop.
* The transient stop time was written as a brace expression inside the
  .control block, where ngspice does not evaluate it, so the carrier run
  stopped at once. The deck now passes it through .csparam.
* The headroom and stability testbenches swept V_TRI in 1 mV steps, and with
  the real Schmitt trigger in the circuit each point needed gmin stepping,
  so the sweep ran for minutes. They now step 5 mV and interpolate.
* In the bias DAC testbench the ideal 1 uA sink with 100 Mohm drove iref to
  about -10 V while the supply was still low, which put a 200 uA spike on
  itun. That testbench now has a diode clamp on iref standing for the
  reference's own compliance. The carrier and start-up testbenches keep the
  bare sink, and the runaway guard handles what it does.
* The Schmitt testbench first used a 10 ns time step, which under-read the
  delays by about 5 ns. It now uses a 2 ns maximum step.
* In the bias DAC a bias leg meant to be 16 units was drawn as W = 16 um
  instead of 16 units of W = 4 um, and ran at a quarter of its current. It
  is now W = 96 um, L = 4 um, about 0.25 uA.
* In the Schmitt trigger a wider first gain device (W = 8 um, L = 1 um)
  lowered the trip level until the threshold units left saturation and the
  lower threshold was never found. That change was taken back.

Turn notch from a weak G1
-------------------------

With the dump currents moved off S1, S1 still stepped by about 7 mV at every
trough and took 1.5 us to settle, so I_tri sagged by up to 20% just after
the turn. Probes of a carrier run at tt and 1.95 V showed G1 moving with S1
while the DAC's feed into G1 stayed constant. The cause is the gate
capacitance of M2 and M2B, which couples the slope of S2 into G1, and G1 was
a 1 uA diode of about 36 kohm. G1 now takes about 4 uA through a diode four
times as wide, which keeps its level and quarters its impedance. Only G1's
level depends on that current, so its feed in the bias DAC is a short,
dense copy.

Cascode on M4
-------------

M4's drain was tri_gate, which sits one V_SG below vdd, and a DC run at
V_TRI held for 2 uA gave 10% more M4 current at 1.95 V than at 1.4 V at
typical. A first cascode MC4 had its gate on V_TRI. Because of the kit's
reverse short-channel effect a wide L = 0.5 um nfet has almost the same V_GS
as M4, so M4 was left with 24 mV of V_DS and sat in triode. The cascode gate
now shares icas, which follows V_TRI through S2 and sits one dense V_GS
above it, and M4 keeps about 0.17 V of V_DS at every supply. At slow_cold
with I_tri forced to 13 uA, MC4 runs out of room (headroom testbench,
headroom_mc4_mv below zero) and only stops shielding M4 there.

Model bins of fingered devices
------------------------------

A design-time DC run in a plain ngspice deck gave a W = 64 um, nf = 16
device 12% more current than 16 separate 4 um fingers, because ngspice picks
the model bin from the total width unless its hsa mode is set. signoff sets
that mode, so the bin then follows the finger, but a finger is still not a
single device of the same total width: a W = 100 um, nf = 10 pfet carries
9.5% more than a single 100 um device at the same V_SG. Every device that
must match another is therefore drawn with the same finger width (loop units
of 8 um, M9 and its copies in 10 um fingers, M8 and M8C in 8 um fingers).

Trapezoidal ringing in the carrier testbench
--------------------------------------------

The carrier's iout showed a 0.08 uA sawtooth every two time steps, which
read as a 0.8 to 1.5% turn reversal. It went away with gear integration, so
the carrier, start-up and supply testbenches use ``method=gear``.

Runaway guard at the upper threshold
------------------------------------

With the reference fixture in place the carrier stuck for 28 us after the
supply ramp at typical, with the guard firing at every attempt to reach the
upper threshold. MG1 (W = 3 um) is a narrow pfet with a lower threshold
than M9, so the guard tripped near 10 uA instead of 16 uA. MG1 is now
W = 1 um, L = 1.5 um, which trips near 25 uA. A start-up run without the
guard at fast_hot never reached a regular carrier, so the guard stays.

Schmitt trigger without the long resistor
-----------------------------------------

The 1.3 Mohm feedback resistor carried 160 to 210 fF along its body that
neither the kit model nor the extraction sees, and an ideal capacitor in the
schematic would fail LVS. The feedback element is now a series pair, XFBN
and XFBP, each limiting the current in one direction with its source on the
side that stays near x. The threshold is still where the pair carries
nothing. Failures on the way, all on the schematic in the Schmitt
testbench:

* A single pfet as the feedback element conducted without limit once y rose
  above x, because its source moved to whichever side was higher. x sagged
  50 mV and the upper delay was 73 to 186 ns.
* With the nfet's gate on a fixed replica level, x fell at the trough with a
  10 uA deficit, the nfet opened fully and the trigger oscillated. XFBN's
  gate now follows x through the pfet follower XGF.
* A pair running near 50 nA left y on the clamp plateau and gave 197 ns of
  upper delay. A pair with XFBN at W = 2 to 8 um oscillated at slow_cold.
  XFBN is W = 1 um, sized to its bias device.
* A rising dir connects s8, which sits a V_GS below vdd, to x, and the charge
  gave a 3 ns glitch on dir at fast_hot. The dummy XKD, switched by dirb
  with source and drain on x, cancels it.
* The cascode XMK at L = 0.5 um needed 1.0 to 1.13 V of V_SG and left the
  copy 0.1 to 0.17 V of V_SD, which cost 3 to 4% of current. At L = 0.15 um
  its V_SG is near 0.6 V. Its gate hangs one V_SG of the long pfet XKB below
  vdd, so the copy's V_SD is a difference of two V_SGs and the thresholds
  move 0.25% between 1.4 and 1.95 V at typical.
* The lower delay at 5 uA/us read -0.5 ns with XFBP at W = 1 um, and a
  negative value fails a lone maximum. XFBP is W = 0.5 um.
* The copy had been a single 101.7 um finger. Against M9 in 10 um fingers
  that read the thresholds 8.7% high in I_tri, hidden in the testbench by a
  single-finger stand-in for M9. Both are fingered now.

Recorded runs outside CI
------------------------

Both runs below were made on the schematic at commit eacf467.

``make mismatch300`` ran the carrier testbench at slow_cold over 300 fixed
seeds. The frequency sigma over mean is 2.04%, and all 300 samples
oscillate. Over the samples the frequency spans 179.3 to 201.8 kHz, the duty
cycle 48.62 to 51.01% (sigma 0.42%), the peak to peak 8.22 to 8.92 uA, the
linearity 1.91 to 2.23% and the turn reversal at most 0.07%. Every sample
holds every row of the carrier.

``make crossings`` ran the bias DAC, output mirror, Schmitt, headroom,
stability, start-up and carrier testbenches once at the corner crossings
that CI does not run. The corners and the figures that matter are below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Carrier, 0 and 70 C (kHz)
     - Duty (%)
     - Start-up (us)
     - Schmitt delay (ns)
     - Least phase margin (deg)
   * - ss, 1.4 V, 70 C, res and cap high
     - 190.99 / 173.48
     - 50.05 / 50.12
     - 8.47
     - 42.5
     - 80.3
   * - ff, 1.4 V, 70 C, res and cap low
     - 233.44 / 208.04
     - 49.21 / 49.20
     - 2.28
     - 38.5
     - 19.9
   * - ff, 1.95 V, 0 C, res and cap low
     - 237.09 / 211.53
     - 48.42 / 48.99
     - 0.49
     - 41.8
     - 23.5
   * - ss, 1.4 V, 0 C, res and cap low
     - 226.14 / 205.46
     - 48.83 / 49.10
     - 7.11
     - 49.9
     - 42.8
   * - ff, 1.95 V, 70 C, res and cap high
     - 200.47 / 178.26
     - 49.56 / 49.93
     - 1.80
     - 39.7
     - 13.8

Every DAC, output mirror, headroom and Schmitt threshold figure holds its
row at the crossings. Two figures miss. The duty cycle at ff, 1.95 V and 0 C
is 48.42%, below 48.5%; this is also the fast_hot corner at 0 C, so it is
judged by the row duty_temperature in CI. The least phase margins are those
of the Schmitt trigger's transimpedance stage in the dir-high state, as at
slow_cold and fast_hot (see below), while the follower loops keep 67 degrees
or more.

Duty cycle at fast_hot and 0 C
------------------------------

The duty cycle falls with frequency, from 50.1% at slow_cold to 48.4% at
fast_hot and 0 C. The Schmitt testbench shows M9's current lagging the sink
by about 37 ns at the lower threshold and by 4 to 7 ns at the upper one,
because tri_gate is slow at 2 uA, so each trough turns late and the falling
ramp is the longer one. A first attempt lowered the up copy by 1% with M8 at
18 fingers and M8C at 14 (carrier testbench at fast_hot and 0 C, schematic).
The larger M8 took more gate charge out of I_C and the duty fell to 47.86%,
so that change was taken back.

A second attempt drew M8 in 9 fingers and M8C in 7, which raised the duty
cycle by 1.3% at every corner (51.3% at slow_cold). M8 in 13 fingers and M8C
in 10 give 49.29% at fast_hot and 0 C, 50.09% at typical and 50.90% at
slow_cold and 70 C (carrier testbench, schematic), and that is what is drawn.

Turns and peak to peak on the extracted core
--------------------------------------------

The extracted core shows a step of 0.1 to 0.2 uA in iout at each decision
of the trigger, most visible at the peak, so the turn reversal reads 0.82 to
1.33% (signoff run on the extracted core) against 0.07% at most on the
schematic. The trigger's copy XMC sits beside M9 on tri_gate, and the
extraction adds coupling from its drain xc, which moves at each decision,
into tri_gate, which every copy of I_tri follows. This is not fixed yet.
The same run gives 8.91 uA of peak to peak at slow_cold against 8.58 uA on
the schematic, and 2 of 30 mismatch samples above 9.2 uA. A copy 4.7% wider
than M9 brought the worst sample to 9.17 uA, but it also put the lower
threshold at 1.930 uA at fast_hot and the duty cycle at 48.40% at typical
and 0 C (carrier and Schmitt testbenches), so it was taken back.

Two further attempts on the turns followed, both on the extracted core. The
copy XMC and M9 now have vdd on their outer contacts and vdd plates over
the fingers next to each source, so no tri_gate stripe faces an xc stripe.
That took the coupling from xc into tri_gate from 7.5 to 5.8 fF, most of
which is inside XMC itself, and the turn reversal at typical from 1.33 to
1.14% (carrier testbench at typical, extracted core). Scratch runs of the
same extracted netlist with the couplings from xc removed by hand still
gave 0.65%, and a 200 fF MOS capacitor on xc moved the figure by a tenth
only, so most of the step comes another way. Probes show G1 and S1 moving
by 0.2 to 0.3 mV at each decision, which alone is worth about 1% of I_tri,
and G1 couples 24 fF to V_TRI in the extraction. That path is not traced
yet.

Turns on the extracted core, the path found
-------------------------------------------

The step in iout at each decision came from the trigger's channel, where
the m4 trunk of dirb ran beside that of kg, the cascode gate of the copy
XMK, with 4.7 fF between them. kg is a 1 uA diode, so dirb's full swing
kicked it at every decision, the copy's drain xc followed, and xc couples
5.8 fF into tri_gate, which every copy of I_tri follows. We found it by
deleting groups of coupling capacitors from the extracted netlist of the
typical carrier run and running the same deck again (scratch runs with
signoff's ngspice settings). With every coupling removed the turn reversal
was 0%, without those of dir and dirb 0.10%, without the two between dirb
or dir and kg 0.20%, and without any other group of dir and dirb couplings
still 1.0 to 1.2%. The trunks of xr and kg now swap places, so kg lies
between the quiet bias trunks xr and rgp, and y moves to a spare track at
the top of the channel. The turn reversal is 0.20 to 0.41% at the three
corners and the duty cycle rose by 0.2 to 0.4% (carrier testbench,
extracted core), with DRC and LVS clean.

The same method on the slow_cold run shows where the extra peak to peak of
the extracted core comes from: 8.91 uA as extracted, 8.61 uA without any
extracted capacitance, 8.78 uA without the capacitance of y, and 8.78 uA
without that of x. The decision is slowed by the load on y and x, about
0.1 uA each, and the move of y to its own track took back only 0.01 uA.
The largest single coupling is 3.4 fF from x to y, across the gain stage,
worth 0.07 uA (8.83 uA without it, same method after the move), which is
not enough alone to bring the worst mismatch sample under 9.2 uA.

A second trigger, not adopted
-----------------------------

A second trigger was worked out in parallel on the schematic and not taken,
because it keeps a 500 kohm poly resistor whose edge capacitance is written
as ideal capacitors, which LVS of the drawn core refuses. Two of its
findings bear on the trigger that is drawn. First, the first-cut trigger
toggled dir up to five times at each lower decision at fast_hot, when the
8 uA group landed on x, which a set-reset latch on dir with a hold of 150 to
410 ns removed. Second, its loop gain was measured from the two-port of the
closed loop, with test currents into x and then into y and
T = -(Y21 - Y12) Y12 / (Y11 Y22 - Y12^2), which agreed with a direct break at
XA1's gate within 2 to 3 degrees and gave 57 degrees or more there. That
formula assumes XA1 is the only one-way element between x and y. In the
drawn trigger XGF drives XFBN's gate from x, so the formula does not apply
as it stands, and the margin of the drawn trigger's stage stays unconfirmed.

Schmitt stage margin, second and third attempts
-----------------------------------------------

The stability testbench held each trigger where y sat 20 mV off x. In the
dir-high state that point lies in the stage's own trip, where a DC sweep
shows x and y jumping and the loop gain at low frequency has a phase of 180
degrees, so the 13.8 degrees read there came from an unstable operating
point. We broke the loop at XA1's gate in a scratch copy of the trigger
(1 GH to x, 1 F from an AC source, and a dummy of XA1 on x whose drain
follows y), which gave the same return ratio as the testbench's injection
at y once both sat at one operating point. The testbench now holds each
trigger 1% of its trip current short of the trip. There the stage reads
26.5 and 18.8 degrees at typical, 27.4 and 45.4 degrees at fast_hot, and
13.4 degrees in the dir-low state at slow_cold, where the dir-high state
stays below unity gain (stability testbench, schematic). A 1 nA pulse into
x at typical, 2.02 uA and dir low grows into a 25 MHz ring that trips the
stage, so the low margin is real.

The loop has its dominant pole at y (about 2 MHz) and a second one at x,
which is set by the small current that the clamp XFN or the feedback pair
carries near the trip, so the second pole falls as the input approaches the
threshold. Four changes were tried on the schematic. A 50 fF capacitor
from x to y gave 66 degrees or more at typical (scratch loop break), but as
a MIM unit it stretched the decision delay to 191 ns at slow_cold (Schmitt
testbench). Over the three corners, a 32 fF MIM capacitor from y to vss,
a feedback pair twice as wide, and a gain stage run at 1 uA in place of
2 uA each left the dir-high margin at 23 to 33 degrees. A stage whose
second pole does not collapse at the trip, such as a clamped comparison
node with a separate gain stage, is the remaining way and is not drawn.

Schmitt stage margin, biased followers and a wider pair
-------------------------------------------------------

A fourth round on the schematic tried to keep the x pole from collapsing
at the trip. None of it went in. All margins below come from the Schmitt
half of the stability testbench copied into scratch decks (trigger held 1%
of its trip current short of each trip), and a direct break at XA1's gate
agreed with it within 0.1 degree on the present trigger. Thresholds and
delays come from the Schmitt testbench. Figures are given as dir high /
dir low.

We first biased the clamps XFN and XFP in class AB. Their gates hung on a
diode stack around y (an nfet diode XSN from yn down to y and a pfet diode
XSP from y down to yp, fed by 1 uA from pb and 1 uA into an ibias unit),
with each clamp a tenth or a quarter of its diode, so both clamps carried
0.07 to 0.3 uA at balance. The delays fell to 15 to 36 ns at every corner
and the trigger drew 1.1 uA more. With the clamps at a tenth of their
diodes the margin was 50.7 / 46.2 degrees at typical but only 38.6 degrees
dir high at fast_hot. With a quarter it was 51.4 degrees dir high at
typical and 47.7 degrees at fast_hot, while the dir-low trip moved out of
the testbench's sweep, so that state was not measured. A 1 nA pulse into
x near each trip died away at every corner with the tenth. Two faults kept
it out:

* The standing currents of the two clamps did not match, and the
  difference lands on the thresholds. XFN at L = 0.15 um sees 1.1 to 1.3 V
  of V_DS against 0.58 V across its diode, so drain-induced barrier
  lowering nearly doubles its current, and the ibias unit under XSP sat at
  54 mV of V_DS, in triode. The lower threshold read 1.958 uA at typical
  and 1.860 uA at fast_hot with the tenth, and 1.722 uA at fast_hot with
  the quarter. The nfet clamp and its diode at L = 0.5 um in two fingers
  gave 1.907 uA at fast_hot and a margin of 42.7 / 40.2 degrees there.
  Tying the pfet bulks to their sources as well gave 1.962 uA at fast_hot
  but 1.922 uA at slow_cold, and 39 to 41 degrees at typical and
  fast_hot.
* At slow_cold the stack does not fit under 1.4 V. It needs an nfet V_GS
  above x and a pfet V_SG below it plus two saturation voltages, about
  1.5 V at ss and 0 C, so the 1 uA feeds drop into triode and the loop gain
  falls to within 7 dB of unity. The margin there (73 to 114 degrees) only
  says that the stage has lost its gain.

A feedback pair made four to sixteen times wider (XFBN and XFBP in
fingers) keeps the exact zero at y = x but did not hold over the corners.
Sixteen times wider gave 44.1 / 47.1 degrees at typical and 45.9 / 45.6
degrees at slow_cold, but 28.4 / 30.8 degrees at fast_hot, because the
pair's current limit there stays near 7 nA. XFBN's gate drive is the V_SG
of the pfet XGF, which falls against the nfet threshold at fast_hot.

A stage that keeps its second pole at the trip therefore needs either a
clamp bias whose standing currents cancel by construction and that fits
1.4 V at slow_cold, or an x level well below its present 0.66 to 0.74 V so
that an nfet clamp can be biased above it.

Schmitt stage margin, gate drive of the wide pair
-------------------------------------------------

A fifth round tried to hold the gate drive of the wide feedback pair at
fast_hot. None of it went in. Margins come from the Schmitt half of the
stability testbench copied into scratch decks (trigger held 1% of its trip
current short of each trip), and thresholds, delays and supply current from
the Schmitt testbench with the trial trigger in place, all on the schematic.
Margins are given as dir high / dir low.

A longer follower does hold the drive. With the pair sixteen times wider
and XGF at W = 1 um, L = 0.5 um, the gate of XFBN sat 0.91 V above x at
fast_hot, against 0.39 V with the present XGF, and the margin rose to
84.1 / 85.1 degrees at typical, 54.0 / 55.1 degrees at slow_cold and
84.6 / 85.9 degrees at fast_hot. XGF at W = 0.5 um, L = 1 um gave
84.9 to 90.9 degrees at typical and fast_hot and again 54.0 / 55.1
degrees at slow_cold. In the held state y then sat within 18 mV of x,
so the pair worked as a plain resistor, and the trigger stopped
working at every corner. dir was low at power-up, neither threshold was
found, and the trigger drew up to 154 uA at fast_hot.

The sixteen-fold pair with the present XGF already fails the Schmitt
testbench. At slow_cold dir is low at power-up and no threshold is
found, and at typical the upper delays are not found. A probe of the
typical run shows a second stable state. As the 3 uA/us ramp falls below
the lower threshold, x drops to 0.23 to 0.43 V and XFBN carries 1.8 to
2.7 uA from y into x, which is the whole current of the loads XL1A and
XL1B. y stays at 0.6 to 0.7 V, near the trip level of XA2, XFN carries
less than 10 nA, and dir stays low with less than 1 uA in. The limit of
the pair rises steeply as x falls, because XFBN's threshold drops with
its source voltage while XGF keeps its gate a fixed V_SG above x. At
slow_cold the drive rises further, since in the held state XG1 is in
triode and rgn sits within 25 mV of vdd.

Widening XFBN and XFBP separately gave the figures below. "None" is a state
that stays below unity gain.

.. list-table::
   :header-rows: 1

   * - XFBN, XFBP width (times present)
     - Typical (deg)
     - slow_cold (deg)
     - fast_hot (deg)
     - Schmitt testbench
   * - 1, 1
     - 26.5 / 18.8
     - none / 13.4
     - 27.4 / 45.4
     - rows met, worst delay 49.9 ns at slow_cold
   * - 1, 4
     - 27.4 / 19.6
     - none / 14.5
     - 27.9 / 38.6
     - rows met, worst delay 49.8 ns at slow_cold
   * - 1, 16
     - 31.2 / 11.5
     - none / 12.7
     - 31.9 / 34.7
     - upper delay 51.6 ns at slow_cold
   * - 4, 1
     - 28.1 / 55.6
     - none / 58.7
     - 26.6 / 0.4
     - upper delays not found at slow_cold
   * - 4, 4
     - 28.7 / 48.4
     - none / 50.8
     - 27.0 / 0.1
     - dir low at power-up at slow_cold
   * - 4, 16
     - 31.2 / 37.5
     - none / 31.8
     - 30.8 / 5.0
     - dir low at power-up at slow_cold
   * - 16, 1
     - 40.5 / 11.6
     - 34.7 / 79.8
     - 26.4 / 56.0
     - no thresholds at slow_cold, upper delays not found at typical
   * - 16, 4
     - 42.4 / 36.6
     - 39.3 / 48.5
     - 26.0 / 44.1
     - dir low at power-up at slow_cold, upper delays not found at typical
   * - 16, 16
     - 44.1 / 47.1
     - 45.9 / 45.6
     - 28.4 / 30.8
     - dir low at power-up at slow_cold, upper delays not found at typical

Margin and decision pull against each other in this stage. Near the trip
the pole at x is set by the conductance from y to x. A device at its
limit, or a clamp, gives about I / (n U_T) at the held current, which is
2.3 uS for XFN at 0.1 uA (typical, dir high) and too little. A pair far
from its limit gives more, but then it also holds y at x over a wide
range of input current, and once x falls it carries the loads' current
and holds the wrong state. Before the pair is widened again, its limit
must stop rising as x falls, or the loads must carry well above the
pair's largest current.

Peak to peak over mismatch, second and third attempts
-----------------------------------------------------

A copy XMC 2% wider than now (103.7 um in fingers of 10.37 um) moved both
thresholds down by 2% and brought the mismatch run at slow_cold to one
sample of 30 above 9.2 uA, worst 9.24 uA (carrier testbench, 30 seeds,
extracted core). The duty cycle at fast_hot and 0 C then fell to 48.49%,
below its row, because the ramp ran lower where the up and down slopes
differ more, so the change was taken back.

A copy 1% wider (102.7 um) left two samples of 30 above 9.2 uA, worst
9.31 uA, with a nominal 8.83 uA (same testbench and seeds, extracted core).
Sample 18 is the worst in every run, and the spread over the 30 seeds is
8.55 to 9.31 uA, so about 0.15 uA more margin is needed than the copy can
give before the duty cycle at fast_hot and 0 C leaves its row.

Trim logic: count restarted at every period
-------------------------------------------

The first cut of trim_calibration restarted its cycle count on every sq
rise in every state, which qualification needs. In a count step the count
would then have held the last period only, not 32 of them. It was found by
reading the code before the first simulation. The count now restarts on a
rise only outside a count step.

Trim logic: size of the keep test
---------------------------------

A 10 by 8 bit multiplier for N(c) · (64 + 2c) took the logic to 901 generic
cells in Yosys. The product is now accumulated alongside the count, adding
64 + 2c at each clock cycle, which brought it to 648 cells with the same
results.

Trim logic: short periods at 420 kHz
------------------------------------

A 420 kHz carrier reads 4 or 5 clock cycles a period, which differ by 25%,
so a plain 20% agreement would never qualify it and the search would wait
forever. The agreement window is 20% plus one clock cycle, and 32 sq rises
without qualification end the search with fault.

Model parameters that narrowed the trim range
---------------------------------------------

Default decision delays of 125 ns would have given the model 8.9 uA peak to
peak at 200 kHz, but they add a fixed 0.5 us to every period. A 140 kHz
carrier then needed code 62.5, at the edge of the range. The defaults are
now the 40 ns delays close to the Schmitt trigger's own, with 8.26 uA peak
to peak, and a 140 kHz carrier trims to code 60.

Icarus and typed string parameters
----------------------------------

Icarus Verilog 13 did not bind ``parameter string ITUN_FILE`` when it was
passed down from the top (unable to bind variable). The file name is an
untyped parameter, which takes a string from ``-P`` as well.

Logic testbench counting one wrong code twice
---------------------------------------------

With the rounding fault applied, a wrong code was counted once as a wrong
code and again as outputs that moved after done, because the second check
compared against the expected code. It now compares against the code held
at done, so the fault gives five failures, one for each case that ends on a
wrong code.

Unclocked sq in the logic flow
------------------------------

The first SDC of the logic flow bounded sq with set_max_delay alone. The
timing run then warned that sq had no input delay and that the D pin of the
synchroniser's first flop was unconstrained, so check_setup was not clean.
OpenSTA counts an input without an input delay as unclocked, even where an
exception covers its path. sq now has an input delay of 0 on clk, which only
names its clock, and the 10 ns bound and the removed hold check stay as they
were (Calibration logic flow, Constraints).

Model turning at the extremes of iout
-------------------------------------

The first fit of the carrier model took the slopes from straight-line fits
over the central 80% of each ramp and the turn levels from the extremes of
iout. At typical and 27 C the model then ran at 202.31 kHz at code 32
against 193.96 kHz on the transistors (4.3%), and model_agreement read
4.43% (model testbench, all three temperatures at typical, extracted core).
The turns of the transistor carrier are rounded, and the rounding costs
about 0.2 us a period that a sharp triangle between the extremes does not
have. The model now turns where the fitted ramps meet, which puts the turn
levels about 0.3 uA outside the extremes and moves that time into T_HI and
T_LO. The error at code 32 fell to 0.04%, and to 0.44% and 0.09% at codes
16 and 48 (model testbench at typical, extracted core).

Temperature of the model testbench's decks
------------------------------------------

The decks of the model testbench include the corner's header, which sets
``.temp`` to the corner's temperature. An ``.options temp=70`` line after
it left a test deck at 27 C. A second ``.temp`` line after the header
replaces the first, and the decks use that.

Slow start-up at slow_cold and 70 C
-----------------------------------

At slow_cold and 70 C the carrier takes about 19 us after the supply ramp
to reach regular periods, and its first period after the 12 us settling
time was 2.0% longer than the later ones (6.21 against 6.08 us) while the
peaks were still rising from 9.5 to 10.3 uA. The fit refused it in one
run of the planted DAC fault and passed it narrowly (1.8%) in a clean
run. The fit now starts from the first period after which every period
stays within 1% of the later ones, and each carrier run lasts one period
longer so that at least three remain.

Range fault on a carrier that trims in range
--------------------------------------------

The range check first applied the keep test half a code beyond the end
code. Model carriers spread over the untrimmed range on the fitted DAC of
typical showed that a 140 kHz carrier reached code 63 at 199.3 kHz and
still raised fault, because code 63.5 would have been nearer. The check
now raises fault only when the end code leaves the carrier outside 200 kHz
within 2% (N(63) of 327 or more, N(1) of 304 or less), and the logic
testbench has carriers at 134.5, 133 and 392 kHz on either side of that
edge. With the old check the 134.5 kHz case fails twice.

Bit swap in the DAC that the trim search hides
----------------------------------------------

With the 8-unit and 16-unit sources of bias_dac swapped, the trim search
still ended within 196 to 204 kHz at every corner and temperature (model
testbench, extracted core), because the carriers there need codes 24 to 48
and the successive approximation finds its way round the swapped weights.
The swap misleads the search only when the five lower bits of the needed
code lie between 16 and 23, which is an untrimmed carrier of about 147 to
160 kHz or 233 to 267 kHz. The model testbench therefore also trims model
carriers at every 10 kHz from 140 to 280 kHz with the corner's own fitted
DAC table and its slope ratio and delays (row trim_range), and the planted
swap is aimed at that row.

Logic testbench cases that could not fail
-----------------------------------------

A reading of the logic testbench with altered copies of the logic found
four changes that it passed. The two 127 ns spikes fell between rising clk
edges, so the synchroniser never saw them, and nothing depended on the rule
of three agreeing periods, so a logic that took any three periods, or two,
still passed. A logic without the fault after 32 unsettled rises, and one
with a 32 us watchdog, passed as well. The spikes now straddle a clk edge,
and three cases were added: irregular pulses before a carrier that starts
45 us after reset (irregular_start), a 600 kHz carrier that never
qualifies, and a carrier whose first edge comes 50 us after reset. Each of
the four altered copies now fails the testbench (logic testbench in
Icarus, one to four failures each).


A Schmitt trigger without a feedback stage, first cut
-----------------------------------------------------

The transimpedance stage of the trigger cannot be compensated (design
review R22), so we tried a comparison with no amplifier loop. The copy,
drawn as half of M9 (five of its 10 um fingers), meets the threshold units
on a comparison node x. One 1 uA unit sinks from x always, and four more
are steered onto x while the current rises, so the node balances at 1 and
5 uA of copy, which is 2 and 10 uA of I_tri. Away from balance x is held
by two clamps whose gates come from replicas of the sense device: an nMOS
follower from vdd below the trip point, and an nMOS diode into a low rail
above it, where the four steered units return while the current falls.
A cascoded nMOS reads x and drives the inverters. The steering of the four
units is the hysteresis, and it acts in the direction of each decision, so
one edge is given per crossing. The trigger draws 5 uA for the comparison
and about 2 uA of bias.

Single runs of the Schmitt testbench on the schematic at the three corners
gave thresholds of 9.93 to 10.14 uA and 1.95 to 2.01 uA and 7.1 to 7.9 uA of
supply current, but decision delays of 43 to 81 ns against the 50 ns row.
An AC run with x held at its trip level (typical, rising state) put 30 to
35 fF on x, where about 10 fF was planned. Near the trip the clamp carries
only tens of nA, so x moves at that current over that capacitance. Most of
it came through the threshold cascode: at 5 uA its 0.15 um channel has a
gm of only about 11 times its gds, and removing the steered units from its
source took 12 fF off x. The cut is not adopted. The next one needs a
threshold cascode with real gain (a longer channel), or the steering of the
four units under their own cascode, before the delay can be judged again.

A Schmitt trigger without a feedback stage, second cut
------------------------------------------------------

The second cut keeps the comparison node x of the first and follows the
capacitance budget of design review R26. The copy is again half of M9, now
through a pMOS cascode XMK of 0.15 um channel whose gate comes from a dense
pMOS diode, so the copy keeps 0.25 to 0.49 V of V_SD over the corners. The fixed
1 uA unit sits under its own nMOS cascode, and the four steered units reach
x through a cascode XON whose gate is switched between a bias level and vss,
so their drains are no longer on x while the current rises. While the
current falls, the four units are fed from vdd by XSF, whose gate is a
diode level about 0.2 V above the sense device's trip, and by a diode XFD from
x, so x is held by that split and returns to the trip level as the excess
current vanishes. A source follower XFN, with its gate from a replica chain,
holds x while the threshold exceeds the copy. A cascoded sense device reads
x into a 0.5 uA load, and inverters give dir, dirb and sq. The threshold
units are W = 4 um, L = 10 um, because the W = 2 um, L = 20 um unit of the
first cut loses 2.3% of its current at 0.3 V of V_DS at slow_cold (1.6% at
W = 4 um, L = 10 um).

Single runs of the Schmitt testbench on the schematic at the three corners
gave the figures below (decks not kept). The delays are in the order upper
and lower threshold at 2 uA/us, then at 5 uA/us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Thresholds (uA)
     - Delays (ns)
     - Supply (uA)
   * - typical
     - 10.26, 2.051
     - 58.6, 43.4, 42.8, 39.4
     - 7.6
   * - slow_cold
     - 10.32, 2.097
     - 68.5, 46.2, 51.7, 39.8
     - 7.2
   * - fast_hot
     - 10.12, 1.992
     - 53.8, 43.6, 40.4, 39.5
     - 8.1

The upper decision misses the 50 ns row at the least slope, and the lower
threshold is 4.9% high at slow_cold. Series 0 V probes on every device at x
(AC run at 100 MHz, slow_cold, held just below the upper trip) put 24 fF on
x: 11.9 fF through XON, whose 0.15 um channel at 0.37 V of V_DS passes on
much of the 15 fF of unit drains below it, 5.2 fF from XMK, 2.4 fF from the
sense gate, 2.1 fF from the fixed unit's cascode, 1.75 fF from XFD and
0.9 fF from XFN. A W = 4 um, L = 10 um unit alone shows 3.8 fF at its drain.
A full-size copy with every device on x scaled with it decided more slowly
(66.5 to 76.4 ns at the upper threshold and 2 uA/us) and drew 12.0 to
13.1 uA, because the capacitance on x grows with the copy.

The lower decision is limited by the sense output y rather than by x. Near
the trip both clamps carry 5 to 20 nA, so x moves quasi-statically, the
sense current departs from its 0.5 uA load by only tens of nA, and y must
slew about 0.8 V on about 10 fF before the first inverter switches. A 1 or
2 uA load raised the sense device's trip level out of the clamps' window
and moved the lower threshold to 2.09 to 2.48 uA.

Three more failures were met on the way. The copy ran 2 to 5% light where
its cascode gate sat at vss, because its V_SD fell to 0.19 V at slow_cold
against about 1 V on M9 (drain-induced barrier lowering). With XON's gate
driven from the sense output through two inverters, the gate kick of XON
lifted x by about 70 mV just after the lower decision while y was still
near mid-rail, and dir toggled six times within 0.2 us at typical. And a
W = 16 um device of four fingers carried 5.8% more than four separate
W = 4 um units, because the model bin follows the total width, so matched
units stay separate instances. nfet_01v8 at W = 0.42 um and L = 20 um, and
fingers of 1.68 um at L = 1 um, fail the model's parameter check at the ss
corner.

The cut is not adopted. The next step is to make the hysteresis act from
the first move of x in current mode, so that no node swings hundreds of
millivolts before the threshold current starts to steer, and to take the
unit drains and the short cascodes off x.

The Schmitt trigger as built
----------------------------

The trigger that went in keeps the second cut's comparison node, its clamps
and its split of the four steered units, and replaces the voltage path of
the hysteresis by a current one. A second sense device XSG takes its current
out of the 0.5 uA that holds XON's gate diode XGD, so XON's gate falls and
the four units leave x as soon as XSG nears 0.2 uA, before any node has to
swing far. The replica chain holds the clamp XFN below 10 nA at that point
(XSR is 96 times the sense device), XON is 2 um wide instead of 8 um, and
the unit cascode XK1 now takes its gate from kn, which removed a bias leg.
Single runs of the Schmitt testbench on the schematic (signoff sim) gave
thresholds of 9.85 to 10.05 uA and 1.975 to 2.006 uA, decision delays of
17.1 to 48.4 ns and 7.1 to 7.9 uA of supply current over the three corners.

These failures were met on the way, in single runs of the same testbench
on the schematic.

* With XSF's gate held at kn while the current rises, XSF took 0.2 to
  0.7 uA of the units past XON, and the upper threshold fell to 8.59 to
  9.85 uA. Its gate is now switched by dir between xr (rising) and kn
  (falling).
* The dir edge kicked that gate from 0.870 to 0.957 V, XSF drew 6.4 uA for
  a moment, and dir toggled twice more at slow_cold. A 2 by 2 um nMOS load
  on the gate keeps one edge per crossing.
* With the replica chain at 16 times the sense device, XFN still carried
  128 nA where XSG fires, and the upper threshold fell to 9.63 uA at
  fast_hot. At 96 times it carries under 10 nA there.
* The dir and sq inverters at L = 0.15 um leaked up to 0.8 uA of the
  supply at fast_hot. They are drawn at L = 0.35 um.
* A clamp on the sense output y, meant to shorten its swing, either raised
  the lower threshold to 2.17 uA or drew 8.24 uA, and was dropped. The
  lower decision, about 40 ns at 2 uA/us, is still set by x falling through
  the XFD split and then y slewing, as in the second cut.

A review of this trigger in ngspice found two more faults. The testbench
read both thresholds from the sink current, which also feeds the 100 Mohm
stand-in resistor on tri_gate, and so read the lower threshold 4 to 10 nA
low. Held at a fixed current, the lower threshold at slow_cold lay at 2.062
to 2.066 uA, above its row, because XFD still draws 36 to 41 nA from x at
the trip while the current falls. The testbench now reads M9's own current
at each dir edge, and the fixed unit XN1 is drawn 2% narrow (the steered
units 1.5% wide) to centre both thresholds. The second fault is the
decision delay over mismatch. At slow_cold the 30 samples give delays of
-2.9 to 67.6 ns (sigma 10.2 ns), because the level where the clamp XFN
holds x and the level where XSG fires depend on the match of small devices
(XSG is 0.84 by 0.5 um, XFN and XHR 1 by 0.15 um). In the slowest sample x
sat 0.15 V below the firing level at the crossing. Larger devices there
would add capacitance to x, and this is not mended yet.

Over 30 mismatch samples at slow_cold (signoff sim, schematic) every sample
gives exactly one sq edge in each crossing, but the thresholds spread with
sigmas of 0.23 uA (upper) and 0.065 uA (lower), so the three-sigma bands
span 9.35 to 10.73 uA and 1.83 to 2.23 uA. The copy against M9
contributes most of it, 1.8% for a half copy of M9's 10 um fingers at L = 1
um in a DC mirror run of 30 seeds at slow_cold, and a larger copy would load
tri_gate.

Time step of the carrier testbenches
------------------------------------

With the new trigger the model testbench stopped at typical and 0 C, because
no three periods of the carrier agreed within 1%. The carrier deck ran with
a 20 ns largest time step, and the turns wandered from period to period:
periods of 4.63 to 4.93 us and peaks of 9.85 to 9.96 uA over the last ten
periods. The trigger decides within 15 to 50 ns, so a 20 ns step lands
anywhere in the decision. The same deck at a 5 ns step settled to periods of
4.798 to 4.806 us and peaks within 2 nA (scratch runs of the model
testbench's deck, extracted core). The carrier, start-up, supply and model
testbenches now hold the step to 5 ns, which doubles their run time.

Start-up measurement of a carrier that stops
--------------------------------------------

The start-up measurement took its settled half-period from the last sq
crossings in the record, so a carrier that ran four or more periods after
the ramp and then stopped still passed. It now fails a record whose last
sq crossing lies more than 2.5 settled half-periods before the end, and a
pytest case covers it. The same measurement now also counts sq pulses
shorter than 100 ns once the supply has passed 90%. In one start-up run at
typical (signoff sim, extracted core, trigger as drawn) it counted 3 such
pulses: 10.2 ns at 10.15 us, then 4.9 and 60.9 ns at 10.46 to 10.52 us.
