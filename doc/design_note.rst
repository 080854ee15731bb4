Gigrail design note
===================

Gigrail is a PMOS-pass LDO. A five-transistor error amplifier compares the output with the
reference and drives the gate of a common-source PMOS pass device. A Miller capacitor from the
output back to the gate makes the amplifier's output the dominant pole. The regulator carries its
own 50 pF output capacitor and a 12 kOhm bleed, and the 100 pF load belongs to the user. The
error amplifier's tail is twice the 10 uA bias current that the user drives into ``ib``.

In normal operation the output sits within a few millivolts of the reference. The gate rests about
0.28 V below vdd at no load and falls towards 0.5 V at 5 mA. The whole macro draws 82 uA at tt with
Ib included. A power-down pin cuts the bias and holds the pass gate at vdd, and the macro wakes
within 2.3 us. The whole macro is drawn, and every bench simulates the extractions of its three
leaves. Figures below come from run ``2026-12-25-5f3b579`` (``runs/2026-12-25-5f3b579.md``) on the
extracted core with the schematic pass device and capacitors, unless another run is named. Run
``2026-12-26-7f79c16`` on the three extracted leaves moved every row's worst value by less than 1 %
but five small ones, which ``runs/2026-12-26-7f79c16.md`` lists.

This note lists each change from the textbook circuit and why we made it.

Unity feedback
--------------

The output goes straight to M1. There is no divider, so the loop gain is the whole amplifier's gain
and no divider multiplies the amplifier's noise. The output noise is 19.5 uV from 10 Hz to
100 kHz at tt, against 30 uV allowed. By hand, the 20 kOhm reference source alone gives 5.8 uV of it.

The price is the common-mode window. The pair's input sits at the output, so its tail rides one
V_GS below 0.6 V, and M1 must stay saturated between that tail and the mirror's diode:

    V_DSAT,T < V_ref - V_GS1 < V_DD - V_SG3 - V_DSAT1

The lower edge binds slow and cold, where V_GS1 is largest. We therefore run the pair in moderate
inversion (10/4 um, 1 uA/um, gm/ID 11.6 at tt) rather than the reference design's weak inversion,
and we use 8/1 um tail units, whose V_DSAT at ss_cold is 109 mV. At ss_cold the tail then sits at
0.19 V, 80 mV above V_DSAT,T. The upper edge binds slow, hot and at 1.08 V. There M1 still has 0.42 V
of V_DS at a 0.7 V reference, against a V_DSAT of 0.2 V. ``make headroom`` sweeps the reference and
records both edges in ``runs/headroom.md``. At V_ref = 0.5 V and ss_cold the tail has fallen to
V_DSAT,T (0.107 V against 0.108 V), which is where the lower edge fails. The high loop gain still
holds the output within 1.2 mV there, so the edge shows in the bias, not yet in the output.

Moderate inversion was also chosen for dropout. In dropout M2 takes the tail in triode, and the
lowest gate voltage the amplifier can reach is about V_sense - V_GS2 + V_DS2. A larger V_GS2 lowers
this floor. The floor is 0.33 V at tt, 0.38 V at fs_hot and 0.40 V at ff_hot, above the error
amplifier's 0.33 V budget in "Gigrail architecture" (Blocks). Three attempts to lower it by a
smaller pair or wider tail units (``runs/gate_floor.md``) reached 0.35 V at best, and each took the
tail at ss_cold below its 50 mV of headroom and raised the trim step past 1.4 mV. The core keeps its
sizes, the pass device was widened instead (below), and the row stays open in ``signoff/pending``.

Pass device
-----------

MP is 2.4 mm/0.3 um in 240 fingers. The worst corner for dropout is fs_hot, where the fast pair
holds the gate floor at 0.38 V while the slow PMOS is at its weakest. The first cut's 1.8 mm gave
312 mV of dropout there, and 2.4 mm gives 284.5 mV (284.8 mV worst, at ss_cold). Drawn, with
its measured 0.181 Ohm vdd path, it gives 285.4 mV at fs_hot and 285.7 mV at ss_cold (run
``2026-12-26-7f79c16``).

We chose L = 0.3 um rather than the minimum because the ratio of on-current at fs_hot to
off-current at ff_hot is best from 0.3 um up. The wider device leaks more at ff_hot, which pushes
the gate at no load towards vdd, where M4 leaves saturation (its V_DSAT is 133 mV at ff_hot) and
the loop loses gain. The project row ``gate_headroom`` holds the gate at least 150 mV below vdd at
no load at every corner. It reads 182 mV at ff_hot, the worst.

Bleed, output pole and the right-half-plane zero
------------------------------------------------

With no load the bleed alone sets g_m of MP. The bleed is 12 kOhm of rhigh to ground, so it varies
from about 35 uA (wcs rhigh at -40 C) to 74 uA (bcs at 85 C). A small g_m,MP pulls the output pole
and the right-half-plane zero g_m,MP/Cc down towards the crossover, and more bleed would cost
quiescent current.

Rz
--

