* luntri top level
.subckt luntri vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 iout sq

xbias vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 iref1 iref2 itun dump ith ibias icas bias_dac
xcore vdd vss iref1 iref2 itun icas dump ith ibias tri_gate sq luntri_core
xout vdd vss tri_gate iout output_mirror

* wire load between blocks
Cw_iref1 iref1 vss 15f
Cw_iref2 iref2 vss 15f
Cw_itun itun vss 15f
Cw_icas icas vss 15f
Cw_dump dump vss 15f
Cw_ith ith vss 15f
Cw_ibias ibias vss 15f
Cw_tri tri_gate vss 20f
.ends luntri
