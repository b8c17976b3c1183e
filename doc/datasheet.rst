Titrel datasheet
================

Titrel is the modulator front end of a cascaded sigma-delta pipeline ADC for a wideband digital radio receiver,
built on IHP SG13G2. A second-order switched-capacitor loop with a 31-level quantizer runs at 8 MHz with 8x
oversampling, which gives a 500 kHz signal band. The loop's 5-bit flash is also the first pipeline stage, and a
residue stage of gain 8 passes the flash error to the receiver's 12-bit back end. The receiver adds the loop code,
delayed, to the back-end code filtered by (1 - z^-1)^2. The flash error cancels as long as the loop's noise
transfer function equals that filter. Titrel gets this match from a 4-bit trim of the first integrator's gain
rather than from high amplifier gain.

The clocks, the references and the back end are outside the IP. Every analog block is a transistor-level SPICE
subcircuit on the PDK's sg13_lv MOS, cap_cmim and rppd devices and its standard cells. The first integrator's
capacitor array is drawn in Magic and simulated extracted wherever it appears.

Architecture
------------

.. figure:: blocks.png

   Block diagram of the titrel level (a drawing made by ``scripts/datasheet_figures.py blocks``).

Both integrators delay by one cycle, with I = z^-1 / (1 - z^-1). The first samples the input on its 30-unit DAC
array, so input and feedback share one gain. The second samples V1 on its own 30-unit array in the same way.

.. code-block:: text

   V1 = a I (X - Y)      V2 = b I (V1 - Y)      Y = V2 + Q      a = 0.5, b = 2

This gives a signal transfer function of z^-2 and a noise transfer function of (1 - z^-1)^2. The flash compares
V2 with 30 thresholds at (2k - 31)/60 V differential (k = 1 to 30, a step of 33.3 mV) and returns the level
Y = (2n - 30)/60 V for n decisions high. The residue stage passes 8 (V2 - Y) to the back end, which spans about
133 mV each way, and 373 mV with 30 mV of threshold error.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - int1
     - Bootstrapped NMOS input switches, OTA1 (two-stage Miller amplifier with PMOS inputs and switched-capacitor
       common-mode feedback) and int1_array, the drawn array of 30 DAC units of 74.6 fF a side and an integrating
       capacitor of 60 units that includes the trim bank.
   * - int2
     - OTA2 (folded cascode with the same common-mode feedback) and int2_array, 30 units of 110 fF a side
       sampling V1 and serving as DAC, and 15 units integrating.
   * - flash
     - A ladder of 60 equal rppd segments from VREFP to VREFN and 30 StrongARM comparators. Each comparator holds
       its own signal and reference inputs from the fall of P1.
   * - mdac
     - A second OTA2 and mdac_array (30 units of 25 fF a side), which stores the amplifier's offset in phase 1
       and amplifies the residue in phase 2.
   * - rotation logic
     - ``titrel_rotation`` (SystemVerilog), which selects the DAC elements by data-weighted averaging.
   * - dac_driver
     - One driver an element, which gates S and SB with P2D and drives that element's switches in the three arrays.
   * - bias
     - Constant-gm beta multiplier on an rppd resistor with a start-up circuit, and the mirrors to every amplifier.
   * - clock_buffer
     - Standard-cell buffers for P1, P1D, P2, P2D, PL and RSTN, so that the clock power is drawn from VDD.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
   * - INP, INN
     - input
     - Analog input, differential around VCM
   * - VREFP, VREFN
     - input
     - DAC and ladder references, 0.85 V and 0.35 V
   * - VCM
     - input
     - Output common mode of both integrators and of the residue, 0.6 V
   * - VCMI
     - input
     - Input common mode of the amplifiers, about 0.2 V
   * - P1, P1D, P2, P2D
     - input
     - Non-overlapping phases, each D version switching about 2 ns after its phase
   * - PL
     - input
     - Comparator clock, the comparators evaluate while it is high
   * - RSTN
     - input
     - Active-low reset of the integrators, the common-mode feedback, the rotation pointer and CODE
   * - TRIM[3:0]
     - input
     - First-integrator trim word, two's complement, static
   * - RESP, RESN
     - output
     - Residue to the back end, valid at the end of phase 2
   * - T[30:1]
     - output
     - Flash decisions, thermometer coded, valid from about 3 ns after the rise of PL until the next P1
   * - CODE[4:0]
     - output
     - Flash level 0 to 30, registered by the rotation logic at the fall of P2

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 8 MHz (125 ns period)
   * - Signal band
     - 500 kHz (8x oversampling)
   * - Full scale
     - 1 V peak-to-peak differential, so -6 dBFS is 0.25 V amplitude
   * - References
     - VREFP 0.85 V, VREFN 0.35 V, VCM 0.6 V, VCMI about 0.2 V, each decoupled off the IP
   * - Residue load
     - The back end's sampling capacitors, 0.5 pF a side in the testbenches

