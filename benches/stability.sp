luntri follower loop stability testbench
* Each follower loop is driven by an AC current at its high-impedance node (D1
* or D3). The source voltage it regulates (S1 or S2) then follows
* -(1/g_ms)*T/(1+T), so T is recovered from the response normalised at 1 kHz.

vdd vdd 0 {vdd}
iref iref 0 1u
rref iref 0 100meg
cref iref 0 1p
vcode0 code0 0 0
vcode1 code1 0 {vdd}
xbuf0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbuf1 code0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuf2 code0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuf3 code0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuf4 code0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuf5 code1 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xbias vdd 0 iref trim0 trim1 trim2 trim3 trim4 trim5 iref1 iref2 itun dump ith ibias icas bias_dac

* loop with V_TRI held at the level that gives the wanted I_tri
vtri vtri 0 0.6
xloop vdd 0 vtri iref1 iref2 itun icas dump tri_gate ic_gate idn translinear_loop
xswitch vdd 0 vtri dump ic_gate idn dir dirb current_switch
vdir dir 0 {vdd}
vdirb dirb 0 0
xout vdd 0 tri_gate iout output_mirror
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrigger vdd 0 tri_gate ith ibias tdir tdirb sq schmitt_trigger

iinj1 0 iref1 dc 0 ac 1
iinj3 0 itun dc 0 ac 0

.control
save all @m.xloop.xm4.msky130_fd_pr__nfet_01v8[id]
dc vtri 0.4 0.95 1m
meas dc v2 find v(vtri) when @m.xloop.xm4.msky130_fd_pr__nfet_01v8[id]=2e-6
meas dc v10 find v(vtri) when @m.xloop.xm4.msky130_fd_pr__nfet_01v8[id]=10e-6
let levels = vector(2)
let levels[0] = v2
let levels[1] = v10
let k = 0
while k < 2
  let level = levels[k]
  alter vtri $&level
  let node = 1
  while node < 3
    if node = 1
      alter iinj1 ac = 1
      alter iinj3 ac = 0
    else
      alter iinj1 ac = 0
      alter iinj3 ac = 1
    end
    ac dec 40 1k 1g
    if node = 1
      let h = v(xloop.s1)
    else
      let h = v(xloop.s2)
    end
    let hn = 0.999999 * h / h[0]
    let t = hn / (1 - hn)
    let tdb = db(t)
    let tph = 180 / pi * ph(t)
    let fc = -1
    meas ac fc when tdb=0 fall=1
    if fc > 0
      meas ac phase find tph at=fc
      let margin = 180 - abs(phase)
      let fcm = fc / 1e6
      echo "phase_margin_deg = $&margin"
      echo "crossover_mhz = $&fcm"
    else
      echo "stability: no unity-gain crossover for loop $&node"
    end
    let node = node + 1
  end
  let k = k + 1
end
.endc
.end
