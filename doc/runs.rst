Run records
===========

The figures below come from ngspice 45 with the kit's models on one machine with 8 cores (``nproc`` 8, Intel
Xeon Processor at 2.00 GHz), on 2026-12-20. Block runs are ``signoff sim signoff/titrel.toml BENCH --corner
CORNER``, one bench at one corner, on the schematic unless a line says that the first integrator's array was the
extracted layout. CPU time is the user time of one ngspice thread.

Fixes of the first cut's review
-------------------------------

Input tracking (D3)
~~~~~~~~~~~~~~~~~~~

``input_track`` holds phase 1 on and ramps the input at 0.15 mV/ns, about the fastest slope of the -6 dBFS
sine. The lag is the input minus the bottom plate of unit 1 over the slope.

.. list-table::
   :header-rows: 1

   * - Input switch
     - Corner
     - Lag at 0.475 / 0.6 / 0.725 V (ns)
     - lag_spread_ns
   * - transmission gate, 1 um NMOS and 2 um PMOS (first cut)
     - slow_cold
     - 0.97 / 3.27 / 0.49
     - 2.78
   * - bootstrapped 2 um NMOS
     - slow_cold
     - 0.044 / 0.047 / 0.049
     - 0.005
   * - bootstrapped 2 um NMOS
     - typ
     - 0.034 / 0.036 / 0.037
     - 0.003
   * - bootstrapped 2 um NMOS
     - fast_hot
     - 0.031 / 0.032 / 0.034
     - 0.003

The boosted gate sits at 1.63 V for a 0.6 V input at slow_cold, 0.49 V above the supply. A run takes 47 s.

Bootstrap turn-off and stress (loop failure, E1, E2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch deck outside the repository (schematic) holds two bootstrap leaves with 30 input switches each on 3 pF, inputs of
0.85 and 0.35 V behind 50 Ohm and PH1D/PH1DB at the real timing from 20 Ohm, on gear at reltol 1e-4 with a 10 ps
step, for four cycles. Figures are from the third and fourth. "Outside edges" leaves out 1.5 ns after each clock
edge.

.. list-table::
   :header-rows: 1

   * - Bootstrap
     - Corner
     - Top plate min (V)
     - Gate falls after clock (ns)
     - Input dip (mV)
     - Largest terminal-pair voltage, outside edges / anywhere (V)
   * - as reviewed, 0.725 V input
     - typ
     - 0.70
     - 1.88
     -
     -
   * - with ``xmrelease``, 0.725 V input
     - typ
     - 1.14
     - 0.27
     -
     -
   * - with ``xmrelease``
     - fast_hot
     - 1.00
     - 0.33
     - 63
     - 1.98 (``xmtop``, through phase 1)
   * - ``xmrelease`` and a 1 um bottom switch (committed)
     - typ
     - 0.94
     - 0.42
     - 26
     - 1.92 (``xmtop``)
   * - the same
     - slow_cold
     - 0.88
     - 0.53
     - 19
     - 1.87 (``xmtop``)
   * - the same
     - fast_hot
     - 1.00
     - 0.37
     - 32
     - 1.97 (``xmtop``)
   * - turn-on pulled to the bottom plate as well (tried for E1, reverted)
     - fast_hot
     - 0.93
     - 0.35
     - 32
     - 1.26 / 1.56
   * - the same
     - typ
     - 0.83
     - 0.40
     - 26
     - 1.20
   * - the same
     - slow_cold
     - 0.73
     - 0.50
     - 19
     - 1.17

With ``xmrelease`` the average supply current of one bootstrap fell from 63 uA to 3.2 uA at typ. Pulling the top
switch's gate to the bottom plate removed the oxide stress of E1 outside the clock edges, and the top plate's
lowest point moved to the rise of the clock, where it shares its charge with the gate while the bottom plate is
still kicked below ground. But in ``input_track`` at the crossed corner slow_hot_bcs the minus input then sat
1.06 mV above its source after 2 us (about 20 uA into the 50 Ohm source), and the minus side lagged by 1.79 ns
against 0.092 ns without that change. A trim run with that change and chgtol=1e-13 stopped on the input node at
fast_hot (7.4 us). The change was reverted, and E1 is open.

Flash thresholds (D1, D2)
~~~~~~~~~~~~~~~~~~~~~~~~~

``comparator_offset`` on the flash level with no mismatch (offset_mv of comparator 30 with V2's common mode 3 mV
high, offset_low_mv of comparator 1 with it 3 mV low). The first cut's flash and comparator were run on the same
bench for comparison.

.. list-table::
   :header-rows: 1

   * - Flash
     - typ
     - slow_cold
     - fast_hot
   * - shared hold switch (first cut)
     - +0.02 / -11.74
     - +0.02 / -10.61
     - +1.62 / -13.65
   * - each comparator holds its own inputs
     - -6.35 / -5.72
     - -6.31 / -5.72
     - -6.39 / -5.68

With 20 mismatch samples at typ the new flash gave a sigma of 5.37 mV and mean - 3 sigma / mean + 3 sigma of
-24.2 / +8.0 mV for comparator 30, and 5.07 mV and -22.1 / +8.3 mV for comparator 1. A run costs 90 to 120 s.
Nine bisection steps in place of twelve leave the threshold within 0.16 mV. Two samples at typ read -6.09 and
+3.91 mV (comparator 30) and -12.66 and -3.59 mV (comparator 1), a two-sample sigma of 7.07 mV against 7.0 mV with
twelve steps.

``v2_cm_mismatch`` (int2, mdac and flash levels, the real clock buffer and element drivers, V1 a 1 MHz sine)
reads the held signal gates against the held reference gates of comparators 1 and 30 just before PL rises. With no
mismatch at typ it read -26.1 mV with the first cut's OTA2 and the new flash (cycles 6 to 9 after reset), -8.8 mV
with 200 fF common-mode capacitors sharing in phase 2, and -4.3 to 0.0 mV with them sharing in phase 1. Over cycles
10 to 13 the committed bench reads -0.49 to +1.00 mV (272 s).

Residue stage (D4)
~~~~~~~~~~~~~~~~~~

``mdac_range``, error_mv and the fitted gain of the residue stage (ideal 1):

.. list-table::
   :header-rows: 1

   * - OTA2 and feedback capacitor
     - typ
     - slow_cold
     - fast_hot
   * - first cut (3.62 units)
     - 0.047
     - 0.39
     - 0.71
   * - sink cascodes in saturation (3.62 units)
     - 0.159 (1.0048)
     - 0.425 (1.0128)
     - 0.536 (0.9841)
   * - the same with 200 fF common-mode capacitors sharing in phase 2
     - 0.076 (0.9982)
     - 0.539 (0.9839)
     - 0.578 (0.9828)
   * - sharing in phase 1
     - 0.129 (1.0039)
     - 0.342 (1.0103)
     - 0.543 (0.9839)
   * - sharing in phase 1, 3.61 units
     - 0.230 (1.0070)
     - 0.443 (1.0134)
     - 0.450 (0.9868)

With the cap corners set to typical the gain moved by 0.33 % at fast_hot and 0.05 % at slow_cold, so the spread
comes from OTA2, not from the capacitors. A 2 ns step cap in place of 0.5 ns moved error_mv at typ from 0.220 to
0.227 mV and cut the run from 233 to 169 s. The bench now starts from zero in reset (``uic``), so its operating
point no longer falls back to a transient one.

Loop bench on the repaired circuit
----------------------------------

``signoff sim signoff/titrel.toml loop --corner CORNER`` at commit c6610fa's circuit and settings (trapezoidal
integration with KLU, reltol 1e-3, trtol and chgtol at their defaults, trim word -2), schematic with the
extracted int1_array, the three corners run at once beside up to five other single-thread runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - Row
   * - residue_error_mv
     - 0.300
     - 0.582
     - 0.365
     - at most 1
   * - cancelled_sndr_db
     - 72.9
     - 70.2
     - 66.9
     - at least 60 (loop), 76 (loop_clean)
   * - power_mw
     - 2.132
     - 1.257
     - 3.405
     - at most 3.6 at typ
   * - v2_cm_mv
     - -1.12
     - -8.46
     - -0.42
     - within 3
   * - flash_error_mv
     - 0.32
     - 13.0
     - 0.45
     - at most 10
   * - minutes (wall, about the same in CPU)
     - 59.2
     - 66.0
     - 56.0
     - time-out 120

Before the bootstrap's bottom switch was narrowed, a run at typ with word 0 gave 0.294 mV, 76.7 dB, 2.132 mW,
-0.87 mV and 0.43 mV in 57 minutes. At every corner the in-band error of the cancelled output is the second and
third harmonic: -75.4 and -77.1 dBc at typ, -74.3 and -73.2 dBc at slow_cold, -68.0 and -74.1 dBc at fast_hot.
The earlier run at word 0 had them at -82.2 and -82.5 dBc at typ. Neither the trim word nor the bottom switch
brought them: the section on harmonics below traces them to the drawn array, whose two errors partly cancelled
in the word-0 run. At slow_cold V2's common mode at the held gates is 8.5 mV low, and
the flash error follows it.

Harmonics of the cancelled output
---------------------------------

The second and third harmonic that held loop_clean below 76 dB were traced from the loop records of the
clean-clone run at c6610fa (the table above) and from the extracted int1_array (``signoff extract
signoff/int1_array.toml int1_array``), with scratch scripts that were not committed.

The DAC part. Each unit's coupling from its bottom plates into its own side's top plate and virtual ground, less
that into the other side's, was read from the extracted netlist. It spread over 0.93 fF (standard deviation
0.26 fF) against a 74.6 fF unit, five units a side being 0.4 to 1.9 fF above the rest. The feedback error that
follows from those capacitances and the recorded thermometer codes, fitted to the in-band error of the
cancelled output with one scale factor and a delay of two cycles, left 15.5 of 80.0 uV rms at fast_hot (factor
-0.94), 15.7 of 39.9 uV at typ (-0.47) and 54.3 of 54.4 uV at slow_cold (-0.05). Moving the ground bus between
the top-plate buses and the bottom-plate stack brought the spread to 0.28 fF (standard deviation 0.09 fF). A
loop run at typ on that layout gave 73.87 dB (0.3076 mV, 2.1323 mW, v2_cm_mv -0.953, flash_error_mv 0.353), and
the DAC error computed from its netlist fell to -91 dBc at the second harmonic, but the second harmonic of the
output stayed at -72.9 dBc, at the same phase as before. In the earlier word-0 run at typ that second harmonic
(-72.0 dBc) and the DAC's (-69.8 dBc) lay 185 degrees apart, which is why that run showed only -82 dBc.

