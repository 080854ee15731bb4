* three fingers of a drawn pass device: two of one kind facing each way, one end finger
.subckt gigrail_pass gate out vdd
X0 vdd gate out vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u
X1 vdd gate out vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u
X2 out gate vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.3u
C0 gate out 1f
.ends gigrail_pass
