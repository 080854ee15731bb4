* a pass device with one finger whose gate is on out
.subckt gigrail_pass gate out vdd
X0 vdd gate out vdd sg13_lv_pmos w=10u l=0.3u
X1 vdd out out vdd sg13_lv_pmos w=10u l=0.3u
.ends gigrail_pass
