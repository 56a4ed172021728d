luntri start-up testbench
.include spice/luntri_core.spice
.include spice/luntri.spice

* Run length is the start-up limit plus a count of periods at the slowest allowed
* carrier, so the settled half-period can be taken from the end of the record.
.option method=gear
.param tramp=10u periods=4 fslow=140k
.param tstop={tramp + 20u + periods/fslow}
.csparam tstop={tstop}
.csparam tramp={tramp}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* reference
.include benches/reference.spice

* mid code
vcode0 code0 0 0
vcode1 code1 0 pwl(0 0 {tramp} {vdd})
xbuf0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbuf1 code0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuf2 code0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuf3 code0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuf4 code0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuf5 code1 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1

xdut vdd 0 iref trim0 trim1 trim2 trim3 trim4 trim5 iout sq luntri

* loads
vsense iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload iout 0 200f
xflop 0 sq 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
csq sq 0 20f

.control
save i(vsense) v(sq) v(vdd)
* A 20 ns step let the trigger's decisions, which take 15 to 50 ns, wander
* by tens of ns from period to period, so the step is held to 5 ns.
tran 5n $&tstop 0 5n
let iout = i(vsense)
let sq = v(sq)
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
wrdata startup.txt iout sq supply
.endc
.end
