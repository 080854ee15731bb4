* gigrail_trim: 5-bit offset-binary trim, unit sinks steered between the mirror's two sides
* Typed out by tools/make_trim.py; change the script and run it again.
.subckt gigrail_trim t4 t3 t2 t1 t0 mirr gate nbias vdd vss

* unit sink: 0.5/17 copy of the 8/1 bias diode, about 60 nA, so one code step is 1.3 mV
* code inverters
XIP0 t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN0 t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP1 t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN1 t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP2 t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP3 t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP4 t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN4 t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 0: unit, to gate when t0 is high, else to mirr
XSG0 gate t0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM0 mirr t0b s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU0_0 s0 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1

* bit 1: 2 units, to gate when t1 is high, else to mirr
XSG1 gate t1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM1 mirr t1b s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_0 s1 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU1_1 s1 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1

* bit 2: 4 units, to gate when t2 is high, else to mirr
XSG2 gate t2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM2 mirr t2b s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_0 s2 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU2_1 s2 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU2_2 s2 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU2_3 s2 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1

* bit 3: 8 units, to gate when t3 is high, else to mirr
XSG3 gate t3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM3 mirr t3b s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_0 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU3_1 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU3_2 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU3_3 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU3_4 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU3_5 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU3_6 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU3_7 s3 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1

* bit 4: 16 units, to gate when t4 is high, else to mirr
XSG4 gate t4 s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM4 mirr t4b s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_0 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_1 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_2 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_3 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_4 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_5 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_6 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_7 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_8 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_9 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_10 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_11 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_12 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_13 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_14 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
XU4_15 s4 nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1

* fixed unit on mirr, so that code 10000 is balanced; its switch is always on to match the others
XSF mirr vdd sf vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUF sf nbias vss vss sg13_lv_nmos w=0.5u l=17u ng=1
.ends gigrail_trim
