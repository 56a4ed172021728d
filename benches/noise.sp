luntri output current noise testbench
* An estimate only: the loop is held at I_tri = 6 uA with V_TRI forced, as in
* the stability testbench, so the noise of iout comes from the reference, the
* bias DAC, the loop devices and the output mirror at one point of the ramp.

vdd vdd 0 {vdd}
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

vtri vtri 0 dc 0.6 ac 1
xloop vdd 0 vtri iref1 iref2 itun icas tri_gate ic_gate idn translinear_loop
xswitch vdd 0 vtri dump ic_gate idn dir dirb current_switch
vdir dir 0 {vdd}
vdirb dirb 0 0
xout vdd 0 tri_gate iout output_mirror
xtrigger vdd 0 tri_gate ith ibias tdir tdirb sq schmitt_trigger

* PWM comparator input, with iout read as a voltage of 1 V per A
vsense iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload iout 0 200f
hsense current 0 vsense 1

.control
save all @m.xloop.xm4.msky130_fd_pr__nfet_01v8[id]
dc vtri 0.4 0.95 1m
let found = -1
meas dc found find v(vtri) when @m.xloop.xm4.msky130_fd_pr__nfet_01v8[id]=6e-6
if found < 0
  echo "noise: I_tri does not reach 6 uA over the V_TRI sweep"
  quit 1
end
set level = "$&found"
alter vtri $level
op
let iout_dc_ua = 1e6 * i(vsense)
echo "iout_dc_ua = $&iout_dc_ua"

* spot density at 1 kHz, then the audio band, 20 Hz to 20 kHz
noise v(current) vtri lin 1 1k 1k
setplot noise1
let density_pa = onoise_spectrum * 1e12
echo "density_1khz_pa = $&density_pa"
noise v(current) vtri dec 20 20 20k
let band_na = onoise_total * 1e9
echo "audio_band_na = $&band_na"
.endc
.end
