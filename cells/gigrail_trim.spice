* gigrail_trim: 5-bit offset-binary trim, unit sinks steered between the mirror's two sides
* Typed out by tools/make_trim.py; change the script and run it again.
.subckt gigrail_trim t4 t3 t2 t1 t0 mirr gate nbias vdd vss

* unit sink: three parallel legs of four 0.5/11 fingers in series, about 70 nA, for a step of
* 1.26 to 1.30 mV at 27 C. Narrow, short fingers keep the unit current in step with the 8/1 bias
* diode over process. The unit has 7.8 times the area of one 0.5/17 finger, because the carry from
* 01111 to 10000 moves 31 units at once and their mismatch must stay well inside 1.4 mV.
* minimum-size code inverters; they only drive the switch gates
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
* minimum-size steering switches; they carry at most 1.1 uA (bit 4)
XSG0 gate t0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM0 mirr t0b s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU0_0a1 s0 nbias u0_0a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0a2 u0_0a1 nbias u0_0a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0a3 u0_0a2 nbias u0_0a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0a4 u0_0a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0b1 s0 nbias u0_0b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0b2 u0_0b1 nbias u0_0b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0b3 u0_0b2 nbias u0_0b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0b4 u0_0b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0c1 s0 nbias u0_0c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0c2 u0_0c1 nbias u0_0c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0c3 u0_0c2 nbias u0_0c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU0_0c4 u0_0c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1

* bit 1: 2 units, to gate when t1 is high, else to mirr
XSG1 gate t1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM1 mirr t1b s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1_0a1 s1 nbias u1_0a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0a2 u1_0a1 nbias u1_0a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0a3 u1_0a2 nbias u1_0a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0a4 u1_0a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0b1 s1 nbias u1_0b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0b2 u1_0b1 nbias u1_0b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0b3 u1_0b2 nbias u1_0b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0b4 u1_0b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0c1 s1 nbias u1_0c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0c2 u1_0c1 nbias u1_0c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0c3 u1_0c2 nbias u1_0c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_0c4 u1_0c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1a1 s1 nbias u1_1a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1a2 u1_1a1 nbias u1_1a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1a3 u1_1a2 nbias u1_1a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1a4 u1_1a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1b1 s1 nbias u1_1b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1b2 u1_1b1 nbias u1_1b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1b3 u1_1b2 nbias u1_1b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1b4 u1_1b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1c1 s1 nbias u1_1c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1c2 u1_1c1 nbias u1_1c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1c3 u1_1c2 nbias u1_1c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU1_1c4 u1_1c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1

* bit 2: 4 units, to gate when t2 is high, else to mirr
XSG2 gate t2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM2 mirr t2b s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2_0a1 s2 nbias u2_0a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0a2 u2_0a1 nbias u2_0a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0a3 u2_0a2 nbias u2_0a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0a4 u2_0a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0b1 s2 nbias u2_0b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0b2 u2_0b1 nbias u2_0b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0b3 u2_0b2 nbias u2_0b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0b4 u2_0b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0c1 s2 nbias u2_0c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0c2 u2_0c1 nbias u2_0c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0c3 u2_0c2 nbias u2_0c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_0c4 u2_0c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1a1 s2 nbias u2_1a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1a2 u2_1a1 nbias u2_1a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1a3 u2_1a2 nbias u2_1a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1a4 u2_1a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1b1 s2 nbias u2_1b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1b2 u2_1b1 nbias u2_1b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1b3 u2_1b2 nbias u2_1b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1b4 u2_1b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1c1 s2 nbias u2_1c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1c2 u2_1c1 nbias u2_1c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1c3 u2_1c2 nbias u2_1c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_1c4 u2_1c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2a1 s2 nbias u2_2a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2a2 u2_2a1 nbias u2_2a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2a3 u2_2a2 nbias u2_2a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2a4 u2_2a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2b1 s2 nbias u2_2b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2b2 u2_2b1 nbias u2_2b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2b3 u2_2b2 nbias u2_2b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2b4 u2_2b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2c1 s2 nbias u2_2c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2c2 u2_2c1 nbias u2_2c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2c3 u2_2c2 nbias u2_2c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_2c4 u2_2c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3a1 s2 nbias u2_3a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3a2 u2_3a1 nbias u2_3a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3a3 u2_3a2 nbias u2_3a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3a4 u2_3a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3b1 s2 nbias u2_3b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3b2 u2_3b1 nbias u2_3b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3b3 u2_3b2 nbias u2_3b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3b4 u2_3b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3c1 s2 nbias u2_3c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3c2 u2_3c1 nbias u2_3c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3c3 u2_3c2 nbias u2_3c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU2_3c4 u2_3c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1

