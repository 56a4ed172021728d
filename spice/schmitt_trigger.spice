* luntri current-mode Schmitt trigger
* The transimpedance trigger that came before could not be compensated,
* because its loop gain and its second pole swept through zero at the trip
* (design review R22). Here no amplifier loop is left: a half-size copy of
* I_tri meets 1 or 5 uA of threshold units on a clamped node x, and the four
* steered units leave x as soon as the sense device XSG starts to conduct,
* which is positive feedback and gives the hysteresis. The trips are set by
* the copy ratio and the unit currents, not by bias levels.
.subckt schmitt_trigger vdd vss tri_gate ith ibias dir dirb sq

* bias ladder, 0.5 uA legs
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 uA diode
XNP pb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPK kn pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN kn kn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 0.2 V above the sense trip at every corner
XKS kg ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB kg kg vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; dense, leaves the copy 0.2 to 0.4 V of V_SD

* copy of I_tri
XMC xc tri_gate vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; five of M9's 10 um fingers
XMK x kg xc vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; short, low V_SG at 1.4 V, small drain on x

* fixed unit
XNR ith ith vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1% loss at 0.4 V, 1.6% at 0.3 V
XN1 t1 ith vss vss sky130_fd_pr__nfet_01v8 W=3.96 L=10 ad=1.15 as=1.15 pd=8.5 ps=8.5 ; 1% narrow against the 40 nA that XFD still draws at the lower trip
XK1 x kn t1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps the unit's 3.8 fF off x

* steered units
* Separate instances, because a four-finger device falls into another model
* bin and carried 5.8% more than four single units. They are 1% wider than
* XNR to centre the upper trip.
XN4A s4 ith vss vss sky130_fd_pr__nfet_01v8 W=4.04 L=10 ad=1.17 as=1.17 pd=8.66 ps=8.66
XN4B s4 ith vss vss sky130_fd_pr__nfet_01v8 W=4.04 L=10 ad=1.17 as=1.17 pd=8.66 ps=8.66
XN4C s4 ith vss vss sky130_fd_pr__nfet_01v8 W=4.04 L=10 ad=1.17 as=1.17 pd=8.66 ps=8.66
XN4D s4 ith vss vss sky130_fd_pr__nfet_01v8 W=4.04 L=10 ad=1.17 as=1.17 pd=8.66 ps=8.66
XON x g s4 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.6 fF on x, 12 fF at W = 8 um
XFD x x s4 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the copy's excess while the current falls
XSF vdd sfg s4 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feeds the units from vdd while the current falls

* XSF gate
* At kn while the current rises, XSF took 0.2 to 0.7 uA of the units past
* XON and pulled the upper trip down by up to 14%, so it sits at xr then.
XSFP sfg dir kn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSFN sfg dir xr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCS vss sfg vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; without it the dir edge lifts sfg 90 mV and dir toggles again

* regeneration
* XSG's current is taken from the 0.5 uA in XGD, which sets XON's gate, so
* XON hands the units to XSF as soon as XSG nears 0.2 uA.
XPI g pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD g g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; high enough to keep XON saturated
XSG gs x vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; fires just above the clamp level
XSGC g kn gs vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no Miller load on x

* clamp of x while the current rises
XFN vdd vh x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.9 fF on x
XPH vh pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHR vh vh xr vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica of XFN
XSR xr xr vss vss sky130_fd_pr__nfet_01v8 W=40.32 L=1 ad=11.69 as=11.69 pd=81.22 ps=81.22 ; 96 times XSE, holds XFN below 10 nA where XSG fires

* sense stage for the logic
XSE ys x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSC y kn ys vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS y pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA

* logic level
XI1P p y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N p y vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dir drivers
* L = 0.35 um, because at fast_hot the short inverters leaked up to 0.8 uA.
XI2P dir p vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switch gates and XSFP, XSFN
XI2N dir p vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI3P dirb dir vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI3N dirb dir vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sq buffer
XI4P sq p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; flip-flop D pin and 20 fF
XI4N sq p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends schmitt_trigger