The virtual grounds. The same loop at slow_cold on the array's schematic (``--schematic``) gave 76.46 dB with the
second harmonic at -93.7 dBc and the third at -76.9 dBc, against 70.22 dB and -74.3 and -73.2 dBc extracted
(residue_error_mv 0.5838, v2_cm_mv -8.302, flash_error_mv 12.057). The extracted array had 149 fF between VGP and
the minus top plates against 10.5 fF between VGN and the plus top plates, and 374 fF from VGN to ground against
121 fF from VGP, because each column's tracks ran topp, VGP, topn, VGN, VSS. With the tracks mirrored about the
top plates (VSS, VGP, topp, topn, VGN, VSS) these pairs read 23 against 24 fF and 375 against 409 fF, and the
DAC coupling spread 0.27 fF. int1_array still passes DRC and LVS, and its sampling ratio reads 0.4962, 0.4969 and
0.4966 at typ, slow_cold and fast_hot (0.4974 to 0.4979 before). On the layout with only the bus moved, which
reads within 0.0002 of these ratios, int1_trim without mismatch chose word -2 at typ (-0.196 %) and slow_cold
(-0.062 %) and word -3 at fast_hot (+0.059 %).

The second integrator's input. The third harmonic that remains on the schematic at slow_cold points at a
sampling error that is largest near mid-rail. A scratch deck of INT2 with the flash and the residue stage at
slow_cold, V1 held at DC for five cycles, read each unit's bottom plate against V1 just before the fall of PH1D:

.. list-table::
   :header-rows: 1

   * - Input gates
     - V1 0.6 V both sides
     - V1 0.27 V differential
   * - 0.5 um NMOS, 1 um PMOS
     - -2,330 to -3,150 uV
     - -9 to +23 uV
   * - 2 um NMOS, 4 um PMOS
     - +2 to +38 uV
     - not run
   * - 4 um NMOS, 8 um PMOS
     - +5 to +7 uV
     - -4 to +3 uV

INT2's input gates are now 2/4 um. ota2_loop at slow_cold gives 75.6, 94.2 and 85.3 degrees (pm, hold, cm) on
the new gates.

The loop bench on the circuit of commit dcaaf89 (mirrored tracks, 2/4 um input gates in INT2, trim word -2,
extracted int1_array), the three corners run at once beside up to two other single-thread runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - Row
   * - residue_error_mv
     - 0.295
     - 0.589
     - 0.368
     - at most 1
   * - cancelled_sndr_db
     - 86.14
     - 81.86
     - 87.75
     - at least 60 (loop), 76 (loop_clean)
   * - second and third harmonic (dBc)
     - -89.4, -96.7
     - -84.4, -90.9
     - -96.0, -92.8
     -
   * - power_mw
     - 2.136
     - 1.260
     - 3.409
     - at most 3.6 at typ
   * - v2_cm_mv
     - -1.01
     - -8.38
     - -0.52
     - within 3
   * - flash_error_mv
     - 0.61
     - 12.88
     - 0.55
     - at most 10
   * - minutes (wall)
     - 55
     - 59
     - 53
     - time-out 120

loop_clean is met at every corner there. v2_common_mode and flash_error still miss at slow_cold, where OTA2's
common-mode feedback leaves V2 8.4 mV low (Design failures).

The clean-clone CI run of that commit (e7f5847) failed on the row input_lag_hot: at ss and 85 C the minus input's
units lagged 1.35 ns (lagn_mid) against 0.093 ns before, with boost_mid 1.5645 against 1.5757 V, while the plus
side read 0.068 to 0.078 ns. ``signoff sim signoff/titrel.toml input_track --corner slow_cold --at temp=85`` gave
1.352 ns on that layout with INT2's old or new input gates, and 0.0933 ns on the layout with only the bus moved.
The extracted couplings of INP, INN, BOOTP and BOOTN are the same on both layouts to 0.01 fF; the largest
differences are between the top plates (17.5 against 123.5 fF, now side by side) and the virtual grounds' own
loads. The same bench with more nodes saved showed the minus bottom plates 0.2 mV above INN and the lag growing
through the ramp (0.86, 1.47 and 2.47 ns at 0.6, 1.2 and 1.8 us), while on the other layout it stayed at 0.09 to
0.10 ns. OTA1 also sat in another state: its outputs at 0.068 V against 0.172 V, its virtual grounds at 0.221 V
against 0.197 V, and the supply drawing 571 uA against 790 uA. The bench holds phase 1 for 2 us, so OTA1's
switched-capacitor common-mode feedback is never refreshed, and its operating point converged only through
ngspice's transient fallback. How that state reaches the minus input was not found. The mirrored tracks were
reverted, but the clean-clone run of that state (744d895, below) stopped the typ loop, so main carries the
mirrored tracks again with input_lag_hot in ``signoff/pending``. The figures of the table above are main's.

Crossed corners
---------------

``make crossings`` runs each block's bench at the crossings that the specification's ranges allow, outside CI:
``fast_hot_low`` (ff, 1.14 V, 85 C, passives bcs), ``fast_cold_wcs`` (ff, 1.14 V, -40 C, passives wcs, the lowest
bias current) and ``slow_hot_bcs`` (ss, 1.14 V, 85 C, passives bcs).

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - fast_cold_wcs
     - slow_hot_bcs
   * - ota1_loop pm / hold / cm (deg), extracted array
     - 84.8 / 74.3 / 69.2
     - 89.0 / 81.4 / 69.9
     - 84.2 / 74.7 / 64.9
   * - ota2_loop pm / hold / cm (deg)
     - 74.5 / 89.3 / 87.3
     - 74.5 / 90.5 / 85.2
     - 76.0 / 92.5 / 87.4
   * - mdac_loop pm / az / cm (deg)
     - 87.7 / 77.6 / 82.9
     - 87.2 / 78.1 / 81.4
     - 86.9 / 75.0 / 82.1
   * - mdac_range error_mv
     - 0.592
     - 0.472
     - 0.380
   * - input_track lag_spread_ns
     - 0.009
     - 0.007
     - 0.010
   * - input_track lag_ns, with ``xmrelease`` and the 1 um bottom switch
     - 0.081
     - 0.061
     - 0.093
   * - bias_start start_us, ramps 0 / 0.1 / 10 us
     - 0.019 / 0 / 0
     - 0.033 / 0.046 / 0
     - 0.026 / 0.039 / 0
   * - comparator_offset, two samples: offset_mv
     - sigma 8.37
     - sigma 7.43
     - sigma 7.60
   * - comparator_offset, two samples: offset_low_mv
     - sigma 6.63
     - sigma 6.74
     - sigma 6.91

Every row holds at the crossings. mdac_range at fast_hot_low reads 0.59 mV, inside the row's 1.0 mV but above the
0.5 mV that the three locked corners keep. The comparator figures are from two samples only, so their sigma is the
spread of one pair of draws (the same two draws gave 7.0 mV at typ), not an estimate. int1_trim was not run at the
crossings.

After the bootstrap's repairs, ``input_track`` and ``ota1_loop`` were run again at the three crossings: the
margins repeat the table to 0.1 degree, and lag_ns (either side, at 0.6 V) is in the row above. A version of the
bootstrap whose turn-on pulled to the bottom plate failed there: at slow_hot_bcs its minus side lagged by 1.79 ns
(Design failures). That case stays in the project as the row ``input_lag_hot`` (lag_ns at most 0.25 ns, at 85 C
at every corner), which reads 0.078, 0.093 and 0.059 ns (typ, slow_cold, fast_hot at 85 C) on the committed
circuit.

Clocked input sampling and the bootstrap (F3, E1, E3)
-----------------------------------------------------

The runs of this section and the next were made on 2026-12-21 on another machine with 8 cores (``nproc`` 8,
AMD EPYC), with up to nine single-thread runs sharing it. The int1_array is the extracted layout, every other
block the schematic.

