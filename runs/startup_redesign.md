# Start-up at any supply ramp: the attempts

The old start clamp (run 2026-12-25-5f3b579) held the pass gate only once its inverters switched at
vdd of about 0.54 V, and on the locked 10 us ramp at tt the output rose to 465 mV, fell back to
166 mV and rose again. The figures below come from scratch runs of the start-up bench on the
schematic leaves (the pass device as one 240-finger device), run directly in ngspice with one
thread, vdd ramped from zero as benches/supply.spice does, 60 us records. They are design
iterations, not sign-off runs. "Dip" is the largest fall of the output below its highest value so
far, from its first pass of 100 mV until it first reaches 590 mV, as the start-up measure now
prints it. Code 10000 unless a code is named.

## The clamp

| # | Change | Result | Kept |
|---|---|---|---|
| 1 | MS's gate tied to vss (never released), 4 and 16 um, L = 0.13 um, one finger | 10 us ramp, Ib with vdd: the gate sits at about 20 mV until vdd reaches 0.35 to 0.45 V, and the output still rises to 242 mV (16 um, tt) and 345 mV (ss_hot) before it falls back | no |
| 2 | As 1, with a 2/0.13 um NMOS shunting bias to vss from a vdd-high gate | No change (219 mV at tt). With an ideal Ib forced into the bias diode, the tail and the trim units sink their current from the gate through M2 at any vdd, and no PMOS at V_SG = vdd below its threshold can outpull them | no |
| 3 | As 1 with Ib 10 us late, MS 40 and 100 um in one finger | 1 us ramp: worse than 16 um (232 and 269 mV at tt). The kit's model simulates single fingers wider than about 10 um far too weak, as the pass device showed | no |
| 4 | As 3 in fingers of 4 um | 100 um: 98 mV at tt, 106 mV at ss_hot. With the gate held at vdd the output still rises: Cc (15 pF) against the 150 pF on out lifts it by about Cc/(Cc + C_out) of vdd's rise, 110 mV at 1.2 V, and Rb then takes it back down | no |
| 5 | The tail and trim gates behind a switch (biasm), held at vss until the release; a release timer of MKH (4 replica currents) against MKS (one) | Ib late: dips of 120 to 200 mV, all from Cc's lift. Ib with vdd on 1 us: peaks of 735 to 745 mV, since the timer ran out in 0.2 us | the switch |
| 6 | As 5 with a 2/0.13 um shunt from sense to vss while the clamp holds, MKH two replica currents | Ib with vdd, 1 us: dips of 200 to 271 mV. The timer starts as soon as the replica leg conducts, near 0.4 V, and hold's rise weakens MS while vdd is still low | the shunt |
| 7 | As 6, MS 32 um and a 10 um shunt | Ib late clean except ss_hot (122 mV); Ib with vdd on 1 us still 142 to 302 mV | no |
| 8 | MS driven from hold through two inverters | At ss_cold the first inverter's PMOS cannot charge its output below vdd of about 0.7 V, so MS's gate sat at half of vdd and the dip was 266 mV | no |
| 9 | Back to MS on hold; the timer capacitor a PMOS in accumulation with its well on vss (full oxide capacitance from hold = 0, where the NMOS capacitor is depleted); a 7 um MIM from vdd to holdb | All 16 runs (tt, ss_hot, ff_hot, ss_cold; 1 and 10 us; Ib with vdd and late) without a dip. Peaks up to 692 mV (ss_hot, 1 us, Ib with vdd), the timer letting go during the ramp | the capacitors |
| 10 | As 9 with half the timer capacitance | Peaks of 700 to 776 mV on the 1 and 2 us ramps with Ib; Ib late dips 111 to 138 mV at ss_hot and fs_hot, where hold couples up with vdd | no |

## The slew assist

