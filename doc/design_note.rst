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
code 11111 peaked at 670 mV at ff_hot (``doc/failures.rst``). With 15 pF the worst peak is 630 mV
at mid-scale and 647 mV at code 11111 (ss_hot). A smaller Cc also raises the crossover (836 kHz at
ss_hot, 5 mA) and cuts the settling after a load step to 1.3 us.

Start clamp
-----------

Without Ib there is no tail current, so the gate follows the output through Cc and MP sits as a
diode, which would hold the output near vdd - V_SG. MS, a small PMOS from vdd to the gate, holds
the gate at vdd until the amplifier can take over.

The clamp does not release on Ib alone. With Ib ramping up together with vdd, a clamp that let go
as soon as Ib flowed left MP fully on while the supply was too low for the mirror to lift the
gate, and the output followed vdd to 0.69 V. The clamp therefore senses headroom. A replica of the
mirror's diode (MKR), biased from a sense leg of ib (MKN), sits one V_SG below vdd, and MKV
compares it with the tail. MKV conducts, and MS lets go, only when the tail conducts and the replica
is a threshold above it. MKV's weak pull-up current (about 0.2 uA) returns through the tail. With
Ib present the clamp costs about 0.8 uA, estimated from the mirror ratios.

The inverter after MKV has a strong NMOS (MIN 1.2/0.13 um against MIP 0.3/0.13 um), so its
threshold sits well below vdd/2 and the clamp catches the output while it still follows a low
vdd. With the first cut's 0.15 um MIN, two of ten mismatch samples at ff_hot let the output pass
0.6 V and peak at 665 mV.

The clamp does not let go at once either. A supply switched on by a power switch rises in about
1 us, and the loop cannot follow a supply that rises faster than about 0.25 V/us. To lift the gate
with vdd the mirror must push Cc * dV/dt through Cc, and the output stands that current over g_m1
above its final value until the pair runs out of tail. A clamp that let go as soon as the headroom
sense saw the tail conduct left the output to follow a 1 us ramp to almost 0.8 V
(``doc/failures.rst``). MS's gate (hold) is therefore driven by a timer:

- A second inverter (MGP, MGN) turns the clamp inverter's output into a clean logic level gob.
  Ready's low level rests on the tail, 0.22 to 0.28 V, where a gate on it still leaks a few hundred
  nanoamperes at 85 C, as much as the timer current.
- With gob low, MTP lets a copy of the replica current (MKH, 4/1 um, about 0.6 uA) charge hold,
  which carries MKC, a 10/8 um NMOS used as a capacitor. MS lets go gradually as hold nears vdd,
  0.5 to 0.9 us after the headroom appeared. MKC's gate oxide leaks about 30 nA at tt and 0.3 uA
  at ff_hot while the macro runs, which MKH supplies.
- With gob high, MTN empties the timer. It is long (0.3/4 um), so on power-down the gate rises
  over about 0.2 us and Cc does not lift the output.

MS is 4/0.13 um, twice the first cut, because early in a fast ramp it must hold the gate near vdd
against the pair while vdd is still low. With 2 um the gate sagged 0.25 V below vdd at ss_hot and a
1 us ramp peaked at 658 mV.

The timer starts when the replica leg is biased, early in a ramp, so a ramp of about 1.5 to 5 us
can outlast it while still rising faster than the loop can follow. A 2 us ramp peaks at 707 mV at
ss_hot, and this row is open (``runs/ramp_hold.md``). A detector that held the timer while vdd
rose cured it on the schematic, but its keeper left the extracted core without an operating point
at ss_cold, and the two variants without a keeper failed at ff_hot or slowed the wake-up to 4 us.

MKN's gate sits on ib, not on nbias. nbias reaches Ib through XRN's 60 kOhm and carries the gates
of the 384 trim fingers, so while Ib ramps it lags, and a replica on it sat near vdd and kept the
clamp released. At sf, 1.08 V and 85 C, where the fast PMOS replica stands highest above the slow
NMOS pair's tail, the output then followed vdd and peaked at 667 mV (``doc/failures.rst``).

Note that the clamp sets the top of the common-mode window at ss_cold. Above a reference of about
0.78 V it holds the gate at vdd and the output drops to zero (``runs/headroom.md``).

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
   * - bias (MB, MT, MKN, XRN)
     - 0
     - XMBZ
   * - tail, trim units, replica leg
     - no current
     - their gates at 0 (nbias through XRN)
   * - ready
     - vdd
     - XMKP
   * - go, gob
     - 0, vdd
     - the clamp's two inverters
   * - hold
     - 0
     - MTN
   * - gate
     - vdd
     - MS
   * - out
     - Rb times the pass device's off-current
     - Rb