``input_sample`` replaces the held-phase ``input_track``. It holds RSTN low for four cycles, then clocks the first
integrator through the clock buffer (sources of 50 Ohm with 0.3 ns edges at the loop's timing), with the bias leaf
and the int2 level as its load. The input is full scale (0.6 +- 0.25 V a side) at 500 kHz, one period in 16
cycles, so harmonics 2 to 7 fall on separate bins. The element controls follow the input in thermometer order, so
V1 stays within about 25 mV. The last 16 cycles of 2.75 us are read at each fall of PH1 on the bottom plates of
unit 1 against the input pin. The deck runs on gear at reltol 3e-4 with KLU. At 1e-3 the boosted gate overshot
VSS by 3 mV in long steps, which read as stress. At reltol 1e-4 with a 0.5 ns step cap (slow_cold, 583 s) every
figure moved by less than a tenth of its margin, the supply ratio apart, whose margin is itself about 1e-4.

Every run below is at 85 C (``signoff sim signoff/titrel.toml input_sample --corner CORNER --at temp=85``, and
the crossing through ``crossings/titrel_crossings.toml``). CPU time is that of the whole ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Bootstrap
     - Corner at 85 C
     - distortion_db / side_distortion_db
     - Lag plus / minus (ns)
     - Stress outside the edges (ratio to supply) / anywhere (V)
     - CPU (s)
   * - e4b69fc (turn-on pulled to VSS)
     - typ
     - 125.3 / 99.1
     - 0.040 / 0.048
     - 1.534 / 1.842 (``xmtop``)
     - 295
   * - e4b69fc
     - slow_cold
     - 124.1 / 101.5
     - 0.049 / 0.066
     - 1.587 / 1.813
     - 299
   * - e4b69fc
     - fast_hot
     - 121.2 / 97.2
     - 0.035 / 0.039
     - 1.477 / 1.866
     - 438
   * - e4b69fc
     - slow_hot_bcs
     - 112.1 / 96.4
     - 0.041 / 0.072
     - 1.549 / 1.775
     - 423
   * - 2 um start devices
     - slow_cold
     - 115.0 / 93.0
     - 0.057 / 0.076
     - 1.0006 / 1.51
     - 448
   * - committed (23e665b)
     - typ
     - 119.4 / 94.1
     - 0.045 / 0.053
     - 0.99967 / 1.546
     - 411
   * - committed
     - slow_cold
     - 115.9 / 93.1
     - 0.058 / 0.075
     - 0.99992 / 1.509
     - 405
   * - committed
     - fast_hot
     - 126.6 / 97.1
     - 0.037 / 0.041
     - 0.99962 / 1.581
     - 426
   * - committed
     - slow_hot_bcs
     - 113.3 / 92.4
     - 0.049 / 0.081
     - 0.99983 / 1.501
     - 419

On main's circuit of e4b69fc, clocked, the minus side lags 0.066 ns at ss and 85 C and 0.072 ns at slow_hot_bcs.
The 1.35 ns of the held-phase bench does not appear in a clocked state, and neither does a large input current
(2.23 and 2.09 uA average at slow_hot_bcs, 2.40 and 2.27 uA with the repaired bootstrap).

The repaired bootstrap holds the turn-on node on the bottom plate through a 1 um NMOS gated by the boosted gate,
and starts it through the clocked pair, now returned to the bottom plate rather than to VSS, so nothing joins the
input to VSS in phase 1. The input device and the follower sit in an isolated p-well on the bottom plate, the
gate discharge cascode in one on its source, and the release device's well moved to VDD. The largest pair outside
the clock edges is then a clock-driven gate against VSS, which equals the chip's supply node, so the ratio stays
under 1 only by the drop across the bench's 0.5 Ohm supply resistor. The start devices' 2 um version lifted PH1D
0.66 mV above the chip's supply node 1.4 ns after its edge (1.0006), and at 1 um it stays below. The turn-off is
unchanged: the gate falls 0.56 to 0.78 ns after PH1D, and the top switch opens as the bottom plate drops. The
turn-on kick is deeper than before: the bottom plate dips to -0.37 V (-0.25 V before) and the top plate to 0.74 V
at slow_cold (E2, open).

Wire loads were added to the comparator (latch nodes 2 fF, drains 3 fF, tail 4 fF), the ladder's odd taps that
feed comparators (3 fF each, for about 20 um of metal2 with comparators k and 31 - k side by side) and the
boosted gate's run to its 30 switches (20 fF). ``comparator_offset`` at slow_cold with two samples read the same
offsets with and without them (-5.78 and 3.91 mV), with the decision time moved from 1.22 to 1.28 ns (201 and
208 s). The comparator's and the ladder's loads were taken out again after the clean-clone run (below), in
which one of 60 mismatch runs of that bench stopped. ``int1_trim`` at typ without mismatch on the repaired bootstrap chose word -2, with -1.206 % untrimmed and
-0.196 % trimmed (836 s).

Model of errors and noise
-------------------------

The model (``model/``) runs the loop's difference equations with both integrators' gains and leaks, the residue
stage's gain and range, the comparators' systematic thresholds and random offsets, DAC unit mismatch with the
rotation that the logic will carry, the back end's 12-bit quantization, the first integrator's static nonlinearity,
and per-cycle kT/C and amplifier noise. The ``model`` bench takes every parameter from simulations that it runs
itself at its corner through libngspice:

- OTA1 in the int1 level with the int2 level as load, and OTA2 in the int2 level, with their common-mode control
  nodes held as the .ac benches hold them: .op, .ac (gain, unity-gain frequency, input capacitance) and .noise
  (no KLU). A lone rppd in the same deck must give 0.5 to 2 times 4kTR (1.05 to 1.07 here), and every rppd of OTA1
  must contribute;
- the capacitors of the extracted int1_array and of int2_array read net by net from the netlist, so couplings count
  differentially;
- a 64-cycle transistor fit of the first integrator at word 0, on int1_trim's deck with a continuous -6 dBFS
  125 kHz input sampled at the fall of P1, fitted with x^2, x^3, the input's slope and the square of the DAC level
  beside p, g and the offset. The gain stays that of int1_trim's stepped fit (0.493976 against 0.493969 at typ);
- the residue stage's gain and output range from a short run of the mdac level, and the outer comparators'
  thresholds by bisection in the flash level, with V2's common mode taken from OTA2's held phase-2 operating
  point.

The noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient. kT/C is
4kT/Cs of the sampling capacitance read at the corner, and each amplifier's term is the .noise integral of the
charge it leaves on the capacitors that carry it away (the top plates in phase 2, INT2's bottom plates in phase 1).
DAC units are drawn with the kit's cap_cmim mismatch, 1 % over the square root of the area in um^2, which is
0.143 % for the 7.0 x 7.0 um unit. Comparator offsets are drawn at 8 mV. Five fixed draws each run 2^14 cycles at
-6 dBFS and 125 kHz: the code-record procedure fits the record at word 0, picks the word for a b, and the loop
runs again at that word. sndr_db is the worst draw. dwa_noise_dbfs is the in-band difference between the
noise-free loop with and without 0.3 % unit mismatch, rotation on.

The first runs, on the model's branch with the circuit of e4b69fc (``signoff sim signoff/titrel.toml model
--corner CORNER``, int1_array extracted, every other block the schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - sndr_db (five draws, worst)
     - 70.80 (71.22 to 70.80)
     - 72.28 (72.67 to 72.28)
     - 69.65 (69.97 to 69.65)
   * - dwa_noise_dbfs
     - -94.62
     - -93.82
     - -94.31
   * - gain_agreement_pct
     - -0.0010
     - -0.0011
     - +0.0118
   * - first-integrator gain, fitted / predicted
     - 0.493976 / 0.493971
     - 0.494690 / 0.494684
     - 0.492704 / 0.492762
   * - leak1 fitted / predicted (%)
     - 0.153 / 0.147
     - 0.140 / 0.123
     - 0.210 / 0.199
   * - b, leak2 (%)
     - 1.994, 0.20
     - 1.996, 0.13
     - 1.990, 0.33
   * - residue gain, range (V)
     - 8.053, 0.765
     - 8.092, 0.797
     - 7.922, 0.702
   * - OTA1 gain (dB), unity gain (MHz)
     - 52.5, 54.7
     - 53.9, 43.4
     - 50.1, 68.9
   * - OTA2 gain (dB), unity gain (MHz)
     - 60.0, 317
     - 64.1, 250
     - 55.6, 394
   * - noise a cycle, 4kT/Cs / OTA1 / OTA1 holding V1 / OTA2 (uV rms)
     - 86 / 78 / 120 / 87
     - 72 / 66 / 92 / 72
     - 99 / 88 / 142 / 99
   * - trim words for a b / a alone
     - -3 / -2
     - -2 or -3 / -2
     - -4 / -3
   * - CPU minutes
     - 11.8
     - 12.7
     - 11.4

About 6.2 CPU minutes of a corner go to the 85-cycle first-integrator transient, 3 to the amplifier decks, 1.5 to
the residue stage and 1.2 to the flash bisection. A first flash bench that stepped V2 through 64 decisions had not
finished after 8 minutes and was replaced by the bisection.

The sndr row missed at fast_hot. With each term switched off in turn on the worst draw, kT/C alone leaves 72.9 dB
there and the noise-free loop 86.3 dB. OTA1's noise on the sampling capacitors (88 uV a cycle, 78 % of kT/C in
power against the plan's 30 %) costs 1.55 dB, and the noise that the second integrator samples costs 1.6 dB,
mostly OTA1's own while it holds V1 in phase 1 (142 uV), which the plan's 21 % for the second integrator left
out. The second integrator's noise reaches the output as 2 z^-1 (1 - z^-1) times its value referred to V1, so it
is shaped once. The three attempts below were run at fast_hot on main after the bootstrap repair and the wire
loads (commit d3d1be3), each in a copy of the tree, ``signoff sim signoff/titrel.toml model --corner fast_hot``:

.. list-table::
   :header-rows: 1

   * - OTA1
     - sndr_db (draws)
     - OTA1 gain (dB), unity gain (MHz)
     - noise a cycle, OTA1 / holding V1 (uV)
     - leak1 (%)
   * - as drawn, 2.3 pF Miller capacitors, 1 um loads
     - 69.71 (70.01 to 69.71)
     - 50.1, 68.9
     - 87.5 / 142.0
     - 0.21
   * - 1. Miller capacitors 3.4 pF
     - 70.04 (70.33 to 70.04)
     - 50.1, 49.4
     - 79.4 / 129.1
     - 0.21
   * - 2. first-stage loads and output devices at 2 um length
     - 69.53 (69.85 to 69.53)
     - 45.7, 57.1
     - 91.0 / 147.7
     - 0.34
   * - 3. both
     - 69.87 (70.21 to 69.87)
     - 45.7, 42.5
     - 82.1 / 133.4
     - 0.33

A sampled amplifier's noise in a switched-capacitor stage does not depend on its input pair's gm, because the
density falls as the bandwidth rises. It falls with the bandwidth set by the Miller capacitors, and with the share
of the first-stage loads. The longer loads lowered their gm but also the gain, and the larger leak cost more than
the noise saved. ``ota1_loop`` with the first attempt gave 90.6, 83.4 and 75.8 degrees at typ, 91.2, 84.8 and 70.2
at slow_cold and 89.9, 81.7 and 80.2 at fast_hot (pm, hold, cm), with the integration phase's crossover at 22.6,
18.2 and 28.5 MHz. Its clean-clone CI run (commit 4030cc7, stopped after the model and int1_trim had finished) gave
sndr_db 71.19, 72.74 and 70.04 dB, but gain_agreement_pct 0.0171, 0.1177 and 0.0196 %: at slow_cold the first
integrator's fitted gain fell 0.12 % below the prediction from the capacitors and the DC loop gain, because with a
30.6 MHz amplifier the charge no longer settles within phase 2, and the model's prediction carries no settling
term. The change was reverted, so the sndr row stays open at 69.71 dB at fast_hot. int1_trim in the same run chose
words -3 and -2 and met its row in all nine samples (-0.24 to +0.22 %).

The model bench in the clean-clone CI run of commit 03a6c2b (the circuit of addfda2 with OTA1 as drawn), one
run a corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - sndr_db (five draws)
     - 70.83 (71.19 to 70.83)
     - 72.31 (72.71 to 72.31)
     - 69.71 (70.01 to 69.71)
   * - dwa_noise_dbfs
     - -95.00
     - -94.23
     - -94.82
   * - gain_agreement_pct
     - -0.0025
     - -0.0016
     - +0.0154
   * - trim words for a b / a alone
     - -3 / -2
     - -2 / -2
     - -4 / -3
   * - CPU minutes
     - 11.4
     - 12.4
     - 10.6

Over the loop bench's own 128 cycles, with its input and trim word -2 and no noise
(``build/venv/bin/python -m model.run --params params.json --word -2 --noise off`` on each corner's parameters
from that run), the model gives 88.95, 88.34 and 86.61 dB against the transistor loop's 87.17, 79.86 and 84.67 dB
on the same circuit (the addfda2 runs above). The gap at slow_cold is 8.5 dB: the transistor loop leaves about
18 uV rms in band against the model's 7 uV. The same corner shows a code-dependent error that the model does not
carry, in the model bench's fit of the first integrator (86 uV rms residual against 21 uV at typ) and in the code
record of the transistor loop (154 uV against 69 uV at typ). Per-code offsets explain part of the first, and the
extracted capacitors do not. Its source in the transistors is not found.

Sampled amplifier noise, settling and swing
-------------------------------------------

The noise stays an estimate from .noise. kT/C enters each integrator as white noise, as before. Each amplifier's
term now enters as a seeded sequence whose spectrum is the sampled .noise spectrum at the node that carries the
noise away: OTA1 at the first integrator's top plates in the integration phase, OTA1 at the second integrator's
bottom plates while it holds V1, and OTA2 at the second integrator's top plates. The sampled one-sided density on
0 to fs/2 is the sum over k of the swept density at \|f - k fs\|, with images up to the sweep's 10 GHz and no
density above it. A 2^14-cycle record reaches down to 488 Hz, below the sweep's 1 kHz, so the density is continued
there as a power law with the slope of the sweep's lowest decade, never falling toward DC (the slope of OTA1's term
is -1.0 at fast_hot, flicker of its input pair and loads). Each sequence is made bin by bin with random phase and
the sampled density's power, the DC bin left empty. The two OTA1 terms are drawn independently, because their common
low-frequency part reaches the output through the first-order shaping of the second integrator. The bench writes
the three spectra to noise_spectra.npz beside params.json, and ``model.run --noise on`` reads them from there.

OTA1's incomplete settling enters the gain prediction through the charge that the top plates take with them when
P2 falls. The output is assumed to lag its settled value by a two-pole step error at the end of the 51 ns from the
rise of P2D to the fall of P2, after slewing where the step needs it. The crossover and the phase margin come from
the integration-phase .ac loop gain, and the slew rate from a transient of the same deck in which the series sources
step the amplifier's inputs 0.4 V apart, read from 10 % to 40 % of the output's step. A margin of 90 degrees or
more is taken as one pole at the crossover. Each integrator's output clips at the smaller of its amplifier's two
output limits, where the incremental gain of an open-loop .dc sweep on the same decks has fallen to a tenth of its
peak, and the residue clips at residue_limit as before. overload_dbfs is the input level above the SNDR peak at
which the worst draw, at its trim word, falls 3 dB below that peak, in a sweep from -12 to +3 dBFS in 1 dB steps.
Phase 1's own settling is not modelled.

The figures below come from the model. The baseline is main at 99aebd6, whose noise was white of the same variance.
The new runs are ``signoff sim signoff/titrel.toml model --corner CORNER`` on the model's branch, fast_hot at
commit a8668bb and slow_cold at commit f200298, which differ only in how the slew step is read (fast_hot's slew
rate is the largest rate over 1 ns windows). The baseline's in-band terms are computed here from its params.json
as white noise of its variances. slow_cold at 99aebd6 was not run here, so its column lists the new model alone. The in-band terms are referred to the input and taken
over the bins of a 2^14-cycle record up to 500 kHz, INT2's terms through 2 (1 - z^-1).

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot, 99aebd6 (white)
     - fast_hot, sampled spectra
     - slow_cold, sampled spectra
   * - sndr_db (five draws, worst)
     - 69.71 (70.01 to 69.71)
     - 68.93 (69.40 to 68.93)
     - 71.37 (71.96 to 71.37)
   * - in-band kT/C of INT1 (uV)
     - 35.00
     - 35.00
     - 25.59
   * - in-band OTA1, integration phase (uV)
     - 30.94
     - 39.01
     - 30.30
   * - in-band INT2 terms together (uV)
     - 31.69
     - 31.78
     - 22.01
   * - gain_agreement_pct
     - +0.0154
     - +0.0154
     - -0.0059
   * - settling1_ppm, settling_gain_ppm
     - not modelled
     - 0.44, -0.14
     - 134.75, -43.35
   * - OTA1 loop crossover (MHz), phase margin (deg), slew rate (V/us)
     - 41.15, not read, not read
     - 41.15, 84.8, 90.3
     - 26.56, 87.3, 34.9
   * - V1 and V2 output limits (V)
     - none
     - 0.893, 0.632
     - 0.953, 0.758
   * - overload_dbfs
     - not read
     - +0.05
     - +0.03
   * - CPU minutes
     - 8.73
     - 12.29
     - 14.14

The new runs shared the machine with four other single-thread simulations, and the baseline with fewer. The slew
transient took 0.57 CPU minutes when run alone. The two .dc sweeps and the level sweep were not timed apart.

OTA1's flicker, which stays in band, raises its in-band term from 30.9 to 39.0 uV at fast_hot and moves sndr_db
0.78 dB down, so the sndr row misses by more than before. With OTA1 as drawn the settling
error is 0.44 ppm at fast_hot, which leaves gain_agreement_pct where it was, and 135 ppm at slow_cold, where the
lower crossover and a slew rate of 34.9 V/us lower the predicted gain by 43 ppm. That moves the prediction from
0.0016 % to 0.0059 % under the transistor fit at slow_cold. The slow_cold CPU minutes, 14.14 with other runs on the
machine, leave less than a minute under the 15 that the bench is allowed.

The SNDR sweep at fast_hot peaks at 73.64 dB at -1 dBFS
and falls to 22.9 dB at +1 dBFS. The same draw with both integrator clips removed (the model run alone from that
run's params.json) gives the same SNDR up to 0 dBFS, where the codes already reach 0 and 30 and V2 touches its
0.632 V limit. The loop therefore overloads where the quantizer runs out of levels, at full scale.

Common mode of V1 in the first integrator's fit
-----------------------------------------------

The code-dependent error at slow_cold was traced in the model bench's own first-integrator deck (schematic with
the extracted int1_array), run again through libngspice with more nodes saved and fitted by scratch scripts that
were not committed. Its record repeats the bench's to the last digit. A term in the square of the DAC level took
the fit's residual from 82.1 to 60.2 uV, and V1's common mode at each sample in its place took it to 56.2 uV with a
coefficient of -1.05 %. That common mode sat 52 mV below VCM at the fall of P1, moved 7.5 mV rms from cycle to
cycle with a part even in the DAC level, and the virtual grounds followed 0.85 of it. The extracted array gives
VGN 49 fF more than VGP to nodes that do not follow the common mode in phase 1 (52 fF with the top plates in
phase 2), mostly to VSS and VDD. Against 4.5 pF of integrating capacitance that turns 0.9 % of a common-mode step
of the virtual grounds into a differential one. An ideal 50 fF capacitor from VGP to ground in the same deck took
the residual to 13.1 uV, c2_level from 1.15e-3 to 1.0e-4 and the common-mode coefficient to -0.07 %. The
reference switches were ruled out, because every bottom plate settled within 56 uV of the deck's ideal references
by the end of phase 2.

int1 now carries a 5.7 x 5.7 um cap_cmim from VGP to VSS (49.6 fF at typ, 44.7 and 54.5 fF at the capacitor
corners). The model bench (``signoff sim signoff/titrel.toml model --corner CORNER``) gave, schematic with the
extracted int1_array, one run at a time beside up to five other single-thread runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold before
     - slow_cold
     - typ
     - fast_hot
   * - fit residual without / with the square term (uV rms)
     - 82.1 / 60.2
     - 11.6 / 11.6
     - 11.2 / 9.5
     - 18.6 / 14.7
   * - c2_level
     - 1.15e-3
     - 1e-5
     - 1.2e-4
     - 2.4e-4
   * - leak1 fitted / predicted (%)
     - 0.1388 / 0.1229
     - 0.1234 / 0.1229
     - 0.1482 / 0.1476
     - 0.2070 / 0.1998
   * - gain_agreement_pct
     - -0.0016
     - +0.0052
     - +0.0027
     - +0.0195
   * - sndr_db (worst of five draws)
     - 72.31
     - 72.38
     - 70.84
     - 69.65
   * - model.run, word -2, noise off, without / with the square term (dB)
     - 88.34 / 83.24
     - 83.72 / 83.29
     - 91.67 / 92.13
     - 87.68 / 86.33

Both slow_cold runs were made before the fit carried the square term, so their figures with it were fitted
afterwards from their saved records. c2_level enters the model's first integrator as a (x - d + c2_level d^2).
Before the change the term left model.run at slow_cold 4.6 dB above the loop's 78.66 dB (Clean-clone run with
the rotation logic), so the square term alone does not carry this error. The noise-free figure of one 128-cycle
record moves by several decibels with small changes of the parameters. On the slow_cold parameters before the
change, words -4 to 0 give 81.5 to 88.3 dB, and a_fit alone set to its value after the change gives 89.34 dB.

