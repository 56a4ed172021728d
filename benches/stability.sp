luntri follower loop stability testbench
* The Schmitt trigger holds no feedback amplifier, only the positive feedback
* of its hysteresis, so the two follower loops are the loops measured here.
* Each follower loop is driven by an AC current at its high-impedance node (D1
* or D3). The source node that it regulates (S1 or S2) then moves by
* -(T/(1+T))/g_s, where g_s = gm + gmbs + gds of M1 or M3 carries the loop's
* return, so T follows from the response without breaking the loop.

vdd vdd 0 {vdd}
* reference, at its dc value here
.param tramp=1u
.include benches/reference.spice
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
xloop vdd 0 vtri iref1 iref2 itun icas tri_gate ic_gate idn translinear_loop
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
dc vtri 0.4 0.95 5m
let found2 = -1
let found10 = -1
meas dc found2 find v(vtri) when @m.xloop.xm4.msky130_fd_pr__nfet_01v8[id]=2e-6
meas dc found10 find v(vtri) when @m.xloop.xm4.msky130_fd_pr__nfet_01v8[id]=10e-6
if found2 < 0 or found10 < 0
  echo "stability: I_tri does not reach 2 and 10 uA over the V_TRI sweep"
  quit 1
end
set levels = ( "$&found2" "$&found10" )

foreach level $levels
  alter vtri $level
  foreach loop 1 3
    op
    if $loop = 1
      let gsource = @m.xloop.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xloop.xm1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xloop.xm1.msky130_fd_pr__nfet_01v8[gds]
      alter iinj1 ac = 1
      alter iinj3 ac = 0
    else
      let gsource = @m.xloop.xm3.msky130_fd_pr__nfet_01v8[gm] + @m.xloop.xm3.msky130_fd_pr__nfet_01v8[gmbs] + @m.xloop.xm3.msky130_fd_pr__nfet_01v8[gds]
      alter iinj1 ac = 0
      alter iinj3 ac = 1
    end
    set gs = "$&gsource"

    ac dec 40 1k 1g
    if $loop = 1
      let closed = -$gs * v(xloop.s1)
    else
      let closed = -$gs * v(xloop.s2)
    end
    let gain = closed / (1 - closed)
    let gain_db = db(gain)
    let gain_phase = 180 / pi * cph(gain)
    let cross = -1
    meas ac cross when gain_db=0 fall=1
    if cross > 0
      meas ac phase_at find gain_phase at=cross
      let margin = 180 + phase_at
      let cross_mhz = cross / 1e6
      echo "phase_margin_deg = $&margin"
      echo "crossover_mhz = $&cross_mhz"
    else
      echo "stability: no unity-gain crossover for the loop at M$loop"
    end
  end
end
.endc

.end
