Gigrail design note
===================

Gigrail is a PMOS-pass LDO. A five-transistor error amplifier compares the output with the
reference and drives the gate of a common-source PMOS pass device. A Miller capacitor from the
output back to the gate makes the amplifier's output the dominant pole. The regulator carries its
own 50 pF output capacitor and a 12 kOhm bleed, and the 100 pF load belongs to the user. The
error amplifier's tail is twice the 10 uA bias current that the user drives into ``ib``.

In normal operation the output sits within a few millivolts of the reference. The gate rests about
0.3 V below vdd at no load and falls towards 0.5 V at 5 mA. The whole macro draws 82 uA at tt with
Ib included. All figures below come from the schematic, run ``2026-12-25-66cff7e``
(``runs/2026-12-25-66cff7e.md``), unless another run is named.

This note lists each change from the textbook circuit and why we made it.

Unity feedback
--------------

The output goes straight to M1. There is no divider, so the loop gain is the whole amplifier's gain
and no divider multiplies the amplifier's noise. The output noise is 19.4 uV from 10 Hz to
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
this floor. The floor is 0.33 V at tt and 0.40 V at ff_hot, above the error amplifier's 0.33 V
budget in "Gigrail architecture" (Blocks), so the pass device was widened instead (below). This is
listed as open in ``signoff/pending``.

Pass device
-----------

MP is 1.8 mm/0.3 um in 180 fingers. At tt the gm/ID tables give 3.3 uA/um at V_SD = 0.3 V and
V_SG = 0.888 V - 0.35 V, so 1.8 mm carries 6 mA there. The worst corner is ss_hot, where the same
V_SG gives 2.7 uA/um and 4.9 mA. The dropout at 5 mA is 291 mV at ss_hot and 263 mV at tt.

We chose L = 0.3 um rather than the minimum because the ratio of on-current at ss_hot to
off-current at ff_hot is best from 0.3 um up, and 0.3 um keeps the gate capacitance near 5 pF.
The off-current at ff_hot with the gate at vdd - 0.15 V is 25 uA (gm/ID tables), a third of the
74 uA bleed there, which misses the quarter that "Gigrail architecture" (Blocks) allows. It does no
harm in the runs. At ff_hot and no load the gate settles about 190 mV below vdd (exploratory run),
with headroom for M4 to pull it higher.

Bleed, output pole and the right-half-plane zero
------------------------------------------------

With no load the bleed alone sets g_m of MP. The bleed is 12 kOhm of rhigh to ground, so it varies
from about 35 uA (wcs rhigh at -40 C) to 74 uA (bcs at 85 C). A small g_m,MP pulls the output pole
and the right-half-plane zero g_m,MP/Cc down towards the crossover, and more bleed would cost
quiescent current.

Rz
--

A 1 kOhm nulling resistor sits in series with Cc. It is one unit of the bleed string, which is
twelve 1 kOhm rhigh units, so Rz = Rb/12 holds over process and temperature. At no load
Rz * g_m,MP is then about 0.05/(n U_T), between 1.2 and 1.8 at every corner, so the zero stays in
the left half plane and adds phase. The worst phase margin is 70.9 deg (ss_cold, 0 mA) and the
ringing after a tenth more load shows no overshoot at any corner.

Miller capacitor
----------------

Cc is 30 pF, not the 80 pF of the reference design. During start-up the gate must follow a supply
that rises at 0.12 V/us, and the pair has to supply Cc * dV/dt to move it, so the output stands
about Cc * dV/dt / g_m1 above the reference while vdd rises. With 80 pF the output peaked at 689 mV
at tt, and with 40 pF at 663 to 666 mV at ss_hot and ff_hot (exploratory runs during sizing, see
``doc/failures.rst``). With 30 pF the peak is 652 mV at ff_hot. A smaller Cc also raises the
crossover (419 kHz at ss_hot, 5 mA) and cuts the settling after a load step to about 2 us. The
phase margin at no load fell from 84 deg with 80 pF to 71 deg.

Start clamp
-----------

Without Ib there is no tail current, so the gate follows the output through Cc and MP sits as a
diode, which would hold the output near vdd - V_SG. MS, a small PMOS from vdd to the gate, holds
the gate at vdd until the amplifier can take over.

The clamp does not release on Ib alone. With Ib ramping up together with vdd, a clamp that let go
as soon as Ib flowed left MP fully on while the supply was too low for the mirror to lift the
gate, and the output followed vdd to 0.69 V. The clamp therefore senses headroom. A replica of the
mirror's diode (MKR), biased from a sense leg of nbias (MKN), sits one V_SG below vdd, and MKV
compares it with the tail. MKV conducts, and MS lets go, only when the tail conducts and the replica
is a threshold above it. MKV's weak pull-up current (about 0.2 uA) returns through the tail. With
Ib present the clamp costs about 0.8 uA, estimated from the mirror ratios.