The loop bench at slow_cold on 99aebd6 with the capacitor, OTA1 still as drawn before its noise redesign
(``signoff sim signoff/titrel.toml loop --corner slow_cold``,
schematic with the extracted int1_array, 65 minutes beside up to five other single-thread runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - e65068a (Clean-clone run with the rotation logic)
     - With the capacitor
   * - cancelled_sndr_db
     - 78.66
     - 80.06
   * - harmonic2_dbc, harmonic3_dbc
     - -80.6, -85.3
     - -83.07, -85.22
   * - residue_error_mv
     - 0.581
     - 0.5813
   * - v2_cm_mv, flash_error_mv
     - -8.299, 13.476
     - -8.482, 13.553
   * - power_mw
     - 1.2598
     - 1.2598

The model's 83.29 dB is then 3.2 dB above the loop at slow_cold. The loop's remaining second harmonic is not in
the first integrator's fit, whose c2_level is 1e-5 there, and its source was not traced. The loop was not run at
typ or fast_hot with the capacitor.

OTA1 and the second integrator for noise
----------------------------------------

With the amplifiers' noise sampled, the circuit of 99aebd6 gave 68.93 dB at fast_hot, and the in-band error there
split into kT/C of the first integrator (35.0 uV), OTA1 in the integration phase (39.0 uV, 25 uV of it flicker of
the 48/0.5 um pair and the 16/1 um loads below 500 kHz) and the second integrator's terms (31.8 uV). kT/C of the
first integrator is fixed by the drawn int1_array. Flicker falls with gate area, and the sampled thermal noise
falls with the Miller capacitance, whose settling at slow_cold needs the first stage's gm to rise with it. The
second integrator's sampling capacitance is free, since b is a ratio. Each attempt below was run in a copy of the
tree with ``signoff sim signoff/titrel.toml BENCH --corner CORNER``, schematic with the extracted int1_array. Its
in-band terms at fast_hot were computed from the saved .noise spectra by the sum over images (attempt 1) or printed
by the model bench with the sampled spectra (attempts 2 and 3).

.. list-table::
   :header-rows: 1

   * - Attempt (commit)
     - Change
     - sndr_db at fast_hot (draws)
     - In band at fast_hot, OTA1 / second integrator (uV)
   * - before (99aebd6)
     - OTA1 with 160 uA, a 48/0.5 um pair, 16/1 um loads and 2.3 pF
     - 68.93 (69.40 to 68.93)
     - 39.0 / 31.8
   * - 1 (95a695b)
     - first stage at 400 uA, a 160/0.75 um pair (five times the area), 40/1 um loads, 5.1 pF
     - 70.67 with white noise, about 70.5 with the sampled spectra
     - 25.0 / not run
   * - 2 (69fc857, kept)
     - as 1 with 5.8 pF, and 8.5 x 8.5 um (110 fF) units in the second integrator
     - 70.70 (71.19, 71.09, 70.70, 70.85, 71.14)
     - 24.5 / 25.7
   * - 3 (not kept, not committed to main)
     - as 2 with 10 x 10 um (150 fF) units in the second integrator
     - 70.88 (71.33 to 70.88)
     - 24.5 / 23.7

Attempt 2 met every row that it was run against. With white noise its model gave 72.13, 73.56 and 70.97 dB at
typ, slow_cold and fast_hot, and gain_agreement_pct +0.0008, +0.0203 and +0.0126 %. With the sampled spectra at
fast_hot it gave a settling error of 2.1 ppm, a loop crossover of 40.8 MHz at 102 degrees and 62.7 V/us, and
10.8 CPU minutes. ``ota1_loop`` gave 102.3, 94.3 and 63.4 degrees at typ (pm, hold, cm), 102.1, 95.8 and 65.5 at
slow_cold and 102.3, 93.8 and 66.8 at fast_hot, with the integration phase crossing over at 32.9, 26.4 and
40.8 MHz, against 18.2 MHz at slow_cold for the 3.4 pF attempt that had missed model_agreement. ``ota2_loop``
with the larger units gave 75.4, 84.3 and 86.7 degrees at typ, 76.6, 85.9 and 86.6 at slow_cold and 74.7, 83.1 and
87.2 at fast_hot. ``int1_trim`` at slow_cold with three samples trimmed to -0.12, -0.20 and +0.26 %. The pair puts
1.12 pF on OTA1's inputs against 0.25 pF before, which lowers the feedback factor in phase 2 from about 0.65 to
0.57. The supply current of the ota1_loop deck at typ rose from 1.280 to 1.518 mA, about 0.29 mW.

The sndr row is met at fast_hot with 0.7 dB to spare, and the project's own 71 dB row (sndr_margin) is not. What
remains of OTA1's term is spread over the pair (11.5 uV each), the loads (8.7 uV each), the nulling resistors (6 uV
each) and the output devices (about 4.5 uV each), so larger Miller capacitors gain little. The second
integrator's 150 fF units gained 0.18 dB for a third more load on OTA2 and on OTA1 while it holds V1, which the
loop bench had not been run with, so attempt 2 was kept. The noise-limited SNDR of the 49.8 uV in band is 71.0 dB,
and the worst of five draws lies about 0.3 dB under the mean of the draws. The lever left is the first
integrator's sampling capacitance (kT/C 35.0 uV), which means drawing int1_array again.

