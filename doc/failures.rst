Design failures
===============

Each failure met while building the first cut, with its cause and fix. The figures before a fix
come from exploratory schematic runs made during sizing, whose scratch scripts were not kept. The
figures after a fix are those of run ``2026-12-25-66cff7e`` unless stated.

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

Testbenches and tools
---------------------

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
