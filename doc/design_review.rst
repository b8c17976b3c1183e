Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding
below was shown with a failing case, and the plan was changed as the fix column says. No requirement was eased.
The last column names the run that covers the finding. Where that run is not built yet, the finding waits in
``signoff/pending`` under the part that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An MDAC auto-zero in unity gain forces OTA2's PMOS pair to a 0.6 V input common mode, where it is cut off.
       A reset switch across the first integrating capacitor does the same to OTA1.
     - serious
     - No switch ties an OTA output to its input. OTA2 stores its offset through level-shift capacitors. RSTN
       shorts virtual ground to virtual ground and output to output, so each integrating capacitor keeps
       VCM - VCMI. Fits start 20 cycles after reset.
     - ``mdac_loop`` (az_pm_deg), ``mdac_range``, ``loop``, ``int1_trim``
   * - R2
     - OTA2 at 50 dB in the MDAC (feedback factor 0.105) leaves a 2.9 % static gain error, and the plan's bandwidth
       figures disagreed, so ``mdac_range`` would read 1.1 to 1.75 mV against 1.0 mV.
     - serious
     - OTA2 has at least 56 dB over its swing at every corner and one input gm of at least 0.75 mS at slow_cold.
       The budget carries a line for the gain errors of b and the MDAC.
     - ``mdac_range`` at every corner. The model's report of the MDAC and b errors waits for the model.
   * - R3
     - The switched-capacitor CMFB control node touches only capacitors and gates, so the operating point leaves it
       undefined, and every .ac margin and transient start rests on an arbitrary bias.
     - serious
     - While RSTN is low the CMFB capacitors are tied to their bias, and every transient starts in reset. The .ac
       benches take each control node's DC from a short transient and hold it through a large inductor.
     - ``ota1_loop``, ``ota2_loop``, ``mdac_loop``; ``loop`` starts in reset
   * - R4
     - A late decision, the latch, the rotation and the driver land S after P2D, and a CODE clocked early differs
       from the DAC by one LSB.
     - serious
     - P2D moves to 70 ns. S is held in a latch that closes at the rise of P2D, and CODE and the pointer come from
       that S at the fall of P2.
     - ``logic_flow`` (S and SB due at the rise of P2D at the slow corner with the 5% derate, 1.71 ns after
       the rise of P2 that opens the latch, and T checked at the latch's closing edge), ``logic_tb`` (S held
       while T moves in phase 2), and ``loop`` with the logic in the loop, which reads the level from S at the
       fall of P2 and checks CODE against it
   * - R5
     - In phase 1 OTA1 holds V1 with feedback factor 0.94 while driving INT2's 2 pF, so its margin there is about
       20 degrees below the integration phase's. OTA2 has the same case while the flash and MDAC sample V2.
     - moderate
     - Both phases are measured, with rows ``ota1_hold_pm`` and ``ota2_hold_pm`` of at least 45 degrees.
       ``int1_trim`` carries int2_array as its load.
     - ``ota1_loop``, ``ota2_loop`` (hold_pm_deg), ``int1_trim``
   * - R6
     - The dual-pair comparator's outermost threshold moves about 2.7 mV for each mV of V2 common-mode error, so
       3 mV of error and 3 sigma of offset exceed the 30 mV redundancy.
     - moderate
     - V2's common mode is held within 3 mV of VCM by OTA2's CMFB. ``comparator_offset`` measures comparator 30 on
       the real ladder with V2's common mode 3 mV high, and ``comparator_threshold`` holds mean and 3 sigma.
     - ``comparator_offset``; ``loop`` (v2_cm_mv, a row of the project's own)
   * - R7
     - On a 10 us ramp the bias settles before the ramp ends, so a start time measured from the ramp end is
       negative, and a beta multiplier can start from ramp coupling alone.
     - moderate
     - start_us is max(0, last exit from the 10 % band minus the ramp end). A ramp of 0 holds the dead state by
       .ic at full supply. A planted fault removes the start-up device.
     - ``bias_start`` at three ramps; fault ``bias_no_startup``
   * - R8
     - At the plan's rates CI needed about 257 CPU minutes.
     - moderate
     - Comparator offset by bisection, trim word computed from one fit and confirmed by one more, loop bench at
       most 20 minutes at slow_cold.
     - CI wall time, recorded in the run records
   * - R9
     - Bubbled thermometer codes and a transition encoder read 31; codes 0 and 30 confuse a pointer window; a self
       check written with ``!=`` passes X.
     - moderate
     - CODE is popcount(S), S is T rotated by the pointer, and the bench sweeps every code at every pointer with
       bubbles and compares with ``!==``.
     - ``logic_tb`` (every code 0 to 30 at every pointer, codes 1 to 29 with the top two comparators swapped at
       every pointer, equal use of every element, ``!==`` throughout and a count of checks) and ``logic_reset``;
       the planted pointer wrap at 31 fails ``logic_bench``
   * - R10
     - At 50 dB OTA2 leaves b 1 % low. Nulling a b - 1 instead of a puts a 1 % high, which fails the 0.3 % row.
     - moderate
     - ``int1_trim`` picks the word for a alone. The model's code-record procedure picks the word for a b and
       reports both words.
     - ``int1_trim``; the model's report waits for the model
   * - R11
     - The trim step is 0.52 % of Ci at w = -8, so the best word can leave 0.27 % and only 0.03 % for the fit.
     - moderate
     - The untrimmed error stays within 2 % by design, and the search measures the neighbour word when the
       residual exceeds 0.2 %.
     - ``int1_trim`` (gain_error_untrimmed_pct, gain_error_trimmed_pct)
   * - R12
     - At fast_hot (85 C, cap bcs) a 66.7 fF unit leaves about 0.1 dB of thermal-noise margin.
     - moderate
     - Unit of 7.0 x 7.0 um in both integrators (74.6 fF at typ). The second integrator's unit later grew to
       8.5 x 8.5 um (110 fF) for its sampled noise (G1).
     - ``sndr`` at every corner (model)
   * - R13
     - A sigma of signed offsets passes any constant offset, and an edge from a latch that resolved at the start
       of the ramp passes a broken comparator.
     - minor
     - The bench prints an offset only when each decision came from a latch that started reset and resolved once.
       The mean is held by ``comparator_threshold``.
     - ``comparator_offset``
   * - R14
     - The noise budget left out the residue path and comparator offsets, which widen the flash error 1.3 times.
     - moderate
     - Both terms are budget lines. The model draws offsets at 8 mV sigma and takes the MDAC gain from a short
       simulation of the residue stage.
     - ``sndr``, which waits for the model

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model runs linear loop equations, so sampling-switch and settling distortion of 120 uV would leave every
       row met while the real SNDR is 63 dB.
     - serious
     - The model will take the first integrator's nonlinear error, sampling of a moving input included, from a
       transistor run at each corner.
     - Waits for the model (``signoff/pending``, key ``model``)
   * - S2
     - ``comparator_offset`` assumes V2's common mode is 3 mV off, but nothing measured it under the kickback of 30
       comparators.
     - moderate
     - The loop bench measures V2's common mode while the flash decides, and the row ``v2_common_mode`` holds it
       within 3 mV at every corner, which keeps the assumption of ``comparator_offset`` true.
     - ``loop`` (v2_cm_mv). Mismatch seeds on this figure wait for a shorter bench.
   * - S3
     - The MDAC's OTA2 drives a lighter load than in INT2, so its common-mode loop can be less stable, and no bench
       measured it.
     - moderate
     - ``mdac_loop`` also measures the common-mode loop in both phases, held by the row ``mdac_cm_pm`` (at least
       45 degrees).
     - ``mdac_loop`` (cm_pm_deg)

Review of the first transistor cut
----------------------------------

After the first circuit landed, it was reviewed by a reviewer who had no part in it, working from the
specification, the plan, every leaf and level, the benches and the run records. The findings and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The signal inputs of all 30 comparators hung on one floating held node, which their kick pulled down while
       the tap inputs recovered from the ladder, so the outer thresholds moved outward with the signal.
     - serious
     - Each comparator holds its own four inputs through a transmission gate per input that opens at the fall of
       P1. The shared hold switch is gone.
     - ``comparator_offset``, rebuilt on the flash level with the real clock buffer: comparator 30 (offset_mv)
       and comparator 1 (offset_low_mv, rows ``comparator1_offset`` and ``comparator1_threshold``)
   * - D2
     - ``comparator_offset`` assumed V2's common mode 3 mV high, while the loop read it off by up to 9 mV, and on
       nodes the comparators no longer saw.
     - serious
     - The threshold bench runs comparator 30 with V2's common mode 3 mV above VCM and comparator 1 with it 3 mV
       below. The loop bench reads the common mode on the comparators' held gate nodes just before PL rises,
       against the held reference pair. OTA2's common-mode feedback has 200 fF sense and refresh capacitors that
       share in phase 1.
     - ``comparator_offset``; ``loop`` (v2_cm_mv); ``v2_cm_mismatch`` (row ``v2_common_mode_mismatch``)
   * - D3
     - The cancelled SNDR was 61.4 dB at slow_cold with no device noise, with the third harmonic at -61.6 dBc. The
       input transmission gates passed 0.6 V with almost no overdrive at 1.14 V and -40 C.
     - serious
     - Each side's input switches are NMOS whose gates a bootstrap circuit drives to the input plus about 0.87
       VDD.
     - ``input_sample`` (rows ``input_sampling_distortion`` and ``input_sampling_lag``, in place of the held-phase ``input_track``); ``loop`` (row ``loop_clean``, at least 76 dB)
   * - D4
     - The MDAC's feedback capacitor gave a gain of exactly 8 only at typ, and ``mdac_range`` read 0.71 mV at
       fast_hot.
     - moderate
     - OTA2's sink cascodes were in triode at every corner. Their bias now leaves them 0.11 to 0.14 V, and the
       last feedback piece centres the gain between slow_cold and fast_hot.
     - ``mdac_range`` at most 0.5 mV at every corner, ``mdac_loop``
   * - D5
     - ``ota2_loop`` loaded OTA2 with comparators wired straight to V2, a flash that no longer existed.
     - moderate
     - ``ota1_loop``, ``ota2_loop`` and ``mdac_loop`` instantiate the int1, int2, mdac and flash levels. The int1
       level brings its amplifier inputs out as ports, so that ``ota1_loop`` can open the loop between them and
       the virtual grounds; the level above ties them together.
     - ``ota1_loop``, ``ota2_loop``, ``mdac_loop``

The changes of the first cut, which the review of the first transistor cut covered, were: comparator inputs behind
20 kOhm rppd with 75 fF, a shared V2 hold switch (since removed by D1), the reset tying both integrators' virtual
grounds to VCMI, and the MDAC sampling with its top plates on VCMI and storing OTA2's offset on a 2 pF series
capacitor.

Review of the changes since the first cut
-----------------------------------------

The changes made for D1 to D5 were reviewed by a reviewer who had no part in them, working from the same documents
and the committed circuit. The changes under review were the bootstrapped input switches, the held inputs of each
comparator, OTA2's common-mode feedback (200 fF capacitors, sharing in phase 1), OTA2's bias and the MDAC's
feedback capacitor, and the int1 level's amplifier ports. The reviewer simulated E1, E2, E4, E7 and E8 and found
E3, E5 and E6 by reading and arithmetic. The stress bound of 1.32 V is the reviewer's assumption (the 1.2 V class
plus 10 %), since the kit's model files give none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The bootstrap pulled the top switch's gate to VSS through phase 1 while the top plate sat at the input
       plus about 0.8 VDD, so the top switch's oxide saw 1.85 V at fast_hot with a 0.85 V input, and more than
       1.32 V at typ for any input above about 0.35 V.
     - serious
     - Pulling the top switch's gate to the bottom plate, which is the input during phase 1, kept every
       gate-source, gate-drain and drain-source voltage within VDD outside the clock edges at fast_hot. But at
       the crossed corner slow_hot_bcs ``input_track`` then found the minus input drawing about 20 uA and its
       units lagging by 1.79 ns, so the change was reverted. That bench held phase 1 for 2 us (F3). The turn-on
       node is now held on the bottom plate by an NMOS gated by the boosted gate and started through the bottom
       plate, so nothing joins the input to VSS in phase 1. Every terminal pair stays within the supply outside
       the clock edges and at most 1.58 V at them, at every corner and at slow_hot_bcs.
     - ``input_sample`` (rows ``bootstrap_stress`` and ``bootstrap_stress_edges``) at 85 C at every corner and at
       slow_hot_bcs
   * - E2
     - At the fall of PH1D the bottom-plate switch pulled the bottom plate to VSS while the input device was still
       on, so the input pin dipped by 63 mV at fast_hot behind 50 Ohm and the bottom plate undershot to -0.26 V.
       The sample is not affected, because the top plates open 2 ns earlier.
     - moderate
     - The bottom-plate switch is 1 um instead of 4 um, which halves the dip (32 mV at fast_hot, 26 mV at typ).
       The undershoot (-0.26 V) remains. Discharging the gate before the bottom plate is released would remove
       both and is open.
     - the same testbench; open in ``signoff/pending`` under ``design_review_findings``
   * - E3
     - ``input_track`` holds PH1 high and raises PH1D once, so it never exercises the bootstrap's turn-off,
       recharge, stress or input kick, and it ramps only between 0.45 and 0.75 V.
     - moderate
     - ``input_sample`` clocks the first integrator from reset with a full-scale 500 kHz input and prints the
       sampling error's harmonics, each side's lag, the bootstrap's largest terminal pairs and the input kick at
       turn-off.
     - ``input_sample``
   * - E4
     - V2's common mode under mismatch comes mainly from OTA2's common-mode replica. Its output branch carries
       the 3 uA difference of a 13 uA sink and a 10 uA tail, so their mismatch reaches the bias about 4.3 times
       over, and the switched-capacitor feedback passes the replica's error to V2 one to one. Sample 2 at typ
       read -5.3 mV with the replica's mismatch and +0.3 to +1.3 mV without it (cycle 12 apart).
     - moderate
     - A larger replica or a common-mode sense with gain. A replica of four times the area brought sample 2 to
       -1.2 mV but moved sample 1 from +3.1 to +4.8 mV at cycle 12 (see E8), so it was not kept. Open.
     - ``v2_cm_mismatch`` (row ``v2_common_mode_mismatch``, pending)
   * - E5
     - ``v2_common_mode`` had no value at any corner while the loop bench stopped, and ``v2_cm_mismatch`` runs at
       typ only.
     - moderate
     - The loop bench runs to its end again at every corner, so ``v2_common_mode`` is read at all three.
     - ``loop``
   * - E6
     - OTA2's gain of at least 56 dB at every corner, which the plan requires, is printed by no row. The MDAC's
       loop gain at 100 kHz in ``mdac_loop`` is 37.1, 40.1 and 32.7 dB (typ, slow_cold, fast_hot), which at a
       feedback factor near 0.105 puts OTA2 near 52 dB at fast_hot, and the feedback capacitor of 3.61 units
       instead of 3.75 makes up for it.
     - moderate
     - Raise OTA2's gain (longer cascodes or gain boosting), return the feedback capacitor to its ratio value,
       and print the gain as a row. Open.
     - open in ``signoff/pending`` under ``design_review_findings``
   * - E7
     - At the bootstrap's turn-off the top plate fell below VDD (to 0.99 V at fast_hot), forward-biasing the
       sources of the devices whose well is the top plate.
     - minor
     - Not fixed. The top plate falls to 0.94, 0.88 and 1.00 V (typ, slow_cold, fast_hot) with a 0.85 V input,
       for under 2 ns.
     - open in ``signoff/pending`` under ``design_review_findings``
   * - E8
     - In ``v2_cm_mismatch`` cycle 12 stands apart in every run (+3.1 mV against +0.6 to +1.0 mV in sample 1),
       and only the signal gates move. The bench saves no V2 node, so it cannot tell whether V2 moves or the
       hold switches inject charge that depends on V2, and it reads cycles where V2 is far from the outer
       thresholds.
     - moderate
     - A run of the bench with V2 saved (samples 1 and 2 at typ) showed V2's own common mode, read at 54 ns
       before the hold opens, 1.8 to 2.0 mV higher in cycle 12 than in the cycles beside it. Cycle 12 follows a
       differential step of V2 of 440 to 500 mV, and the held gates follow V2, so the hold switches add nothing
       that depends on the cycle. OTA2's common-mode recovery after a large differential step is left open.
     - ``v2_cm_mismatch``; open in ``signoff/pending``

