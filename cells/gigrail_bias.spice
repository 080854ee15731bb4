* gigrail_bias: tail mirror, start clamp and power-down
.subckt gigrail_bias ib pd tail nbias gate vdd vss

* power-down input, a static CMOS level at vdd; minimum size, pdn drives only two small gates
XPDP pdn pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XPDN pdn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias diode and 2x tail
* 8/1 units at 1.25 uA/um: gm/ID 17 at tt (IC 1.6), V_DSAT 109 mV at ss_cold, so the tail at 0.19 V stays saturated
* MB's diode connection runs through the switch XSW, XSWP, so in power-down MB is off with ib open
* and the pin takes no current from the bias source. The switch carries only gate charge. At a low
* vdd the NMOS half alone barely conducts at ib's 0.45 V (ss_cold), and a dropout sweep down to
* 0.6 V then lost its operating point, so the PMOS half keeps the diode closed there.
XMB ib bias vss vss sg13_lv_nmos w=8u l=1u ng=1
XSW ib pdn bias vss sg13_lv_nmos w=1u l=0.13u ng=1
XSWP ib pd bias vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT1 tail bias vss vss sg13_lv_nmos w=8u l=1u ng=1
XMT2 tail bias vss vss sg13_lv_nmos w=8u l=1u ng=1
* power-down: the mirror gates to vss, which cuts the tail, the trim units and the clamp's sense leg
XMBZ bias pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* trim bias isolation: about 60 kOhm into the trim units' gate capacitance keeps switch kick off the tail
XRN bias nbias vss rhigh w=0.5u l=20u

* start clamp: holds the pass gate at vdd until the tail conducts and the pair has headroom
* replica of the mirror's diode, on a 0.6 uA sense leg of the bias: on nbias it lagged Ib behind XRN
* and the trim units' gates, and at sf, 85 C the clamp then never engaged and start-up peaked at 667 mV
XMKN replica bias vss vss sg13_lv_nmos w=1u l=2u ng=1
XMKR replica replica vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* headroom sense: conducts once replica sits a threshold above the tail; its pull-up current returns through the tail
XMKV ready replica tail vss sg13_lv_nmos w=8u l=4u ng=1
* weak pull-up, about 0.2 uA at 1.2 V
XMKU ready vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
* power-down sets ready from pd itself, not from the tail and replica, which float there
XMKP ready pdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* ready as a clean logic level: its low level sits on the tail, where a gate on it still leaks
* strong NMOS: the inverter's threshold sits well below vdd/2, so the clamp catches the output
* while it still follows a low vdd; with 0.15 um some mismatch samples let it pass 0.6 V and peak at 665 mV
XMIP go ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN go ready vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMGP gob go vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMGN gob go vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* release timer: once the headroom is there, a copy of the replica current (about 0.6 uA) charges
* hold, and MS lets go only when hold nears vdd, 0.5 to 0.9 us later. A supply that rises in 1 us
* is at its top by then; a clamp that let go at once left the gate behind the supply and the
* output followed it to 790 mV.
XMKH hsrc replica vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMTP hold gob hsrc vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* long: the timer empties in about 0.2 us, so the gate rises slowly enough on power-down that Cc
* does not lift the output
XMTN hold gob vss vss sg13_lv_nmos w=0.3u l=4u ng=1
* timer capacitance, inverted over most of hold's rise
XMKC vss hold vss vss sg13_lv_nmos w=10u l=8u ng=1
* clamp: hold low pulls the pass gate to vdd against the pair's 20 uA; 4 um holds the gate near
* vdd while a 1 us ramp is still low, where 2 um let it sag 0.25 V at ss_hot and the output peak at 658 mV
XMS gate hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends gigrail_bias
