Design review
=============

The architecture ("Gigrail architecture") was reviewed before any design work, by reviewers who
had only the specification and the architecture. They worked concrete cases by hand and reported
only faults they could show. A second reading of the architecture added one more case. Rows 7 to
16 cover the work that closed the corners after the first cut: the cases that the review of that
work showed, and those that its runs found. Rows 17 to 22 cover the model, the trim register and
its bench. Rows 23 to 27 are the cases that the review of the power-down pin and the whole macro
showed, and rows 28 and 29 two faults that the start-up records showed at that review. Row 30
is a fault that the first runs on the drawn pass device showed. Rows 31 to 36 are the cases of the
review of the start-up and the current limit, which read the start-up records point by point and
shorted the output. Every fix
below is in the design or, where the row says so, planned with the drawing of the whole macro, and
no limit was eased. The runs named are recorded in
``runs/``. Figures in the last column without a run name come from ``2026-12-25-1b88c8c`` in rows
1 to 22 and from ``2026-12-25-5f3b579`` in rows 25 and 27 to 29, both on the extracted core with the
schematic pass device and capacitors, and from ``2026-12-26-7f79c16`` in rows 23, 24, 26 and 30,
on the three extracted leaves, and from ``2026-12-26-fe80811`` in rows 31 to 36. Figures that describe a failing case before its fix come from the schematic runs
named in ``doc/failures.rst``.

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
     - Rz in series with Cc, built from units of the 12-unit bleed string so that it tracks the
       bleed and keeps the zero in the left half plane. Since Cc went to 15 pF (row 9) Rz is three
       units, Rb/4.
     - Rows ``phase_margin`` (63.7 deg worst, tt, 0 mA) and ``ringing`` (0.21 % worst, ff_hot) at
       all five corners. The planted fault is Cc returned to vss (row 12).
   * - 2
     - Dropout at hot corners. In dropout M2 is in triode and the gate floor is
       V_sense - V_GS2 + V_DS2, near 0.45 V with the reference design's sizes, so an MP sized cold
       passes too little current hot.
     - serious
     - Pair in moderate inversion (10/4 um) for a lower floor, and MP sized at the worst corner,
       now fs_hot (row 7), 2.4 mm/0.3 um. The floor still misses its 0.33 V budget at ss_hot,
       fs_hot and ff_hot, which is open after three attempts.
     - Row ``dropout`` at all corners (284.6 mV worst, fs_hot and ss_cold). The dropout bench prints
       the gate floor, row ``gate_floor`` (0.398 V at ff_hot, open), ``runs/gate_floor.md``.
   * - 3
     - Trim at 27 C, 0 and 5 mA. With 4 V/A of load regulation a die trimmed at 0 mA reads
       15 mV low at 5 mA.
     - moderate
     - The trim centres the mean of its 0 and 5 mA reads, and the 0 to 5 mA change is budgeted at
       7 mV and printed.
     - Rows ``vout_trimmed`` (596.5 to 603.5 mV) and ``trim_load_change`` (5.9 mV worst) over 10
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
     - Rows ``startup_peak`` (631.4 mV worst) and ``startup_settle`` (15.0 us worst) with Ib present
       and 10 us late, at all corners. Rows 9 and 10 add the trim ends and mismatch.
   * - 6
     - Trim current against the gate's slew. At code 00000 the mirror copies the whole trim current
       onto the gate, so the load step's pull-down is the tail less that current, and code 11111
       slows the release. Transients were judged only at mid-scale.
     - moderate
     - The slew is budgeted as (I_tail - full trim imbalance)/Cc, 1.2 V/us with the 15 pF Cc. The
       steering array keeps the imbalance to 2.2 uA against a 20 uA tail.
     - Project rows ``*_trim_ends``: load step and line step at codes 00000 and 11111, same limits,
       all corners (97.0 mV undershoot at 00000 against 94.8 mV at 10000, ss_hot).
   * - 7
     - Dropout at fs_hot (fast NMOS, slow PMOS, 85 C, 1.08 V). The fast pair raises the gate floor
       to 0.378 V while the slow PMOS pass device is at its weakest, and with 1.8 mm the dropout was
       311.7 mV.
     - serious
     - fs_hot is a locked corner. MP is 2.4 mm/0.3 um in 240 fingers. Lowering the floor in the
       pair breaks the ss_cold tail budget and the trim step, so the core keeps its sizes.
     - Row ``dropout`` (284.5 mV at fs_hot, 284.6 mV at ss_cold), ``runs/gate_floor.md``, and fs at 1.08 V, -40 and
       85 C in ``runs/crossings.md``.
   * - 8
     - Thin margins. The dropout has 15.4 mV left at fs_hot and at ss_cold, where the start clamp
       engages during the sweep near 0.87 V and a wider MP buys nothing. The start-up peak had 8 mV
       left at ff_hot, mid-scale.
     - moderate
     - The clamp's threshold is held where the start-up over mismatch needs it (row 10), so the
       ss_cold dropout stays at 284.6 mV. The mid-scale start-up peak now has 28.6 mV left
       (631.4 mV, ss_hot), and the trim ends 10.7 mV (row 9).
     - Rows ``dropout``, ``startup_peak`` and ``startup_peak_trim_ends``, and ss at 1.08 and
       1.32 V, -40 C (284.6 and 284.3 mV) in ``runs/crossings.md``.
   * - 9
     - Start-up at the trim ends. A trimmed die starts up at its own code. At ff_hot and 11111 the
       output settles at 623 mV and peaked at 670.4 mV against 660 mV, because the gate lags the
       vdd ramp by Cc * dV/dt / g_m1 while Ib still ramps.
     - serious
     - Cc from 30 to 15 pF, Rz from one bleed unit to three so that the phase margin at no load
       stays above 62 deg.
     - Project rows ``startup_peak_trim_ends`` (649.3 mV worst, ss_hot, 11111) and
       ``startup_settle_trim_ends`` (16.2 us worst) at codes 00000 and 11111, Ib with vdd and
       10 us late, all corners.
   * - 10
     - Start-up over mismatch. The clamp compares a replica of the mirror's diode with the tail, and
       its inverter decides near vdd/2. At ff_hot, mid-scale, two of ten samples peaked above
       660 mV (665 mV worst) and a third at 656 mV, because the clamp never engaged.
     - serious
     - The inverter's NMOS from 0.15 to 1.2 um, which lowers its threshold, so the clamp holds the
       gate while vdd is low.
     - Project rows ``startup_peak_mismatch`` (634.3 mV worst, fs_hot) and
       ``startup_settle_mismatch`` (15.1 us worst, ss_cold), 10 samples, Ib with vdd and 10 us
       late.
   * - 11
     - Trim step at the 01111 to 10000 carry, where sixteen units replace fifteen. Mismatch can
       make it large enough that the nearest code leaves more than the 0.7 mV residue of the trim
       budget, or negative. With one 0.5/17 um finger a unit the schematic met the row by chance
       (1.05 to 1.26 mV), and the extracted core read 1.543 mV. Over 200 seeds about half of all
       sets of ten held a step above 1.4 mV.
     - serious
     - A unit is three parallel legs of four 0.5/11 um fingers in series, 7.8 times the area of
       the first unit. The bound is 0 to 1.4 mV, for a monotonic code and a half step within the
       residue budget. The 1.2 to 1.4 mV LSB bounds the mean step.
     - Project row ``trim_carry_step`` (command bench ``tools/trim.py carry``), 27 C and 1.2 V,
       ten samples at ss_cold: 1.15 to 1.32 mV. The three attempts are recorded in ``runs/trim_carry.md``.
   * - 12
     - The planted fault "Rz shorted". With the first cut's 30 pF it left 62.4 deg at ss_cold and
       0 mA and failed no row. With 15 pF an exploratory run gave 48.2 deg at ss_cold, 52.1 at tt and
       53.9 at ss_hot, but 57.5 at ff_hot and 61.5 at fs_hot, so its catch rests on a few degrees
       that the next change of Cc or Rz can take away.
     - moderate
     - The circuit fault is Cc's plate returned to vss instead of out, which removes the Miller
       compensation at every corner and load.
     - ``[[fault]]`` ``cc_to_vss`` (``tests/faults/cc_to_vss.patch``), caught by
       ``phase_margin``: 15.0 to 37.6 deg at all fifteen points.
   * - 13
     - Circuit faults in the drawn core. Once the core's layout is in the models configuration,
       every bench simulates its extraction, so a patch on the core's SPICE moves no figure and
       its fault can never be caught.
     - serious
     - Circuit faults go into the blocks that stay schematic (``gigrail_comp``, ``gigrail_pass``),
       or into the layout script with a build that redraws the GDS.
     - ``cc_to_vss`` patched ``cells/gigrail_comp.spice`` until the array was drawn, and now
       patches its schematic and drawing alike (row 24). The layout fault ``pair_drain_via`` in
       ``signoff/gigrail_core.toml`` patches ``layout/gigrail_core.py``, redraws the GDS and is
       caught by LVS.
   * - 14
     - Bench lines written in several places. The headroom runs, the trim procedure and its tests
       each repeated the supply, Ib, sense and load lines, so a bench change would have left them on
       other lines. The op bench also read iq from ``op``, which ngspice silently replaces with a
       transient operating point when it fails.
     - moderate
     - One include, ``benches/supply.spice``, and one module, ``tools/decks.py``, serve the benches,
       the tools and ``tools/crossings.py``. iq is read at the settled end of a start-up, with the
       op figure beside it.
     - ``tests/test_decks.py``, ``tests/test_trim.py`` on the transistors, and project row
       ``iq_op_agreement`` (below 3 pA at every corner).
   * - 15
     - Run time and false operating points on the extracted core. The trim array's stacks of four
       fingers raise the core to 591 devices. A nearly singular first operating point at fs_hot
       slowed one load step to 22 minutes, and a pivot tolerance that cured it let one trim read
       settle with ib at -4.4 V. Single runs of the load step, line step and ringing then took 67
       to 85 s against the 60 s planned, because ngspice held every time step to the 5 ns print
       step.
     - moderate
     - A nodeset on ib and out in the harness seeds every operating point search, the pivot
       tolerance stays for speed, and the step records end 15 us or more after each edge. The
       step benches cap the time step at 10 ns (20 ns for the ringing), which moves their figures
       by 0.3 % at most.
     - ``runs/run_time.md`` (four attempts; longest single run 39 s for a step bench and 56 s for
       the model bench), the whole models configuration in 711 s; the trim procedure's broken-read
       check (a read below 0.3 V) in ``tests/test_trim.py``.
   * - 16
     - Start clamp behind the trim array's bias. The crossings on the extracted core found a
       start-up peak of 667.1 mV at sf, 1.08 V and 85 C: the clamp's replica leg took its gate
       from nbias, which lags Ib behind 60 kOhm and the gates of 384 trim fingers, so the clamp
       never engaged. No locked corner has sf.
     - serious
     - The replica leg MKN takes its gate from ib, at the same DC voltage.
     - ``runs/crossings.md`` on the extracted core, sf at 1.08 V and 85 C, and the start-up rows
       at all corners, trim ends and over mismatch.
   * - 17
     - Pass device linearised in the model. Between no load and 5 mA its V_SG moves from 0.29 to
       0.49 V and its g_m from 2.2 to 65 mS (tt), so a model built on one operating point cannot
       give the undershoot, whose dip happens while the device moves between the two.
     - serious
     - The model carries the pass device as a large-signal EKV expression in V_SG and V_SD with
       threshold, slope factor, DIBL and channel-length modulation, fitted at each corner to an I-V
       sweep of ``gigrail_pass`` between 5 uA and 12 mA (2.8 % rms at tt).
     - Row ``model_error`` (1.4 to 3.4 %) at all five corners; ``tests/test_model.py`` (a known
       device recovered from its sweep, the gate voltage for a current, and the compiled model's
       operating point against its equations solved in Python).
   * - 18
     - Passives typed in from the netlist. The kit's corner libraries move cmim by 10 % and rhigh
       between 1020 and 1700 ohm/sq while the netlist's w and l stay, so a model with the drawn
       values would be right only at tt.
     - moderate
     - Cc and Rz come from an AC run of ``gigrail_comp`` from its gate side, Co and Rb from its out
       side, and the gate capacitance from the gate node's AC run at the corner. A project row
       holds the fitted Cc to 13..17 pF.
     - Row ``model_cc`` (13.5 to 16.5 pF); the planted fault ``cc_one_tile`` (Cc from one tile of
       three) is caught by it at all five corners (4.5 to 5.5 pF); ``tests/test_model.py``
       (a known network recovered).
   * - 19
     - Bit weights taken as binary multiples of one step. The carry from 01111 to 10000 is the
       array's largest error, and a model with ideal weights cannot show it or a wrong one.
     - moderate
     - The fit reads the offset at code 00000 and at each single-bit code, so every weight is
       measured and the 32-code record shows the carry that the weights give.
     - ``runs/model_records.md``: carry 1.03 to 1.31 mV against mean steps of 1.13 to 1.47 mV
       at the five corners; ``tests/test_model.py`` (weights from single-bit offsets, a missing
       code fails).
   * - 20
     - Reset value unchecked. A register that resets to 00000 leaves no bit unknown, so a reset
       test that counts unknown bits passes it, and the die would start 20 mV low.
     - serious
     - The self-checking bench checks the value 10000 after reset before any clock edge, and
       again after a reset in mid-sequence, besides counting unknown bits.
     - Rows ``logic_failures`` and ``logic_reset_unknown``; the planted fault ``reset_zero`` is
       caught by ``logic_failures`` (11 failed checks); ``tests/test_logic.py`` (registers with no
       reset, a synchronous reset, a falling-edge load, a latch).
   * - 21
     - Gate capacitance at one bias. The model's first fit took C_g at the gate level halfway
       through the load step's current and put it all to vdd, and its undershoot read 15.7 % above
       the transistors' at tt, because the pass device's gate capacitance grows from 3.7 to 6.3 pF
       over the step.
     - serious
     - C_g is the charge that the step's swing moves (Simpson's rule over three gate levels), and
       its measured gate-to-drain part goes from gate to out.
     - Row ``model_error`` (2.2 % at tt); ``tests/test_model.py`` (charge over swing, a part to
       out above the total fails).
   * - 22
     - Model supply rejection 10 dB high. With the amplifier's output resistance to vdd alone, the
       model's gate followed vdd exactly, while the transistors' amplifier current rises 5 to 10 %
       faster with vdd than with the gate voltage.
     - moderate
     - The fit adds g_dd from a supply sweep with the gate held at its full-load level, both slopes
       local.
     - ``runs/model_records.md``: 1 kHz supply rejection within 0.5 dB of the transistors at 5 mA
       at all five corners, 3 to 5 dB low at no load; ``tests/test_model.py`` (local slopes, both
       signs).
   * - 23
     - The pass device drawn with a vdd strap sized for current density alone (about 30 squares
       of Metal2 to Metal5, 2.6 to 3.1 Ohm). At fs_hot and 5 mA each ohm between the vdd pin and
       MP's sources costs about 10.6 mV of dropout (2.1 times I R, as the drop lowers V_SG against
       a fixed gate floor), and 3 Ohm gives 313 to 318 mV against 300 mV. Extraction is C only, so
       no bench would see it.
     - serious
     - At most 1 Ohm from the vdd pin to every MP source, finger Metal1 included. The pass device's
       source and drain bands run on Metal3 to Metal5 under TopMetal1, with TopMetal1 spines.
       ``layout/resistance.py`` measures the paths on the drawing (squares at the maximum sheet
       resistance at 85 C, cuts included), and the harness puts the macro's measured vdd and out
       paths in series with the pins.
     - The macro reads 0.181 Ohm (vdd) and 0.189 Ohm (out) from its pins, the pass leaf alone
       0.093 and 0.095 Ohm; both scripts fail above 1 Ohm. Row ``dropout`` with the measured paths:
       285.4 mV at fs_hot, 285.7 mV worst (ss_cold), run ``2026-12-26-7f79c16``.
       ``tests/test_resistance.py`` holds the measure to known answers.
   * - 24
     - Planted faults once the capacitors are drawn. ``cc_to_vss`` and ``cc_one_tile`` patch
       ``cells/gigrail_comp.spice``; once that block is drawn every bench simulates its extraction,
       the patch moves nothing and the faults check fails.
     - serious
     - Both faults patch ``cells/gigrail_comp.spice`` and ``layout/gigrail_comp.py`` alike, with a
       build that redraws the array, so LVS still matches and the extraction carries the fault.
       ``pd_bias_uncut`` does the same on the drawn core.
     - Run ``2026-12-26-7f79c16``: ``cc_to_vss`` caught by ``phase_margin`` (15.4 to 39.5 deg),
       ``cc_one_tile`` by ``model_cc`` (fitted Cc 4.52 to 5.52 pF), ``pd_bias_uncut`` by
       ``pd_current`` (38.8 uA at ff_hot).
   * - 25
     - pd high with Ib on. A macro that holds ib low in power-down sinks the bias source's 10 uA,
       so the chip draws about 11 uA against the 1 uA budget, while a row on the vdd pin alone
       passes.
     - serious
     - MB's diode connection runs through a transmission gate that pd opens, and XMBZ pulls the
       mirror gates to vss, so the ib pin floats to the source's compliance and takes no current.
       The power-down current counts the vdd and ib pins, with the bias source (a PMOS mirror with
       its compliance) on and off.
     - Rows ``pd_current_tt`` (0.032 uA) and ``pd_current`` (1.47 uA at ff_hot); the planted fault
       ``pd_bias_uncut`` (the switch and pull-down left out of schematic and drawing) is caught by
       ``pd_current`` (38.8 uA at ff_hot).
   * - 26
     - Run time with the pass device drawn. 240 extracted fingers add 41 % to the core's 591
       devices and would put the model bench near 79 s against 60 s a run, while 24 fingers of
       100 um cost about 1.25 Ohm of Metal1 alone.
     - moderate
     - 240 fingers of 10 um, because the kit's model loses current in wider fingers (2.4 mm in
       50 um fingers simulated at a twentieth of the current). The model bench's load steps stop
       6 us after the edge, and its amplifier runs leave the pass device out. The benches simulate
       the extraction with the fingers merged into one 240-finger device (row 30).
     - ``runs/run_time.md``: in run ``2026-12-26-7f79c16`` the longest single run of a bench is 31 s
       (flow 47 s), the model bench 22 s, and the whole models configuration 12 min.
   * - 27
     - Power-down entry at no load with a fast gate pull-up. The gate jumps 0.38 V in about 20 ns
       and Cc pushes charge into the output, which rises 6.1 mV at ss_cold before it falls. A row
       asking for no rise at all could never be met.
     - moderate
     - The entry row bounds the rise at 10 mV above the regulated value. MTN, which empties the
       clamp's timer, is 0.3/4 um, so MS lifts the gate over about 0.2 us. A 1/4 um MTN was tried
       and gave 6.5 mV at ss_cold (``doc/failures.rst``).
     - Rows ``entry_rise`` (0.79 mV) and ``entry_fall`` (7.13 us to below 60 mV).
   * - 28
     - Start-up records that did not start from rest. The harness's nodeset was applied as the
       initial state of every transient with initial conditions, so each start-up opened with the
       output at 380 mV while vdd was 0, and about 14 mA flowed back into the supply.
     - moderate
     - No bench uses initial conditions. Start-up transients begin at the operating point of time
       zero, where vdd and Ib are 0, and the start-up measure refuses a record whose output is
       above 1 mV at its first sample.
     - ``tests/test_measure.py`` (a record opening at 380 mV fails, for the start-up and the op
       bench's record); every start-up row of run ``2026-12-25-5f3b579``.
   * - 29
     - vdd ramped in 1 us with Ib. The clamp let go once the tail conducted, the 20 uA tail cannot
       lift the gate of the 2.4 mm pass device against 15 pF of Cc at 1 V/us, and the output followed
       vdd to 776 to 844 mV at tt, ss_hot, fs_hot and ff_hot (scratch runs of the schematic
       before the power-down pin).
     - serious
     - The clamp's release waited on a 0.5 to 0.9 us timer and MS was 4/0.13 um. Ramps of about
       1.5 to 5 us still outlasted the timer, and the 2 us ramp's row stayed open after four
       attempts (``runs/ramp_hold.md``). The start-up was then redesigned (row 31): the release
       waits for the amplifier's headroom and the slew assist carries the gate with the rest of
       the ramp.
     - Rows ``startup_peak_fast_ramp``, ``startup_settle_fast_ramp``, ``startup_peak_2us_ramp``
       and ``startup_peak_5us_ramp``. Peaks 604.4, 627.5, 621.4 mV worst on the 1, 2 and 5 us ramps (ff_hot).
   * - 30
     - The extracted pass device as 240 separate devices in every bench. Operating points failed
       their first Newton search and gmin stepping took minutes (the loop bench at ss_hot and no
       load took 232 s), one point of the ss_cold dropout sweep was solved at the nominal supply,
       and the wake-up after a 0.2 us pd pulse at tt stopped with a time step too small.
     - serious
     - The extraction holds capacitance only, so the fingers share gate, out and vdd with nothing
       between them. ``layout/pass_netlist.py`` merges them into one device of 240 fingers, with
       the summed drain and source areas and every wiring capacitor, and the models configuration
       simulates that netlist. Signoff's LVS matches it to the schematic. The strap resistance is
       measured apart (row 23).
     - ``tests/test_pass_netlist.py``; run ``2026-12-26-7f79c16`` (every row but the two pending
       ones met, no transient operating point); ``doc/failures.rst``.
   * - 31
     - Start-up from rest on ramps of 1 to 10 us, every corner, Ib with vdd or 10 us late (85
       records of run ``2026-12-25-5f3b579``). The clamp engaged only at about 0.54 V of vdd. Below
       that the gate lagged vdd by 225 to 320 mV, the output followed vdd to 465 mV (tt, 10 us),
       fell back to 166 mV and rose again. 69 records fell back by more than 20 mV, and at ss_hot
       a 2 us ramp was never caught (706.8 mV).
     - serious
     - MS (48/0.3 um) holds the gate from vdd = 0 on a hold node that starts at vss, the tail and
       trim gates are held at vss until the release, and XSH holds the output while the clamp
       holds. The release waits for a headroom leg and a timer.
     - Rows ``startup_dip`` (1, 2, 5 and 10 us, Ib with vdd and late), ``startup_dip_trim_ends``
       and ``startup_dip_mismatch``; fault ``clamp_pullup_missing``; every dip 0 mV at every corner, ramp, code end and mismatch sample; the fault's dip 82.5 mV at ff_hot.
   * - 32
     - A slew comparator with a 20 to 40 mV trip at code 11111. The locked line step lifts the
       output 47.5 mV at ss_hot and the load release overshoots 66 to 107 mV, so the comparator
       acts on both, and a trip above the line step's lift sits where code 11111 regulates.
     - serious
     - The assist is a feed-forward of the supply's slope, with no trip. It acts on the rising line
       step as the start ramp does, and a load step does not move vdd.
     - Locked step rows and ``line_step_trim_ends``, ``undershoot_trim_ends``,
       ``overshoot_trim_ends``; start-up rows at 00000 and 11111. Line step 48.3 mV worst (ss_hot, 00000), undershoot 97.9 mV and overshoot 108.0 mV (ss_hot), start-up peak 650.3 mV at 11111 (ff_hot).
   * - 33
     - Regulation at 0 and 5 mA, every corner and code. M3 carries half the tail plus 1.15 uA, and
       a 20 mV error adds only 1.1 uA, so a comparator against half the tail stands at its trip.
     - serious
     - No comparator. Built on the schematic as planned, a 1/16 copy of M3 against a stack of
       bias units and a trim unit kept -1.0 to +0.36 trip legs of systematic difference and a
       sigma of 0.37 legs over mismatch, so no trip kept its margin under 20 mV
       (``runs/startup_redesign.md``). The feed-forward takes no current in regulation.
     - Rows ``gate_current``, ``gate_current_27c`` and ``gate_current_mismatch`` (0 and 5 mA, codes
       00000 and 11111 over mismatch). 33.7 nA worst (ff_hot, 5 mA), 34.6 nA over mismatch, 2.5 nA at 27 C.
   * - 34
     - 5 mA at 27 C and 1.2 V over mismatch. Any current into the gate acts as a trim offset of
       9.1 mV/uA, and ``trim_load_change`` has 1.1 mV of room.
     - serious
     - MS is long (L = 0.3 um) and hold ends within 15 mV of vdd, the assist's XFO has no bias
       current, and the op bench prints their current into the gate.
     - Rows ``gate_current`` (every corner), ``gate_current_27c``, ``gate_current_mismatch``;
       ``trim_load_change``, ``vout_trimmed``, ``load_regulation``.
   * - 35
     - pd high, ff_hot, bias source on and off. A comparator's inputs lose their currents, its
       output floats, and a CMOS stage on it can draw far more than 1 uA.
     - moderate
     - The assist has no comparator. XFP holds slope at vdd from pdn, and every node of the clamp
       is held from pd (hold by MTN, holdb and run by their inverters, biasm by XBSZ).
     - ``pd_current_tt``, ``pd_current`` and the entry rows at codes 00000, 10000 and 11111;
       ``pd_op_agreement``; ``pd_ramp_rise``. 0.031 uA at tt, 1.43 uA worst (ff_hot, 11111, bias source on); transient against op within 0.11 nA; 52 mV while vdd ramps with pd high (ss_hot).
   * - 36
     - A short applied in 1 ns at 5 mA. As out falls, Cc pulls the gate down about 0.45 V and the
       pass device heads for its unlimited 115 to 313 mA.
     - moderate
     - Planned with the current limit, which is not built yet.
     - None yet; the current limit stands in ``signoff/pending``.