* bit 3: 8 units, to gate when t3 is high, else to mirr
XSG3 gate t3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM3 mirr t3b s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3_0a1 s3 nbias u3_0a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0a2 u3_0a1 nbias u3_0a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0a3 u3_0a2 nbias u3_0a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0a4 u3_0a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0b1 s3 nbias u3_0b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0b2 u3_0b1 nbias u3_0b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0b3 u3_0b2 nbias u3_0b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0b4 u3_0b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0c1 s3 nbias u3_0c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0c2 u3_0c1 nbias u3_0c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0c3 u3_0c2 nbias u3_0c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_0c4 u3_0c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1a1 s3 nbias u3_1a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1a2 u3_1a1 nbias u3_1a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1a3 u3_1a2 nbias u3_1a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1a4 u3_1a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1b1 s3 nbias u3_1b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1b2 u3_1b1 nbias u3_1b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1b3 u3_1b2 nbias u3_1b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1b4 u3_1b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1c1 s3 nbias u3_1c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1c2 u3_1c1 nbias u3_1c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1c3 u3_1c2 nbias u3_1c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_1c4 u3_1c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2a1 s3 nbias u3_2a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2a2 u3_2a1 nbias u3_2a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2a3 u3_2a2 nbias u3_2a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2a4 u3_2a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2b1 s3 nbias u3_2b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2b2 u3_2b1 nbias u3_2b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2b3 u3_2b2 nbias u3_2b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2b4 u3_2b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2c1 s3 nbias u3_2c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2c2 u3_2c1 nbias u3_2c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2c3 u3_2c2 nbias u3_2c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_2c4 u3_2c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3a1 s3 nbias u3_3a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3a2 u3_3a1 nbias u3_3a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3a3 u3_3a2 nbias u3_3a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3a4 u3_3a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3b1 s3 nbias u3_3b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3b2 u3_3b1 nbias u3_3b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3b3 u3_3b2 nbias u3_3b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3b4 u3_3b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3c1 s3 nbias u3_3c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3c2 u3_3c1 nbias u3_3c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3c3 u3_3c2 nbias u3_3c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_3c4 u3_3c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4a1 s3 nbias u3_4a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4a2 u3_4a1 nbias u3_4a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4a3 u3_4a2 nbias u3_4a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4a4 u3_4a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4b1 s3 nbias u3_4b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4b2 u3_4b1 nbias u3_4b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4b3 u3_4b2 nbias u3_4b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4b4 u3_4b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4c1 s3 nbias u3_4c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4c2 u3_4c1 nbias u3_4c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4c3 u3_4c2 nbias u3_4c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_4c4 u3_4c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5a1 s3 nbias u3_5a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5a2 u3_5a1 nbias u3_5a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5a3 u3_5a2 nbias u3_5a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5a4 u3_5a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5b1 s3 nbias u3_5b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5b2 u3_5b1 nbias u3_5b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5b3 u3_5b2 nbias u3_5b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5b4 u3_5b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5c1 s3 nbias u3_5c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5c2 u3_5c1 nbias u3_5c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5c3 u3_5c2 nbias u3_5c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_5c4 u3_5c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6a1 s3 nbias u3_6a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6a2 u3_6a1 nbias u3_6a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6a3 u3_6a2 nbias u3_6a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6a4 u3_6a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6b1 s3 nbias u3_6b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6b2 u3_6b1 nbias u3_6b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6b3 u3_6b2 nbias u3_6b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6b4 u3_6b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6c1 s3 nbias u3_6c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6c2 u3_6c1 nbias u3_6c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6c3 u3_6c2 nbias u3_6c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_6c4 u3_6c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7a1 s3 nbias u3_7a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7a2 u3_7a1 nbias u3_7a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7a3 u3_7a2 nbias u3_7a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7a4 u3_7a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7b1 s3 nbias u3_7b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7b2 u3_7b1 nbias u3_7b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7b3 u3_7b2 nbias u3_7b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7b4 u3_7b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7c1 s3 nbias u3_7c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7c2 u3_7c1 nbias u3_7c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7c3 u3_7c2 nbias u3_7c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU3_7c4 u3_7c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1

