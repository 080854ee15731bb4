Gigrail datasheet
=================

Gigrail is a 0.6 V, 5 mA low-dropout regulator macro for IHP SG13G2 (sg13_lv devices). It runs
from 1.08 to 1.32 V, needs a 0.6 V reference and a 10 uA bias current, and is trimmed in production
with a 5-bit code to 590..610 mV.

Every figure here is from the schematic (transistor netlists with estimated wire loads). The
layout is not drawn yet. Typical values are at tt (1.2 V, 27 C) from ``make`` at commit 66cff7e,
and worst values are over tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V,
-40 C) and ff_hot (1.32 V, 85 C) from run ``2026-12-25-66cff7e``. The reference has 20 kOhm of
source resistance, the load is 100 pF, and the trim code is 10000 unless stated.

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
     - 601.7 mV
     - 599.9..603.1 mV (16 samples, tt)
     - 580..620 mV
   * - Output after trim
     - 27 C, 1.2 V, 0/0.5/5 mA
     - 596.3..603.8 mV
     - 596.3..603.8 mV (10 samples, tt, ss, ff)
     - 590..610 mV
   * - Trim step
     - 27 C
     - 1.28 mV
     - 1.24..1.36 mV
     - 1.2..1.4 mV
   * - Quiescent current
     - 0 mA, Ib included
     - 82.3 uA
     -
     - 100 uA
   * - Load regulation
     - 0 to 5 mA
     - 1.24 V/A
     - 1.69 V/A
     - 4 V/A
   * - Line regulation
     - 1.08 to 1.32 V
     - 0.58 %/V
     - 0.71 %/V
     - 3 %/V
   * - Dropout
     - 5 mA, output 2 % low
     - 263 mV
     - 291 mV
     - 300 mV
   * - Phase margin
     - 0, 0.5, 5 mA
     - 71.3 deg
     - 70.9 deg
     - 55 deg
   * - Crossover
     - 5 mA
     - 564 kHz
     - 419 kHz
     - 150 kHz
   * - Supply rejection at 1 kHz
     - 5 mA
     - 48.7 dB
     - 44.2 dB
     - 30 dB
   * - Load step undershoot
     - 0 to 5 mA, 1 us edges
     - 85 mV
     - 114 mV (code 00000)
     - 200 mV
   * - Release overshoot
     - 5 to 0 mA, 1 us edges
     - 108 mV
     - 141 mV (code 11111)
     - 250 mV
   * - Settling to 1 %
     - after step and release
     - 1.6 us
     - 2.4 us (code 00000)
     - 5 us
   * - Line step
     - 1.08 to 1.32 V and back, 5 mA
     - 68 mV
     - 89 mV (code 00000)
     - 150 mV
   * - Output noise
     - 10 Hz to 100 kHz, 5 mA
     - 19.4 uV
     -
     - 30 uV
   * - Start-up peak
     - vdd ramped in 10 us
     - 641 mV
     - 652 mV
     - 660 mV

The trim step row is from the exploratory trim sweeps of ``doc/failures.rst``. The model, the trim
register logic and the layout are not built yet (``signoff/pending``).

Curves
------

The plots are drawn by ``tools/plots.py`` from the tt runs that ``make`` leaves in ``build/``.

.. image:: loop_gain.png

.. image:: load_step.png

.. image:: startup.png
