luntri Schmitt trigger: thresholds, decision delay, edges per crossing and supply current

* carrier slopes in uA/us
* The static thresholds are taken on a slowed triangle. The delays are taken
* on fast triangles at the least and the greatest slope that the carrier shows
* over the corners and trim codes, with margin.
.param slope = 3
.param slope_lo = 2
.param slope_hi = 5
.param slow = {slope / 40}
.param ipk = 12u

* stimulus, seconds and amperes
.param t0 = 2u
.param ia = 8.5u
.param ib = 11.5u
.param ic = 3.5u
.param id = 0.5u
.param t1 = {t0 + ia / slope}
.param t2 = {t1 + (ib - ia) / slow}
.param t3 = {t2 + (ipk - ib) / slope}
.param t4 = {t3 + (ipk - ic) / slope}
.param t5 = {t4 + (ic - id) / slow}
.param t6 = {t5 + id / slope}
.param t7 = {t6 + ipk / slope}
.param t8 = {t7 + ipk / slope}
.param t9 = {t8 + ipk / slope_lo}
.param t10 = {t9 + ipk / slope_lo}
.param t11 = {t10 + ipk / slope_hi}
.param t12 = {t11 + ipk / slope_hi}
.param tstop = {t12 + 1u}
.csparam vdd_v = {vdd}
.csparam slope_v = {slope}
.csparam slope_lo_v = {slope_lo}
.csparam t1_v = {t1}
.csparam t2_v = {t2}
.csparam t4_v = {t4}
.csparam t5_v = {t5}
.csparam t8_v = {t8}
.csparam t9_v = {t9}
.csparam t10_v = {t10}
.csparam t11_v = {t11}
.csparam t12_v = {t12}
.csparam tstop_v = {tstop}
.csparam ipk_v = {ipk}

* supplies
Vdd vdd 0 {vdd}
Vtrig vdd vdd_t 0

* I_tri as the trigger sees it
* M9 stand-in with the other gate on tri_gate (output mirror) and M4's drain
XM9 tri_m tri_gate vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
Vm9 tri_m tri_gate 0
XMO mo tri_gate vdd vdd sky130_fd_pr__pfet_01v8 W=104 L=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
Rmo mo 0 40k
Cm4 tri_gate 0 120f
Iin tri_gate 0 PWL(0 0 {t0} 0 {t1} {ia} {t2} {ib} {t3} {ipk} {t4} {ic} {t5} {id} {t6} 0
+ {t7} {ipk} {t8} 0 {t9} {ipk} {t10} 0 {t11} {ipk} {t12} 0)
Rin tri_gate 0 100Meg

* 1 uA feeds from the bias DAC
Iith vdd ith 1u
Rith vdd ith 100Meg
Cith vdd ith 1p
Iibias vdd ibias 1u
Ribias vdd ibias 100Meg
Cibias vdd ibias 1p

* device under test
Xdut vdd_t 0 tri_gate ith ibias dir dirb sq schmitt_trigger

* current switch as the dir and dirb load
Xsw vdd 0 vtri dump ic_gate idn dir dirb current_switch
XM8 ic_gate ic_gate vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
Iic ic_gate 0 1u
Iidn idn 0 1u
Ridn idn 0 1Meg
Vvtri vtri_s 0 0.6
Rvtri vtri_s vtri 10k
Vdump dump_s 0 0.6
Rdump dump_s dump 10k

* sq load
xff 0 sq 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Csq sq 0 20f

.control
save v(dir) v(sq) i(Vtrig) i(Vm9)
tran 1n $&tstop_v 0 2n

let vh = vdd_v / 2
let ok = 1

* rising state after power-up
let dir_start = 0
meas tran dir_start find v(dir) at=1u
if dir_start < 0.9 * vdd_v
  echo "schmitt: dir not high at power-up"
  let ok = 0
end

* static thresholds on the slow segments
let t_hi = 0
let t_lo = 0
meas tran t_hi when v(dir)=$&vh fall=1
meas tran t_lo when v(dir)=$&vh rise=1
* Thresholds are read as M9's own current at the dir edges, since the sink
* also feeds Rin and would read a few nA low.
let th_hi_ua = 0
let th_lo_ua = 0
if t_hi > t1_v and t_hi < t2_v
  meas tran m9_hi find i(Vm9) at=$&t_hi
  let th_hi_ua = 1e6 * m9_hi