The rows are held at the three corners below, unless the table gives fewer. The crossed corners of the run
records (section Crossed corners) are run outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, bipolars
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.26 V
     - 85 C
     - bcs

Timing
------

.. figure:: timing.png

   The phases of one cycle (a drawing made by ``scripts/datasheet_figures.py timing`` from the sources of the loop
   testbench, no simulation).

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - Signal
     - Rises (ns)
     - Falls (ns)
     - Action
   * - P1
     - 0
     - 55
     - The first integrator samples the input, and the second samples V1. The residue stage takes its sample of
       V2 and each comparator holds its inputs at the fall.
   * - P1D
     - 0
     - 57
     - The sampling phase's bottom-plate switches, the bootstrapped input switches among them, open at the fall,
       2 ns after the top plates.
   * - PL
     - 58
     - 125
     - The comparators evaluate after the sample, so their kickback does not reach the stored residue. They
       stay regenerated until the next P1.
   * - P2
     - 68
     - 121
     - Both integrators integrate and the residue stage amplifies. CODE and the rotation pointer are registered
       at the fall.
   * - P2D
     - 70
     - 123
     - The DAC elements switch to their references. The latch of S, open since the rise of P2, closes at the
       rise.

The loop testbench drives each clock through 50 Ohm with 0.3 ns edges. RSTN low shorts both integrators' virtual
grounds together and their outputs together, ties the common-mode feedback capacitors to their bias, and clears
CODE and the rotation pointer. The loop testbench holds RSTN low for four cycles, and the trim fits start 20
cycles after it rises.

The residue and CODE of one cycle belong together. The back end samples RESP and RESN at the end of phase 2, and
CODE changes at the fall of P2 to the level that the DACs and the residue stage used in that phase. A comparator
that resolves late can still change T in phase 2, but the elements were fixed at the rise of P2D, so the late
decision stays inside the 30 mV of redundancy that the residue stage covers.

Rotation logic
--------------

The logic (``rtl/titrel_rotation.sv``) sits between the flash decisions T and the element selections S of the
DAC drivers. It rotates the elements by data-weighted averaging, so that each element is used equally often and
the mismatch of the DAC units is shaped out of the signal band.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - p2, p2d
     - input
     - P2 and P2D
   * - rstn
     - input
     - RSTN, asynchronous, clears CODE and the pointer
   * - t[29:0]
     - input
     - Flash decisions, t[i] from comparator i + 1
   * - s[29:0], sb[29:0]
     - output
     - Element selections and their complements, both from the same latch
   * - code[4:0]
     - output
     - CODE

S is T rotated by a 5-bit pointer, so s[i] takes t[(i - pointer) mod 30]. With n decisions high, the selected
elements are the n elements from the pointer on, wrapping round after the last. The rotated word passes through a
latch that is transparent from the rise of P2 to the rise of P2D, so S and SB change once a cycle, with every
decision in, and hold while the elements drive the arrays. At the fall of P2, CODE takes the number of ones in S and the pointer advances by that number, modulo 30.
Because CODE counts ones rather than decoding an edge, a bubble in the thermometer word changes the selected
elements but not the level.

SB is the complement of S from the same latch, and titrel wires SB to the drivers' negative selections. The
version that ngspice loads through d_cosim (``rtl/titrel_rotation_cosim.v``) has zero-based ports of at most 30
bits, which d_cosim sees as one input vector and one output vector.

None of the plotted testbenches instantiates titrel, so none of their figures depends on the logic. The loop
testbench runs the logic through d_cosim with Verilator between the flash and the element drivers, and the model
rotates its elements as the logic does.

Trim
----

