* the clamp drawn with its source on the pass gate
.subckt gigrail_core ref sense gate ib vdd vss
XMS vdd hold gate vdd sg13_lv_pmos w=48u l=0.3u ng=12
XM4 vdd mirr gate vdd sg13_lv_pmos w=200u l=2u ng=20
XM3 mirr mirr vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XMH hold ib vdd vdd sg13_lv_pmos w=12u l=1u ng=1
.ends gigrail_core