A 3 kOhm nulling resistor sits in series with Cc. It is three units of the bleed string, which is
twelve 1 kOhm rhigh units, so Rz = Rb/4 holds over process and temperature. At no load
Rz * g_m,MP is then about 0.15/(n U_T), so the zero stays in the left half plane and adds phase
near the crossover. With the smaller Cc (below) one unit left 55 deg at no load and two 60 deg.
With three the worst phase margin is 63.7 deg (tt, 0 mA) and the worst ringing after a tenth more
load is 0.2 % (ff_hot).

Miller capacitor
----------------

Cc is 15 pF (three 5 pF tiles), not the 80 pF of the reference design. During start-up the gate
must follow a supply that rises at 0.12 V/us, and the pair has to supply Cc * dV/dt to move it, so
the output stands about Cc * dV/dt / g_m1 above its final value while vdd rises. With 80 pF the
output peaked at 689 mV at tt. With 30 pF the peak was 652 mV at mid-scale, but a die trimmed to
code 11111 peaked at 670 mV at ff_hot (``doc/failures.rst``). With 15 pF and the slew assist the
worst start-up peak is 630 mV at mid-scale and 650 mV at code 11111 (ff_hot, run
``2026-12-26-fe80811``). A smaller Cc also raises the crossover (836 kHz at
ss_hot, 5 mA) and cuts the settling after a load step to 1.3 us.

Start-up at any supply ramp
---------------------------

While vdd ramps from zero, nothing may pull the pass gate below vdd before the loop can regulate,
and the output must then rise once. A power-on reset in the supplied domain would see a second
rising edge otherwise. The start-up has three parts: a clamp that holds the gate from vdd = 0,
a release that waits for the amplifier's headroom, and a slew assist that lifts the gate with vdd
for the rest of the ramp.

The clamp
~~~~~~~~~

MS (48/0.3 um, 12 fingers) pulls the gate to vdd while its own gate, hold, sits at vss. Nothing
has to switch for that: hold starts at zero with the supply, and MKC, a PMOS in accumulation with
its well on vss, gives it about 1.5 pF to vss from hold = 0 up, against the 80 fF or so that MS's
gate couples to vdd. Once Ib flows, MKS also pulls hold down.

Below its threshold MS conducts in weak inversion. While vdd rises at S it must carry the current
that the gate's capacitance to out asks for, and the pass device sees whatever gate drive is left:

.. math::

   I_{MS} = \frac{W}{L}\Big|_{MS} I_0\, e^{(V_{DD} - V_T)/nU_T} \ge (C_c + C_{g})\, S, \qquad
   I_{MP} = \frac{W}{L}\Big|_{MP} I_0\, e^{(\delta - V_T)/nU_T}

with delta the gate's lag behind vdd. The pass device has 50 times MS's W/L (8000 against 160
squares), so MS holds delta a few n U_T below vdd itself, and the pass device stays below the
bleed's 8 uA at 100 mV as long as the gate stands above about 0.1 V on the 10 us ramp and 0.2 V on
the 1 us ramp. Below that vdd is too low for either device to matter. A narrower MS (24 um) let the
output pass 100 mV on the 1 us ramp at ff_hot. L = 0.3 um keeps its leakage into the gate in
regulation at 31 nA at ff_hot, where 0.13 um leaked 93 nA.

The clamp cannot hold the gate against the amplifier. An ideal Ib forces its current through the
bias diode at any vdd, and the tail then sinks it from the gate through M2 while no PMOS can lift
it. So the tail's gates (biasm) sit behind XBSN and are held at vss by XBSZ until the release. MB's
diode, the headroom leg and the trim units stay on bias. The trim units were cut at first as well,
but then their stacks of four fingers carried no current at all whenever the clamp held, and the
dropout sweep at ss_cold lost its operating point where the clamp takes over. Left on, they sink
at most 31 units (2.2 uA at code 11111) from the gate, which MS carries.

The gate's rise with vdd lifts the output through Cc, by C_c / (C_c + C_o + C_L) of vdd's rise,
about 110 mV on a 1 us ramp to 1.2 V, which Rb then takes back down. That is a dip once the output
has passed 100 mV, so XSH (10/0.13 um) holds the output at vss through the sense pin while the
clamp holds. sense is tied to out, so a chip must never leave it open, and it carries no current in
regulation, where XSH is off. XCHB (a 7 um MIM from vdd) keeps holdb, XSH's gate, near vdd from
vdd = 0, since at ss_cold XHIP cannot charge it below about 0.7 V.

``doc/clamp.png`` shows the gate against vdd on the 1 and 10 us ramps at tt and ss_hot, with Ib
10 us late (run ``2026-12-26-fe80811``, extracted). It does not hold the gate within 50 mV of vdd
from vdd = 0. Below about 0.5 V on the 10 us ramp, and 0.7 V on the 1 us ramp, the gate lags vdd
by up to 0.23 to 0.29 V, because no device in weak inversion there carries (C_c + C_g) S, 20 uA at
1 V/us. Above that it holds the gate within 10 mV (10 us) and 19 mV (1 us, ss_hot) of vdd, and
within 4 mV once vdd stands. The lag does not show at the output: the pass device is as weak as MS
there, and XSH holds the output, which stays below 56 mV (tt) and 76 mV (ss_hot and ff_hot, 1 us)
until Ib arrives, under the 100 mV from which the dip is counted.

