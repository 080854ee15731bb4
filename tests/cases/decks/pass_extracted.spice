* a stand-in for the pass device's extraction: two fingers and a wire capacitor
.subckt gigrail_pass gate out vdd
XM1 out gate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
XM2 out gate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
C1 gate vdd 1f
.ends gigrail_pass