The chain that holds the gate (pd, pdn, MKP, ready, the two inverters, MTN, hold, MS) rests on no
node that the cut bias leaves floating (tail, replica, nbias, mirr). MB's diode connection runs
through the switch XSW, XSWP, so with the switch open MB is off and the ib pin floats up to the bias
source's compliance and takes no current. A macro that held ib low instead would sink the source's
10 uA, ten times the budget. The switch is a transmission gate: at a low vdd the NMOS half alone
barely conducts at ib's 0.45 V (ss_cold), and a dropout sweep then lost its operating point.

The vdd and ib pins together take 0.032 uA at tt and 1.47 uA at worst (ff_hot, bias source on),
nearly all of it the pass device's off-current. The power-down benches feed ib from a PMOS mirror
on vdd, so an open ib pin behaves there as on a chip.

Wake-up runs the same sequence as a start-up with Ib late. When pd falls, the switch closes MB's
diode and XMBZ lets go, so Ib charges the bias node and the tail, the replica leg and, through XRN,
the trim units start. MKP releases ready, and once the tail conducts and the replica stands a
threshold above it, MKV pulls ready low and the timer starts. About 0.5 to 0.9 us later MS lets go,
the amplifier pulls the gate down at about I_tail/Cc, the pass device charges the output and the
loop takes over. The output is within 1 % of its final value 1.68 us (no load) and 2.08 us (5 mA)
after pd falls at tt, and 2.29 us at worst (ss_hot, 5 mA), against 5 us. Its highest peak is
605.2 mV (ff_hot, no load). The slowest case of all is code 00000 at ss_cold (2.67 us), where nbias
settles through XRN's 60 kOhm and the trim imbalance settles with it.

As the released gate falls, Cc pulls the still-empty output below ground by up to 27 mV
(ss_cold, 5 mA) for a few hundred nanoseconds before the pass device charges it.

On entry, MTN empties the timer over about 0.2 us, so MS lifts the gate gradually and Cc pushes
little charge into the output: it rises 0.79 mV at worst before Rb and the load capacitance
take it below 60 mV, 7.13 us after pd rises at worst (ss_cold, where rhigh is highest). A pd
pulse as short as 0.2 us empties the timer, so the wake-up that follows is a full one.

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
``build/gds/gigrail_core.gds`` (102.7 by 78.1 um), ``gigrail_pass.gds`` (44.9 by 60.1 um),
``gigrail_comp.gds`` (427.0 by 134.1 um) and ``gigrail.gds`` (427.0 by 226.1 um), and the LEF
abstract ``build/lef/gigrail.lef``, which Magic writes with ``lef write -hide``. The comp block's MIM
lies between Metal5 and TopMetal1, so the top level keeps the capacitors off the core, whose
channel drops use Metal5.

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
170 um, holds nothing, because the array's seven tiles set the width and the core and the pass device
need only a third of it. A two-row array of five tiles would square the macro, and is left for a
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
ib, gate and vdd at their left ends), a Metal1 vss rail, one band with the pair, the bias row, MKV,
the power-down group (the pd inverter, MKP, the bias switch and MBZ), the start clamp with its
release timer and, at the right end, MKC, and the mirror under its vdd rail. pd enters beside ib
because the macro's routes to the core's ports all arrive at that edge. Nets leave the rows on Metal5 drops into the
channel and the trim array's pads come up on Metal3, so the two never cross. ref and sense enter on
Metal2 at the left edge, next to the pair.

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
10 um in its vdd rail, the clamp's well one ntap at MKU's middle, and the code inverters' well one
at each end.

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
10 us for the locked rows and 1 us for the fast-ramp rows.

The harness drives ``pd`` like the trim pins, through 1 kOhm at the corner's digital level, low
unless a bench sets it. The power-down benches (``wakeup``, ``entry``, ``pdcurrent``) feed ib
from a PMOS mirror on vdd (``benches/bias_source.spice``) rather than from an ideal source, so an
ib pin that opens in power-down rises to the mirror's compliance, as it would on a chip, and the
macro's own supply current is read apart from the mirror's.