Loop bench on the repaired input
--------------------------------

The loop bench at each corner (``signoff sim signoff/titrel.toml loop --corner CORNER``) on commit e4b69fc and on
commit addfda2 (the repaired bootstrap and the wire loads, OTA1 as before), each run beside up to eight other
single-thread runs. The e4b69fc runs repeat the figures of its clean-clone CI run to the last digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - e4b69fc typ / slow_cold / fast_hot
     - addfda2 typ / slow_cold / fast_hot
   * - residue_error_mv
     - 0.295 / 0.589 / 0.368
     - 0.279 / 0.565 / 0.366
   * - cancelled_sndr_db
     - 86.14 / 81.86 / 87.75
     - 87.17 / 79.86 / 84.67
   * - power_mw
     - 2.136 / 1.260 / 3.409
     - 2.141 / 1.264 / 3.414
   * - v2_cm_mv
     - -1.014 / -8.383 / -0.516
     - -0.981 / -8.224 / 0.204
   * - flash_error_mv
     - 0.613 / 12.88 / 0.553
     - 0.109 / 13.02 / 0.517
   * - CPU minutes
     - 63 to 64
     - 60 / 70 / 60

The code-record fit (``build/venv/bin/python -m model.coderecord --loop-record loop.txt --word -2``) over the
loop bench's 128 cycles at trim word -2. The integrator gains are referred to that word, and the words are those
that the fit picks for a b and for a alone:

.. list-table::
   :header-rows: 1

   * - Record
     - a
     - b
     - leak1 / leak2 (%)
     - residue scale
     - residual (uV)
     - words a b / a
   * - e4b69fc typ
     - 0.49686
     - 1.9953
     - 0.114 / -0.231
     - 8.0557
     - 102.5
     - -4 / -3
   * - e4b69fc slow_cold
     - 0.49406
     - 2.0007
     - 0.095 / -1.368
     - 8.1303
     - 146.3
     - -4 / -4
   * - e4b69fc fast_hot
     - 0.49619
     - 1.9899
     - 0.170 / 0.037
     - 7.9309
     - 55.8
     - -5 / -4
   * - addfda2 typ
     - 0.49639
     - 1.9966
     - 0.114 / -0.397
     - 8.0637
     - 69.1
     - -4 / -3
   * - addfda2 slow_cold
     - 0.49460
     - 1.9977
     - 0.094 / -1.173
     - 8.1192
     - 153.9
     - -4 / -4
   * - addfda2 fast_hot
     - 0.49627
     - 1.9896
     - 0.169 / 0.088
     - 7.9260
     - 38.5
     - -4 / -3

The residue scale agrees with the residue stage's gain from the model bench (8.053, 8.092 and 7.922) within
0.3 %, and b with the model bench's (1.994, 1.996 and 1.990) within 0.1 %. The first integrator's gain does not:
int1_trim's fit at typ (-1.206 % at word 0) puts a at 0.4990 at word -2, 0.5 % above the code record's, so the
words that the code record picks are one step lower than int1_trim's and the model's. The residual of 38 to
154 uV is two to seven times the 21 uV that the back end's quantization leaves on a synthetic record, and the
negative leak2 at typ and slow_cold is not physical, so the record carries an error that the loop equations do
not, and 128 cycles do not separate it from the seven coefficients. The model bench's 64-cycle fit of the first
integrator shows a code-dependent error of the same kind at slow_cold (86 uV against 21 uV at typ), which per-code
offsets explain in part and the extracted capacitors do not. The section Code-record fit with the input's sampling
instant traces the low a to the input's sampling instant, which the fit then lacked.

Clean-clone run
---------------

``/usr/bin/time -v bash .ci/run`` in a fresh clone, with an empty HOME and ``CI=true``, on a machine with
``nproc`` 8 (AMD EPYC), on 2026-12-21.

Commit 4030cc7 (OTA1 with 3.4 pF Miller capacitors) was stopped after 57 minutes, once its model bench had given
gain_agreement_pct 0.1177 % at slow_cold (above).

Commit 03a6c2b: 82 minutes 56 seconds of wall time and 32,243 s (537 CPU minutes) of user time, with up to 21
short single-thread runs of ``comparator_offset`` beside it in its last ten minutes. int1_array gave SIGNOFF PASS.
titrel gave SIGNOFF FAIL (exit 2) on two items outside ``signoff/pending``. One of the 60 mismatch runs of
``comparator_offset`` (slow_cold, sample 13) stopped with "timestep too small" on the supply node, so the four
comparator rows had no value. On gear that sample finished (offsets -7.34 and -6.72 mV) and eleven other samples matched
trap within one bisection step, but a whole run of the bench on gear stopped the same way at slow_cold sample 17.
The comparator's and the ladder's wire loads were then taken out again (the flash and the bench as in e4b69fc),
so the loop figures of this run, which had them, are not those of the committed flash. The
planted OTA2 fault was reported as unable to catch anything, because the sndr row it fails already misses at
fast_hot, and it is listed in ``signoff/pending`` as signoff asks. Every other row passed or is listed there.
CI was not run again on these changes. The loop took 60 to 61 CPU minutes a corner, about half its 120-minute
time-out, the model bench 11 to 13 CPU minutes a corner and its fault 13 minutes of wall time.

Commit 57bae00 (the flash without wire loads, the rest as 03a6c2b) was not run here. It landed with the
model, and the CI of that landing, on a machine not named in its record, passed in 4,538 s
(75.6 minutes) of wall time. Only that time and its pass are on record; its printed figures are not.