The trim word TRIM[3:0] is a two's complement number w from -8 to 7 that sets the first integrator's integrating
capacitor to 60 Cu (1 + 0.005 w), with Cu the 74.6 fF unit. The first integrator's gain is therefore
a(0) / (1 + 0.005 w), where a(0) is its gain at w = 0. A step changes the capacitor by 0.52 % of its value
at w = -8 and by 0.48 % at w = 7. The bank consists of 15 units of 0.3 Cu in binary groups of 1, 2, 4 and 8,
placed common-centroid with dummies. The group of 8 is connected when TRIM3 is low, so w = 0 gives 60 Cu. A group that is
off keeps its top plate on the virtual ground and its bottom plate on VCM.

The word is found in one of two ways. The 0.3 % row holds for a word chosen at the temperature and supply of use.
A word chosen at 27 C and 1.2 V and then held at -40 C and 1.14 V left +0.272, -0.178 and +0.290 % on three
typical samples, inside 0.3 % by as little as 0.010 %, where a word chosen there left at most 0.241 % (Run records,
section Trim word held over temperature and supply). So the word is chosen again when the temperature or the
supply changes.

With access to V1, as in the transistor testbench ``benches/int1_trim.py``, a known input and DAC pattern is
applied for 64 cycles from 20 cycles after reset, and V1[n+1] = p V1[n] + g (X[n] - D[n]) + o is fitted at w = 0.
The word that brings g nearest to 0.5 is computed from that fit and measured. When the gain error left at that
word exceeds 0.2 %, the neighbouring word is measured too, and the better one is kept.

In the receiver, from the codes alone, the code-record fit (``model/coderecord.py``) takes a record of a known
input X, the flash level and the back-end code, and fits a, b, both integrators' leaks, an offset, the residue's
scale and the input's sampling instant to the loop equations with V2 rebuilt as the level plus the scaled residue.
The instant is the time, in cycles, from the moment at which X was taken to the one at which the sampling
capacitors hold the input, fitted against the input's change a cycle, (X[n+1] - X[n-1]) / 2. A fitted instant
beyond a quarter cycle means that X and the codes are misaligned, and the fit refuses the record. It returns the
word that brings a b nearest to 1, which cancellation needs, and the word that brings a alone nearest to 0.5. The
two differ by b's gain error, typically by one step. A record is a text file with the title line ``titrel code
record``, the lines ``cycles N``, ``back_end_bits 12`` and ``back_end_span 1`` (in volts), the column line ``x code
residue_code`` and one line a cycle. ``python -m model.coderecord --record FILE --word W`` prints the fit, the
instant in ns at the 8 MHz clock and both words for a record taken at word W.

On the loop testbench's records (128 cycles of a -6 dBFS 125 kHz sine at word -2 with X taken at 55 ns,
transistors with the extracted int1_array, no mismatch; Run records, section Code-record fit with the input's
sampling instant) the fit puts the instant 0.53, 1.84 and 0.48 ns before 55 ns and picks -2, -1 and -3 for a alone
at typ, slow_cold and fast_hot. int1_trim's fit at those words gives -0.239, -0.629 and -0.008 %. The code-record
trim therefore meets the 0.3 % row at typ and fast_hot and fails it at slow_cold, where an error in V2 that the
loop equations do not carry makes a read 0.47 % high; the word -2, which int1_trim's fit puts at -0.123 % there, is
one step away. The row int1_gain_code_trimmed holds the gain at the code-record fit's word and stays open at
slow_cold.

.. figure:: int1_trim.png

   First-integrator gain error against the trim word at typ without mismatch (transistors, schematic with the
   extracted int1_array, run int1_trim_typ below). The points are the fits that the trim search made, and the line
   is the error that each word would leave according to the fit at w = 0.

Performance
-----------

The performance figures come from three sources, and each figure and table entry says which. A figure from
transistors is simulated on the schematic, with the extracted int1_array wherever the first integrator appears.
A figure from the model comes from the Python model of errors and noise (``model/``), whose testbench takes its
parameters from transistor simulations at the same corner. Its noise is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient, so kT/C is computed as white noise and each
amplifier's share is drawn with the sampled spectrum that .noise gives at the node that carries it away. Flicker
noise therefore stays in band.

.. figure:: model_spectrum.png

   Spectrum of the cancelled output at -6 dBFS and 125 kHz at typ after trim, with DAC mismatch, comparator
   offsets and noise, on the worst of the model testbench's five draws (model, run model_typ below).

