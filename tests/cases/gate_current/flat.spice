* gigrail_core, extracted by Magic
.subckt gigrail_core ref sense gate ib pd t4 t3 t2 t1 t0 vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.28362n ps=1.11589m w=0.5u l=2u pre_layout=0
X1 vdd mirr mirr vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X2 gate mirr vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 gate nbias vdd vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 gate xbias_hold vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X5 vdd mirr gate vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X6 xtrim_s0 t0 gate vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 gate xbias_hold net_14_43_38_81 vdd sg13_lv_pmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.13u pre_layout=0
X8 pd vdd gate vdd sg13_lv_nmos ad=0.2p pd=1.88u as=0.2p ps=1.88u w=0.6u l=0.13u pre_layout=0
X9 gate xassist_slope vdd vdd sg13_lv_pmos ad = 0.8p pd = 4.38u as = 0.8p ps = 4.38u w=5u l=1u pre_layout=0
Cw0 gate mirr 2.57098e-14
Cw1 gate vdd 1.1215e-16
Rsubstrate vss 0 1m
.ends gigrail_core
