* gigrail: the macro, core with pass device and compensation
.subckt gigrail ref sense out ib pd t4 t3 t2 t1 t0 vdd vss
XCORE ref sense gate ib pd t4 t3 t2 t1 t0 vdd vss gigrail_core
XPASS gate out vdd gigrail_pass
XCOMP gate out vss gigrail_comp

* wire load estimate: gate run to the pass array, out across the capacitor field
CWG gate vss 200f
CWO out vss 1p
.ends gigrail
