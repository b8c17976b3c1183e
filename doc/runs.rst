Run records
===========

Every figure below is from the schematic, simulated in ngspice 45 with the kit's models, and came from
``signoff sim signoff/titrel.toml BENCH --corner CORNER`` on 2026-12-19 unless a line says otherwise. Mismatch
samples are named where they were run. CPU time is one ngspice thread on this machine.

Amplifier loops
---------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - typ
     - slow_cold
     - fast_hot
     - Row
   * - ota1_loop
     - pm_deg / hold_pm_deg / cm_pm_deg
     - 91.4 / 84.6 / 72.1
     - 92.5 / 95.4 / 87.2
     - 90.5 / 81.4 / 73.8
     - 60 / 45 / 45 at least
   * - ota2_loop
     - pm_deg / hold_pm_deg / cm_pm_deg
     - 90.4 / 83.6 / 92.5
     - 91.5 / 85.1 / 91.9
     - 89.6 / 81.4 / 93.3
     - 60 / 45 / 45 at least
   * - mdac_loop
     - pm_deg / az_pm_deg / cm_pm_deg
     - 86.1 / 70.9 / 86.2
     - 86.9 / 73.5 / 80.8
     - 85.8 / 68.9 / 90.1
     - 60 / 45 / 45 at least

The mdac_loop run at slow_cold and the ota2_loop run at fast_hot came before the last change of the MDAC's
feedback capacitor. At typ that change moved every margin by less than 0.3 degrees. Each loop bench takes under
two minutes.

Residue stage, flash and bias
-----------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - typ
     - slow_cold
     - fast_hot
     - Row
   * - mdac_range
     - error_mv
     - 0.047
     - 0.39
     - 0.71
     - 1.0 at most
   * - comparator_offset, 20 samples
     - sigma of offset_mv
     - 3.58
     - 3.64
     - 3.64
     - 8 at most
   * - comparator_offset, 20 samples
     - mean - 3 sigma / mean + 3 sigma (mV)
     - -17.3 / 4.2
     - -17.6 / 4.3
     - -17.4 / 4.5
     - within -30 and 30
   * - bias_start, ramps 0 / 0.1 / 10 us
     - start_us
     - 0.028 / 0.042 / 0
     - 0.048 / 0.068 / 0
     - 0.017 / 0 / 0
     - 5 at most

The comparator's offset with no mismatch is about -6.3 mV at every corner. The bench holds V2's common mode 3 mV
high, which moves the outermost threshold about 2 mV for each mV. A 5 mV decision takes 0.99, 1.15 and 0.93 ns.
mdac_range takes 2 to 3 minutes a corner.

With the start-up device removed (the planted fault, applied to a copy), bias_start gave 5.75 us at typ and no
value at slow_cold, and 0.19 us at fast_hot, where leakage starts the core.

First-integrator trim
---------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - gain_error_untrimmed_pct
     - word
     - gain_error_trimmed_pct
   * - typ
     - no mismatch
     - -0.398
     - -1
     - +0.101
   * - typ
     - 3 mismatch samples
     - -0.431 to -0.403
     - -1
     - +0.068 to +0.095
   * - slow_cold
     - no mismatch
     - -0.332
     - -1
     - +0.158
   * - fast_hot
     - no mismatch
     - -0.546
     - -1
     - -0.048

A trim search is two transients of about two minutes each at typ and four minutes at slow_cold. The mismatch
samples at slow_cold and fast_hot were first run in CI.

Clean-clone run
---------------

``bash .ci/run`` in a fresh clone on 2026-12-19 took 39 minutes of wall time on 8 cores. Its ``signoff run``
gave these loop figures (schematic, no device noise):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - residue_error_mv
     - 0.214
     - 0.348
     - 0.247
   * - cancelled_sndr_db
     - 86.9
     - 61.4
     - 82.5
   * - power_mw
     - 2.05
     - 1.18
     - 3.32
   * - v2_cm_mv
     - -3.8
     - +1.2
     - -9.0

The loop bench took 32 minutes of CPU at typ with gear integration. The same run gave 9 int1_trim samples from
-0.586 to -0.334 % untrimmed and -0.091 to +0.161 % trimmed (word -1 in every sample), and repeated the other
figures above. It failed two checks, which the commits after it addressed. ota1_loop printed no margin at typ
because its .ac operating point failed, and the start-up fault was not counted as caught because the dead bias
printed no value. Those commits were not run through the whole of CI again. ota1_loop with its new shunt option
was run at each corner on its own (91.4 / 84.6 / 72.1, 92.5 / 95.5 / 87.2 and 90.5 / 81.4 / 73.8 deg for pm,
hold and common mode at typ, slow_cold and fast_hot). The start-up measure was run on the bias_start bench alone,
with the fault applied to a copy (20.0 us at slow_cold and 5.75 us at typ, both failing) and without it (met at
slow_cold).
