* gigrail_comp: Miller capacitor with nulling resistor, output capacitor, bleed
.subckt gigrail_comp gate out vss

* Rz 3 kOhm: three bleed units in series, so Rz = Rb/4 tracks the bleed over process and temperature
* three units rather than one because the smaller Cc needs the zero lower: 64 deg worst at 0 mA,
* where one unit gave 55 deg and two 60 deg
* drawn in the middle of one row with Rb's twelve, a dummy at each end, so that Rz tracks Rb along the row
XRZ1 gate z1 vss rhigh w=2u l=1.3u
XRZ2 z1 z2 vss rhigh w=2u l=1.3u
XRZ3 z2 zc vss rhigh w=2u l=1.3u

* Cc 15 pF: 3 tiles of 5 pF (57.74 um square, under the 8 pF PCell limit), bottom plate on out
* drawn in the middle of the array's lower row, Co on both sides and above, the resistor row below
* While vdd ramps at start-up the pair must supply Cc*dV/dt to lift the gate, so the output stands
* about Cc*dV/dt/g_m1 above its final value while Ib is still ramping. At code 11111 on ff_hot
* (623 mV final) 30 pF peaked at 670 mV and 15 pF peaks at 647 mV.
XCC1 zc out cap_cmim w=57.74u l=57.74u
XCC2 zc out cap_cmim w=57.74u l=57.74u
XCC3 zc out cap_cmim w=57.74u l=57.74u

* Co 50 pF: 10 tiles
XCO1 out vss cap_cmim w=57.74u l=57.74u
XCO2 out vss cap_cmim w=57.74u l=57.74u
XCO3 out vss cap_cmim w=57.74u l=57.74u
XCO4 out vss cap_cmim w=57.74u l=57.74u
XCO5 out vss cap_cmim w=57.74u l=57.74u
XCO6 out vss cap_cmim w=57.74u l=57.74u
XCO7 out vss cap_cmim w=57.74u l=57.74u
XCO8 out vss cap_cmim w=57.74u l=57.74u
XCO9 out vss cap_cmim w=57.74u l=57.74u
XCO10 out vss cap_cmim w=57.74u l=57.74u

* Rb 12 kOhm: 12 units of 1 kOhm (rhigh 2 um x 1.3 um) in series, 50 uA at 0.6 V
XRB1 out b1 vss rhigh w=2u l=1.3u
XRB2 b1 b2 vss rhigh w=2u l=1.3u
XRB3 b2 b3 vss rhigh w=2u l=1.3u
XRB4 b3 b4 vss rhigh w=2u l=1.3u
XRB5 b4 b5 vss rhigh w=2u l=1.3u
XRB6 b5 b6 vss rhigh w=2u l=1.3u
XRB7 b6 b7 vss rhigh w=2u l=1.3u
XRB8 b7 b8 vss rhigh w=2u l=1.3u
XRB9 b8 b9 vss rhigh w=2u l=1.3u
XRB10 b9 b10 vss rhigh w=2u l=1.3u
XRB11 b10 b11 vss rhigh w=2u l=1.3u
XRB12 b11 vss vss rhigh w=2u l=1.3u
.ends gigrail_comp
