* luntri capacitor current steering
.subckt current_switch vdd vss vtri dump ic_gate idn dir dirb

* up copy of I_C
* W is 0.78 of M8 to cancel the gate charge that M8 and M8C draw from I_C on
* each ramp, together with the follower lag in the loop (duty 50.2% at typical).
XM8C up ic_gate vdd vdd sky130_fd_pr__pfet_01v8 W=94 L=2 ad=27.26 as=27.26 pd=188.58 ps=188.58

* up steering
* pMOS pair with gates at the rails, so the on side also cascodes M8C
XSU1 vtri dirb up vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; V_SG near 1 V keeps M8C saturated
XSU2 dump dir up vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* down steering
XSD1 vtri dirb idn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes at V_TRI up to 0.75 V on 1.4 V
XSD2 dump dir idn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
Cw_up up vss 5f
Cw_idn idn vss 5f
Cw_dir dir vss 8f
Cw_dirb dirb vss 8f
.ends current_switch
