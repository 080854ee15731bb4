* three extracted fingers: the first faces the other way, the outer strips carry the larger areas
.subckt gigrail_pass gate out vdd
X0 vdd gate out vdd sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X1 out gate vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X2 out gate vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.3u pre_layout=0
Cw0 gate out 7.2e-14
Rsubstrate untied_substrate 0 1m
.ends gigrail_pass
