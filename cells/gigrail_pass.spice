* gigrail_pass: common-source PMOS pass device
.subckt gigrail_pass gate out vdd

* 6 mA at V_SD 0.3 V and V_SG = 0.888 V - 0.35 V (the tt gate floor): 3.3 uA/um at L = 0.3 um, tt
* worst corner ss_hot: 2.7 uA/um, 4.9 mA, enough for the 5 mA dropout row
* off at ff_hot, gate at vdd - 0.15 V: 14 nA/um, 25 uA, a third of the 74 uA bleed
XMP out gate vdd vdd sg13_lv_pmos w=1800u l=0.3u ng=180
.ends gigrail_pass
