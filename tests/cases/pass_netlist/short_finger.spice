* one finger drawn at another length
.subckt gigrail_pass gate out vdd
X0 out gate vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u
X1 out gate vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
.ends gigrail_pass
