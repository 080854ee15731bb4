Gigrail datasheet
=================

Gigrail is a 0.6 V, 5 mA low-dropout regulator macro for IHP SG13G2 on sg13_lv devices, meant to
supply a quiet low-voltage domain. It runs from 1.08 to 1.32 V and needs a 0.6 V reference and a
10 uA bias current. A 5-bit code, held by the trim register that comes with the macro, sets the
output to 590..610 mV in production. The pass device is a common-source PMOS, and the output drives
the error amplifier's input directly, with no divider.

A power-down pin switches the macro off, with the output discharged and only leakage drawn, and
back on within 5 us. The whole macro is drawn. Figures marked "extracted" come from the
extractions (C only) of its three leaves, the core, the pass device and the capacitors, with the
pass device's measured strap resistances in series with the vdd and out pins, and figures marked "model" from
the Verilog-A model fitted at each corner. Typical values are at tt (1.2 V, 27 C), and worst values
are over tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), fs_hot (1.08 V, 85 C) and ff_hot
(1.32 V, 85 C), and over mismatch where the condition says so. The reference has 20 kOhm of source
resistance, the load is 100 pF, and the trim code is 10000 unless stated. The transient worst
values include codes 00000 and 11111.

The runs named in the tables are these:

.. list-table::
   :header-rows: 1

   * - Run
     - What
     - Netlist
   * - S
     - ``signoff run signoff/gigrail.toml`` at commit fe80811, ``runs/2026-12-26-fe80811.md``
     - extracted (core, pass device and capacitors)
   * - R
     - ``signoff run`` on ``signoff/gigrail_core.toml``, ``gigrail_pass.toml``,
       ``gigrail_comp.toml`` and ``gigrail_macro.toml`` at commit fe80811,
       ``runs/2026-12-26-fe80811.md``
     - extracted
   * - T
     - exploratory trim sweeps, ``runs/trim_carry.md`` (Attempts, 3)
     - extracted
   * - M
     - ``make records`` at commit 6c6e040, ``runs/model_records.md``
     - model

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - input
     - reference, 0.6 V, source resistance up to about 20 kOhm
   * - sense
     - input
     - output sense, tied to out at the load. While the start clamp holds, a 10/0.13 um NMOS
       pulls the output to vss through this pin, so it must never be left open
   * - out
     - output
     - regulated output, 0 to 5 mA
   * - ib
     - input
     - bias current, 10 uA into the pin; open in power-down
   * - pd
     - input
     - power-down when high; a static CMOS level at vdd, always driven (no pull)
   * - t4..t0
     - input
     - trim code (t4 the MSB), offset binary, 10000 is no trim, static CMOS levels
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     -

