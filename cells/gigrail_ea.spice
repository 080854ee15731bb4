* gigrail_ea: five-transistor error amplifier, NMOS pair, PMOS mirror
.subckt gigrail_ea ref sense gate mirr tail vdd vss

* pair: 1 uA/um at L = 4 um, V_SB 0.2 V: gm/ID 11.6 at tt (IC 5), V_GS 0.35 V
* V_GS is 0.40 V at ss_cold, leaving the tail 0.19 V, and the gate floor lands near 0.33 V at tt
XM1 mirr sense tail vss sg13_lv_nmos w=10u l=4u ng=2
XM2 gate ref tail vss sg13_lv_nmos w=10u l=4u ng=2

* mirror: 0.05 uA/um at L = 2 um, gm/ID 23 at tt (IC 0.5), V_SG 0.35 V; 400 um2 each for flicker and matching
XM3 mirr mirr vdd vdd sg13_lv_pmos w=200u l=2u ng=20
XM4 gate mirr vdd vdd sg13_lv_pmos w=200u l=2u ng=20
.ends gigrail_ea