Note that the clamp sets the top of the common-mode window at ss_cold. Above a reference of about
0.78 V it holds the gate at vdd and the output drops to zero (``runs/headroom.md``).

Trim
----

The trim array steers 32 unit sinks between the two sides of the mirror. Bit k sends 2^k units to
the gate node when it is high and to the mirror's diode node when it is low, and one fixed unit is
always on the diode side, so code 10000 is balanced and the total current does not depend on the
code. Each unit is a 0.5/17 um copy of the bias diode, about 60 nA. One code step moves the output
by 1.24 to 1.36 mV at 27 C (1.12 to 1.39 mV between neighbouring codes) and the range is -20.5 to
+19.2 mV at tt. The switches are NMOS driven by the code and by local inverters.

The trim current takes part of the gate's slew. At code 00000 the mirror copies all 32 units onto
the gate, so on a load step the gate is pulled down by I_tail minus about 1.9 uA, and code 11111
slows the release in the same way. We budget the slew as (20 - 1.9) uA / 30 pF = 0.6 V/us, and the
load and line steps run at both ends of the code as the project's own rows. The undershoot at code
00000 is 114 mV against 111 mV at 10000 (ss_hot).

The production trim (``tools/trim.py``) reads the output at 0 and 5 mA, centres their mean, and
reads the computed code and its neighbours. The 0 to 5 mA change at 27 C is 6.1 to 6.4 mV, inside
the 7 mV that the trim budget allows.

Layout
------

The core (bias, error amplifier and trim array) is drawn by ``layout/gigrail_core.py``, a gdstk
script that takes every transistor, tie and the rhigh from the kit's KLayout PCells and places and
wires them by hand. ``make gds`` writes ``build/gds/gigrail_core.gds``, 107.4 by 47.0 um. The pass
device and the capacitors stay schematic. The comp block's MIM lies between Metal5 and TopMetal1,
so the macro's top level must not put the capacitors over the core, whose channel drops use Metal5.

From the bottom up the core holds the trim array with its code row on the bottom edge (pins t4 to
t0), a channel of Metal4 tracks (vss, ib, nbias, mirr, gate and vdd, with the ports vss, ib, gate
and vdd at their left ends), a Metal1 vss rail, one band with the pair, the bias row, MKV and the
start clamp, and the mirror under its vdd rail. Nets leave the rows on Metal5 drops into the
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

MB sits between the two MT units in one row, under one poly strap on ib, and each MT shares its
diffusion with an outer dummy tied to vss.

The 32 trim units lie flat in eight rows of six (0.5/17 um each). Every row has a dummy at both
ends, and the four units between them are placed so that each bit is point-symmetric about the
array's centre. Bits 1 to 4 have their centroid exactly at the centre. Bit 0 and the fixed unit
take the two centre places, half a unit off it. Bottom row first, with d a dummy and f the fixed
unit:

.. list-table::
   :header-rows: 1

   * - Row
     - Units
   * - 0, 6
     - d 4 3 4 4 d
   * - 1, 7
     - d 4 4 3 4 d
   * - 2, 5
     - d 3 4 4 3 d
   * - 3
     - d 2 0 1 2 d
   * - 4
     - d 2 1 f 2 d

The dummies have their own poly strap on vss, for the same reason as the pair's.

Ties
~~~~

Every N+ area must lie within 20 um of a substrate tie (LU.b), and every P+ area in a well within
20 um of a well tie (LU.a). The vss rail under the device band carries a ptap every 10 um, 2.6 um
below the NMOS devices. A ptap runs the whole width of the trim array's top edge and doubles as its
vss rail, and two more sit at the ends of the code row. The mirror's well has an ntap bar every
10 um in its vdd rail, the clamp's well one ntap at MKU's middle, and the code inverters' well one
at each end.

The script reads back the GDS it wrote and prints its own measure of two rules: the largest
distance from an N+ area outside a well to a substrate tie, and the smallest space beside each wide
line on Metal1 to Metal5 against the rule for its width and run (0.22 um beside a Metal1 line over
0.3 um, 0.24 um beside a Metal2 to Metal5 line over 0.39 um, both over a run above 1 um, and 0.6 um
where width and run pass 10 um). The drawing reads 10.7 um for LU.b and at least 0.5 um beside every
wide line. The check itself is the kit's KLayout deck, which signoff runs.

Testbenches
-----------

Every bench includes ``benches/harness.spice``, which drives the reference through 20 kOhm and the
trim pins at the corner's digital level through 1 kOhm, and loads the output with 100 pF. The load
current is a behavioural source set by ``v(demand)`` that fades out below about 50 mV. An ideal
current source was tried first and let ngspice find a false operating point with the output at
-7 V at the cold corners (``doc/failures.rst``). The loop gain is measured by Middlebrook's double
injection at the sense line, so the loading of both sides stays in place.
