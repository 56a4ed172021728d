luntri supply testbench
.include spice/luntri_core.spice
.include spice/luntri.spice

* The carrier at three supplies in one run, so the post can compare them.
.option method=gear
.param periods=12 fslow=140k tramp=2u supply={vdd}
.param tstop={tramp + 3u + periods/fslow}
.csparam tstop={tstop}

vdd vdd 0 pwl(0 0 {tramp} {supply})

* reference
.include benches/reference.spice

* mid code
vcode0 code0 0 0
vcode1 code1 0 pwl(0 0 {tramp} {supply})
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
set wr_singlescale
set wr_vecnames
save i(vsense) i(vdd)
foreach level 1.4 1.8 1.95
  alterparam supply = $level
  reset
  tran 5n $&tstop 0 5n
  let iout = i(vsense)
  let idd = -i(vdd)
  wrdata supply_{$level}.txt iout idd
end
.endc
.end