The release
~~~~~~~~~~~

The headroom leg (MKR, MKD and MKN in series, 0.6 uA from bias) carries its full current only once
vdd passes a PMOS diode, an NMOS diode and a saturated sink, about 0.62 V at ff_hot, 0.77 V at tt
and 0.93 V at ss_cold at the full 10 uA of Ib. MKH mirrors three leg currents into hold and MKS
sinks one, so hold starts to rise once the leg runs at a third of its current, which is lower:
in the dropout sweep at ss_cold and 5 mA the clamp takes over below 0.76 V, under the 0.82 V where
the output has already fallen 2 %, and on a 10 us ramp at ff_hot, where Ib ramps with vdd and the
diodes run at a fraction of their current, hold starts to rise near 0.35 V (schematic). Once it
rises it does so at

.. math::

   \frac{dV_{hold}}{dt} = \frac{3 I_{leg} - I_{MKS}}{C_{MKC}} \approx \frac{1.2\ \mu A}{1.5\ pF} = 0.8\ V/\mu s

Without Ib the leg carries nothing and hold stays at zero however long vdd stands. holdb switches
late, when hold is near vdd (a 2/0.13 um PMOS against a 0.3/4 um NMOS), so XSH lets go of the
output only as MS lets go of the gate. run, the next inverter, then closes XBSN, the tail's gates
follow bias, and the amplifier pulls the gate down at about I_tail / C_c. With three leg currents
against one, hold ends within 15 mV of vdd in regulation.

A release that early leaves the output to track vdd less the dropout for the rest of a slow ramp,
with the amplifier saturated and the gate at its floor. When the output reaches its level the
amplifier must lift the gate off the floor, and the output overshoots while it does. That is the
highest start-up peak, on the 10 us ramp at ff_hot and code 11111 (below). A release that waited
for the pair's headroom did not help: a leg whose NMOS had its gate on ref still conducted from
0.35 V, and it peaked higher (``runs/startup_redesign.md``, attempt 21).

The slew assist
~~~~~~~~~~~~~~~

After the release vdd may still be rising, and the gate must rise with it. Without help the mirror
has to push (C_c + C_g) S into the gate, and the output stands that current over g_m1 above its
level, 25 to 45 mV on the 10 us ramp with the previous clamp. The assist supplies that current
itself, from the supply's slope:

.. math::

   I_{FO} = K\, C_S\, \frac{dV_{DD}}{dt}, \qquad K C_S = 40 \times 0.38\ \mathrm{pF} \approx C_c

XFD, a PMOS diode, charges the MIM XCS as vdd rises and XFO copies its current 40 times into the
gate. XCS and Cc are both MIM, so their ratio holds over process. With vdd steady XFD carries
nothing and XFO only leaks (3 nA at ff_hot), so the assist takes no supply current and puts nothing
into the gate in regulation. It has no state at all. In power-down XFP holds slope at vdd.

The plan was a current comparator instead: a copy of M3 against (I_tail + I_trim)/2 plus a trip,
turning on a PMOS from vdd to the gate. We built it on the schematic and measured its two sides
with the comparator's input held at mirr (``runs/startup_redesign.md``, attempts 11 to 13). A
1/16 copy of M3 and a stack of fifteen 8/1 units left -1.0 to +0.36 trip legs of systematic
difference over corners and codes, and mismatch added a sigma of 0.37 legs, mostly MT's own
8 um2. A trip that kept half of itself as margin then tripped at up to about 28 mV at ss_hot,
against the 20 mV that code 11111 allows. The feed-forward needs neither a trip nor a margin, acts
on the rising line step as well, and is not fooled by a load step, which does not move vdd.

It has two costs. It acts only on a rising supply, which is the direction that lifts the output.
And XFD's gate lags vdd by about 0.3 V at the end of a fast ramp, so XCS keeps charging for some
microseconds after vdd stops and XFO keeps lifting the gate. On the 2 us ramp at ff_hot and code
11111 this pulls the output 26 mV below its final value after the peak. The settling rows
include that tail.

Start-up figures
~~~~~~~~~~~~~~~~

Run ``2026-12-26-fe80811`` (extracted leaves, every corner, Ib with vdd and 10 us late) read no
dip counted from the output's first pass of 100 mV: every start-up row's dip is 0 mV, on the 1,
2, 5 and 10 us ramps, at codes 00000 and 11111, and over ten mismatch samples at ff_hot. The
output passes 100 mV only after the release, and rises once. The peaks are:

.. list-table::
   :header-rows: 1

   * - Ramp
     - Code 10000, worst
     - Codes 00000 and 11111, worst
   * - 1 us
     - 604.4 mV (ff_hot, Ib late)
     -
   * - 2 us
     - 627.5 mV (ff_hot)
     -
   * - 5 us
     - 621.4 mV (ff_hot)
     -
   * - 10 us
     - 630.0 mV (ff_hot), 635.5 mV over mismatch
     - 650.3 mV (ff_hot, 11111)

The settling to 1 % takes at most 17.2 us (ss_hot, 11111, Ib late), against 50 us.

Two shapes in these records are not rows of their own. Before the release the output rises by a
few tens of millivolts and falls back (45 mV at tt on the 10 us ramp, at most 76 mV before Ib
arrives), while the gate still lags vdd in weak inversion. That stays under the 100 mV from which
the dip is counted, far under any logic threshold of the 0.6 V domain, and ``pd_ramp_rise``
bounds the same shape in power-down. When the ramp ends, the slew assist's current stops and the
gate settles, and the output steps down by up to about 10 mV (ff_hot, 11111) into its final
value, inside the settling rows.

``tools/startup_curve.py`` sweeps the ramp from 0.5 to 20 us at tt and ff_hot on the extracted
leaves and draws the peak and the dip against the ramp time (``doc/startup_curve.png``,
``runs/startup_curve.md``, on the netlists of run ``2026-12-26-fe80811``). At code 10000 the peak
stays at or below 612.6 mV at tt and 632.6 mV at ff_hot (15 us ramp) over the whole range, and the
output never falls back on its way up.

Power-down
----------

The pin ``pd`` switches the macro off when high. It is a static CMOS level at vdd and must always
be driven, because it has no pull: a pull-down would draw current in power-down. The trim code on
t4..t0 is left alone, since the register that holds it lives elsewhere.

In power-down the bias is cut and the clamp holds the pass gate at vdd:

.. list-table::
   :header-rows: 1

   * - Node
     - In power-down
     - Held by
   * - pdn
     - 0
     - the pd inverter (XPDP, XPDN)
   * - ib (pin)
     - open, at the bias source's compliance; takes no current
     - the switch XSW, XSWP open, MB off
   * - bias (MB, MKN, MKS)
     - 0
     - XMBZ
   * - hold
     - 0
     - MTN
   * - holdb, run
     - vdd, 0
     - the two inverters after hold
   * - biasm (MT)
     - 0
     - XBSZ, with XBSN open
   * - nbias
     - 0
     - XMBZ through XRN
   * - tail, trim units, headroom leg
     - no current
     - their gates at 0
   * - gate
     - vdd
     - MS
   * - slope
     - vdd
     - XFP
   * - out
     - 0
     - XSH through sense, and Rb

The chain that holds the gate (pd, pdn, MTN, hold, MS) rests on no node that the cut bias leaves
floating (tail, replica, knee, nbias, mirr), and so does the one that holds the output (hold,
holdb, XSH). MB's diode connection runs
through the switch XSW, XSWP, so with the switch open MB is off and the ib pin floats up to the bias
source's compliance and takes no current. A macro that held ib low instead would sink the source's
10 uA, ten times the budget. The switch is a transmission gate: at a low vdd the NMOS half alone
barely conducts at ib's 0.45 V (ss_cold), and a dropout sweep then lost its operating point.

The vdd and ib pins together take 0.031 uA at tt and 1.43 uA at worst (ff_hot, bias source on),
nearly all of it the pass device's off-current, at every code (run ``2026-12-26-fe80811``). The
power-down benches feed ib from a PMOS mirror on vdd, so an open ib pin behaves there as on a chip.
The same current at the settled end of a power-up from rest with pd high differs from the
operating point's by at most 0.11 nA. While vdd ramps with pd high, the output rises to 33 to
52 mV (ss_hot highest) before the shunt holds it, because below about 0.4 V nothing holds the
gate.

Wake-up runs the same sequence as a start-up with Ib late. When pd falls, the switch closes MB's
diode and XMBZ lets go, so Ib charges the bias node and the headroom leg starts. MTN lets go of
hold, the leg's mirror charges it, and once hold nears vdd holdb falls: XSH lets go of the output,
MS of the gate, and run closes XBSN, so the tail starts. The trim units started with the bias,
through XRN. The
amplifier pulls the gate down at about I_tail/Cc, the pass device charges the output and the loop
takes over. The output is within 1 % of its final value 1.59 us (no load) and 1.99 us (5 mA)
after pd falls at tt, and 2.31 us at worst (ss_hot, 5 mA), against 5 us. Its highest peak is
605.0 mV (ss_hot, no load). The slowest case of all is code 11111 at ss_cold (2.67 us, 5 mA).

On entry MTN (0.3/4 um) empties hold over about 0.2 us, so MS lifts the gate gradually, and holdb
turns XSH on early in that fall, so the output is pulled down as the gate rises. The output falls below 60 mV within 0.14 us of pd rising (ss_hot, code 11111),
and rises at most 0.19 mV above its regulated value (ff_hot).