.. figure:: model_sndr_level.png

   Cancelled SNDR against input level at typ, on the same draw and trim word as the spectrum (model, run
   model_typ). The first integrator's distortion terms are those fitted at -6 dBFS. Each integrator clips at its
   amplifier's output range measured at the corner and the residue at the residue stage's range, so the curve
   shows where the loop overloads.

.. figure:: bias_start.png

   Bias current on the supply ramps of the start-up testbench at typ (transistors, schematic, run
   bias_start_typ). With no ramp the supply starts at full value and the bias starts from its dead state, so only
   the start-up circuit can start it.

.. figure:: int1_array.png

   The drawn int1_array, a picture by ``make layout`` of the GDS that ``layout/int1_array.tcl`` draws, unchanged
   since commit cf6b9d5 (layout, no simulation).

The runs behind the figures:

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Run
     - Command
     - Commit
   * - model_typ
     - ``signoff sim signoff/titrel.toml model --corner typ``
     - 479fb59
   * - int1_trim_typ
     - ``signoff sim signoff/titrel.toml int1_trim --corner typ --samples 0``
     - 8818726
   * - bias_start_typ
     - ``signoff sim signoff/titrel.toml bias_start --corner typ``
     - 8818726

The runs were made on 2026-12-21 in ngspice 45 with the PDK's models, one after another by ``make datasheet-runs``
on a machine with 8 cores (Intel Xeon at 2.00 GHz), beside two loop testbench runs. The two commits hold the same
circuit and testbenches, and 8818726 differs from 479fb59 only in the plotting script and the documents. The model
run took 11.1 CPU minutes and printed the same sndr_db, 71.80 dB, as the clean-clone CI run of commit 737f750 at
typ.

``make datasheet-runs`` makes these runs one after another and labels each folder with its command and commit,
and ``make datasheet`` draws the plots from those folders and generates the table below.

Specification table
~~~~~~~~~~~~~~~~~~~

The table lists every row of the sign-off configurations with its limit, its figure at each corner and where the
figure comes from. A dash marks a corner that the row does not hold. Rows that take mismatch samples give the
range of their samples, or the statistic that the row holds. The status is the verdict that ``signoff`` gave in
the runs listed under the table, which holds only at the corners run where the runs left corners out, and
"pending" means that the row stands in ``signoff/pending``. The table is
generated by ``scripts/spec_table.py`` from the configurations, the pending list and each run's ``values.csv``.

The table below was generated from the clean-clone CI run of commit bd5fd90 (``.ci/run``, 2026-12-22), with
``scripts/spec_table.py`` reading that run's output folders. In it the loop testbench ran the rotation logic
through d_cosim.

.. include:: spec_table.rst

Open items
----------

The rows and parts that are not met or not built stand in ``signoff/pending``, each with its figure and its
cause, and CI prints that list. At the commit of this datasheet they are:

- the project's own 71 dB margin on the model's SNDR at fast_hot (70.68 dB), after three recorded attempts on
  OTA1 and the second integrator
- V2's common mode at slow_cold with the flash error that follows from it, and V2's common mode with mismatch at
  typ
- the first integrator's gain at the code-record fit's word at slow_cold (-0.629 %), after three recorded attempts
- six findings of the design reviews (E2, E6, E7 and E8 of the review of the changes since the first cut, G4 and
  G5 of the review of the third landing)
- the flash's estimated wire loads, which were taken out again when a comparator mismatch run stopped with them
- the installed d_cosim shim of ngspice, which limits a port to 31 bits and drops output changes within one time
  step (a 'tool:' row), for which loop_post's check of CODE against the selected elements stands in

In the clean-clone CI run of bd5fd90, on a machine with 8 cores (``nproc`` 8, AMD EPYC), the loop testbench took
32.0, 34.1 and 30.1 minutes a corner (typ, slow_cold, fast_hot, with about 2.4 minutes of code_trim's measurement
in each), over the 20 minutes that the project aims at, and the whole run took 44.6 minutes of wall time and 250 CPU
minutes, about 1.7 times the CPU time that CI should use. The clean-clone run of 737f750 on an 8-core Intel Xeon at
2.00 GHz took 87 minutes and 525 CPU minutes, so figures vary by about two between machines.
