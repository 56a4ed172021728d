luntri follower loop stability testbench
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

* Schmitt trigger transimpedance stage
* Two triggers, one held in each state with dir and dirb driven by sources at
* the levels that it drives itself. The stage trips on its own near each
* threshold, and right at the trip the operating point lies on its unstable
* middle branch, so each is held 1% of the trip current short of it. An AC
* current into y moves x by T/(1+T)/gm of XA1, which gives T. The phase of T
* can lead, so the margin is taken as the distance from 180 degrees either way.
xsthi vdd 0 tghi ithhi ibhi dirhi dirbhi sqhi schmitt_trigger
xm9hi tghi tghi vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
itrihi tghi 0 9u
iithhi vdd ithhi 1u
iibhi vdd ibhi 1u
iinjhi 0 xsthi.y dc 0 ac 0
vdirhi dirhi 0 {vdd}
vdirbhi dirbhi 0 0

xstlo vdd 0 tglo ithlo iblo dirlo dirblo sqlo schmitt_trigger
xm9lo tglo tglo vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
itrilo tglo 0 3u
iithlo vdd ithlo 1u
iiblo vdd iblo 1u
iinjlo 0 xstlo.y dc 0 ac 0
vdirlo dirlo 0 0
vdirblo dirblo 0 {vdd}

.control
* trip currents, where y crosses x, then 1% back on the held side
let ihi = -1
dc itrihi 9.5u 10.7u 10n
meas dc ihi when v(xsthi.y)=v(xsthi.x) fall=1
let ihi_held = 0.99 * ihi
set ihi_s = "$&ihi_held"
let ilo = -1
dc itrilo 2.4u 1.8u -5n
meas dc ilo when v(xstlo.x)=v(xstlo.y) fall=1
let ilo_held = 1.01 * ilo
set ilo_s = "$&ilo_held"
if $ihi_s < 0 or $ilo_s < 0
  echo "stability: Schmitt trigger trip currents not found"
  quit 1
end
alter itrihi dc = $ihi_s
alter itrilo dc = $ilo_s

foreach state 1 0
  op
  if $state = 1
    let gsource = @m.xsthi.xa1.msky130_fd_pr__nfet_01v8[gm]
    alter iinjhi ac = 1
    alter iinjlo ac = 0
  else
    let gsource = @m.xstlo.xa1.msky130_fd_pr__nfet_01v8[gm]
    alter iinjhi ac = 0
    alter iinjlo ac = 1
  end
  set gs = "$&gsource"

  ac dec 40 1k 10g
  if $state = 1
    let closed = $gs * v(xsthi.x)
  else
    let closed = $gs * v(xstlo.x)
  end
  let gain = closed / (1 - closed)
  let gain_db = db(gain)
  let gain_phase = 180 / pi * cph(gain)
  let scross = -1
  meas ac scross when gain_db=0 fall=1
  if scross > 0
    meas ac phase_at find gain_phase at=scross
    let wrapped = phase_at - 360 * floor((phase_at + 180) / 360)
    let margin = 180 - abs(wrapped)
    let cross_mhz = scross / 1e6
    echo "phase_margin_deg = $&margin"
    echo "crossover_mhz = $&cross_mhz"
  else
    echo "stability: no unity-gain crossover for the Schmitt trigger in state $state"
  end
end
.endc
.end