The Verilog-A model's pd turns the transconductor off and pulls the gate to vdd through 1 kOhm.
It has no bias restart and no timer, so its wake-up is faster than the transistors' and it must
not stand in for the wake-up rows, and it keeps its 40 kOhm load on ib in power-down.

Trim
----

The trim array steers 32 unit sinks between the two sides of the mirror. Bit k sends 2^k units to
the gate node when it is high and to the mirror's diode node when it is low, and one fixed unit is
always on the diode side, so code 10000 is balanced and the total current does not depend on the
code. Each unit copies the bias diode at about 70 nA and is three parallel legs of four 0.5/11 um
fingers in series. One code step moves the output by 1.26 to 1.30 mV at 27 C over tt, ss, ff and fs
(1.20 to 1.33 mV between neighbouring codes), and the range is -20.3 to +19.0 mV at tt. The switches
are NMOS driven by the code and by local inverters.

The largest step is the carry from 01111 to 10000, where the 16 units of bit 4 replace the 15 of
bits 0 to 3, so it carries the mismatch of 31 units. With one 0.5/17 um finger a unit the carry had
a spread of 0.16 mV, and about half of all sets of ten samples held a step above 1.4 mV. The unit
therefore has 7.8 times that area. Its fingers are narrow and short because the step then stays
flat over process, whereas stacks of longer 0.5/16.5 um fingers let the step at ff fall to 1.21 mV.
The carry reads 1.15 to 1.32 mV over the ten samples of its row (ss, 27 C), with a spread of
0.066 mV. These figures come from the extracted core, recorded in "Trim carry step on the
extracted core".

The trim current takes part of the gate's slew. At code 00000 the mirror copies all 32 units onto
the gate, so on a load step the gate is pulled down by I_tail minus about 2.2 uA, and code 11111
slows the release in the same way. We budget the slew as (20 - 2.2) uA / 15 pF = 1.2 V/us, and the
load and line steps run at both ends of the code as the project's own rows. The undershoot at code
00000 is 97 mV against 95 mV at 10000 (ss_hot).

The production trim (``tools/trim.py``) reads the output at 0 and 5 mA, centres their mean, and
reads the computed code and its neighbours. The 0 to 5 mA change at 27 C is 5.65 to 5.90 mV, inside
the 7 mV that the trim budget allows.

Layout
------

The macro is drawn as three leaves and a top cell, each by its own gdstk script. The core (bias,
error amplifier and trim array) is drawn by ``layout/gigrail_core.py``, the pass device by
``layout/gigrail_pass.py``, the capacitors and resistors by ``layout/gigrail_comp.py`` and the top
cell by ``layout/gigrail.py``. The leaf scripts take every transistor, tie, rhigh and MIM tile from
the kit's KLayout PCells and place and wire them by hand, with the placement, the drawing
primitives and our measure of two kit rules shared in ``layout/drawing.py``. ``make gds`` writes
``build/gds/gigrail_core.gds`` (117.0 by 77.5 um), ``gigrail_pass.gds`` (44.9 by 60.1 um),
``gigrail_comp.gds`` (427.0 by 134.1 um) and ``gigrail.gds`` (427.0 by 225.5 um), and the LEF
abstract ``build/lef/gigrail.lef``, which Magic writes with ``lef write -hide``. The comp block's MIM
lies between Metal5 and TopMetal1, so the top level keeps the array off the core, whose channel
drops use Metal5. The core's own two MIMs (XCS and XCHB) sit in a column right of the trim array,
clear of every route.

Pass device
~~~~~~~~~~~

MP is drawn as the schematic has it, 240 fingers of 10/0.3 um, in five rows of 48 in one n-well
with a ring of ntap around it (every P+ area within 20 um of a well tie, LU.a). Fingers of 10 um
are the widest the kit's model holds, and 2.4 mm in 50 um fingers simulates at a twentieth of the
current (``doc/failures.rst``), so fewer, wider fingers would not shorten the runs without
breaking the dropout. The gate is a poly strap at both ends of every row, with one strap shared
between neighbouring rows, each strap under Metal1 and Metal2 and the Metal2 joined by a line at
each side of the array, so every finger is fed from both ends. The gate port comes down on Metal2
to the leaf's bottom edge.

Sources and drains alternate along each row. Over each half row lies a band of Metal3, Metal4,
Metal5 and TopMetal1, vdd under the first half of the first row and then out and vdd in turn, with
a 1.64 um gap (TM1.b) at the middle of each row. Each strip reaches the band of its own net through
a column of Via1 and Via2 on a 0.29 um Metal1 and Metal2 pad, and the bands join by Via3, Via4 and
TopVia1 arrays. A TopMetal1 spine of 5 um joins the vdd bands on the left and one joins the out
bands on the right. The vdd bands also cross the tie ring, which they join through Via1 and Via2.

The benches simulate the pass device's extraction with its 240 fingers merged into one device of
240 fingers (``layout/pass_netlist.py``), with the drain and source areas summed on the side where
each finger has them and every wiring capacitor kept. The extraction holds capacitance only, so
the fingers share gate, out and vdd with nothing between them, and the merge is exact. As 240
separate devices they slowed operating points to minutes and stopped one wake-up transient
(``doc/failures.rst``). The strap resistance, which the extraction leaves out, is measured on the
drawing and put in series with the pins (below).

