Gigrail datasheet
=================

Gigrail is a 0.6 V, 5 mA low-dropout regulator macro for IHP SG13G2 (sg13_lv devices). It runs
from 1.08 to 1.32 V, needs a 0.6 V reference and a 10 uA bias current, and is trimmed in production
with a 5-bit code to 590..610 mV.

The core (bias, error amplifier and trim array) is drawn, and every figure here comes from its
extraction (C only) with the schematic pass device and capacitors, run ``2026-12-25-d2aa48c``
(``signoff run signoff/gigrail.toml`` at commit d2aa48c, recorded in ``runs/``). Typical values are
at tt (1.2 V, 27 C), and worst values are over tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C),
fs_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). The reference has 20 kOhm of source resistance,
the load is 100 pF, and the trim code is 10000 unless stated; the transient worst values include
codes 00000 and 11111.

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
     - output sense, tied to out at the load
   * - out
     - output
     - regulated output, 0 to 5 mA
   * - ib
     - input
     - bias current, 10 uA into the pin
   * - t4..t0
     - input
     - trim code (t4 the MSB), offset binary, 10000 is no trim
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     -

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical
     - Worst
     - Limit
   * - Output before trim
     - 0 mA
     - 602.0 mV
     - 600.3..603.5 mV (16 samples, tt)
     - 580..620 mV
   * - Output after trim
     - 27 C, 1.2 V, 0/0.5/5 mA
     - 596.7..603.5 mV
     - 596.5..603.5 mV (10 samples, tt, ss, ff)
     - 590..610 mV
   * - Trim step
     - 27 C, between neighbouring codes
     - 1.26..1.30 mV (mean, tt, ss, ff, fs)
     - 1.20..1.33 mV
     - 1.2..1.4 mV
   * - Trim step at the 01111 to 10000 carry
     - 27 C, 1.2 V, 10 samples
     -
     - 1.15..1.32 mV (ss)
     - 0..1.4 mV
   * - Trimmed output, 0 to 5 mA change
     - 27 C, 1.2 V
     - 5.77..5.80 mV
     - 5.90 mV (ss)
     - 7 mV
   * - Quiescent current
     - 0 mA, Ib included
     - 82.3 uA
     -
     - 100 uA
   * - Load regulation
     - 0 to 5 mA
     - 1.15 V/A
     - 1.57 V/A (ss_hot)
     - 4 V/A
   * - Line regulation
     - 1.08 to 1.32 V
     - 0.53 %/V (5 mA)
     - 0.64 %/V (fs_hot, 5 mA)
     - 3 %/V
   * - Dropout
     - 5 mA, output 2 % low
     - 238 mV
     - 284.6 mV (ss_cold, fs_hot)
     - 300 mV
   * - DC loop gain
     - 5 mA
     - 66.3 dB
     - 62.6 dB (fs_hot)
     - 45 dB
   * - Crossover
     - 5 mA
     - 1130 kHz
     - 836 kHz (ss_hot)
     - 150 kHz
   * - Phase margin
     - 0, 0.5, 5 mA
     - 63.7 deg (0 mA)
     - 63.7 deg (tt, 0 mA)
     - 55 deg
   * - Gain margin
     - 0, 0.5, 5 mA
     - 20.0 dB (5 mA)
     - 16.0 dB (ss_cold, 5 mA)
     - 10 dB (project row)
   * - Ringing after a tenth more load
     - 0 to 5 mA staircase
     - below 0.001 %
     - 0.20 % (ff_hot)
     - 5 %
   * - Supply rejection at 1 kHz
     - 5 mA / 0 mA
     - 50.0 / 53.9 dB
     - 45.1 dB (fs_hot) / 50.2 dB (ss_hot)
     - 30 / 20 dB
   * - Load step undershoot
     - 0 to 5 mA, 1 us edges
     - 73.2 mV
     - 96.9 mV (ss_hot, code 00000)
     - 200 mV
   * - Release overshoot
     - 5 to 0 mA, 1 us edges
     - 81.0 mV
     - 106.6 mV (ss_hot, code 11111)
     - 250 mV
   * - Settling to 1 %
     - after step / release
     - 1.19 / 1.79 us
     - 1.39 / 2.14 us (ss_hot, code 00000)
     - 5 us
   * - Line step
     - 1.08 to 1.32 V and back, 5 mA
     - 35.8 mV
     - 48.2 mV (ss_hot, code 00000)
     - 150 mV
   * - Output noise
     - 10 Hz to 100 kHz, 5 mA
     - 19.4 uV
     -
     - 30 uV
   * - Start-up peak
     - vdd ramped in 10 us, Ib with vdd / 10 us late
     - 625.4 / 602.1 mV
     - 631.4 mV (ss_hot)
     - 660 mV
   * - Start-up peak, trim ends
     - codes 00000 and 11111
     - 640.6 mV (11111)
     - 649.3 mV (ss_hot, 11111)
     - 660 mV
   * - Start-up peak over mismatch
     - 10 samples, fs_hot, ss_cold
     -
     - 634.3 mV (fs_hot)
     - 660 mV
   * - Start-up settling to 1 %
     - from the start of the vdd ramp
     - 10.1 / 14.4 us
     - 16.2 us (ss_hot, 11111, Ib late)
     - 50 us
   * - Gate below vdd
     - 0 mA
     - 280 mV
     - 182 mV (ff_hot)
     - 150 mV (project row)
   * - Gate floor at dropout
     - 5 mA
     - 0.326 V
     - 0.398 V (ff_hot), open
     - 0.33 V (budget)

The trim step between neighbouring codes comes from exploratory sweeps of the extracted core,
recorded in ``runs/trim_carry.md`` (Attempts, 3); every other figure is from the run above. The
gate floor misses the error amplifier's budget after three recorded attempts
(``runs/gate_floor.md``); the dropout row, which the budget serves, is met. The model and the trim
register logic are not built yet (``signoff/pending``).

Curves
------

The plots are drawn by ``tools/plots.py`` from the runs that ``signoff run signoff/gigrail.toml``
leaves in ``build/``, here run ``2026-12-25-d2aa48c`` on the extracted core.

.. image:: loop_gain.png

.. image:: load_step.png

The start-up at tt with Ib present and 10 us late, and at ss_hot with code 11111, the highest peak
of the locked and trim-end rows:

.. image:: startup.png

Layout
------

The drawn core, 102.7 by 76.6 um, from ``layout/gigrail_core.py``. From the bottom up: the code
row with the trim switches and inverters, the trim array's 48 rows of two legs, a channel of Metal4
tracks with the ports vss, ib, gate and vdd, one band with the pair, the bias row, the start clamp
and the rhigh, and the mirror under its vdd rail. DRC is clean and LVS matches (``signoff run
signoff/gigrail_core.toml``). The pass device and the capacitors are not drawn.

.. image:: layout.png