The trim register (``rtl/gigrail_trim_reg.sv``) drives t4..t0:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - load clock, up to 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, sets the code to 10000
   * - load
     - input
     - loads code_in on the rising clock edge while high
   * - code_in[4:0]
     - input
     - the code to load
   * - trim[4:0]
     - output
     - the held code, to t4..t0

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference
     - 0.6 V, source resistance up to about 20 kOhm
   * - Bias current into ib
     - 10 uA, present with vdd or up to 10 us late
   * - Load current
     - 0 to 5 mA
   * - Load capacitance
     - 100 pF (the benches' load), besides the macro's own 50 pF
   * - Trim pins and pd
     - at the digital level of the corner (vdd here); the trim pins static
   * - Supply ramp from 0
     - 1, 2, 5 and 10 us in the start-up rows; 0.5 to 20 us in the start-up curve

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 20 16 24 10 6

   * - Parameter
     - Condition
     - Typical
     - Worst
     - Limit
     - Run
   * - Output before trim
     - 0 mA
     - 602.1 mV
     - 600.4..603.7 mV (16 samples, tt)
     - 580..620 mV
     - S
   * - Output after trim
     - 27 C, 1.2 V, 0/0.5/5 mA
     - 596.8..603.5 mV
     - 596.6..603.5 mV (10 samples each at tt and ss, 9 at ff; the tenth ff sample is open)
     - 590..610 mV
     - S
   * - Trim step
     - 27 C, between neighbouring codes
     - 1.26..1.30 mV (mean, tt, ss, ff, fs)
     - 1.20..1.33 mV
     - 1.2..1.4 mV
     - T
   * - Trim step at the 01111 to 10000 carry
     - 27 C, 1.2 V, 10 samples
     -
     - 1.12..1.31 mV (ss)
     - 0..1.4 mV
     - S
   * - Trimmed output, 0 to 5 mA change
     - 27 C, 1.2 V
     - 5.78..5.81 mV
     - 5.91 mV (ss; one ff sample open)
     - 7 mV
     - S
   * - Quiescent current
     - 0 mA, Ib included
     - 82.9 uA
     -
     - 100 uA
     - S
   * - Load regulation
     - 0 to 5 mA
     - 1.15 V/A
     - 1.57 V/A (ss_hot)
     - 4 V/A
     - S
   * - Line regulation
     - 1.08 to 1.32 V
     - 0.53 %/V (5 mA)
     - 0.64 %/V (fs_hot, 5 mA)
     - 3 %/V
     - S
   * - Dropout
     - 5 mA, output 2 % low
     - 238.7 mV
     - 285.4 mV (fs_hot)
     - 300 mV
     - S
   * - DC loop gain
     - 5 mA
     - 66.3 dB
     - 62.6 dB (fs_hot)
     - 45 dB
     - S
   * - Crossover
     - 5 mA
     - 1131 kHz
     - 833 kHz (ss_hot)
     - 150 kHz
     - S
   * - Phase margin
     - 0, 0.5, 5 mA
     - 63.7 deg (0 mA)
     - 63.7 deg (tt, 0 mA)
     - 55 deg
     - S
   * - Gain margin
     - 0, 0.5, 5 mA
     - 21.2 dB (5 mA)
     - 17.0 dB (ss_cold, 5 mA)
     - 10 dB (project row)
     - S
   * - Ringing after a tenth more load
     - 0 to 5 mA staircase
     - below 0.001 %
     - 0.21 % (ff_hot)
     - 5 %
     - S
   * - Supply rejection at 1 kHz
     - 5 mA / 0 mA
     - 50.1 / 53.9 dB
     - 45.2 dB (fs_hot) / 50.1 dB (ss_hot)
     - 30 / 20 dB
     - S
   * - Supply rejection at 1 kHz
     - 5 mA / 0 mA
     - 49.8 / 50.6 dB
     - 45.3 dB (fs_hot) / 45.8 dB (fs_hot)
     -
     - M
   * - Output impedance
     - 5 mA, 1 kHz / 1 MHz
     - 0.41 / 11 Ohm
     - 0.55 / 14.2 Ohm (fs_hot)
     -
     - M
   * - Load step undershoot
     - 0 to 5 mA, 1 us edges
     - 74.2 mV
     - 97.9 mV (ss_hot, code 00000)
     - 200 mV
     - S
   * - Release overshoot
     - 5 to 0 mA, 1 us edges
     - 82.1 mV
     - 108.0 mV (ss_hot, code 11111)
     - 250 mV
     - S
   * - Settling to 1 %
     - after step / release
     - 1.17 / 1.79 us
     - 1.36 / 2.15 us (ss_hot, code 00000)
     - 5 us
     - S
   * - Line step
     - 1.08 to 1.32 V and back, 5 mA
     - 36.2 mV
     - 48.3 mV (ss_hot, code 00000)
     - 150 mV
     - S
   * - Output noise
     - 10 Hz to 100 kHz, 5 mA
     - 19.4 uV
     -
     - 30 uV
     - S
   * - Start-up peak
     - vdd ramped in 10 us, Ib with vdd / 10 us late
     - 608.6 / 601.9 mV
     - 630.0 mV (ff_hot)
     - 660 mV
     - S
   * - Start-up peak, trim ends
     - codes 00000 and 11111, 10 us ramp
     - 623.1 mV (11111)
     - 650.3 mV (ff_hot, 11111)
     - 660 mV (project row)
     - S
   * - Start-up peak over mismatch
     - 10 samples, ff_hot, 10 us ramp
     -
     - 635.5 mV
     - 660 mV (project row)
     - S
   * - Start-up settling to 1 %
     - from the start of the 10 us ramp, Ib with vdd / late
     - 10.6 / 15.1 us
     - 17.2 us (ss_hot, 11111, Ib late)
     - 50 us
     - S
   * - Start-up peak, faster ramps
     - vdd ramped in 1 / 2 / 5 us, Ib with vdd and late
     - 603.4 / 603.4 / 612.6 mV
     - 604.4 / 627.5 / 621.4 mV (ff_hot)
     - 660 mV (project rows)
     - S
   * - Start-up settling, faster ramps
     - from the start of the 1 / 2 / 5 us ramp
     - 12.0 / 12.5 / 13.7 us (Ib late)
     - 12.3 / 12.8 / 14.1 us (ss_cold, Ib late)
     - 50 us (project rows)
     - S
   * - Start-up dip
     - largest fall while rising, counted from the output's first pass of 100 mV; 1, 2, 5 and 10 us, codes 00000, 10000, 11111, 10 samples at ff_hot
     - 0 mV
     - 0 mV
     - 20 mV (project rows)
     - S
   * - Gate current of the clamp and slew assist
     - 0 and 5 mA / over mismatch / 27 C
     - 0.62 nA
     - 33.7 / 34.6 / 2.5 nA (ff_hot)
     - 50 nA (project rows)
     - S
   * - Power-down current
     - vdd and ib pins, bias source on / off, codes 00000, 10000, 11111
     - 0.031 / 0.026 uA
     - 1.43 uA (ff_hot, 11111, on)
     - 1 uA at tt, 5 uA (project rows)
     - S
   * - Gate below vdd
     - 0 mA
     - 280 mV
     - 182 mV (ff_hot)
     - 150 mV (project row)
     - S
   * - Gate floor at dropout
     - 5 mA
     - 0.326 V
     - 0.398 V (ff_hot), open
     - 0.33 V (budget)
     - S
   * - Model against transistors
     - undershoot, 0 to 5 mA
     - 2.3 %
     - 3.5 % (ss_cold)
     - 15 %
     - S

Before the start clamp and the output shunt hold, the output rises by up to 76 mV and is pulled
back to ground (slightly below it on slow ramps), so a fall counted from 0 V can exceed 20 mV.

The gate floor misses the error amplifier's budget after three recorded attempts
(``runs/gate_floor.md``). The dropout row, which the budget serves, is met. One of the thirty
trim samples (ff_hot at 27 C, sample 7) gave no value: one of its reads fell back to ngspice's
transient operating point, which stopped with the start clamp holding, so the trimmed-output rows
stand open (``signoff/pending``). The model's supply
rejection at 1 kHz agrees with the transistors' within 0.5 dB at 5 mA and reads 3 to 5 dB low at
no load (``doc/design_note.rst``, Model).

Trim register
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
     - Run
   * - Failed checks of the self-checking bench
     - 0
     - 0
     - S
   * - Output bits unknown after reset
     - 0
     - 0
     - S
   * - Routing violations after the stock OpenROAD flow
     - 0
     - 0
     - S
   * - Derate, early and late
     - 5 %
     - at least 5 %
     - S
   * - Setup / hold slack, slow corner (1.08 V, 125 C)
     - 15.27 / 0.455 ns
     - at least 0
     - S
   * - Setup / hold slack, fast corner (1.32 V, -40 C)
     - 15.69 / 0.191 ns
     - at least 0
     - S

Power-down
----------

Driving pd high cuts the bias and holds the pass gate at vdd, and the start clamp's shunt pulls
the output to vss through the sense pin, beside the macro's 12 kOhm bleed. The ib pin is left
open, so the bias source may stay on. The trim code on t4..t0 is kept. When pd falls, the macro
restarts its bias, waits for its headroom leg and release timer and then regulates. The timing below is measured from the middle of pd's 10 ns edge, with
the bias source a PMOS mirror from vdd and 100 pF of load (run S unless stated, extracted).

.. list-table::
   :header-rows: 1
   :widths: 26 30 14 20 10

   * - Parameter
     - Condition
     - Typical
     - Worst
     - Limit
   * - Wake-up time to 1 % of the final output
     - 0 / 5 mA, code 10000
     - 1.59 / 1.99 us
     - 2.31 us (ss_hot, 5 mA)
     - 5 us
   * - Peak output on wake-up
     - 0 and 5 mA
     - 603.9 mV
     - 605.0 mV (ss_hot)
     - 660 mV
   * - Wake-up time, trim ends
     - codes 00000 and 11111
     - 1.68..2.17 us
     - 2.67 us (ss_cold, 11111, 5 mA)
     - 5 us
   * - Wake-up after a pd pulse
     - pulse of 0.2 or 1 us during regulation
     - 1.51..2.00 us
     - 2.31 us (ss_hot, 1 us, 5 mA)
     - 5 us
   * - Wake-up after vdd ramped with pd high
     - 10 us ramp, pd released 2 us after
     - 1.59 / 1.99 us
     - 2.31 us (ss_hot, 5 mA)
     - 5 us
   * - Wake-up with the bias source switched on with pd
     - 0 / 5 mA
     - 1.62 / 2.02 us
     - 2.33 us (ss_hot, 5 mA)
     - 5 us
   * - Wake-up over mismatch
     - 10 samples, ss_hot
     -
     - 2.38 us / 605.8 mV peak
     - 5 us / 660 mV
   * - Entry: output below 60 mV
     - 0 mA, from pd rising, codes 00000, 10000, 11111
     - 0.09 us
     - 0.14 us (ss_hot, 11111)
     - 20 us
   * - Entry: rise of the output above its regulated value
     - 0 mA, codes 00000, 10000, 11111
     - 0.15 mV
     - 0.19 mV (ff_hot, 11111)
     - 10 mV
   * - Power-down current, vdd and ib pins
     - bias source on / off, codes 00000, 10000, 11111
     - 0.031 / 0.026 uA
     - 1.43 uA (ff_hot, 11111, on)
     - 1 uA at tt, 5 uA
   * - Power-down current, settled transient against operating point
     - power-up from rest with pd high
     - 0.07 nA
     - 0.11 nA (ss_hot)
     - 10 nA (project row)
   * - Output while vdd ramps with pd high
     - 10 us ramp
     - 41 mV
     - 52 mV (ss_hot)
     - 100 mV (project row)

As the released gate falls, the output dips below ground by up to 26 mV (ss_cold, 5 mA, bias source
switched on with pd) for a few hundred nanoseconds before it rises.

Trim procedure
--------------

The trim is set at 27 C and 1.2 V. The test reads the output at code 10000 at 0 and 5 mA and
takes the mean of the two. It computes the nearest code from the nominal step of 1.25 mV, reads
that code and both neighbours in the same way, and keeps the code whose mean lies nearest 600 mV,
at most eight reads in all. The code is then loaded into the trim register (``load`` high for one
clock edge). The procedure is ``tools/trim.py``. It stops with an error on a missing or garbled
read, or when the best code leaves more than 2 mV. Because the trim centres the mean of the two
loads, a trimmed die reads about 2.9 mV above 600 mV at no load and as much below at 5 mA.

The code is offset binary. Each step raises the output by about 1.27 mV, and the range is about
-20 to +19 mV from code 10000 (tt). At power-up the register resets to 10000, so an untrimmed die
regulates at its untrimmed output.

Curves
------

The plots are drawn by ``tools/plots.py`` (``make plots``) from the runs that ``signoff run
signoff/gigrail.toml`` leaves in ``build/``, here run S on the three extracted leaves, and from the
model's records of run M.

Load step, 0 to 5 mA and back, at tt and ss_hot (run S, extracted):

.. image:: load_step.png

The same step on the fitted model and on the extracted core (run S, bench ``model``):

.. image:: model_step.png

Loop gain at 0, 0.5 and 5 mA, tt (run S, extracted):

.. image:: loop_gain.png

Supply rejection and output impedance against frequency at 0, 0.5 and 5 mA, tt (run M, model):

.. image:: psrr.png

Output against input at 5 mA (run S, extracted). Well below the dropout the start clamp takes
over again, at about 0.757 V at ss_cold, and the output drops to zero there instead of following the input down.

.. image:: dropout.png

Trim transfer over the 32 codes at the five corners, each at its own supply and temperature (run M,
model):

.. image:: trim.png

Start-up with vdd ramped in 10 us, at tt with Ib present, and at ff_hot with code 11111, the
highest peak of the start-up rows, with the pass gate beside the output (run S, extracted):

.. image:: startup.png

The start clamp before Ib arrives: the gate against vdd on the 1 and 10 us ramps at tt and ss_hot,
Ib 10 us late (run S, extracted):

.. image:: clamp.png

Start-up peak and dip against the ramp time from 0.5 to 20 us, at tt and ff_hot, Ib with vdd and
10 us late (``make startup-curve``, ``runs/startup_curve.md``, extracted leaves of run S):

.. image:: startup_curve.png

Wake-up at tt and ss_hot, 0 and 5 mA, from pd falling (run S, extracted):

.. image:: wakeup.png

Model parameters
----------------

Every parameter of ``model/gigrail.va`` is fitted at each corner by ``model/fit.py`` from block runs
of the three extracted leaves (run M; run S's bench ``model`` fits the same values).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - fs_hot
     - ff_hot
   * - g_m1
     - uS
     - 109.8
     - 126.2
     - 90.01
     - 96.25
     - 97.84
   * - I_tail
     - uA
     - 19.30
     - 17.87
     - 19.17
     - 20.86
     - 20.88
   * - R_ea
     - kOhm
     - 328.9
     - 274.1
     - 345.5
     - 314.3
     - 360.8
   * - g_dd
     - uS
     - -0.288
     - -0.383
     - -0.391
     - -0.462
     - -0.189
   * - V_os (code 00000)
     - mV
     - -10.47
     - -5.50
     - -11.94
     - -11.53
     - -15.29
   * - w_0..w_4
     - mV
     - 1.281, 2.558, 5.105, 10.18, 20.27
     - 1.139, 2.273, 4.536, 9.043, 18.02
     - 1.482, 2.958, 5.901, 11.76, 23.41
     - 1.433, 2.861, 5.709, 11.38, 22.67
     - 1.453, 2.901, 5.79, 11.54, 22.99
   * - C_g / C_gd
     - pF
     - 5.12 / 0.95
     - 5.22 / 0.97
     - 4.91 / 0.93
     - 5.06 / 0.94
     - 5.10 / 0.92
   * - Cc
     - pF
     - 15.08
     - 16.58
     - 16.59
     - 16.59
     - 13.59
   * - Rz
     - kOhm
     - 3.00
     - 4.30
     - 3.23
     - 2.02
     - 2.02
   * - Co
     - pF
     - 51.1
     - 56.1
     - 56.2
     - 56.1
     - 46.1
   * - Rb
     - kOhm
     - 12.01
     - 17.19
     - 12.91
     - 8.08
     - 8.08
   * - I_s (pass device)
     - mA
     - 0.908
     - 0.589
     - 1.097
     - 1.145
     - 1.283
   * - V_T (pass device)
     - mV
     - 363.1
     - 441.3
     - 372.9
     - 350.6
     - 281.7
   * - n (pass device)
     -
     - 1.167
     - 1.125
     - 1.157
     - 1.170
     - 1.203
   * - sigma (DIBL)
     -
     - -0.0027
     - -0.0015
     - -0.0016
     - -0.0020
     - -0.0039
   * - lambda
     - 1/V
     - 0.310
     - 0.376
     - 0.221
     - 0.234
     - 0.285

Layout
------

The macro ``gigrail`` is 426.98 by 225.59 um in its LEF abstract (``build/lef/gigrail.lef``,
written by Magic's ``lef write`` from ``build/gds/gigrail.gds``; the GDS outline is 426.98 by
225.51 um). It holds three drawn leaves: the core, 117.0 by 77.5 um, in the lower left corner; the
pass device, 44.9 by 60.1 um, to its right; and the capacitor array, 427.0 by 134.1 um, over both.
The lower right corner, about 125 by 170 um, is empty. Metal1 to Metal5, TopMetal1 and the MIM
between Metal5 and TopMetal1 are used; TopMetal2 is free over the whole macro.

Pin map (origin at the lower left corner, positions in um):

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Pin shape
   * - ref
     - left
     - Metal2
     - y 60.95..61.25
   * - sense
     - left
     - Metal2
     - y 54.93..55.23
   * - ib
     - left
     - Metal4
     - y 47.19..47.59
   * - pd
     - left
     - Metal4
     - y 46.29..46.69
   * - t4, t3, t2, t1, t0
     - bottom
     - Metal2, 0.2 wide
     - x 56.05, 58.55, 61.05, 69.55, 72.05 (left edges)
   * - vss
     - bottom
     - Metal5, 1.2 wide
     - x 2.90..4.10
   * - vdd
     - bottom
     - TopMetal1, 5 wide
     - x 140.98..145.98
   * - out
     - bottom
     - TopMetal1, 5 wide
     - x 180.92..185.92

Path resistance from the pins to the pass device, measured on the drawing by
``layout/gigrail.py`` at the process specification's maximum sheet and cut resistances at 85 C
(the extraction holds capacitance only, so every loaded bench puts these in series with the pins):

.. list-table::
   :header-rows: 1

   * - Path
     - Measured
     - Limit
   * - vdd pin to every pass device source
     - 0.181 Ohm
     - 1 Ohm
   * - out pin to every pass device drain
     - 0.189 Ohm
     -

The vdd and out straps are sized for 6 mA at the kit's current density at 85 C with margin (the
narrowest, the pass device's end bands, carry 9.7 mA on each of Metal3 to Metal5 and 73 mA on
TopMetal1). vss carries the core's current and the bleed only, below 0.2 mA; the load's return
current does not pass through the macro.

Each leaf and the macro pass the kit's DRC and match LVS, and the macro's LEF passes signoff's
check (``signoff run`` on ``signoff/gigrail_core.toml``, ``gigrail_pass.toml``,
``gigrail_comp.toml`` and ``gigrail_macro.toml``, run R below).

.. image:: macro_layout.png

The drawn core. From the bottom up: the code row with the trim switches and inverters, the trim
array's 48 rows of two legs, a channel of Metal4 tracks with the ports vss, pd, ib, gate and vdd,
one band with the pair, the bias row, the output shunt, the start clamp with its headroom leg and
timer, the power-down group and the slew assist, then the mirror under its vdd rail, with XRN in a
column at its right and the slew assist's and the clamp's MIMs in a column right of the trim array.

.. image:: layout.png