Strap widths. Every strap carries the 6 mA budget at the kit's current density at 85 C (Metal2 to
Metal5 2 mA/um, TopMetal1 15 mA/um, Via 0.4 mA and TopVia1 1.4 mA a cut). The narrowest band,
4.84 um at each end of the array, carries 9.7 mA on any one of Metal3 to Metal5 and 73 mA on its
TopMetal1, and the inner bands are 9.38 um. The spines carry 75 mA. Each source strip carries 5 mA/120,
42 uA, and each Via1 column of a strip holds several cuts. The widths are set by resistance, not by
current. The design review (row 23) allows 1 Ohm from the vdd pin to every MP source, about
10.6 mV of dropout an ohm at fs_hot, and TopMetal1 at 21 mOhm a square over Metal3 to Metal5 keeps
the path below a fifth of that.

Path resistance. Extraction is C only, so ``layout/resistance.py`` measures the vdd and out paths
on the drawing. The net's metal, found by connectivity from its pin label, is cut into a grid on
every shape's edges and cuts, each cell a resistor at the process specification's maximum sheet
resistance raised to 85 C (Metal1 0.162, Metal2 to Metal5 0.124, TopMetal1 0.025 Ohm a square),
each cut at its maximum (Cont 22, Via 20, TopVia1 4 Ohm). 1 A is drawn evenly from every source
(or drain) contact of the net, and the figure is the largest drop from the pin per ampere, the
drop that the worst finger sees at the full load current, finger Metal1 included. The pass leaf
reads 0.093 Ohm on vdd and 0.095 Ohm on out from its spines' middles. The macro, from its pins on
the bottom edge to the pass device's contacts, reads 0.181 and 0.189 Ohm. The macro script writes
these into ``build/gds/gigrail.paths.spice``, and the harness puts them in series with the vdd and
out pins, so every bench that carries load sees them. At 0.181 Ohm the vdd path costs about 2 mV
of dropout at fs_hot. Both scripts fail if the vdd path passes 1 Ohm.

Capacitor array
~~~~~~~~~~~~~~~

Cc and Co are thirteen cap_cmim tiles of 57.74 um (5 pF each) in two rows, the upper row set off by
half a pitch. The lower row holds Co, Co, Cc, Cc, Cc, Co, Co, so Cc's three tiles lie together in
the middle next to the resistor row and its internal node zc stays short, and the upper row six Co
tiles. Neighbouring tiles join one's bottom plate (Metal5) to the other's top plate (TopMetal1)
through a TopVia1 column in the 3.6 um gap between them. Rz (three units) and Rb (twelve) are one
row of fifteen 2/1.3 um rhigh units with a dummy at each end, Rz in the middle of Rb so that the
two share a centre and track along the row. Under them the out bus on TopMetal1, 10 um tall and
the array's full width, is the leaf's out port, and vss and gate come down on Metal5 and Metal4. The
bus carries 150 mA, far above the current of the capacitors' charge.

Floorplan
~~~~~~~~~

The core sits in the lower left corner, 12 um in from the left edge, where Metal5 trunks take its
left-edge ports (gate, vdd and vss) up to a channel of Metal4 lines (vdd, vss and gate) above the
lower band. The pass device sits 12 um to the right of the core, its gate taken up on Metal3 to the
gate line, its vdd spine run down to the macro's bottom edge as the vdd pin and up to the vdd line
through Via4 and TopVia1, and its out spine run up to the array's out bus and down to the bottom
edge as the out pin. The capacitor array lies over the channel, its gate and vss ports dropping to
their lines. ref, sense, ib and pd are pins at the left edge, t4 to t0, vdd, out and vss at the
bottom edge, every pin labelled on metal in the top cell. The lower right corner, about 140 by
170 um, less the 14 um that the core grew by with the start clamp and the slew assist, holds
nothing, because the array's seven tiles set the width and the core and the pass device need only
about a third of it. A two-row array of five tiles would square the macro, and is left for a
later floorplan. The channel lines are 1.2 um (vdd, vss) and 0.5 um (gate) of Metal4, since they carry
the core's current only, below 0.1 mA, and the gate's charging current.