``command time -v bash .ci/run`` in a fresh clone, with an empty HOME and ``CI=true``, on the machine above.

Commit e7f5847 (the mirrored tracks), on 2026-12-21: 65 minutes 57 seconds of wall time and 24,056 s (401 CPU
minutes) of user time, with one scratch loop run (a tighter-tolerance run, stopped later) beside it. It failed: titrel gave SIGNOFF FAIL on
the row input_lag_hot (1.352 ns at ss and 85 C, above), every other failing row being in ``signoff/pending``.
The loop took 59, 64 and 57 minutes (typ, slow_cold, fast_hot), and the benches' wall times summed to 182 minutes
for the loop, 120 for int1_trim's nine samples, 95 for comparator_offset's 60 runs and 49 for the rest.

Commit 744d895 (the mirrored tracks reverted), on 2026-12-21: 61 minutes 18 seconds of wall time and 23,678 s
(395 CPU minutes) of user time, with single input_track runs beside it for its first 15 minutes. It failed: the
loop at typ stopped with "timestep too small" ("trouble with node
vdd") at 14.3 us, so residue_typical, residue, loop_typical, loop and power gave no value there. fast_hot gave
81.36 dB. main then took back the circuit of e7f5847, with input_lag_hot listed in ``signoff/pending``; CI was
not run again on it, so its expected verdict (OPEN) rests on the e7f5847 run and on the runs being deterministic
on this machine.

The loop bench takes about an hour a corner against the plan's 20 minutes, and the whole run about 400 CPU minutes
against the 150 that CI may use. Neither is met. A loop corner costs about 29,000 time points at about 0.12 s
each for some 2,000 MOS devices, and the tolerance settings that would cut the points stop at a comparator
decision (Design failures). A loop corner runs at about half its 120-minute time-out (59 to 64 minutes here),
so on a machine twice as slow it would time out.

Accuracy of the loop bench's settings
-------------------------------------

The committed setting (trapezoidal integration with KLU, reltol 1e-3, trtol and chgtol at their defaults) against
the same deck at reltol 3e-4, both at typ and trim word -2 on the repaired circuit. The tighter run took 97.7
minutes against 59.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3
     - reltol 3e-4
     - a tenth of the margin
   * - residue_error_mv
     - 0.3003
     - 0.3435
     - 0.070
   * - cancelled_sndr_db
     - 72.90
     - 72.95
     - 1.29 (loop); loop_clean is not met
   * - power_mw
     - 2.1323
     - 2.1320
     - 0.147
   * - v2_cm_mv
     - -1.118
     - -1.312
     - 0.188
   * - flash_error_mv
     - 0.315
     - -0.564
     - 0.97

Every figure moves by less than a tenth of its margin except v2_cm_mv, which moves by 0.194 mV against 0.188 mV, so
the committed setting just misses that test on V2's common mode. The looser settings that would cut the cost
(trtol 15 or 25, chgtol 1e-13) stop at a comparator decision and give no figure.

The first comparison, on the circuit before the flash and input-switch changes at typ, compared trapezoidal
integration with KLU at reltol 1e-3 (2,617 s) against gear at reltol 1e-4 with a 2.5 ns step cap and KLU (8,316 s):
residue_error_mv 0.1973 against 0.1950, cancelled_sndr_db 84.66 against 83.65, power_mw 2.147 against 2.146,
v2_cm_mv (then read 0.5 ns after PL against VCM) -38.99 against -36.71 and flash_error_mv 14.87 against 14.28.

The trim search on trapezoidal integration with KLU gave the same gain errors as before to 0.0001 % at typ
(529 s against 571 s a fit). A looser charge tolerance (chgtol=1e-13) cut a fit to 370 s and moved the errors by
0.005 %, but with the bootstrapped input switches it stopped with "timestep too small" on the input node, so the
committed setting keeps the default. With gear the fast_hot trim also stopped on the input node (sample 1, word 0,
10.3 us). With the bootstrap repaired every sample finishes on the committed setting.

Rotation logic
--------------

The rotation logic's three benches were run with ``signoff sim signoff/titrel.toml BENCH --corner typ --out
build/signoff/BENCH``, one at a time beside other simulations on the machine, ``logic_flow`` and ``logic_reset`` at commit
e843b65 and ``logic_tb`` again at 809a783, which only set its bridges to the flow's delays. None of them has corners
of its own. The figures come from the RTL (Icarus 13 and the Verilator library that ``make logic`` builds) and,
for the flow, from the routed layout with its extracted parasitics at the kit's slow and fast Liberty corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Time
   * - logic_tb
     - rtl_checks 96,663, rtl_failures 0, cosim_checks 5,580, cosim_failures 0, failures 0
     - 48 s of CPU time
   * - logic_reset
     - reset_reads 40, unknown_outputs 0
     - 2 s
   * - logic_flow
     - setup_slack_ns 0.000, hold_slack_ns 0.278, route_violations 0
     - 19.0 minutes of wall time and 27 CPU minutes on two threads, 17 and 24 of them in detailed routing

The Icarus part of ``logic_tb`` sweeps every code 0 to 30 at every pointer 0 to 29 in one run from reset (at each
pointer code 0 first, then 30, then the largest code not yet used there), then every code 1 to 29 at every pointer
with the two comparators at the top of the code swapped, then 12,000 cycles of random clean codes. Every cycle
moves T to its complement while P2D is high. The same 930 sweep vectors go through ngspice's d_cosim with the
Verilator library, one adc_bridge for the 33 inputs and one dac_bridge for the 65 outputs (out_high 1.2 V, input
delay 0.05 ns, model delay 2.36 ns, edges 0.13 ns, from the routed logic below), and Python compares the bridges'
outputs with its own reference at 75 and 100 ns into each cycle and CODE 25 ns into the next.

With ``tests/faults/rotation_pointer_wrap.patch`` applied to a copy of commit e843b65 and the library rebuilt,
``logic_tb`` gave failures 83,999 (78,605 in Icarus and 5,394 through d_cosim), so the row fails as it should.

The flow's setup slack cannot exceed zero, because T reaches the latch while it is open and OpenSTA reports a
borrowing latch with zero slack. The rotation budget is carried by the output delay of S and SB instead, so the
routed delays below are 2.5 ns less their slack at the slow corner with the 5% derate. They are the figures for
the bridges of the loop bench.

.. list-table::
   :header-rows: 1

   * - Path at the slow corner, 5% derate
     - Routed delay (ns)
   * - T to S
     - 2.385
   * - T to SB
     - 2.414
   * - fall of P2 to CODE
     - 0.813
   * - slowest output edge (S, SB, CODE)
     - 0.129

Two earlier flow runs missed the rotation budget, with the pointer decoded in the T-to-S path (see Design failures).
With ABC mapping for the 125 ns period, T to SB took 3.02 ns and the setup slack was -0.52 ns. Mapped for 1 ns at
the typical corner it took 2.98 ns (-0.48 ns). With the one-hot selection written as a nested loop (commit 6f859f8,
the same logic) the flow met every row with T to SB at 2.35 ns. The run above, on the committed RTL, leaves
0.09 ns of the budget, and its worst hold path is at the fast corner.

Once the latch opened only from the rise of P2 to the rise of P2D (Loop bench with the rotation logic, below), the
constraint changed with it: S and SB are due at the rise of P2D, 2 ns after the rise of P2 opens the latch, and
a decision 3.3 ns after PL is checked at the latch's closing edge. ``logic_flow`` on that RTL (``signoff sim``,
12.5 minutes of wall time and 19.9 CPU minutes) gave setup_slack_ns 0.000 (the borrowing latch again), hold_slack_ns
0.274 and route_violations 0, with P2 to S 1.630 ns, P2 to SB 1.713 ns, the fall of P2 to CODE 1.478 ns and a
slowest output edge of 0.111 ns at the slow corner with the 5% derate, so SB reaches the drivers 0.29 ns before
P2D rises. ``logic_tb`` (failures 0, with its bridges set to these delays) and ``logic_reset`` (unknown_outputs
0) passed on it, and the pointer-wrap patch gave logic_tb failures 83,999 again (78,605 and 5,394).


Loop bench with the rotation logic
----------------------------------

The rotation logic sits between the flash and the element drivers through d_cosim (``spice/titrel.sp``, the
library from ``make logic``). Its bridges use the supply, 0.15 ns edges, 1.5 ns from T to S and SB and 1.0 ns from
the fall of P2 to CODE, until the flow's slow-corner figures replace them. ``loop_post`` reads the level as the
count of selected elements at the fall of P2, and stops without figures unless CODE read at 124.5 ns equals that
count and every element reaches exactly one reference through phase 2 in every measured cycle.

The bench at typ was run on commit 7ebf5cb (the next commit moved d_cosim's 1 ps into its model line and changed
nothing else in the circuit) with
``/usr/bin/time -v signoff sim signoff/titrel.toml loop --corner typ --out build/signoff/loop_typ``. Beside it ran
the same bench on the circuit without the logic (commit 9acf9d4, S wired to T and SB to TB, with that commit's
post script), so both runs shared the machine's load. Both simulate the extracted int1_array and the schematic of
every other block, at trim word -2 with no device noise. The third column is the CI run of 03a6c2b, whose flash
still carried the estimated wire loads (Clean-clone run). The harmonics are those of the cancelled output over the
128 measured cycles, and the run without the logic has them from its record with the same routine.

.. list-table::
   :header-rows: 1

   * - Figure
     - with the logic (7ebf5cb)
     - without the logic (9acf9d4)
     - CI of 03a6c2b
   * - residue_error_mv
     - 0.2978
     - 0.2803
     - 0.279
   * - cancelled_sndr_db
     - 86.88
     - 85.57
     - 87.17
   * - power_mw
     - 2.1371
     - 2.1372
     - 2.141
   * - v2_cm_mv
     - -1.091
     - -1.161
     - -0.98
   * - flash_error_mv
     - 0.714
     - -0.207
     - 0.11
   * - 2nd harmonic (dBc)
     - -88.87
     - -97.77
     -
   * - 3rd harmonic (dBc)
     - -99.80
     - -90.80
     -
   * - time points
     - 38,604
     - 29,320
     -
   * - CPU minutes
     - 73.3
     - 58.8
     - 60 to 61

