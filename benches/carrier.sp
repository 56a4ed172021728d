luntri carrier testbench
.include spice/luntri_core.spice
.include spice/luntri.spice
.include spice/bias_dac.spice
.include spice/output_mirror.spice

* Run length is a count of carrier periods at the slowest allowed carrier.
.option method=gear
.param periods=12 fslow=140k tramp=2u
.param tstop={tramp + 3u + periods/fslow}
.csparam tstop={tstop}

* supply, ramped from zero so the start is a real power-up
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* reference
.include benches/reference.spice

* trim at mid code through buffer cells
vcode0 code0 0 0
vcode1 code1 0 pwl(0 0 {tramp} {vdd})
xbuf0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbuf1 code0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuf2 code0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuf3 code0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuf4 code0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuf5 code1 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1

xdut vdd 0 iref trim0 trim1 trim2 trim3 trim4 trim5 iout sq luntri

* PWM comparator input
vsense iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload iout 0 200f

* sq into a flip-flop D pin
xflop 0 sq 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
csq sq 0 20f

.control
save i(vsense) v(sq) i(vdd)
* A 20 ns step let the trigger's decisions, which take 15 to 50 ns, wander
* by tens of ns from period to period, so the step is held to 5 ns.
tran 5n $&tstop 0 5n
let iout = i(vsense)
let sq = v(sq)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata carrier.txt iout sq idd
.endc
.end
