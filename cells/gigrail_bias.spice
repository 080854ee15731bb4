* gigrail_bias: tail mirror, start clamp and power-down
.subckt gigrail_bias ib pd pdn tail nbias biasm gate sense vdd vss

* power-down input, a static CMOS level at vdd; minimum size, pdn drives only small gates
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
XMBZ bias pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail gates behind a switch
* Until the clamp lets go, biasm is held at vss, so the tail takes nothing from the gate. An ideal
* Ib forces its current through the mirror at any vdd, and the pair then pulled the gate to the
* tail while vdd was too low for any PMOS to lift it. The trim units stay on bias: cut as well,
* their stacks of four fingers floated whenever the clamp held, and a dropout sweep at ss_cold
* lost its operating point where the clamp takes over.
XMT1 tail biasm vss vss sg13_lv_nmos w=8u l=1u ng=1
XMT2 tail biasm vss vss sg13_lv_nmos w=8u l=1u ng=1
XBSN bias run biasm vss sg13_lv_nmos w=1u l=0.13u ng=1
XBSZ biasm holdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* trim bias isolation: about 60 kOhm into the trim units' gate capacitance keeps switch kick off the tail
XRN bias nbias vss rhigh w=0.5u l=20u

* headroom leg on bias, which is live while the clamp holds
* It carries its full 0.6 uA only once vdd passes a PMOS diode, an NMOS diode and a saturated sink,
* 0.62 V at ff_hot to 0.93 V at ss_cold, which is what the mirror and the pair need to work.
XMKR replica replica vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMKD replica replica knee vss sg13_lv_nmos w=1u l=2u ng=1
XMKN knee bias vss vss sg13_lv_nmos w=1u l=2u ng=1

* release timer
* MKH sources three leg currents into hold and MKS sinks one, so hold rises at 1.2 uA once the leg
* runs at more than a third of its current, and not before. Three rather than two holds hold within
* 15 mV of vdd in regulation, where MS leaks 31 nA into the gate at ff_hot.
XMKH hold replica vdd vdd sg13_lv_pmos w=12u l=1u ng=1
XMKS hold bias vss vss sg13_lv_nmos w=1u l=2u ng=1
* long: on power-down hold falls over about 0.2 us, so the gate rises slowly and Cc lifts out little
XMTN hold pd vss vss sg13_lv_nmos w=0.3u l=4u ng=1
* timer capacitance: a PMOS in accumulation, its well and diffusions on vss, about 1.5 pF from
* hold = 0 up; an NMOS capacitor is depleted below its threshold and let hold follow the clamp's
* gate coupling up with vdd
XMKC vss hold vss vss sg13_lv_pmos w=15u l=8u ng=1

* logic from hold
* holdb switches late, with hold near vdd: a strong PMOS against a long NMOS. It keeps the output
* shunt on until MS has nearly let go. The capacitor holds holdb near vdd from vdd = 0, where the
* PMOS alone is too weak at ss_cold to charge the shunt's gate.
XHIP holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XHIN holdb hold vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XCHB vdd holdb cap_cmim w=7u l=7u
XRIP run holdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XRIN run holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* clamp: hold low pulls the pass gate to vdd from vdd = 0
* 48/0.3 um in 12 fingers: it must carry Cc * dV/dt in weak inversion while vdd is below a
* threshold, and 24 um let the output rise past 100 mV on a 1 us ramp at ff_hot. L = 0.3 um keeps
* its leakage into the gate in regulation at 31 nA at ff_hot, where 0.13 um leaked 93 nA.
XMS gate hold vdd vdd sg13_lv_pmos w=48u l=0.3u ng=12

* output shunt through the sense pin
* While the clamp holds, the gate rises with vdd and Cc (15 pF against 150 pF on out) lifts the
* output by up to 110 mV on a 1 us ramp, which then fell back. sense is tied to out and carries no
* current in regulation, where the shunt is off.
XSH sense holdb vss vss sg13_lv_nmos w=10u l=0.13u ng=1
.ends gigrail_bias