Every loop row at typ is met with the logic in the loop (residue_typical, residue, loop_typical, loop, power,
v2_common_mode, flash_error and loop_clean), and both checks of the logic held in all 130 cycles that the post
script reads. The cancelled output gained 1.3 dB. Its third harmonic fell by 9 dB, as rotation should do with
the DAC errors that the array's coupling spread left (Harmonics of the cancelled output), but its second harmonic
rose by 8.9 dB to -88.9 dBc and now holds about 63 % of the in-band error power. That rise was not traced. The
residue check rose by 0.018 mV.

The logic makes the bench 25 % slower in CPU time, with 32 % more time points (261 a measured cycle against 198).
The points are added at three places in the cycle. S and SB follow the comparators' reset near the start of phase 1
(53 points within 5 ns of the cycle's start against 29.5), because the latch is open there. The decisions reach
d_cosim and return as S and SB (84 points from 55 to 65 ns against 58). CODE changes and the latch opens at the end
of phase 2 (58 points from 120 to 125 ns against 43). Each change is a bridge ramp whose two ends are breakpoints,
and d_cosim cuts the time step at each of its output changes, because its own delay must stay at 1 ps
(Design failures, Selections lost between d_cosim and the drivers). So the bench misses the aim of staying as fast
as before. At 73 CPU minutes it uses 61 % of its 120-minute time-out, so a machine more than 1.6 times slower
would stop it.

ngspice printed "XSPICE time is behind vtime" 300 times, where d_cosim's model had run up to 0.35 ns ahead of a
time step that was later cut. The checks above show that no selection or CODE was lost in this run.

The latch was then changed to open only from the rise of P2 to the rise of P2D (Design failures, Loop
testbench slowed by the open selection latch). Two 20-cycle runs of the same deck at typ, with the old and the
new latch, ran side by side from ``signoff sim`` with a copy of the configuration pointing at the shortened deck
and no post script. After 5 CPU minutes the old latch had reached 1.25 us and the new one 1.57 us of the 2.5 us.
Over the whole 20 cycles, four of them in reset, the old latch took 548.2 s of user time and the new one 465.9 s.
The new one's record, read by
``loop_post`` over cycles 4 to 19, passed both logic checks (CODE against the count of S, and exactly one
reference an element). The full loop at every corner with the new latch is that of the clean-clone CI run below.

Clean-clone run with the rotation logic
---------------------------------------

``/usr/bin/time -v bash .ci/run`` in a fresh clone of commit e65068a, with an empty HOME and ``CI=true``, on a
machine with ``nproc`` 8 (AMD EPYC), on 2026-12-21: 86 minutes 25 seconds of wall time and 30,667 s
(511 CPU minutes) of user time, with one 20-cycle loop run beside it for its first 9 minutes. int1_array gave
SIGNOFF PASS and titrel SIGNOFF OPEN (exit 0): 33 of 37 spec items and 2 of 3 faults passed, and every failing
item is in ``signoff/pending`` (sndr at fast_hot, v2_common_mode and flash_error at slow_cold,
v2_common_mode_mismatch, and the OTA2 fault that cannot be seen while sndr misses). The planted pointer wrap failed
logic_bench and the planted start-up fault failed bias_startup, as they should.

The loop bench, with the rotation logic in the loop through d_cosim and the latch open from the rise of P2 to the
rise of P2D, took 59.7, 64.8 and 56.5 minutes of wall time at typ, slow_cold and fast_hot (its records' file
times), at about 96 % of a core while it shared the machine, so it is no slower than before the logic (59, 64 and
57 minutes at e7f5847, 60 to 61 at 03a6c2b). At slow_cold the bench used 54 % of its 120-minute time-out, more than the half
that leaves room for a machine twice as slow, so such a machine would stop it there; that is not met. The logic's
benches stayed well inside theirs (logic_tb 44 s of 4 minutes, logic_flow 15 minutes of 45). Every figure is from the schematic with the extracted int1_array and
no device noise. The run without the logic is the CI run of 03a6c2b, whose flash still carried the estimated wire
loads, and at typ also the side-by-side run of 9acf9d4 (above).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ with / without the logic
     - slow_cold with / without
     - fast_hot with / without
   * - residue_error_mv
     - 0.3032 / 0.279 (0.2803 at 9acf9d4)
     - 0.581 / 0.565
     - 0.3715 / 0.366
   * - cancelled_sndr_db
     - 87.30 / 87.17 (85.57)
     - 78.66 / 79.86
     - 89.78 / 84.67
   * - power_mw
     - 2.1365 / 2.141 (2.1372)
     - 1.2598 / not recorded
     - 3.4096 / not recorded
   * - v2_cm_mv
     - -1.123 / -0.98 (-1.161)
     - -8.299 / -8.22
     - +0.266 / +0.20
   * - flash_error_mv
     - 0.104 / 0.11 (-0.207)
     - 13.476 / 13.02
     - 0.073 / 0.52
   * - harmonic2_dbc, harmonic3_dbc
     - -100.3, -95.2 / (-97.8, -90.8)
     - -80.6, -85.3 / not recorded
     - -106.4, -91.8 / not recorded

With the latch window the second harmonic at typ fell to -100.3 dBc from the -88.9 dBc of the first run with the
logic (7ebf5cb, latch open whenever P2D was low), and the third to -95.2 dBc. At slow_cold the second harmonic,
-80.6 dBc, holds most of the in-band error, and cancelled_sndr_db is 1.2 dB below the run without the logic; the
section Harmonics of the cancelled output traced the slow_cold harmonics of earlier runs to the coupling of the
drawn array's virtual grounds and to the second integrator's input, neither of which the rotation shapes. This
run's harmonics were not traced further. The logic checks of
``loop_post`` (CODE against the count of S, and exactly one reference an element through phase 2) held in every
measured cycle at every corner, since each corner printed its figures. ngspice printed "XSPICE time is behind
vtime" 3, 6 and 71 times.

The other benches gave the figures of the CI run of 03a6c2b, apart from the comparator rows, which have values
again with the flash of e4b69fc (sigmas 4.99 to 5.65 mV, 3-sigma thresholds within -25.0 to +8.8 mV), and the
logic's rows (logic_bench 0, logic_reset 0, setup slack 0.000 ns, hold slack 0.274 ns, no route violations). The
datasheet's specification table was generated from this run's output folders.

Clean-clone run of the noise redesign
-------------------------------------

``/usr/bin/time -v bash .ci/run`` in a fresh clone of commit 737f750, with an empty HOME and ``CI=true``, on a
machine with ``nproc`` 8 (Intel Xeon Processor at 2.00 GHz), on 2026-12-21: 87 minutes 18 seconds of wall time
and 31,476 s (525 CPU minutes) of user time. Two loop runs of the next subsection shared the machine for its last
5 minutes, while only the planted OTA2 fault's model runs were left. int1_array gave SIGNOFF PASS and titrel
SIGNOFF OPEN (exit 0): 34 of 38 spec items and 3 of 3 faults passed, and every failing item is in
``signoff/pending`` (sndr_margin at fast_hot, v2_common_mode and flash_error at slow_cold,
v2_common_mode_mismatch). The planted OTA2 cascode fault took the model's sndr to 68.27, 70.74 and 66.40 dB at typ,
slow_cold and fast_hot, so it failed the sndr row at typ and fast_hot.

The loop bench took 58.8, 62.9 and 55.5 minutes of wall time at typ, slow_cold and fast_hot (its records' file
times), against 59.7, 64.8 and 56.5 in the clean-clone run of e65068a, so it is no slower. At slow_cold it used
52 % of its 120-minute time-out, more than half, which is not met. The model bench used 10.15, 13.49 and
13.07 CPU minutes, within its 15. Loop figures are from the schematic with the extracted int1_array and no device
noise, model figures from the model with parameters that its bench simulated at the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 737f750 / e65068a
     - slow_cold
     - fast_hot
   * - residue_error_mv
     - 0.300 / 0.303
     - 0.580 / 0.581
     - 0.360 / 0.372
   * - cancelled_sndr_db
     - 92.15 / 87.30
     - 80.44 / 78.66
     - 83.88 / 89.78
   * - harmonic2_dbc, harmonic3_dbc
     - -93.9, -124.5 / -100.3, -95.2
     - -83.8, -89.7 / -80.6, -85.3
     - -117.1, -88.2 / -106.4, -91.8
   * - power_mw
     - 2.423 / 2.137
     - 1.428 / 1.260
     - 3.867 / 3.410
   * - v2_cm_mv, flash_error_mv
     - -1.24, 0.62 / -1.12, 0.10
     - -8.36, 13.05 / -8.30, 13.48
     - -0.47, 0.36 / +0.27, 0.07
   * - model sndr_db, worst of five draws (sampled noise / white noise)
     - 71.80 / 70.83
     - 73.38 / 72.31
     - 70.67 / 69.71
   * - sndr_draws_db
     - 72.32 to 71.80
     - 73.86 to 73.38
     - 71.15 to 70.67
   * - in band: kT/C of INT1, OTA1, INT2's terms, all (uV)
     - 30.4, 22.2, 22.1, 43.7
     - 25.6, 19.1, 17.5, 36.4
     - 35.0, 24.4, 25.7, 49.8
   * - gain_agreement_pct
     - +0.0068 / -0.0025
     - +0.0267 / -0.0016
     - +0.0221 / +0.0154
   * - int1_fit_residual_uv, distortion1_c2_level
     - 10.1, 8e-5
     - 17.5, -6e-5
     - 11.4, 2.1e-4
   * - overload_dbfs
     - -0.51
     - +0.05
     - +0.04
   * - trim words for a b (five draws)
     - -3
     - -3
     - -4
   * - int1_gain_trimmed, 3 samples (%)
     - -0.23 to +0.25
     - -0.21 to -0.12
     - -0.05 to -0.01
   * - ota1_pm, ota1_hold_pm, ota1_cm_pm (deg)
     - 102.2, 94.2, 63.5
     - 102.0, 95.7, 65.5
     - 102.2, 93.7, 66.9

Over the loop bench's own 128 cycles at trim word -2 with no noise (``build/venv/bin/python -m model.run --params
params.json --word -2 --noise off`` on each corner's parameters from this run), the model gives 92.38, 84.05 and
93.29 dB against the transistor loop's 92.15, 80.44 and 83.88 dB. The model stays within 3 dB of the loop at typ
(0.23 dB) and not at slow_cold (3.6 dB) or fast_hot (9.4 dB). At fast_hot the loop's third harmonic at -88.2 dBc
holds about 7 uV of its 11.3 uV in-band error, while the model bench's fit of the first integrator puts that
integrator's third harmonic at -105.6 dBc, so the loop's third harmonic comes from a stage that the model carries
as linear.

Two loop runs at fast_hot split the change (``signoff sim signoff/titrel.toml loop --corner fast_hot``, schematic
with the extracted int1_array, each in a copy of 737f750 with one file taken back to 99aebd6, run side by side
while the clean-clone run finished). With OTA1 as drawn before and the 110 fF units of the second integrator, the
loop gave 95.43 dB (second and third harmonics -108.7 and -102.6 dBc, power 3.411 mW). With the new OTA1 and the
74.6 fF units it gave 83.19 dB (-100.4 and -89.1 dBc, 3.866 mW). So the third harmonic at fast_hot comes with the
new OTA1 and not with the second integrator's units, and the balance capacitor on VGP is not its source. The model
bench's first-integrator deck at fast_hot does not show it (hd3_dbc -105.6, fit residual 11.4 uV), so it arises
only under the loop's own conditions. The mechanism was not traced. OTA1's slew rate at fast_hot, 62.7 V/us
against 90.3 V/us before, and its hold of V1 while the second integrator samples it in phase 1 are the first
things to look at. The loop rows hold with it, since 83.88 dB is above the 76 dB of loop_clean.

Code-record fit with the input's sampling instant
-------------------------------------------------

The runs of this section were made on 2026-12-22 on a machine with 8 cores (``nproc`` 8, AMD EPYC), with up to
seven single-thread runs sharing it. The loop bench ran on 26dad20 (``signoff sim signoff/titrel.toml loop
--corner CORNER``, schematic with the extracted int1_array and the rotation logic through d_cosim) and took 28.0,
30.0 and 26.1 minutes of wall time at typ, slow_cold and fast_hot; its rows gave the figures of the clean-clone
run of 737f750 to the last digit. ``benches/code_trim.py`` was then run on each record with the fit before and
after the instant term, and each word's gain error is int1_trim's 64-cycle fit at that word on the loop's own
corner and netlists (``gain_error_at`` in ``benches/int1_trim.py``, about 2.2 minutes a word). No run here has
mismatch.

.. list-table::
   :header-rows: 1

   * - Fit, corner
     - a at word -2
     - b
     - leak1 / leak2 (%)
     - residue scale
     - instant (ns)
     - residual (uV)
     - words a b / a
     - gain error at the word for a (%)
   * - no instant, typ
     - 0.49710
     - 1.9946
     - 0.097 / -0.050
     - 8.0500
     -
     - 70.6
     - -4 / -3
     - +0.274
   * - no instant, slow_cold
     - 0.49501
     - 1.9981
     - 0.079 / -0.910
     - 8.1189
     -
     - 126.6
     - -4 / -4
     - +0.904
   * - no instant, fast_hot
     - 0.49611
     - 1.9902
     - 0.148 / 0.143
     - 7.9251
     -
     - 42.6
     - -5 / -4
     - +0.509
   * - instant, typ
     - 0.49882
     - 1.9939
     - 0.099 / 0.229
     - 8.0485
     - -0.526
     - 69.5
     - -3 / -2
     - -0.239
   * - instant, slow_cold
     - 0.50170
     - 1.9939
     - 0.085 / 0.273
     - 8.1079
     - -1.840
     - 119.1
     - -2 / -1
     - -0.629
   * - instant, fast_hot
     - 0.49769
     - 1.9894
     - 0.150 / 0.409
     - 7.9232
     - -0.482
     - 41.4
     - -4 / -3
     - -0.008

int1_trim's fit at the other words on the same netlists: -3 at slow_cold +0.388 %, -2 at slow_cold
-0.123 %. With the instant term a agrees with the first integrator's gain at typ (0.49882 against 0.49881
from -0.239 % at word -2) and fast_hot (0.49769 against 0.49743 from -0.008 % at word -3) within 0.06 %, no leak is
negative, and the words meet int1_gain_code_trimmed at both. At slow_cold a reads 0.47 % high (0.50170 against
0.49938 from -0.123 % at word -2).

