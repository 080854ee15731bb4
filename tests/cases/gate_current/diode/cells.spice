* two diode pull-ups on the pass gate, one facing each way, and an M4 at their gate voltage
.subckt pull_up drive supply
XFO drive drive supply supply sg13_lv_pmos w=1u l=1u ng=1
.ends pull_up

.subckt gigrail_core gate vdd vss
XMS vdd gate gate vdd sg13_lv_pmos w=1u l=1u ng=1
XASSIST gate vdd pull_up
XM4 gate mirr vdd vdd sg13_lv_pmos w=2u l=1u ng=2
Emirr mirr vss gate vss 1
.ends gigrail_core
