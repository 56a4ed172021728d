Design notes
============

Each entry is a failure met while designing, with its cause and the fix
that went in. Figures are from schematic simulations in ngspice with the
sky130 models.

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
the gate of M8 is lowest. MB is now W = 2 um. The headroom testbench gives
90 mV on MC2 and 136 mV on M2 at slow_cold.

Follower loop phase margin
--------------------------

With 0.5 pF on D1 and D3 alone, the two flipped-voltage-follower loops had
16 to 29 degrees of phase margin, because the pole at S1 (and S2) sits close
to the crossover. Each loop now has 1.1 pF of MIM in series with a 26 kohm
poly resistor, whose zero cancels the source-node pole. The stability
testbench gives 62 degrees or more at both ends of the ramp and every corner
(schematic, with a stand-in bias mirror).

Up copy ratio
-------------

At first the up copy M8C was drawn equal to M8, and the duty cycle came out
below 50%. A duty below 50% means the rising ramp is the faster one. The
gate charge of M8 and M8C and the lag of the follower loops both come out
of I_C on each reversal, and the up copy absorbs most of it. M8C is drawn at
0.82 of M8, which brings the typical duty to 49.6%.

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
the Schmitt delay take a few percent more. We set K = 1.84 drawn through
the width of M2, which gives about 200 kHz at typical, rather than shrink
M3 and M4 and move them towards moderate inversion.