Changes after the second review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Shown by
   * - A PMOS releases the bootstrap's top switch gate to VDD while the clock is low.
     - The top plate followed the gate down at turn-off and the loop bench stopped (Design failures).
     - ``loop`` at every corner; bootstrap testbench
   * - The bootstrap's bottom-plate switch is 1 um.
     - E2
     - scratch bootstrap testbench; ``input_track``; ``loop``
   * - ``comparator_offset`` bisects in nine steps instead of twelve.
     - cost; the threshold stays within 0.16 mV
     - ``comparator_offset``

These changes are small repairs inside the reviewed blocks and have had no review of their own.

Review of the second landing
----------------------------

After the corners work landed (bootstrapped input switches, each comparator holding its own inputs, OTA2's
common-mode feedback in phase 1, the drawn and extracted int1_array), a reviewer who had no part in it read the
specification, the plan, every leaf and level, the benches, the run records and the extracted array. It hunted
faults where the work still to come (the model, the code-record fit, the rotation logic in the loop through
d_cosim, the bootstrap's oxide stress) meets the landed circuit, by reading and hand calculation, including the
installed Verilator shim of ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - titrel wires SB to the flash's TB. Once S is T rotated, code 20 at pointer 5 connects elements 21 to 25 to
       both references and leaves elements 1 to 5 floating at the sampled input, a feedback error of Vin/6 that
       is not shaped. Only pointer 0 is right.
     - serious
     - The rotation logic drives SB = ~S from the same latch, and titrel wires SB to it.
     - ``logic_tb`` checks SB === ~S in every cycle. ``loop``: its post script stops without figures unless every element reaches exactly one reference
       through phase 2 in every measured cycle (``tests/test_loop_post.py`` with an element on both references)
   * - F2
     - ngspice's Verilator shim writes input bit (msb - index), while Verilator stores a [30:1] port with bit 1
       at bit 0, so T30 is lost and S1 never reaches SPICE. Icarus never goes through the shim.
     - serious
     - The module that d_cosim loads has zero-based ports, and its bridges drive the supply with the routed
       logic's edges and delays. The shim also shifts a C int (1 << bit), so a port wider than 31 bits loses its
       upper bits, and the 33 inputs and 65 outputs cannot be one vector each on the Verilog side. The module
       has five ports of at most 30 bits, which the shim lays end to end, so d_cosim still sees one input vector
       and one output vector.
     - ``make logic`` checks the port order in vlnggen's headers. ``logic_tb`` runs every code at every pointer
       through d_cosim with the bridges and no transistors and checks the outputs on the SPICE side (5,580
       checks). ``loop`` checks CODE against the count of selected elements in every measured cycle
   * - F3
     - ``input_track`` held phase 1 for 2 us without a reset, 36 times a phase. At ss and 85 C it read OTA1's
       outputs at 0.068 V on an operating point from the transient fallback, and a lag that grew with the hold.
       On that state one layout and one bootstrap fix were reverted.
     - serious
     - ``input_sample`` replaces the held-phase bench: reset, the clock buffer's phases, the int2 level as load and
       a full-scale 500 kHz input, read at the fall of PH1. Clocked, the circuit that the held bench failed lags
       0.066 ns on the minus side at ss and 85 C. The held-phase rows went, and the bootstrap fix of E1 came back
       in the classic form.
     - ``input_sample`` at 85 C at every corner (rows ``input_sampling_distortion``,
       ``input_sampling_side_distortion``, ``input_sampling_lag``, ``bootstrap_stress``,
       ``bootstrap_stress_edges``) and at the crossing slow_hot_bcs (``make crossings``)
   * - F4
     - The residue's gain G enters the reconstructed V2, so a code-record fit that assumes G = 8 returns b
       biased by about (8 - G)/8 and a by the opposite amount. At fast_hot (G 1.3 % low) the word for a alone
       came out about three steps off.
     - moderate
     - The code-record fit carries the residue's scale as a coefficient of its own (``model/coderecord.py``).
     - ``tests/test_coderecord.py``: a synthetic record with the residue gain 1.3 % low and 1.3 % high returns
       the known a, b and leaks within 0.05 %
   * - F5
     - CODE registered at the fall of P2 is valid only at about 124 ns, after the bridges and the d_cosim step,
       so a level read from it at 121 ns is one cycle old.
     - moderate
     - The loop bench reads the level as popcount(S) held at the fall of P2 and checks that CODE read at
       124.5 ns equals it in every measured cycle.
     - ``loop`` (residue_typical, residue), and ``tests/test_loop_post.py`` with CODE one cycle late

The rotation logic as built differs from the plan in one point that no review has read yet. The latch that holds
S opens only from the rise of P2 to the rise of P2D, not all the time that P2D is low, because S following the
comparators' reset and each staggered decision made the loop testbench a quarter slower (Design failures, Loop
testbench slowed by the open selection latch). A decision later than the rise of P2 still passes until the latch
closes. The new case to break is the 2 ns from the rise of P2 to the rise of P2D, which must hold the latch, its
output and the drivers' input. ``logic_flow`` holds S and SB to the rise of P2D at the slow corner with the 5%
derate, and ``loop`` checks in every measured cycle that each element reaches exactly one reference through
phase 2 and that CODE equals the count of S.

