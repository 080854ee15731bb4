* gigrail_assist: slew assist, a feed-forward of the supply's slope into the pass gate
.subckt gigrail_assist gate pdn vdd vss

* While vdd rises, the gate must rise with it, and Cc (15 pF to out) asks (Cc + C_gate) * dV/dt of
* the mirror, which the output pays for as an error of that current over g_m1. XFD charges XCS as
* vdd rises and XFO copies its current 40 times into the gate, so 40 * 0.38 pF stands in for Cc.
* Both capacitors are MIM and track. With vdd steady XFD carries nothing and XFO only leaks.
XCS slope vss cap_cmim w=16u l=16u
XFD slope slope vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
* 20/1 um in four fingers, 40 times XFD
XFO gate slope vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* power-down: slope at vdd turns XFO off
XFP slope pdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends gigrail_assist
