Drawn core
==========

The drawn core, luntri_core, holds the translinear loop, the current switch,
the Schmitt trigger and the ramp capacitor. It is drawn by the Magic Tcl
scripts in layout/ from the kit's device generators (the sky130::*_draw
procedures), with straight wires placed by the scripts. ``make layout``
writes one GDS for each block and for the core under build/layout/, and
``make layout-plot`` renders the core to a PNG beside it.

Floorplan
---------

The core is 150.6 by 123.1 um (18,534 um2, luntri_core.area_um2 in
``signoff run signoff/luntri_core.toml`` on the layout of commit a635851). The ramp
capacitor sits at the bottom left and the common-centroid array at the
bottom right. The nMOS row of the loop lies over the array, the follower
compensation over the capacitor, and the pMOS row across the top. The
Schmitt trigger takes the top right corner, next to the current switch and
to M9.

.. image:: luntri_core.png

The picture is made by layout/plot.py (``make layout-plot``) from
build/layout/luntri_core.gds.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Contents
   * - loop_array
     - loop_array.tcl
     - M1, M2, M2B, M3 and M4 as nf = 2 pairs of 8 by 2 um fingers, point
       symmetric with dummies all round, m3 straps to the top edge
   * - ramp_cap
     - ramp_cap.tcl
     - four 32.5 by 32.5 um cap_mim_m3_1 units on one bottom plate
   * - loop_nmos
     - loop_devices.tcl
     - MG3, MG2, M5, M6, M7, MC4, MB, MC2 and MC2B in one substrate ring
   * - loop_pmos
     - loop_devices.tcl
     - M8 interleaved with the switch's up copy M8C between two dummies,
       MG1, M9 and the trigger's copy XMC, in one n-well ring
   * - loop_compensation
     - loop_devices.tcl
     - CC1 and CC3 on one bottom plate with RZ1 and RZ3 above them
   * - current_switch
     - current_switch.tcl
     - SU1 and SU2 over SD1 and SD2, and the dump diode MD
   * - schmitt_trigger
     - schmitt_trigger.tcl
     - every device of the trigger but XMC: the pMOS row with the logic
       nMOS row beside it, the nMOS row, and one ring with the sense pair
       XSE and XSR under the threshold units and XKN

Each row of devices is built by ``mos_row`` in draw.tcl. Every generator
device gets its gate contacts on top, supply contacts run down to the ring in
m1, and each other net gets an m2 track across the device. Between blocks,
m3 risers run up and down and m4 trunks run across. No other net's m3 or m4
passes over a capacitor, and other m3 keeps 1.2 um away from a bottom plate
(capm.2b), which is why the vtri trunk runs in the gap between the ramp
capacitor and the compensation.

Matching
--------

M8 (13 fingers), M8C (10 fingers) and two spare fingers share one
diffusion of 25 fingers, with the drain contacts dealt out as M8, M8C, M8,
M8C, M8, M8C, M8, M8, M8C, M8, M8C, M8 and spare from the left. The odd
finger of M8 sits at the left end, and the spare pair at the right end has
its drain on vdd (XM8D in the schematic), so it only adds gate capacitance
to ic_gate. MC2 and MC2B are side by side in the
same orientation, as are SU1 and SU2 and SD1 and SD2. M9 and XMC are
neighbours in the pMOS row, in the same orientation and with the same
finger pitch.

M9 and XMC both have their sources (vdd) on the outer contacts, so a vdd
stripe separates M9's last tri_gate contact from XMC's first xc contact.
Under each device's m2 contact track, every source stripe carries a 3 um
tall vdd m1 plate over the neighbouring fingers, which keeps the xc track
from coupling down into the tri_gate fingers. The two devices get the same
plates. In the netlist of ``signoff extract signoff/luntri_core.toml
luntri_core`` at commit a635851 the coupling from xc to tri_gate is 2.8 fF,
and x carries 12.1 fF of wiring, of which 0.5 fF to xc, 0.44 fF to g and
under 0.1 fF each to dir and dirb.

In the trigger, the threshold units form one row with a dummy at each end:
XN4A, XN4B, XNR, XN1, XN4C and XN4D from the left. The diode XNR and the
fixed unit XN1 share the middle and the four steered units sit two either
side, so both groups share one centroid. The replica pairs sit side by side
in the same orientation: XSG with its cascode XSGC, XFN with XHR, and XON
with XFD and XSF. XSE and its replica XSR lie side by side along the bottom
of the units' ring.

Schmitt trigger
---------------

The trigger fills the top right corner of the core, from x = 100 um and
y = 81.5 um. From the bottom it holds the pMOS row (XMK at the left end,
then the pb loads on one gate track, XSFP and the inverter pfets), the
logic nMOS row in a ring of its own to the right, a channel of m4 trunks,
the analog nMOS row, and the ring of the threshold units on top. Every pfet
has vdd as its body, so the block needs no n-well of its own.

Every net between the rows has one m4 trunk in the channel, in the order
ys, y, sq, p, g, sfg, dir, dirb, xr, kn, vh, kg, pb and x from the bottom.
x has the top track and a short trunk, with the quiet bias trunks kg and pb
between it and the nets that swing. XMK, XSG and XSE reach x on one m3
column at the left edge, and XK1, XON and XFD join it in m2 inside their
row. g and sfg reach XON and XSF from below and cross x only at right
angles. xc, dir, dirb and vdd leave the trigger on its left edge, vss at
the bottom, and ith, ibias and sq at the top.

XMC's gate is M9's gate track, which runs on over XMC's five pads, and its
drain xc leaves the pMOS row in m2 to the trigger's left edge.

Checks
------

signoff/luntri_core.toml judges the core on its extracted netlist, with the
blocks around it as schematics. Its DRC (KLayout and Magic), LVS and
extraction run with

.. code-block:: sh

   make layout
   signoff run signoff/luntri_core.toml --only drc,lvs,pex -j 2 -v

In that run the core has no DRC violation, its 73 devices and 11 ports
match spice/luntri_core.spice with its blocks, and the extracted wiring
capacitance is 1328 fF (luntri_core.wiring_fF, ``signoff run
signoff/luntri_core.toml`` on the layout of commit a635851). The planted fault
fault_centroid_unit wires one M4 pair of the array to M3's drain, and LVS
must refuse it (``--only lvs,faults``).

Two things about Magic matter when the scripts change. Magic writes the
resistors' rpm layer only the first time a cell goes out to GDS in a
session, so ``make layout`` starts one Magic for each cell. A generator
device drawn with its gate contacts on top only is not centred on its cell,
so ``mos_row`` shifts it by 0.155 um (nfet) or 0.18 um (pfet).
