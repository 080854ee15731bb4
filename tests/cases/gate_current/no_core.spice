* the cells without the core that holds them
.subckt gigrail_bias gate hold vdd vss
XMS gate hold vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12
.ends gigrail_bias

.subckt gigrail_ea ref sense gate mirr vdd vss
XM4 gate mirr vdd vdd sg13_lv_pmos w=200u l=2u ng=20
.ends gigrail_ea
