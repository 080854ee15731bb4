* gigrail_bias: tail mirror and start clamp
.subckt gigrail_bias ib tail nbias gate vdd vss

* bias diode and 2x tail
* 8/1 units at 1.25 uA/um: gm/ID 17 at tt (IC 1.6), V_DSAT 109 mV at ss_cold, so the tail at 0.19 V stays saturated
XMB ib ib vss vss sg13_lv_nmos w=8u l=1u ng=1
XMT1 tail ib vss vss sg13_lv_nmos w=8u l=1u ng=1
XMT2 tail ib vss vss sg13_lv_nmos w=8u l=1u ng=1

* trim bias isolation: about 60 kOhm into the trim units' gate capacitance keeps switch kick off the tail
XRN ib nbias vss rhigh w=0.5u l=20u

* start clamp: holds the pass gate at vdd until the tail conducts and the pair has headroom
* replica of the mirror's diode, on a 0.6 uA sense leg of ib: on nbias it lagged Ib behind XRN and the
* trim units' gates, and at sf, 85 C the clamp then never engaged and start-up peaked at 667 mV
XMKN replica ib vss vss sg13_lv_nmos w=1u l=2u ng=1
XMKR replica replica vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* headroom sense: conducts once replica sits a threshold above the tail; its pull-up current returns through the tail
XMKV ready replica tail vss sg13_lv_nmos w=8u l=4u ng=1
* weak pull-up, about 0.2 uA at 1.2 V
XMKU ready vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
XMIP hold ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* strong NMOS: the inverter's threshold sits well below vdd/2, so the clamp catches the output
* while it still follows a low vdd; with 0.15 um some mismatch samples let it pass 0.6 V and peak at 665 mV
XMIN hold ready vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* clamp: hold low pulls the pass gate to vdd against the pair's 20 uA
XMS gate hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends gigrail_bias