end
if t_lo > t4_v and t_lo < t5_v
  meas tran m9_lo find i(Vm9) at=$&t_lo
  let th_lo_ua = 1e6 * m9_lo
end
if t_hi > t1_v and t_hi < t2_v and ok > 0
  print th_hi_ua
else
  echo "schmitt: upper threshold not found"
  let ok = 0
end
if t_lo > t4_v and t_lo < t5_v and ok > 0
  print th_lo_ua
else
  echo "schmitt: lower threshold not found"
  let ok = 0
end

* delays at the least and the greatest slope
* Delays start where the current in M9 crosses the threshold, since the copy
* sees exactly that current. The lag of M9 behind the sink belongs to tri_gate
* and is printed on its own below.
let thv_hi = 1e-6 * th_hi_ua
let thv_lo = 1e-6 * th_lo_ua
let starts = vector(2)
let peaks = vector(2)
let ends = vector(2)
let starts[0] = t8_v
let peaks[0] = t9_v
let ends[0] = t10_v
let starts[1] = t10_v
let peaks[1] = t11_v
let ends[1] = t12_v
foreach k 0 1
  let ts = starts[$k]
  let tp = peaks[$k]
  let te = ends[$k]
  let tc_hi = 0
  let tc_lo = 0
  let td_hi = 0
  let td_lo = 0
  meas tran tc_hi when i(Vm9)=$&thv_hi rise=1 td=$&ts
  meas tran tc_lo when i(Vm9)=$&thv_lo fall=1 td=$&tp
  meas tran td_hi when v(dir)=$&vh fall=1 td=$&ts
  meas tran td_lo when v(dir)=$&vh rise=1 td=$&tp
  let delay_ns = 1e9 * (td_hi - tc_hi)
  if ok > 0 and tc_hi > ts and td_hi > tc_hi - 100e-9 and td_hi < tp
    print delay_ns
  else
    echo "schmitt: upper delay not found"
  end
  let delay_ns = 1e9 * (td_lo - tc_lo)
  if ok > 0 and tc_lo > tp and td_lo > tc_lo - 100e-9 and td_lo < te
    print delay_ns
  else
    echo "schmitt: lower delay not found"
  end

  * lag of the M9 current behind the sink, at the least slope
  if $k = 0 and ok > 0 and tc_hi > ts and tc_lo > tp
    let lag_hi_ns = 1e9 * (tc_hi - ts) - 1e3 * th_hi_ua / slope_lo_v
    let lag_lo_ns = 1e9 * (tc_lo - tp) - 1e3 * (1e6 * ipk_v - th_lo_ua) / slope_lo_v
    print lag_hi_ns lag_lo_ns
  end
end

* sq edges in each crossing at the least and the greatest slope
* A second crossing inside a window counts as a second edge, whatever its
* width. The last window has no later edge, so edge_second may fail there.
let bounds = vector(5)
let bounds[0] = t8_v
let bounds[1] = t9_v
let bounds[2] = t10_v
let bounds[3] = t11_v
let bounds[4] = t12_v
foreach k 0 1 2 3
  let ws = bounds[$k]
  let we = bounds[$k + 1]
  let edge_first = -1
  let edge_second = -1
  meas tran edge_first when v(sq)=$&vh cross=1 td=$&ws
  meas tran edge_second when v(sq)=$&vh cross=2 td=$&ws
  let sq_edges = 0
  if edge_first > ws and edge_first < we
    let sq_edges = 1
    if edge_second > ws and edge_second < we
      let sq_edges = 2
    end
  end
  if ok > 0
    print sq_edges
  end
end

* trigger supply over one carrier period
let idd = 0
meas tran idd avg i(Vtrig) from=$&t10_v to=$&t12_v
let idd_ua = 1e6 * idd
if idd > 0
  print idd_ua
else
  echo "schmitt: supply current not found"
end
.endc

.end
