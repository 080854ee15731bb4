Design failures
===============

Each failure met while building the first cut, closing its corners, adding the power-down pin,
drawing the macro and redesigning the start-up, with its cause and fix.
The figures before a fix come from exploratory schematic runs made during sizing, whose scratch
scripts were not kept. The figures after a fix are those of run ``2026-12-25-66cff7e`` for the
first cut and of run ``2026-12-25-745aac4-corners`` for the corner work, unless stated. Both are
schematic runs recorded in ``runs/``.

Circuit
-------

Dropout 327 mV at ss_hot
    With a 12/4 um pair and a 1.4 mm pass device the dropout at 5 mA was 294 mV at tt and 327 mV at
    ss_hot. The gate could not fall below 0.343 V at ss_hot, so MP had too little V_SG. We moved
    the pair further into inversion (10/4 um, floor 0.333 V at ss_hot) and widened MP to 1.8 mm.
    The worst dropout is now 291 mV.

Trim step too large
    The first unit sink, 0.5/8 um, gave 2.3 mV per code against 1.2 to 1.4 mV. The step is twice the unit
    current over g_m1, so the unit current had to fall by nearly half. Units of
    0.5/14 um gave 1.48 mV and 0.5/16 um 1.33 mV. With 0.5/17 um the step is 1.24 to 1.36 mV at
    27 C over tt, ss and ff.

Settling close to the limit
    With Cc = 80 pF the settling after the load step at ss_hot and code 00000 was 4.77 us against
    5 us. The crossover there was only 160 kHz, and at code 00000 the trim array takes 2 uA of
    the gate's slew. Lowering Cc (60 pF gave 3.66 us) fixed it, and the final 30 pF gives 2.03 us.