Review of the third landing
---------------------------

After the model, the code-record fit, the bootstrap repair and the rotation logic in the loop landed (99aebd6), a
reviewer who had no part in them read the specification, the plan, the changed leaves, benches, scripts and run
records, and worked by reading, hand calculation, one .noise run of OTA1's first stage and the project's own fit
on synthetic records.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model folded OTA1's noise into one white variance a cycle, so an eighth of it landed in band, while most
       of it is flicker of the input pair and loads, which nothing in the first integrator shapes. At fast_hot the
       model read 69.71 dB where the sampled spectrum gives about 69 dB.
     - serious
     - Each amplifier's noise enters the model as a seeded sequence whose spectrum is the sampled .noise spectrum
       at the node that carries it away. OTA1's first stage was then sized for flicker by area and for thermal
       noise by its Miller capacitance with its gm, and the second integrator's units grew to 110 fF (Run records,
       OTA1 and the second integrator for noise).
     - ``tests/test_model_noise.py`` (a low-frequency sequence at OTA1 reaches the cancelled output within 10 %, a
       white one of the same variance an eighth of it); ``model`` at every corner (rows ``sndr`` and
       ``sndr_margin``)
   * - G2
     - The clean-clone run of e65068a took 86 minutes of wall time and 511 CPU minutes, and the loop 64.8 minutes
       at slow_cold against its 120-minute time-out, so a runner 1.85 times slower gives no loop value there.
     - moderate
     - No bench gets slower, and every landing records the clean-clone user time and each loop corner's wall
       time.
     - the clean-clone section of the run records of each landing
   * - G3
     - The code-record fit reads the input at 55.0 ns with no sampling-instant term, and the top plates open a few
       hundred picoseconds later. A record sampled 0.5 ns late reads a 0.33 % high and moves both words by one.
     - moderate
     - The fit carries the input's sampling instant as one more coefficient, against the input's change a cycle.
       On the loop's records it reads the instant 0.5 to 1.8 ns before 55 ns, so the sample is early, not late.
     - ``tests/test_coderecord.py`` (a, b and both leaks within 0.05 % from records held 0.5 ns early and late);
       row ``int1_gain_code_trimmed``, met at typ and fast_hot and open at slow_cold in ``signoff/pending``
   * - G4
     - The boosted gate drives the 30 input switches a side in int1_array, whose bulk is VSS, to 1.75 to 1.80 V at
       85 C, and the stress rows read only the bootstrap subcircuit.
     - moderate
     - The stress check covers every device that the boosted gate drives.
     - open in ``signoff/pending`` under ``design_review_findings``
   * - G5
     - bootstrap_stress divides by the bench's supply source, so a clock-driven gate equal to the supply passes only
       by the drop across the bench's supply resistor.
     - moderate
     - The ratio is taken against the IP's own VDD node at the same instant.
     - open in ``signoff/pending`` under ``design_review_findings``
