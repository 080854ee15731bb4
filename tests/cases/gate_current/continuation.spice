* ports, nodes and parameters carried over continuation lines
.subckt clamp_cell gate hold
+ vdd vss
XMS gate hold
* the clamp
+ vdd vdd sg13_lv_pmos
+ w=48u l=0.3u ng=12
.ends clamp_cell

.subckt gigrail_core ref sense gate ib pd
+ t4 t3 t2 t1 t0 vdd vss
XBIAS gate hold vdd vss clamp_cell
XM4 gate mirr vdd vdd
+ sg13_lv_pmos w=200u l=2u ng=20
.ends gigrail_core