| # | Change | Result | Kept |
|---|---|---|---|
| 11 | The planned current comparator: a copy of M3 at 1/16 (12.5/2 um) against half the tail over 16 (one 8/16 um NMOS on biasm) plus one trim unit, a trip of two trim legs (about 47 nA, 14 mV at tt) | Never tripped. The 8/16 um device carries a sixth of an 8/1 unit, not a sixteenth, so the reference stood 1 uA above the copy | no |
| 12 | The reference as a stack of sixteen 8/1 units, the decision at the copy's drain near mirr (a PMOS detector at M3's current density) | At the copy's drain forced to mirr, copy minus reference was +1.3 to +2.7 trip legs over the five corners: the copy +2 % (channel-length modulation and finger width), the stack -3 to -7 % against MT, and MT's own current moves 1.2 % between codes 00000 and 11111 with the tail voltage | no |
| 13 | Fifteen units in the stack and a 12.25 um copy | -1.0 to +0.36 legs over the corners and codes (ss_hot lowest). Over 10 mismatch samples at tt, -0.84 to +0.29 legs, sigma 0.37 legs, most of it from MT's 8 um2 against the stack. A trip of two legs that keeps half a trip of margin over mismatch then trips at up to 3.8 legs, about 28 mV at ss_hot against the 20 mV allowed, and no trip meets both | no |
| 14 | A feed-forward of the supply's slope: XFD charges a 0.38 pF MIM as vdd rises and XFO copies its current 40 times into the gate, so 40 x 0.38 pF stands in for Cc | Peaks at most 622 mV and dips at most 11.4 mV over tt, ss_hot, ff_hot, ss_cold and fs_hot on 1, 2, 5 and 10 us ramps with Ib. XFO leaks 3 nA into the gate at ff_hot. MS (32/0.13 um) leaked 93 nA, hold standing 36 mV below vdd | yes |

## Leakage and timing

| # | Change | Result | Kept |
|---|---|---|---|
| 15 | MKH four replica currents | MS leaks 26 nA at ff_hot, but the timer runs three times faster and the 1 us ramp peaks at 647 mV at ff_hot | no |
| 16 | MS 48/0.3 um in 12 fingers, MKH two | Leaks 41 nA at ff_hot. 1 us at ff_hot dips 20.0 mV: holdb switched at hold of about 0.3 V, vdd 0.65 V, and the shunt let go before the gate was held | no |
| 17 | holdb's NMOS 0.3/4 um, so holdb switches with hold near vdd | 48 um: every dip under 9 mV. 24 um: 107 mV at ff_hot on 1 us | 48 um |
| 18 | MKH three replica currents, timer capacitor 15/8 um | MS leaks 29.6 nA at ff_hot (XFO 2.9 nA). Peak 639.6 mV at ff_hot on 2 us, 648.4 mV at code 11111, as the clamp let go at vdd of 0.53 V and the output tracked vdd up into regulation | yes |
| 19 | A headroom leg of a PMOS diode, an NMOS diode and the sink in series, so hold starts to rise only at vdd of 0.62 V (ff_hot) to 0.93 V (ss_cold) | 80 runs (five corners, 1, 2, 5 and 10 us, Ib with vdd and late, codes 00000 and 11111): peak at most 633.6 mV (ff_hot, 5 us, 11111), dip at most 10.5 mV, settling at most 17.4 us | yes |

## After the first whole run

The first whole sign-off run of attempt 19 (`signoff run signoff/gigrail.toml` at commit 31742cf,
extracted leaves, 25 min 52 s) met every start-up row, but the dropout sweep at ss_cold solved four
points only by ngspice's transient fallback, at the wrong supply, where the clamp takes over at
0.756 V. With biasm cut, every trim stack of four fingers carried no current while the clamp held.
The same run's fault pd_bias_uncut failed to build (a shared temporary file of the kit's PCell
library, `doc/failures.rst`).

| # | Change | Result | Kept |
|---|---|---|---|
| 20 | The trim units back on bias (XRN from bias), the tail alone behind XBSN | The dropout sweep at ss_cold converges at every point (235.6 mV on the schematic). Peaks rise at ff_hot and fs_hot on the 10 us ramp at code 11111, 648.9 and 638.0 mV against 630.3 and 625.6 mV, since the output then tracks vdd up into regulation with the trim units' full imbalance on the gate; every other case moves by a few millivolts | yes |
| 21 | As 20, with MKD's gate on ref instead of a diode, to hold the release until the leg replicates the pair's headroom | Worse: 661.1 mV at fs_hot, 10 us, 11111. With ref at 0.6 V from the start MKD is a closed switch while vdd is low, so the leg still conducts from vdd of about 0.35 V | no |
| 22 | As 20, XBSN 0.3/8 and 0.3/30 um so the tail comes up slowly after the release | No change (648.4 and 649.9 mV) | no |

The design keeps 20. Its figures on the extracted leaves are in the sign-off run named in the README.
