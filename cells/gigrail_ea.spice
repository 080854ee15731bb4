* gigrail_ea: five-transistor error amplifier, NMOS pair, PMOS mirror
.subckt gigrail_ea ref sense gate mirr tail vdd vss

* pair: W/L 3 in moderate inversion (V_GS 0.42 V at ss_cold leaves the tail 180 mV)
XM1 mirr sense tail vss sg13_lv_nmos w=10u l=4u ng=2
XM2 gate ref tail vss sg13_lv_nmos w=10u l=4u ng=2

* mirror: large area for flicker noise and matching
XM3 mirr mirr vdd vdd sg13_lv_pmos w=200u l=2u ng=20
XM4 gate mirr vdd vdd sg13_lv_pmos w=200u l=2u ng=20
.ends gigrail_ea