Start-up overshoot
    With vdd ramped in 10 us and Ib ramped with it, the output peaked at 689 mV at tt (709 mV with
    Ib steady from the start, 720 mV at ff_hot). There were two causes. The clamp released as soon
    as Ib flowed, while vdd was still too low for the mirror to lift the gate, so the output
    followed vdd. Afterwards the gate lagged the rising supply by Cc * dV/dt / g_m1. The clamp now
    senses headroom (a replica of the mirror's diode against the tail), and Cc is 30 pF. The worst
    peak is 652 mV (ff_hot).

Headroom clamp broke dropout at ss_cold
    The first headroom clamp (MKV 4/1 um, replica 2/1 um) raised the dropout at ss_cold from 256 mV
    to 364 mV. Its threshold was so high at ss_cold that it engaged during the dropout sweep, below
    0.95 V. A longer, wider MKV (8/4 um) and a wider replica (4/1 um) lower the threshold, and the
    dropout at ss_cold is 282 mV.

Dropout 312 mV at fs_hot
    fs_hot (fast NMOS, slow PMOS, 85 C, 1.08 V) replaced ff_cold among the corners, and there the
    dropout at 5 mA was 311.7 mV with the 1.8 mm pass device. The fast pair holds the gate floor at
    0.378 V while the slow PMOS is at its weakest. Lowering the floor in the pair takes the tail at
    ss_cold below its budget (three attempts in ``runs/gate_floor.md``), so we widened MP instead,
    to 2.4 mm in 240 fingers. The dropout is now 284.6 mV at both fs_hot and ss_cold. At ss_cold the
    width does not help, because there the start clamp engages during the dropout sweep near 0.87 V.
    At ff_hot and no load the wider MP puts the gate 182 mV below vdd, against the 150 mV of row
    ``gate_headroom``.

Start-up peak 670 mV at code 11111
    A trimmed die starts up at its own code. At ff_hot and code 11111 the output settles at 623 mV,
    and with vdd and Ib ramped together it peaked at 670.4 mV against 660 mV. While vdd ramps, the
    pair must supply Cc * dV/dt to lift the gate from a tail that is still ramping with Ib, so the
    output stands about Cc * dV/dt / g_m1 above its final value. A capacitor from vdd to the gate
    was tried first and made the peak slightly worse (674 mV with 30 pF), since no current flows in
    it while the gate tracks vdd. We lowered Cc from 30 to 15 pF, which gave 652.7 mV, and raised
    Rz from one bleed unit to three to hold the phase margin at no load. One unit gave 55 deg and
    two 60 deg, and three give 63.9 deg (tt). The worst trim-end peak is now 652.0 mV (ss_hot,
    11111), and the mid-scale peak 631.8 mV (ss_hot). The smaller Cc also halved the line-step
    movement, to 47.6 mV.

Start-up peak 665 mV over mismatch
    Ten mismatch samples at ff_hot, mid-scale, peaked between 630 and 665 mV, and two were above
    660 mV. In those samples the start clamp never engaged. While the output follows a low vdd, the
    ready node sits just above the tail, and with the inverter's threshold near vdd/2 it stayed just
    below that threshold. The output then passed 0.6 V before the mirror had the headroom to lift
    the gate. The inverter's NMOS (MIN) went from 0.15 to 1.2 um, which lowers the threshold, so the
    clamp now holds the gate while vdd is still low. The worst peak over mismatch is 634.2 mV
    (fs_hot), and the ss_cold dropout moved by 1.2 mV.

Trim carry step 1.54 mV on the extracted core
    The step from code 01111 to 10000 read 1.543 mV against 1.4 mV in the first of its row's ten
    samples (ss, 27 C). It swaps the 16 units of bit 4 for the 15 of bits 0 to 3, so it carries the
    mismatch of 31 units, and with one 0.5/17 um finger a unit its spread was 0.16 mV against
    0.21 mV of margin. The schematic had met the row by chance, and over 200 seeds both netlists
    missed in about half of the sets of ten. A unit is now three parallel legs of four 0.5/11 um
    fingers in series, with 7.8 times the area, and the carry reads 1.15 to 1.32 mV (extracted
    core, recorded in "Trim carry step on the extracted core").

Start-up peak 667 mV at sf, 85 C
    The crossings on the extracted core read a start-up peak of 667.1 mV at sf, 1.08 V and 85 C
    (Ib with vdd), against 632.7 mV on the schematic before the trim unit grew. The clamp's replica
    leg MKN had its gate on nbias, which reaches Ib only through XRN's 60 kOhm and now carries the
    gates of 384 trim fingers. While Ib ramped, nbias lagged, the replica sat near vdd, MKV held
    ready low, and the clamp never engaged, so the output followed vdd past 0.6 V. With the slow
    NMOS and fast PMOS of sf the replica stood highest above the tail, and no locked corner showed
    it. MKN's gate now sits on ib, which carries the same DC voltage, so the replica follows Ib
    at once. The same crossing reads 632.5 mV on the schematic, and 651.2 mV at code 11111 and
    614.5 mV at code 00000 (scratch runs of the crossing's deck).

Output followed a 1 us supply ramp
    With vdd ramped in 1 us and Ib with it, the output peaked at 776 mV at tt, 790 mV at ss_hot,
    794 mV at fs_hot and 844 mV at ff_hot (scratch runs of the schematic before the power-down pin;
    ss_cold read 604 mV). The clamp let go as soon as the headroom sense saw the tail conduct, while vdd still rose at
    1.2 V/us, and the 20 uA tail cannot lift the gate of a 2.4 mm pass device against 15 pF of Cc at
    that rate, so the output rode up with vdd. The clamp's release now waits on a timer. Once the
    headroom is there, a copy of the replica current (MKH, about 0.6 uA) charges an NMOS capacitor
    (MKC, 10/8 um) on the clamp's gate, and MS lets go only when that node nears vdd, about 0.6 us
    later. With the timer the 1 us ramp peaks at 602 to 605 mV on the schematic (scratch runs).

Release timer held half way at fs_hot and ff_hot
    In the timer's first cut, MKH's current-limited pull-up drove the clamp's gate directly against
    the inverter's NMOS MIN, whose gate sat on ready. Ready's low level rests on the tail (0.22 to
    0.28 V), where the 1.2/0.13 um MIN still leaks a few hundred nanoamperes at 85 C. The node
    stopped at 0.54 V (fs_hot) and 0.81 V (ff_hot), MS stayed half on, and the output settled at
    489 mV and 297 mV. A longer MIN (0.3/4 um) still left 0.35 uA of leakage against 0.8 uA of
    timer current at ff_hot. The clamp now keeps its original inverter (MIP, MIN) as a level
    restorer and adds a second one (MGP, MGN), so the timer's switches MTP and MTN see a clean
    rail-to-rail gob and MTN is fully off while the timer runs. The node now ends within 21 mV of
    vdd at every corner (schematic, operating point).

Output followed supply ramps of 1 to 5 us after the timer
    In the first whole run with the release timer, the 1 us ramp still peaked at 657.8 mV at
    ss_hot on the extracted core. MS, then 2/0.13 um, could not hold the gate at vdd while the
    supply was still low and the tail already pulled on it, so the gate sagged about 0.25 V below
    vdd. MS is now 4/0.13 um and the 1 us ramp reads 602 to 605 mV. Slower ramps still fail: a
    2 us ramp peaks at 706.8 mV at ss_hot, and 3 to 5 us ramps at 642 to 653 mV (scratch runs of
    the extracted core). The timer starts early in a ramp and can run out while the supply still
    rises faster than the loop can follow. Three supply-ramp detectors were tried (``runs/ramp_hold.md``)
    and none is kept, so the 2 us ramp's row stays open. One of them is the next entry.

Supply-ramp detector broke the operating point at ss_cold
    A 0.38 pF MIM from vdd into a diode, mirrored eight times out of the timer node, with a keeper
    on that node, held the clamp through every ramp from 0.5 to 10 us on the schematic. Drawn and
    extracted, it left ngspice without an operating point at ss_cold: the keeper is a latch, the
    op bench fell back to a clamped state with the output at 4 mV, and the dropout and line
    regulation sweeps ran past 30 minutes. The detector was taken out again. On the way, a MOS
    capacitor in place of the MIM failed at ff_hot, because its gate leakage, mirrored, outweighed
    the timer current, and a 1/4 um MTN that emptied the timer in tens of nanoseconds lifted the
    output 6.5 mV on power-down entry at ss_cold, against 10 mV allowed.

Dropout sweep stalled at ss_cold
    With MB's diode closed by an NMOS switch alone, the dropout bench at ss_cold had not finished
    after 30 minutes in the first whole run with the power-down pin, and the start-up records at
    ss_cold found their operating point at rest only by ngspice's transient fallback. The switch's
    gate is vdd and its source sits at ib, about 0.45 V at ss_cold, so below about 0.9 V the switch
    barely conducts and the bias node hangs on a gigaohm path while the sweep's ideal 10 uA drives
    ib. A PMOS in parallel (XSWP, gate on pd) conducts from ib's own level, whatever vdd is. On the
    schematic the same sweep then takes 14 s against more than 10 minutes, and reads 284.76 mV
    against 284.62 mV before the power-down pin (scratch runs).

Start-up with a second rising edge
    The start clamp of run ``2026-12-25-5f3b579`` held the gate only once its inverters switched,
    near 0.54 V of vdd. Below that the gate lagged vdd by 225 to 320 mV, the pass device conducted
    in weak inversion and the output followed vdd to 465 mV (tt, 10 us ramp), fell back to 166 mV
    when the clamp caught it and rose again. 69 of that run's 85 start-up records fell back by more
    than 20 mV, and at ss_hot a 2 us ramp was never caught (706.8 mV). The peak and settling rows
    passed and did not see it. The clamp now holds the gate from vdd = 0, a row measures the fall
    (``startup_dip``), and the attempts that led there are in ``runs/startup_redesign.md``.

The amplifier held the gate down while the clamp held it up
    With MS's gate tied to vss, the gate still sat near 20 mV until vdd reached 0.35 to 0.45 V,
    and the output rose to 242 mV (tt, 10 us). An ideal Ib forces its current through the bias
    diode at any vdd, so the tail and the trim units sank it from the gate through M2. The tail's
    gates now sit behind a switch (XBSN, biasm) that closes at the release.

The dropout sweep lost its operating point where the clamp takes over
    With the trim units' gates cut together with the tail's, every trim stack of four fingers
    carried no current while the clamp held, and the dropout sweep at ss_cold, where the clamp
    takes over at 0.756 V, solved four points only by ngspice's transient fallback, at the wrong
    supply (the first whole run of the new start-up). The trim units stay on bias now, and MS
    carries their 2.2 uA at code 11111. The sweep converges at every point.

Wide single fingers in the clamp
    A 100 um MS in one finger held the gate worse than 16 um did (1 us ramp, tt: 269 mV against
    138 mV). The kit's model simulates single fingers wider than about 10 um far too weak, as the
    pass device had shown. MS is drawn in fingers of 4 um.

Cc lifted the held output
    With the gate held at vdd, the output still rose by about Cc/(Cc + C_out) of vdd's rise,
    110 mV on a 1 us ramp, and Rb took it back down, which is a dip once it has passed 100 mV.
    XSH now holds the output at vss through the sense pin while the clamp holds.

The timer ran while vdd was low
    The release timer started as soon as the replica leg conducted, near 0.4 V, so hold rose while
    vdd was still low and MS weakened. On the 1 us ramp with Ib the output fell back by 142 to
    302 mV, and where the timer ran out during the ramp the output followed vdd to 692 to 776 mV.
    The leg now has an NMOS diode in series, so it runs only once vdd passes 0.62 V (ff_hot) to
    0.93 V (ss_cold), and hold rises only when the leg carries more than a third of its current.

An inverter chain that started in the wrong state
    MS driven from hold through two inverters sat at half of vdd at ss_cold until vdd reached
    0.7 V, where the first inverter's PMOS could not yet charge its output, and the output fell
    back by 266 mV. MS's gate is hold itself, with a PMOS in accumulation as the timer capacitance,
    which holds hold at vss from vdd = 0, and the inverter that drives the shunt has a MIM to vdd.

The slew comparator could not be trimmed into its window
    The planned assist compared a 1/16 copy of M3 with half the tail plus half the trim current
    plus a trip. An 8/16 um NMOS as the tail's sixteenth carried a sixth of a unit, so the
    comparator never tripped. With a stack of fifteen 8/1 units and a 12.25 um copy, copy minus
    reference still moved by 1.4 trip legs over corners and codes, and by a sigma of 0.37 legs over
    mismatch, so no trip kept half of itself as margin and stayed under 20 mV at ss_hot. The
    assist is now a feed-forward of the supply's slope, which has no trip.

Clamp leakage into the gate
    MS at 32/0.13 um leaked 93 nA into the gate at ff_hot in regulation, with hold 36 mV below vdd,
    nearly twice the 50 nA that the trim budget allows. MS is now 48/0.3 um, and MKH mirrors three
    leg currents against MKS's one, so hold ends within 15 mV of vdd. It leaks 31 nA.

The shunt let go before the gate was held
    With holdb switching at hold of about 0.3 V, the output shunt let go on the 1 us ramp at
    ff_hot while vdd was 0.65 V, and the output fell back by 20.0 mV. holdb's NMOS is now 0.3/4 um,
    so it switches with hold near vdd.

An operating point that fell into the held clamp
    One mismatch sample of the trim bench (ss_cold, 27 C, 1.2 V, 5 mA) failed every stepping
    method from the harness's seeds, and ngspice's transient fallback stopped with the clamp still
    holding and the output at -4 mV. A start-up from rest of the same sample settles at 595.8 mV,
    so the state was the solver's. Newton starts every internal node at zero, which is the held
    clamp, and the hold node sits between two current sources. A seed on the gate fixed that
    sample but moved the failure to another and left a power-down operating point 1.8 uA away from
    its transient. A seed on hold fixed both but not a tt sample of the op bench, and some dropout
    sweeps solved the clamp's take-over at 0.756 V (ss_cold) only by the fallback. Every
    simulation now runs with ``rshunt=1e12``, 1 TOhm from every node to ground, which made each of
    these converge, the whole dropout sweep included, and adds 0.12 nA to the power-down current
    at ss_cold. A whole run with the shunt alone still lost one trim read of a tt sample at 5 mA
    the same way, so the harness seeds hold at 1.2 V as well. The same shunt had been tried against the extracted pass fingers' slow operating
    points, below, where it did not help; with the fingers merged it no longer meets those.

Testbenches and tools
---------------------

Start-up records from the nodeset
    The harness's ``.nodeset v(ib)=0.3 v(out)=0.6`` was applied as the initial state of every
    transient with initial conditions (``uic``), although its comment said such transients ignore
    it. Every start-up record opened with the output at 380 mV while vdd was 0, and about 14 mA
    flowed back into the supply. The 10 us figures moved by at most 0.01 mV without it, but the
    bench had not started from rest. The start-up and op benches now run their transient from the
    operating point at time zero, where vdd and Ib are still 0, and the start-up measure fails any
    record whose output is above 1 mV at its first sample.

Load step read after its edge had begun
    The load step measure took the level before each edge at the sample where the load had already
    moved 1 %, so the undershoot and the overshoot read 0.3 to 1.3 mV low. At tt and code 11111 on
    the schematic the old reading gave 71.60 and 81.16 mV against 72.41 and 81.78 mV. The level is
    now read where the edge begins, for the load step and the line step alike, and a short test
    with an output that answers within nanoseconds catches the old reading.

False operating point with an ideal load
    With an ideal 5 mA current sink on the output, ngspice's operating point at ss_cold and ff_cold
    came out with the output at -7.5 V and -6.8 V. An ideal sink can pull the output below ground,
    where the network has a second, unphysical solution. The bench load now fades out below about
    50 mV.

Runaway through the load's fade
    The first fading load used 1 - exp(-v/20 mV). In one trim read (tt, seed 6, code 10000,
    0.5 mA) the operating point search ran away to -493 V, because the exponential grows without
    bound below ground. The fade is now a tanh, which is bounded, and the trim procedure rejects
    any read outside 0 to 1.5 V.

Mismatch test on two seeds
    The test that shows the trim reads hold one mismatch sample compared seeds 3 and 4, and with an
    earlier trim array they differed by only 5 uV. Two samples can land close by chance. The test
    now requires the spread of four seeds to exceed 0.1 mV.

Supply not used by three benches
    signoff refused the line regulation, dropout and line step benches because they did not use the
    corner's supply. Their input ranges are fixed by the specification. The dropout now takes its
    nominal level at the corner's supply, the line regulation is referred to the output there, and
    the line step starts at the corner's supply and moves slowly to 1.08 V before its steps.

Noise analysis aborted
    ngspice's ``.noise`` needs an input source with an AC value, and the reference source had none.
    The noise bench names the supply as the input source. Only the output noise is read, so the
    choice does not change the figure.

Quiescent current from a failed operating point
    When op does not converge, ngspice falls back to a transient operating point without an error,
    so the op bench's iq could come from a state that no real start-up reaches. The op bench now
    reads iq as the mean supply current over the last 5 us of a 40 us start-up and prints the op
    figure beside it. Row ``iq_op_agreement`` bounds their difference, which stayed below 3 pA at
    every corner and tt sample (2.55e-6 uA at ff_hot, run ``2026-12-25-d2aa48c``). signoff first refused that figure as a value without its unit's
    prefix, so the bench lists it under ``as_printed``.

Bench lines written three times
    ``tools/headroom.py``, ``tools/trim.py`` and ``tests/test_trim.py`` each wrote the supply, Ib,
    sense and load lines and gathered the leaf cells on their own, so a change to the benches would
    have left the trim and the headroom runs on other lines. The lines now live in
    ``benches/supply.spice``, which the op, regulation, dropout, supply rejection, noise and start-up
    benches include too, and ``tools/decks.py`` puts cells and bench lines together for every tool.

Layout and extraction
---------------------

Dummies counted as devices
    The pair's end dummies were first drawn with their gates on vss, and the trim array's dummies
    with their gates on the nbias strap. LVS keeps a dummy unless its drain, gate and source are one
    net, so it counted extra devices in both. The pair's dummies now have every terminal on mirr,
    the strip they share, and the trim dummies have a poly strap of their own on vss.

Wire loads in the drawn core's schematic
    With the core drawn, LVS refused its schematic because the estimated wire loads (CWG, CWM and
    CWT) are ideal capacitors that cannot be drawn. They were removed, and every bench now takes
    the wiring from the extraction.

Metal2 pads too small
    The first probe of the drawing flow put a lone Via1 with a 0.29 um Metal2 pad on a strip. It
    failed Mn.d (0.144 um2 of Metal2) and M2.b beside the next pad. Lone via pads on Metal2 and above
    are now 0.38 um square, and vias that land on drawn wires take only 0.05 um of enclosure.

Slow transients on the extracted trim array
    With the larger trim units the extracted core holds 591 devices, against 159 before, and one
    transient ran about four times as long. At fs_hot and code 10000 the first operating point also
    met a nearly singular matrix, after which ngspice factorised every step about 200 times slower
    and one load step ran for 22 minutes. A pivot tolerance of 1e-2 removed that, but it later let a
    trim read settle on a false point (below). A nodeset on ib and out in the harness now seeds every
    operating point search, and the option stays, since it takes about a fifth off the whole run
    (16.9 against 20.2 minutes in two exploratory runs). The load step, line step and ringing
    records were shortened to 15 us or more after each edge, the start-up record to 60 us and the op
    bench's start-up to 40 us, and the start-up takes 20 ns steps, which left every figure of a tt
    run unchanged within 10 uV and 10 ns. A whole ``signoff run`` of the models configuration now
    takes 12.5 and 9.5 minutes (runs ``2026-12-25-0430557`` and ``2026-12-25-d2aa48c``). Single runs of the load step, line step and
    ringing benches still took 70 to 85 s, against the 60 s a run that "Gigrail architecture"
    (Verification) plans for. The cause was ngspice holding every time step to the 5 ns print step.
    These benches now cap the step at 10 ns (20 ns for the ringing), which moves their figures by
    0.3 % at most, and their longest single run takes 39 s (``runs/run_time.md``).

False operating point with ib at -4.4 V
    A trim read at ff_hot (27 C, 1.2 V, sample 2, code 10010, 5 mA) printed 10.6 mV, and the trim
    procedure stopped on it as a broken read. The operating point had ib at -4.4 V, where the ideal
    10 uA bench source is still satisfied and the rhigh and junction models run outside their
    range. It appeared only with the pivot tolerance above. The nodeset on ib and out gives
    598.3 mV for the same read, with or without the option.

False operating point in a trim read
    One exploratory trim read settled with the output at 93 uV, and the carry step then printed
    -299.7 mV. The trim procedure took any read above zero as a real one. A read below 0.3 V now
    counts as a broken read, because the trim reaches only 20 mV either way from an untrimmed output
    within 580..620 mV.

Rule measure read 0.201 um for a 0.200 um space
    Our own wide-line measure first found the wide parts of a line by shrinking and growing it with
    gdstk's default precision, which moved its edges by 1 nm. The offsets now run at 0.1 nm and the
    result is snapped to the 5 nm grid, and a test with a 0.200 um space holds it.

Pass device of 50 um fingers simulated at a twentieth of its current
    The pass device was first drawn as 48 fingers of 50 um, one row with the fewest devices for
    the extraction to carry. Its dropout at fs_hot read 501 mV, schematic and extracted alike,
    against 284.5 mV for the 240-finger schematic. The kit's model of sg13_lv_pmos loses current
    for fingers wider than about 12 um: at fs, 85 C, V_S 0.888 V, V_D 0.588 V and the gate at
    0.35 V, 2.4 mm in fingers of 5, 10, 12, 15, 20, 30 and 50 um gave 8.56, 8.38, 8.35, 8.06,
    5.16, 1.26 and 0.25 mA (exploratory single runs). The device is now 240 fingers of 10 um in
    five rows of 48, as the schematic always was.

Trim reads lost the harness's include
    Once the harness included the measured path resistances (``.include build/gds/...``), every
    trim read failed in the unit tests: the trim tool included the harness by its path, and
    ngspice, run in the read's own folder, found no ``build/gds`` there. The trim reads and the
    model's records now put the harness in place with its project files expanded, as the bench
    decks already were.

Pass current row missed at ss_cold with the hot corners' gate floor
    The pass device's own row first held the gate at 0.33 V, the error amplifier's budget, at every
    corner, and read 4.52 mA at ss_cold against 6 mA. The cold PMOS needs more V_SG than 0.56 V,
    and the amplifier gives it: its floor at ss_cold is 0.304 V (``runs/crossings.md``), where the
    extracted device carries 6.82 mA. The row now takes the floor of its corner, and the macro's
    dropout row at ss_cold, with the core's own floor, holds the same point.

Operating points of minutes with the pass fingers extracted
    The first whole run with three extracted leaves spent 232 s on the loop bench at ss_hot and no
    load, and 141 s on the ringing there. With the 240 pass fingers as separate devices the first
    Newton search of an operating point fails, and gmin stepping then failed after minutes before
    source stepping found the point. Run alone in one thread, that operating point took over
    4 minutes. Three simulator settings were tried on whole runs or single decks. With gmin
    stepping off, the ss_hot point took 3 s, but at ss_cold source stepping met a singular matrix on
    Rz's nodes and every operating point there fell back on a transient that failed after
    10 minutes. A shunt of 1 pS on every node settled both points in 10 to 16 s, but the dropout
    sweep at ss_cold then solved one point at the nominal supply (the measure refused it), the
    pass device's I-V sweep for the model ran past 600 s, and the wake-up after a 0.2 us pd pulse at
    tt stopped with a time step too small, with or without either option. The fingers were the
    cause: with them merged into one device of 240 fingers, or with the wiring capacitors left out,
    the same wake-up ran through. Since the extraction holds capacitance only, the fingers share
    gate, out and vdd with nothing between them, so ``layout/pass_netlist.py`` now merges them into
    one device with the summed drain and source areas and every wiring capacitor, and the models
    configuration simulates that netlist. The ss_hot and ss_cold operating points take 2 to 3 s,
    and the options are as before.

Wire loads in the macro's schematic
    As with the core, LVS of the macro cannot match the estimated wire loads of the top schematic
    (200 fF on the gate, 1 pF on out), which are ideal capacitors. They left ``cells/gigrail.spice``,
    and the benches take the wiring from the three leaves' extractions. The design note
    (Layout) compares them with the macro's extracted wiring.

A fault build that failed on a shared temporary file
    With five planted faults, signoff built two copies of the core and two of the capacitor array
    at once, and one klayout run stopped because the kit's PCell library could not find
    ``/tmp/via_stack_code_pre.py``. The library writes its preprocessed modules under fixed names
    in the temporary folder and deletes them after loading, so parallel runs raced on them. Each
    klayout run of ``layout/drawing.py`` now gets a temporary folder of its own (``TMPDIR``).

Model and logic
---------------

The model's figures here come from tt runs of the model bench on the extracted core, made while
fitting, and the run that followed each fix is named.

Undershoot 15.7 % high with the gate capacitance at one bias
    The first fit took the gate node's capacitance at the gate level halfway through the load
    step's current (5.94 pF at tt) and put all of it from gate to vdd. The model then dipped to
    84.6 mV against the transistors' 73.2 mV. The pass device's gate capacitance grows from 3.7 pF
    at no load to 6.3 pF at 5 mA, and the dip happens while the gate has moved only part of the
    way. The fit now takes the charge that the swing moves (Simpson's rule over no load, halfway
    and full load, 5.06 pF), and the measured gate-to-out part (0.87 pF) goes from gate to out. The
    error fell to 2.2 %, and to 1.4 to 3.7 % at the five corners.

Model settled with the gate at 7.5 V
    In an operating point with no nodeset the model found a solution with the output at 6.95 V. The
    pass device's channel-length factor (1 + lambda * V_SD) turned negative for V_SD below
    -1/lambda, which made the reverse current flow the wrong way. The factor now takes the magnitude
    of V_SD (smoothed over 1 mV), and the unit test of the model's operating point against its
    equations solved in Python reads within 20 uV.

Supply rejection 10 dB high on the model
    With the amplifier's output resistance taken to vdd alone, the model's gate followed vdd
    exactly and the supply rejection at 1 kHz read 60 dB against the transistors' 50 dB (tt,
    5 mA). The transistors' amplifier current rises 5 to 10 % faster with vdd than with the gate
    voltage. The fit now adds g_dd, the rest, from a supply sweep with the gate held. At ff_hot a
    sweep of 50 mV either side reached the edge of M4's saturation and gave 1.37 uS, so both slopes
    are now local (10 mV). g_dd changes sign between no load and full load, and the sweep is at full
    load. The model then reads within 0.5 dB of the transistors at 5 mA and 3 to 5 dB low at no
    load (``runs/model_records.md``).

Records broke off with a missing variable
    The records ran the five corners in threads, and each model run set SPICE_USERINIT_DIR in the
    process environment and removed it afterwards, so two runs removed it twice. The folder with the
    model's .spiceinit is now an argument of the run.