Two more loop runs at typ and slow_cold on a copy of ``benches/loop.sp`` that also saves V1, the input pins and
the references show where the slow_cold error lies. Least-squares fits over the same 128 cycles, with the input's
change a cycle as one more column:

.. list-table::
   :header-rows: 1

   * - Equation
     - typ
     - slow_cold
   * - V1[n+1] = p1 V1[n] + a (X[n] - L[n]) + instant term + o1: a at word -2, instant, residual
     - 0.49849, -0.563 ns, 11.7 uV
     - 0.49898, -0.768 ns, 15.0 uV
   * - the same with separate gains for X and L
     - 0.49912 / 0.49828
     - 0.49897 / 0.49899
   * - V2[n+1] = p2 V2[n] + b (V1[n] - L[n]) + o2: b, residual
     - 1.9922, 15.1 uV
     - 1.9929, 75.3 uV
   * - the code-record equation with the measured V2 in place of the level and scaled residue: a, instant,
       residual
     - 0.49916, -0.699 ns, 19.9 uV
     - 0.50092, -1.440 ns, 80.1 uV
   * - residue stage's error, residue / 8 + L - V2, rms
     - 300 uV
     - 580 uV

The first integrator in the loop agrees with int1_trim within 0.1 % at both corners, and its instant, 0.56 and
0.77 ns before the P1 fall, is what the code-record fit's new term stands for. The second integrator's equation
leaves five times the residual at slow_cold. That residual drifts over tens of cycles, and none of V2, V1, L,
their squares and cubes, the input or its change, V2's common mode, the element selections or a polynomial in
time takes up more than a seventh of it. With the instant held at -0.77 ns the code-record fit gives a = 0.49779 at slow_cold (word
-3), and with only the 47 equations whose residues lie within 140 mV it gives 0.49737 (word -3).

Most of it arises while V2 is held. Between the end of phase 2 and the next fall of P1, which the flash and the
residue stage sample, V2 moves by 102 uV rms at slow_cold against 8 uV at typ. A term in V2 (-0.048 %) leaves
47 uV of it, and terms in the change of V2's common mode over the same time (up to 1.59 mV at slow_cold) and in
its product with V2 leave 39 uV. Read at the end of phase 2 instead of at the fall of P1, V2 fits the second
integrator's equation within 52.6 uV at slow_cold (13.1 uV at typ). So the second integrator's amplifier does not
hold V2 at slow_cold to the precision that the fit assumes once the residue stage's and the flash's sampling
capacitors load it in phase 1, and its common mode, which the row v2_common_mode holds open at slow_cold, takes
part. That circuit is not changed here.

The model bench picks its trim words with the same fit on records of 2^14 cycles whose input is exact. At fast_hot
with the instant term (``signoff sim signoff/titrel.toml model --corner fast_hot``) its five draws gave 71.12,
71.00, 70.68, 70.78 and 71.11 dB, so sndr reads 70.68 dB against 70.67 dB in the clean-clone run of 737f750, and
dwa_noise_dbfs -92.46.

Trim word held over temperature and supply
------------------------------------------

int1_trim at the typical process on 26dad20, on the same machine: at 27 C and 1.2 V (``signoff sim
signoff/titrel.toml int1_trim --corner typ``) and at -40 C and 1.14 V (``... --corner typ --at temp=-40 --at
vdd=1.14``), three mismatch samples each, gain errors in %:

.. list-table::
   :header-rows: 1

   * - Sample
     - 27 C, 1.2 V: word 0, chosen word
     - -40 C, 1.14 V: word 0, chosen word
     - -40 C, 1.14 V: at the word chosen at 27 C, 1.2 V
   * - 1
     - -1.287, -3: +0.226
     - -1.239, -2: -0.241
     - +0.272
   * - 2
     - -1.235, -2: -0.231
     - -1.180, -2: -0.178
     - -0.178
   * - 3
     - -1.269, -3: +0.248
     - -1.226, -2: -0.221
     - +0.290

The word chosen at 27 C and 1.2 V and held at -40 C and 1.14 V stays within 0.3 % on all three samples, by 0.010 %
on sample 3, while the word chosen at -40 C and 1.14 V leaves at most 0.241 %.

Clean-clone run of the code-record repair
-----------------------------------------

``/usr/bin/time -v bash .ci/run`` on a clean clone with an empty HOME and CI=true, on the machine of the section
Code-record fit with the input's sampling instant (``nproc`` 8, AMD EPYC), 2026-12-22.

The run of 2fdce9d failed (exit 2, 42 min 11 s of wall time, 15,102 s of user time): every spec row gave its
value and every failing row was in ``signoff/pending``, but the planted OTA2 fault's model runs at slow_cold and
fast_hot stopped on a cut .include line (Design failures, Model bench's deck cut at a long run folder), so that
fault item failed.

The run of bd5fd90 passed (exit 0): int1_array SIGNOFF PASS, titrel SIGNOFF OPEN with 34 of 39 spec items and 3 of
3 faults passed, and every failing item in ``signoff/pending``. It took 44 min 34 s of wall time and 14,985 s of
user time (250 CPU minutes). The loop bench took 32.0, 34.1 and 30.1 minutes of wall time at typ, slow_cold and
fast_hot, of which code_trim took about 2.4 minutes each, so slow_cold used 28 % of its 120-minute time-out. The
loop rows repeat the figures of 737f750 to the last digit. int1_gain_code_trimmed read -0.2389, -0.6289 and
-0.0084 % at the words -2, -1 and -3, with the instant at -0.526, -1.840 and -0.482 ns. The model bench took 5.7,
6.3 and 5.0 CPU minutes and gave sndr 71.82, 73.42 and 70.68 dB. The planted OTA2 fault gave sndr 68.27, 70.34 and
66.40 dB, so it fails the row at typ and fast_hot.
