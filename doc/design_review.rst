Design review
=============

The architecture ("Gigrail architecture") was reviewed before any design work, by reviewers who
had only the specification and the architecture. They worked concrete cases by hand and reported
only faults they could show. A second reading of the architecture added one more case. Every fix below is in the design, and no limit was eased.
The runs named are on the schematic; ``2026-12-25-66cff7e`` is recorded in ``runs/``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ss_cold at no load. Wcs rhigh at -40 C leaves a 34 uA bleed, so g_m,MP is only about 3.5
       times g_m1. Without a nulling resistor the right-half-plane zero and the output pole sit
       near the crossover (estimated 52 to 55 deg, 11 to 15 % ringing).
     - serious
     - Rz in series with Cc, one 1 kOhm unit of the 12-unit bleed string, so Rz = Rb/12 tracks the
       bleed and keeps the zero in the left half plane.
     - Rows ``phase_margin`` (70.9 deg worst, ss_cold, 0 mA) and ``ringing`` (no overshoot) at all
       five corners. The planted fault "Rz shorted" is not built. An exploratory run with Rz
       shorted still gave 62.4 deg at ss_cold, 0 mA, so that slip would fail no row.
   * - 2
     - Dropout at hot corners. In dropout M2 is in triode and the gate floor is
       V_sense - V_GS2 + V_DS2, near 0.45 V with the reference design's sizes, so an MP sized cold
       passes too little current hot.
     - serious
     - Pair in moderate inversion (10/4 um) for a lower floor, and MP sized at the worst corner,
       1.8 mm/0.3 um. The floor still misses its 0.33 V budget at ss_hot and ff_hot, which is open.
     - Row ``dropout`` at all corners (291 mV worst, ss_hot). The dropout bench prints the gate
       floor, row ``gate_floor`` (0.40 V at ff_hot, open).
   * - 3
     - Trim at 27 C, 0 and 5 mA. With 4 V/A of load regulation a die trimmed at 0 mA reads
       15 mV low at 5 mA.
     - moderate
     - The trim centres the mean of its 0 and 5 mA reads, and the 0 to 5 mA change is budgeted at
       7 mV and printed.
     - Rows ``vout_trimmed`` (596.3 to 603.8 mV) and ``trim_load_change`` (6.4 mV worst) over 10
       mismatch samples at tt, ss_cold and ff_hot.
   * - 4
     - Production trim near either end of the code. A correction past 00000 or 11111 wraps to the
       other end, and a wide step at the 01111 to 10000 carry or a noisy read can toggle
       without end.
     - serious
     - The procedure clamps the code, reads the computed code and both neighbours, makes at most
       eight reads and exits non-zero on a missing or garbled read or a residue over 2 mV.
     - ``tests/test_trim.py``: targets beyond each end, the wide carry step from above and below,
       missing and garbled reads, and the read count over a sweep of offsets.
   * - 5
     - vdd ramped with Ib absent or late. With no tail current the gate follows the output through
       Cc and MP sits as a diode, holding the output near 0.7 to 0.8 V.
     - moderate
     - Start clamp MS holds the gate at vdd until the tail conducts and the pair has headroom.
     - Rows ``startup_peak`` (652 mV worst) and ``startup_settle`` (16.5 us worst) with Ib present
       and 10 us late, at all corners.
   * - 6
     - Trim current against the gate's slew. At code 00000 the mirror copies the whole trim current
       onto the gate, so the load step's pull-down is the tail less that current, and code 11111
       slows the release. Transients were judged only at mid-scale.
     - moderate
     - The slew is budgeted as (I_tail - full trim imbalance)/Cc, 0.6 V/us. The steering array
       keeps the imbalance to 1.9 uA against a 20 uA tail.
     - Project rows ``*_trim_ends``: load step and line step at codes 00000 and 11111, same limits,
       all corners (114 mV undershoot at 00000 against 111 mV at 10000, ss_hot).