* bit 4: 16 units, to gate when t4 is high, else to mirr
XSG4 gate t4 s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM4 mirr t4b s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4_0a1 s4 nbias u4_0a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0a2 u4_0a1 nbias u4_0a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0a3 u4_0a2 nbias u4_0a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0a4 u4_0a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0b1 s4 nbias u4_0b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0b2 u4_0b1 nbias u4_0b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0b3 u4_0b2 nbias u4_0b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0b4 u4_0b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0c1 s4 nbias u4_0c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0c2 u4_0c1 nbias u4_0c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0c3 u4_0c2 nbias u4_0c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_0c4 u4_0c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1a1 s4 nbias u4_1a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1a2 u4_1a1 nbias u4_1a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1a3 u4_1a2 nbias u4_1a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1a4 u4_1a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1b1 s4 nbias u4_1b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1b2 u4_1b1 nbias u4_1b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1b3 u4_1b2 nbias u4_1b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1b4 u4_1b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1c1 s4 nbias u4_1c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1c2 u4_1c1 nbias u4_1c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1c3 u4_1c2 nbias u4_1c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_1c4 u4_1c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2a1 s4 nbias u4_2a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2a2 u4_2a1 nbias u4_2a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2a3 u4_2a2 nbias u4_2a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2a4 u4_2a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2b1 s4 nbias u4_2b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2b2 u4_2b1 nbias u4_2b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2b3 u4_2b2 nbias u4_2b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2b4 u4_2b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2c1 s4 nbias u4_2c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2c2 u4_2c1 nbias u4_2c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2c3 u4_2c2 nbias u4_2c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_2c4 u4_2c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3a1 s4 nbias u4_3a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3a2 u4_3a1 nbias u4_3a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3a3 u4_3a2 nbias u4_3a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3a4 u4_3a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3b1 s4 nbias u4_3b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3b2 u4_3b1 nbias u4_3b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3b3 u4_3b2 nbias u4_3b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3b4 u4_3b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3c1 s4 nbias u4_3c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3c2 u4_3c1 nbias u4_3c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3c3 u4_3c2 nbias u4_3c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_3c4 u4_3c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4a1 s4 nbias u4_4a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4a2 u4_4a1 nbias u4_4a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4a3 u4_4a2 nbias u4_4a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4a4 u4_4a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4b1 s4 nbias u4_4b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4b2 u4_4b1 nbias u4_4b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4b3 u4_4b2 nbias u4_4b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4b4 u4_4b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4c1 s4 nbias u4_4c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4c2 u4_4c1 nbias u4_4c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4c3 u4_4c2 nbias u4_4c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_4c4 u4_4c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5a1 s4 nbias u4_5a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5a2 u4_5a1 nbias u4_5a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5a3 u4_5a2 nbias u4_5a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5a4 u4_5a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5b1 s4 nbias u4_5b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5b2 u4_5b1 nbias u4_5b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5b3 u4_5b2 nbias u4_5b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5b4 u4_5b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5c1 s4 nbias u4_5c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5c2 u4_5c1 nbias u4_5c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5c3 u4_5c2 nbias u4_5c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_5c4 u4_5c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6a1 s4 nbias u4_6a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6a2 u4_6a1 nbias u4_6a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6a3 u4_6a2 nbias u4_6a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6a4 u4_6a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6b1 s4 nbias u4_6b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6b2 u4_6b1 nbias u4_6b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6b3 u4_6b2 nbias u4_6b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6b4 u4_6b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6c1 s4 nbias u4_6c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6c2 u4_6c1 nbias u4_6c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6c3 u4_6c2 nbias u4_6c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_6c4 u4_6c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7a1 s4 nbias u4_7a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7a2 u4_7a1 nbias u4_7a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7a3 u4_7a2 nbias u4_7a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7a4 u4_7a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7b1 s4 nbias u4_7b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7b2 u4_7b1 nbias u4_7b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7b3 u4_7b2 nbias u4_7b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7b4 u4_7b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7c1 s4 nbias u4_7c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7c2 u4_7c1 nbias u4_7c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7c3 u4_7c2 nbias u4_7c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_7c4 u4_7c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8a1 s4 nbias u4_8a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8a2 u4_8a1 nbias u4_8a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8a3 u4_8a2 nbias u4_8a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8a4 u4_8a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8b1 s4 nbias u4_8b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8b2 u4_8b1 nbias u4_8b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8b3 u4_8b2 nbias u4_8b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8b4 u4_8b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8c1 s4 nbias u4_8c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8c2 u4_8c1 nbias u4_8c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8c3 u4_8c2 nbias u4_8c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_8c4 u4_8c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9a1 s4 nbias u4_9a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9a2 u4_9a1 nbias u4_9a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9a3 u4_9a2 nbias u4_9a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9a4 u4_9a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9b1 s4 nbias u4_9b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9b2 u4_9b1 nbias u4_9b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9b3 u4_9b2 nbias u4_9b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9b4 u4_9b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9c1 s4 nbias u4_9c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9c2 u4_9c1 nbias u4_9c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9c3 u4_9c2 nbias u4_9c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_9c4 u4_9c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10a1 s4 nbias u4_10a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10a2 u4_10a1 nbias u4_10a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10a3 u4_10a2 nbias u4_10a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10a4 u4_10a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10b1 s4 nbias u4_10b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10b2 u4_10b1 nbias u4_10b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10b3 u4_10b2 nbias u4_10b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10b4 u4_10b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10c1 s4 nbias u4_10c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10c2 u4_10c1 nbias u4_10c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10c3 u4_10c2 nbias u4_10c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_10c4 u4_10c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11a1 s4 nbias u4_11a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11a2 u4_11a1 nbias u4_11a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11a3 u4_11a2 nbias u4_11a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11a4 u4_11a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11b1 s4 nbias u4_11b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11b2 u4_11b1 nbias u4_11b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11b3 u4_11b2 nbias u4_11b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11b4 u4_11b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11c1 s4 nbias u4_11c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11c2 u4_11c1 nbias u4_11c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11c3 u4_11c2 nbias u4_11c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_11c4 u4_11c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12a1 s4 nbias u4_12a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12a2 u4_12a1 nbias u4_12a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12a3 u4_12a2 nbias u4_12a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12a4 u4_12a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12b1 s4 nbias u4_12b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12b2 u4_12b1 nbias u4_12b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12b3 u4_12b2 nbias u4_12b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12b4 u4_12b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12c1 s4 nbias u4_12c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12c2 u4_12c1 nbias u4_12c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12c3 u4_12c2 nbias u4_12c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_12c4 u4_12c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13a1 s4 nbias u4_13a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13a2 u4_13a1 nbias u4_13a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13a3 u4_13a2 nbias u4_13a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13a4 u4_13a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13b1 s4 nbias u4_13b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13b2 u4_13b1 nbias u4_13b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13b3 u4_13b2 nbias u4_13b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13b4 u4_13b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13c1 s4 nbias u4_13c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13c2 u4_13c1 nbias u4_13c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13c3 u4_13c2 nbias u4_13c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_13c4 u4_13c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14a1 s4 nbias u4_14a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14a2 u4_14a1 nbias u4_14a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14a3 u4_14a2 nbias u4_14a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14a4 u4_14a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14b1 s4 nbias u4_14b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14b2 u4_14b1 nbias u4_14b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14b3 u4_14b2 nbias u4_14b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14b4 u4_14b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14c1 s4 nbias u4_14c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14c2 u4_14c1 nbias u4_14c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14c3 u4_14c2 nbias u4_14c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_14c4 u4_14c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15a1 s4 nbias u4_15a1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15a2 u4_15a1 nbias u4_15a2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15a3 u4_15a2 nbias u4_15a3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15a4 u4_15a3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15b1 s4 nbias u4_15b1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15b2 u4_15b1 nbias u4_15b2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15b3 u4_15b2 nbias u4_15b3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15b4 u4_15b3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15c1 s4 nbias u4_15c1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15c2 u4_15c1 nbias u4_15c2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15c3 u4_15c2 nbias u4_15c3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XU4_15c4 u4_15c3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1

* fixed unit on mirr, so that code 10000 is balanced; its switch is always on to match the others
XSF mirr vdd sf vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XUFa1 sf nbias ufa1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFa2 ufa1 nbias ufa2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFa3 ufa2 nbias ufa3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFa4 ufa3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFb1 sf nbias ufb1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFb2 ufb1 nbias ufb2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFb3 ufb2 nbias ufb3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFb4 ufb3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFc1 sf nbias ufc1 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFc2 ufc1 nbias ufc2 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFc3 ufc2 nbias ufc3 vss sg13_lv_nmos w=0.5u l=11u ng=1
XUFc4 ufc3 nbias vss vss sg13_lv_nmos w=0.5u l=11u ng=1
.ends gigrail_trim