Wiring against the removed estimates. The top schematic held 200 fF on the gate and 1 pF on out
as wire-load estimates until the leaves were drawn. They are gone, so that LVS of the macro
matches. The macro's extraction (``signoff run signoff/gigrail_macro.toml``) holds 347 fF of wiring
on the gate, of which the three leaves' own extractions hold 305 fF (the pass device's gate straps
252 fF, the core 52 fF, the array 1 fF) and the top-level routes about 42 fF, and 727 fF on out, of
which the leaves hold 720 fF (the pass device 336 fF, the array's bus 384 fF) and the top about
7 fF. The estimate was 147 fF low on the gate, about 3 % of the pass device's own 5 pF, and 270 fF
high on out. The benches simulate the three extracted leaves and leave out the top-level routes'
49 fF, and the macro's own configuration runs the phase margin on the whole extracted macro, routes
included.

From the bottom up the core holds the trim array with its code row on the bottom edge (pins t4 to
t0), a channel of Metal4 tracks (vss, pd, ib, nbias, mirr, gate and vdd, with the ports vss, pd,
ib, gate and vdd at their left ends), a Metal1 vss rail, one band with the pair, the bias row, the
output shunt XSH in two fingers beside the pair, the headroom leg and the timer's MKS in one
diffusion under MKH's three fingers, MTN and the two inverters after hold with XBSN and XBSZ in one
diffusion, MS in 12 fingers, MKC on its side in an n-well of its own on vss, the power-down group
and the slew assist (XFP, XFD, XFO), and the mirror under its vdd rail. MKC's well keeps 1.8 um
(NW.b1) from every vdd well, which sets the mirror's height. XRN stands in a column right of the
mirror row, and the MIMs XCS and XCHB in a column right of the trim array. pd enters beside ib
because the macro's routes to the core's ports all arrive at that edge. Nets leave the rows on
Metal5 drops into the channel and the trim array's pads come up on Metal3, so the two never cross.
ref and sense enter on Metal2 at the left edge, next to the pair, so the shunt's path to sense is
short.

Matching
~~~~~~~~

The pair is ABBA in one diffusion, with its strips in the order mirr, tail, gate, tail, mirr. Each
device has one finger in each current direction and the two centroids coincide. sense is strapped
under the A fingers and ref over the B fingers. The dummy at each end shares its outer strip with
mirr and has its gate and both strips on mirr. We tried the dummy gates on vss first, but LVS keeps
a dummy unless all its terminals sit on one net, so it counted two extra devices.

The mirror is one 42-finger row. M3 and M4 come in pairs of fingers around a shared drain, in ABBA
order repeated five times, so their centroids are equal. One poly strap carries all 40 gates and is
contacted on every M3 drain. The end dummies are tied wholly to vdd and keep the outer fingers'
etch and stress like the inner ones.

MB sits between the two MT units in one row, under one poly strap on bias, and each MT shares its
diffusion with an outer dummy tied to vss. MB's drain is on ib and reaches the bias switch through
the channel's ib track.

Each trim unit is three legs, and each leg is four 0.5/11 um fingers in series in one diffusion.
The 96 legs lie flat in 48 rows of two, drains facing the middle, with a short 0.5/2 um dummy at
both ends of every row. The dummies have their own poly strap on vss, for the same reason as the
pair's. The rows are placed so that each of bits 1 to 4 is point-symmetric about the array's centre
and bit 0 and the fixed unit take the middle rows, each the mirror image of the other. Each bit's
legs reach their steering switch on a bus line of their own beside the leg columns. The rows,
bottom first (d a dummy, 0 to 4 a bit, f the fixed unit), are the ``TRIM_ARRAY`` table of the
script.

Ties
~~~~

Every N+ area must lie within 20 um of a substrate tie (LU.b), and every P+ area in a well within
20 um of a well tie (LU.a). The vss rail under the device band carries a ptap every 10 um, 2.6 um
below the NMOS devices. A ptap runs the whole width of the trim array's top edge and doubles as its
vss rail, a second runs under the array, and two more sit at the ends of the code row. The mirror's well has an ntap bar every
10 um in its vdd rail, the clamp's and the assist's wells their own ntaps, MKC's vss well its own
tie, and the code inverters' well one at each end.

The script reads back the GDS it wrote and prints its own measure of two rules: the largest
distance from an N+ area outside a well to a substrate tie, and the smallest space beside each wide
line on Metal1 to Metal5 against the rule for its width and run (0.22 um beside a Metal1 line over
0.3 um, 0.24 um beside a Metal2 to Metal5 line over 0.39 um, both over a run above 1 um, and 0.6 um
where width and run pass 10 um). The drawing reads 17.5 um for LU.b, at the far end of the
trim rows, and at least 0.5 um beside every wide line. The check itself is the kit's KLayout deck, which signoff runs.

Model
-----

``model/gigrail.va`` is the regulator in the equations of this note, for OpenVAF. The error
amplifier is a transconductor, I = I_tail * tanh(g_m1 * v_d / I_tail), with v_d the sense less the
reference, V_os and the weights of the set trim bits. Its output resistance R_ea goes to vdd, and a
small supply transconductance g_dd adds what the gate does not follow of vdd. The gate node carries
C_g, with its gate-to-drain part C_gd taken to out, and Cc with Rz to out. The pass device is a
large-signal EKV expression in V_SG and V_SD, with its threshold, slope factor, DIBL and
channel-length modulation, and never a linearised g_m. Between no load and 5 mA its V_SG moves from
0.29 to 0.49 V at tt and its g_m from 2.2 to 65 mS, so no single operating point gives the
undershoot. Co and Rb load the output.

``model/fit.py`` takes every parameter from block runs at the corner, on the same netlists the
benches use. The pass device's I-V sweep (V_SG 0 to 0.8 V, V_SD 0.05 to 0.8 V) is fitted on log
current between 5 uA and 12 mA, to about 3 % rms. With the gate held, a sense sweep gives g_m1 (the
slope at the crossing) and I_tail (the tanh through the sink end of the sweep, the side a load step
drives), a gate sweep gives R_ea, and a supply sweep gives g_dd. Single-bit codes give V_os and the
five bit weights, so the carry of the 32-code record follows from the weights. AC runs of the
drawn ``gigrail_comp`` give Cc and Rz from the current of its branch between gate and out, and Co
and Rb from its out side, because the kit's corner libraries move them while the netlist stays.
What the leaf holds on the gate beyond that branch (its wiring) joins C_g. The gate node's AC run,
core and pass device together, at three gate levels gives C_g as the charge that the load step's
swing moves, since the pass device's gate capacitance grows from 3.7 to 6.3 pF over it, and what
out holds there beyond C_gd (the pass device's drain junctions and wiring) joins Co. The amplifier
runs hold the gate, so they leave the pass device out.

The command bench ``model`` fits at each corner, runs the 0 to 5 mA load step on the model and on
the transistors, each stopped 6 us after the edge, and prints the fitted parameters and the two
undershoots. The model's long
records (``make records``) give the trim transfer over 32 codes, the supply rejection and the
output impedance at the five corners. The supply rejection at 1 kHz reads within 0.5 dB of the
transistors at 5 mA and 3 to 5 dB low at no load, because g_dd changes sign between the two gate
levels and the fit takes it at full load.

Trim register
-------------

``rtl/gigrail_trim_reg.sv`` holds the code on the macro's pins. It resets asynchronously to 10000,
the middle of the range, and loads ``code_in`` on a clock edge with ``load`` high. Its bench checks
the reset value before any clock edge, every code, holding with ``load`` low, and a reset in the
middle of a sequence, and counts unknown bits after reset. The output model
``model/gigrail_model.sv`` takes V_os and the bit weights of the tt fit, so the bench also checks
that the reset code sits in the untrimmed window and that every step is positive. The stock
OpenROAD flow builds the register at 50 MHz with the slow and fast corners and a 5 % derate. Its
core is 57.6 by 64.3 um for a dozen cells, because the stock power grid needs 53.6 um a side.

Testbenches
-----------

Every bench includes ``benches/harness.spice``, which drives the reference through 20 kOhm and the
trim pins at the corner's digital level through 1 kOhm, and loads the output with 100 pF. The
supply, Ib, the sense line and the load demand are written once, in ``benches/supply.spice``, which
the decks, the trim procedure, the common-mode window runs and the crossings all include. The load
current is a behavioural source set by ``v(demand)`` that fades out below about 50 mV. An ideal
current source was tried first and let ngspice find a false operating point with the output at
-7 V at the cold corners (``doc/failures.rst``). The loop gain is measured by Middlebrook's double
injection at the sense line, so the loading of both sides stays in place.

A failed operating point in ngspice falls back to a transient one without an error, so the op
bench reads the quiescent current at the settled end of a 40 us start-up and keeps the operating
point's figure beside it. The project row ``iq_op_agreement`` holds the two within 0.5 uA.

The start-up records start from rest. Their transient begins at the operating point of time zero,
where vdd and Ib are still 0, and never from initial conditions (``uic``), because ngspice then
takes the harness's nodeset as the starting state. The start-up measure refuses a record whose
output is above 1 mV at its first sample. The start-up bench takes the ramp time as a parameter,
10 us for the locked rows and 1, 2 and 5 us for the project's, and records the output, vdd and
the gate for 40 us. The measure also prints the dip, and a code whose level sits below 590 mV
ends the dip's window at its own settling band.

The harness seeds the clamp's hold node at 1.2 V, under both of its names (the schematic's and the
extraction's), and every simulation runs with a 1 TOhm shunt from each node to ground
(``rshunt``), because Newton starts hold at zero, in the held clamp, and single operating points
otherwise fell back to a transient that stopped there (``doc/failures.rst``). One trim read of one
mismatch sample still does, and the trimmed-output rows stand open for it.

The gate bench (``benches/gate.sp``) takes the operating point at 0 and 5 mA, and
``tools/gate_current.py`` runs it again with a print of every PMOS between vdd and the gate other
than M4, found in the run's own netlist, schematic or extracted, and prints the sum of their
currents. The power-down bench also reads its current at the settled end of a power-up from rest
with pd high, and the highest output on the way.

The harness drives ``pd`` like the trim pins, through 1 kOhm at the corner's digital level, low
unless a bench sets it. The power-down benches (``wakeup``, ``entry``, ``pdcurrent``) feed ib
from a PMOS mirror on vdd (``benches/bias_source.spice``) rather than from an ideal source, so an
ib pin that opens in power-down rises to the mirror's compliance, as it would on a chip, and the
macro's own supply current is read apart from the mirror's.
