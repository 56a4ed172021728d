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

The core is 149.7 by 130.7 um (19,567 um2, luntri_core.area_um2 in
``signoff run signoff/luntri_core.toml --only drc,lvs,pex``). The ramp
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
luntri_core`` the coupling from xc to tri_gate is
5.8 fF, of which 5.5 fF is the gate edge to drain capacitance that Magic
gives XMC itself (0.55 fF for each of its ten fingers), and the coupling
from x to xc is 6.8 fF, of which 6.1 fF lies between the interleaved
contact stripes of XMK. Routing can't remove either device part.

In the trigger, the eleven threshold units form one row with a dummy at each
end: XN8A, XN8B, XN8C, XN2A, XN8D, XNR, XN8E, XN2B, XN8F, XN8G and XN8H from
the left. The diode XNR is in the middle and the two x units sit two places
either side of it, so both groups share its centroid. The loads XG1, XL1A,
XL2A, XPB, XL2B, XL1B, XG2 and XG3 are neighbours on one gate track, and XA3,
XA1 and XA2 sit side by side.

Schmitt trigger
---------------

The trigger fills x = 100 to 149.8 um and y = 81.5 to 129.2 um of the core.
From the bottom it holds the pMOS row, with the ring of XMK and the n-wells
of XGF (rgn), XGP (xr) and XFBP (m) to its right, then a 9 um channel of m4
trunks, the nMOS row, and the threshold units. The units are 2 by 20 um
devices turned by 270 degrees, so their gates run up the block. Their
sources go up to the ring in m1, their drains down to the x and s8 tracks,
and one m2 track across the middle joins the gate pads.

Every net between the two rows has one m4 trunk in the channel. Each device
terminal gets its own m3 riser, the gate over the middle of the device and
the drain and source at least 0.75 um to either side, so that the three
risers of a short device keep the m3 spacing. The gaps in the device tables
keep the risers of the pMOS row clear of those of the nMOS row. The order
of the trunks matters: kg, the gate of the copy's cascode, lies between the
quiet bias trunks xr and rgp, because beside dirb it took a kick at every
decision that stepped every copy of I_tri, and y has the top track to
itself.

The trigger's nets end on its edges as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Edge
     - Metal
     - Position (um)
   * - xc
     - left
     - m4, 0.4 wide, from an m3 riser at x = 98.5
     - y = 86.1
   * - dir
     - left
     - m4, 0.4 wide
     - y = 91.7
   * - dirb
     - left
     - m4, 0.4 wide
     - y = 92.5
   * - vdd
     - left
     - m4 rail, 2 wide
     - y = 112.6 to 114.6
   * - vss
     - bottom
     - m3, 0.4 wide
     - x = 139.2
   * - ibias
     - top
     - m3, 0.4 wide, up to the core's edge
     - x = 112.4
   * - ith
     - top
     - m3, 0.4 wide, up to the core's edge
     - x = 120.0
   * - sq
     - top
     - m3, 0.4 wide, up to the core's edge
     - x = 144.4

XMC's gate is M9's gate track, which runs on over XMC's pads 0.17 um higher,
and its drain xc leaves the pMOS ring on the right in m2. XMK, at L = 0.15
um with four fingers, is drawn in a ring of its own because the generator
then puts the gate pads alternately at the top and the bottom. Both pad rows
get an m1 bar, joined in m2 on the left.

Checks
------

signoff/luntri_core.toml judges the core on its extracted netlist, with the
blocks around it as schematics. Its DRC (KLayout and Magic), LVS and
extraction run with

.. code-block:: sh

   make layout
   signoff run signoff/luntri_core.toml --only drc,lvs,pex -j 2 -v

In that run the core has no DRC violation, its 79 devices and 11 ports
match spice/luntri_core.spice with its blocks, and the extracted wiring
capacitance is 1421 fF (luntri_core.wiring_fF, ``signoff run
signoff/luntri_core.toml`` at commit d157e47, after the trunks of the
trigger were reordered). The planted fault
fault_centroid_unit wires one M4 pair of the array to M3's drain, and LVS
must refuse it (``--only lvs,faults``).

Two things about Magic matter when the scripts change. Magic writes the
resistors' rpm layer only the first time a cell goes out to GDS in a
session, so ``make layout`` starts one Magic for each cell. A generator
device drawn with its gate contacts on top only is not centred on its cell,
so ``mos_row`` shifts it by 0.155 um (nfet) or 0.18 um (pfet).
