* gigrail: the macro, core with pass device and compensation
.subckt gigrail ref sense out ib pd t4 t3 t2 t1 t0 vdd vss
XCORE ref sense gate ib pd t4 t3 t2 t1 t0 vdd vss gigrail_core
XPASS gate out vdd gigrail_pass
XCOMP gate out vss gigrail_comp
.ends gigrail
