Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix that went into the
circuit. All were found in ngspice runs, of the schematic unless an entry names the extracted array.

Comparator outputs both pulsed high
  With a strong tail and a weak PMOS latch, the losing latch node fell to 0.52 V and its output inverter glitched
  to 0.77 V. The tail was made weak (1/0.5 um) and the PMOS latch stronger.

Comparator offset sigma of 10 mV
  The NMOS latch gave 7 mV and the input pair 6 mV, found by switching mismatch off device by device. A weak tail,
  4 um2 input devices and a longer PMOS latch brought it to about 6 mV.

Flash kickback on the ladder and V2
  Thirty dual-pair comparators firing straight onto the 6 kOhm ladder pulled the middle taps down by 250 to 330 mV
  and V2 by up to 120 mV, so codes were wrong by up to eight levels. Each comparator input now reaches its gate
  through 20 kOhm with 75 fF to ground, so the kick lands on four matched local nodes.

Reset inverter driving its own input
  ngspice node names ignore case, so an internal node ``rstn`` in the clock buffer was the port ``RSTN``. The
  node was renamed.

Bias leaving its dead state through leakage
  Without its start-up device the beta multiplier still starts from leakage at typ and fast_hot, because its loop
  gain is above one at low current. The start-up device is needed at slow_cold, where the core stays dead. The
  planted fault is caught there and at typ.

V2 common mode pulled down 270 mV by the flash
  In the whole circuit, the charge that 30 comparators draw through their input filters when PL rises pulled V2's
  common mode from 0.6 V to 0.33 V, and OTA2's common-mode loop had not recovered by the end of phase 2. The
  flash now sees V2 through a transmission gate that opens at the fall of P1, so the kick stays on the held node
  and reverses when the comparators reset.

OTA1 gain of 48 dB
  The first cut's 0.5 um mirrors and output stage, with 100 kOhm common-mode resistors, gave 48 dB against 50 dB.
  Lengths of 1 um and 200 kOhm resistors gave 52 dB at typ.

OTA1 outputs far from VCM in reset
  Holding the common-mode control node at the bias level in reset left the shorted outputs at 0.42 V, and a 7 %
  width change moved them to 0.94 V. In reset the controlled half of the loads is now diode-connected and the
  other half is a fixed mirror.

Virtual grounds with no DC level
  With every switch open at the start of a run, the first integrator's virtual grounds had no DC path and the
  operating point did not exist. The array ties them to VCMI while RST is high.

OTA2 common mode 20 mV low
  The replica half of the common-mode sense used other finger widths than the main devices. Matching them brought
  the error under 1 mV.

OTA2 output common mode off by 25 to 35 mV
  The common-mode loop drove the NMOS sinks. It now drives the top PMOS sources, with a replica whose output sits
  near 0.6 V.

OTA2 cascode bias gate at VDD
  The bottom device of the low-voltage cascode bias sat exactly at its reference density, so nothing fixed the
  middle node. A diode over a triode device replaced it.

OTA2 gain of 45 to 48 dB
  The NMOS output resistance of the kit is low at any length, so a plain folded cascode fell short. The sinks are
  now cascoded too, with longer and wider NMOS, for 57 dB at typ.

MDAC output saturating
  With the capacitor top plates on the amplifier input, the level-shift capacitor carried each cycle's change of
  V2. The units now sample with their top plates on VCMI, and the offset is stored on a series capacitor.

MDAC feedback factor lost to the series capacitor
  A 0.5 pF series capacitor against about 1.4 pF of Miller-multiplied input capacitance lost most of the feedback
  factor. The series capacitor is 2 pF.

MDAC memory of the previous residue at slow_cold
  Transmission gates near VCM barely conduct at 1.14 V and -40 C, which left 2.1 mV of error. The level-shift
  and feedback switches are four to eight times minimum, which brought it to 0.39 mV.

MDAC residue compressed at fast_hot
  The folding nodes of OTA2 sat at 0.38 V there. A wider triode device in the folding-node bias lowered them.

MDAC gain 3.5 % low
  OTA2's finite gain in the residue stage left the gain 3.5 % low with the planned 3.75-unit feedback capacitor,
  and mdac_range read 1.15 mV. The feedback capacitor is 3.62 units, so the gain is 8 at typ. This follows
  OTA2's gain, so the model must take the MDAC gain from simulation.

Operating point silently replaced in the .ac benches
  A failed operating point fell back to the transient one with reset still on, so a margin was measured on the
  wrong circuit. The benches use a small shunt conductance, large inductors on floating nodes, and print a
  margin only when the low-frequency phase shows a closed loop.

Operating point of the whole circuit
  The operating point of titrel failed through gmin and source stepping, and ngspice went on from a transient one
  in which OTA2's input common mode fell below 0 V. The loop bench now starts from all nodes at zero with RSTN low
  for four cycles, and the reset ties the virtual grounds to VCMI.

Time step too small in the loop bench
  The supply and the references reached the circuit through 0.5 and 2 Ohm with no capacitance, which left nodes
  with picosecond time constants under every clock edge. The runs stopped at 0.9 to 10.6 us. The bench now
  decouples them as a board would (1 nF on VDD, 100 pF on each reference).

Loop bench stopping with "trouble with node vdd"
  With the trapezoidal method the whole-circuit transient stopped with "timestep too small" ("trouble with node
  vdd", a step of 6e-21 s): at 4.31 us at typ, 3.62 us at slow_cold and 8.31 us at fast_hot, and on gear at
  8.19 us at typ. A run saving every node over the last 60 ns before the typ failure showed both bootstrap
  circuits of the first integrator still in their turn-off 6.8 ns after P1D fell: the top plates at 0.76 to
  0.81 V, 0.4 V below VDD, and the top switches' gates at -0.17 V. At the fall of the clock the top switch
  (``xmtop``) stayed on, because its gate node floated and was kicked below ground, so the gate discharge pulled
  the top plate down with the gate. The precharge switch's well is the top plate, so its source junction to VDD
  was forward biased, and the Newton iteration at VDD failed there. The same circuit alone with 15 switches,
  on gear with a 5 ps step, showed the top plate at 0.70 V, the gates falling 1.6 ns late and 63 uA of
  crowbar current from VDD a bootstrap. A PMOS (``xmrelease``) now pulls the top switch's gate to VDD while the
  clock is low. The top plate then dips only to 1.14 V, the gate falls 0.27 ns after the clock, and the
  bootstrap draws 3.2 uA. Before the bootstrap existed, first-cut runs with trtol=25 had stopped the same way at
  a comparator decision; that case was not examined again.

Bootstrap drawing current from the input with its turn-on on the bottom plate
  To keep the top switch's oxide within VDD (review finding E1), the turn-on device was taken to the bottom
  plate instead of VSS. At the crossed corner slow_hot_bcs, with phase 1 held for 2 us, ``input_track`` then
  found the minus input 1.06 mV above its source (about 20 uA into 50 Ohm) and its units lagging by 1.79 ns,
  against 0.092 ns before. The same change with a looser charge tolerance stopped the trim search on the input
  node. The change was reverted and E1 is open.

Loop bench stopping at a decision with a looser step control
  With the bootstrap repaired, the loop bench at typ stopped with "timestep too small" at 2.18 us with
  trtol=25 and at 18.06 us with trtol=15, and at slow_cold at 0.81 us with chgtol=1e-13. Each stop came within
  a nanosecond after PL rose, with the comparators' drains falling and steps of about 0.15 ns. The loop bench
  keeps trtol and chgtol at their defaults. The device behind the failing Newton iteration in the regeneration
  was not found.

Loop bench over its time-out
  On the repaired circuit the loop bench took more than 60 minutes at typ and slow_cold while seven other runs
  shared the eight cores, and 57 minutes at typ before the bootstrap's turn-on was moved to the bottom plate. A
  tenth of the cycles at typ with a looser charge tolerance cut the time points by a third and the time by a
  quarter, but that setting stopped at slow_cold (above). A raised Newton iteration limit and 1 ns clock edges
  in the bench changed the Newton iterations by less than 2 %. The bench's time-out is now 120 minutes, so that
  it runs at half its time-out, and the plan's 20 CPU minutes a corner is not met.

Start-up fault not caught as a failure
  The start-up measure printed nothing for a bias that never ran, and signoff counts a run with no value as an
  error, not as a failed row, so the planted fault was not caught. A bias that never reaches half its nominal
  current is now reported as not started by the end of the record (20 us after the ramp), which fails the row.

OTA1 loop bench losing its operating point
  After int2_array's reset switches to VCMI were added, the .ac operating point of ota1_loop at typ failed through
  gmin and source stepping, and the integration-phase margin was not measured. A shunt of 100 GOhm on every node
  in place of 1 TOhm brought it back. The margins moved by less than 0.01 degrees against the run before the
  change.

First integrator's input lagging near mid-rail at slow_cold
  The unit's transmission gate (1 um NMOS, 2 um PMOS) passed 0.6 V at 1.14 V and -40 C with almost no overdrive
  on either device. input_track measured a tracking lag of 3.27 ns at 0.6 V against 0.97 and 0.49 ns at 0.475 and
  0.725 V, so a moving input was sampled with an odd-order error (the third harmonic at -61.6 dBc in the first
  cut's slow_cold loop). Each side's 30 input switches are now one 2 um NMOS each whose gate a bootstrap circuit
  drives to the input plus about 0.87 VDD. The lag is 0.044 to 0.049 ns over the same range.

Outer flash thresholds moved by the shared held node
  The signal inputs of all 30 comparators hung on one floating held node while their tap inputs recovered from the
  ladder through 20 kOhm. On the flash level both outer thresholds moved 6 to 8 mV outward, and in the loop
  V2 - level reached +-29 to +-41 mV. Each comparator now holds its own four inputs through a transmission gate
  per input that opens at the fall of P1, and the shared hold switch is gone.

OTA2 sink cascodes in triode
  An operating-point listing showed the sink cascodes with 47 to 53 mV across them at every corner, so they added
  nothing to the folding node's resistance, and the MDAC's loop gain was 29 dB at fast_hot. A wider triode device
  in the sink-cascode bias and a narrower one in the folding-node bias give them 0.11 to 0.14 V.

V2 common mode 26 mV low with the held comparator inputs
  With each comparator holding its own inputs, V2 takes back the 30 comparators' held charge at every rise of P1.
  OTA2's common-mode loop sensed through 50 fF against about 1 pF of controlled gates and recovered over many
  cycles, and v2_cm_mismatch read -26 mV at typ. Sense and refresh capacitors of 200 fF brought it to -8.8 mV.

MDAC gain 2.5 % low at slow_cold with larger common-mode capacitors
  The 200 fF refresh capacitors shared with the outputs in phase 2, the residue stage's amplification phase, and
  at slow_cold the residue no longer settled. The common-mode feedback of both OTA2 copies now shares in phase 1,
  which also brought V2's common mode to within 4.3 mV by cycle 6 and 0.04 mV by cycle 9 after reset.

MDAC gain spread over the corners
  With OTA2 at its present gain the residue stage's gain is 1.0 % high at slow_cold and 1.6 % low at fast_hot for
  a feedback capacitor that is right at typ, and mdac_range read 0.54 mV at fast_hot. The last feedback piece was
  made 15.2 fF so that the gain is centred between those corners.

Drawn array failing DRC around the kit's MOS generator
  With a guard ring and a gate contact at one end only, the generator put the ring 0.07 um from the uncontacted
  gate end (pSD.i, pSD.j). Its Metal2 stubs at w = 0.5 um came 0.118 um from the gate stub (M2.b), and the unused
  gate contacts' Metal2 was under the minimum area (M2.d). The two gate pads of a two-finger device sat 0.08 um
  apart (M1.b). The script keeps both gate contacts, edits each generated cell's Metal2, and fills Metal1 between
  the pads.

Thermometer DAC made nonlinear by the array's buses
  The loop's cancelled output carried the second and third harmonic at every corner (-68.0 and -74.1 dBc at
  fast_hot). In the extracted int1_array, five units a side coupled 1.4 to 2.9 fF into their own top plate against
  about 1.0 fF for the rest, because the top-plate bus was the outermost bus, 1.4 um from the bottom-plate stack in
  which those units' tracks ran beside it for up to 60 um. Without rotation the thermometer-coded DAC turns such
  a spread into harmonics. The DAC error computed from the extracted capacitances and the recorded codes, two
  cycles late, explained all but 15.5 uV of the 80.0 uV of in-band error at fast_hot. The ground bus now lies
  between the top-plate buses and the stack, which brought the spread of the units' coupling from 0.93 to
  0.28 fF.

Virtual grounds with unequal parasitics in the array
  With the DAC's coupling evened out, the loop at typ still gave 73.9 dB, held by a second harmonic at -72.9 dBc.
  The same loop at slow_cold on the array's schematic gave 76.5 dB with the second harmonic at -93.7 dBc, against
  70.2 dB and -74.3 dBc extracted. Each column's tracks ran topp, VGP, topn, VGN, VSS, so VGP lay beside the
  minus top plates (149 fF against 10.5 fF for VGN beside topp) and VGN beside ground (374 fF against 121 fF).
  The plus and minus feedback factors then differed, so a common-mode movement at the virtual grounds can reach
  the differential signal. That path was inferred from the capacitances and was not isolated in a run. With the
  tracks run ground, VGP, topp, topn, VGN, ground (23 fF against 24 fF, 375 fF against 409 fF) the loop met 76 dB
  at every corner, but input_track at ss and 85 C found the minus input's units lagging 1.35 ns against 0.093 ns,
  on that layout alone. The cause was not found. Reverting to the layout with only the bus moved, together with
  INT2's wider input gates, stopped the typ loop in CI with "timestep too small" ("trouble with node vdd") at
  14.3 us, a combination that had not been run through the loop before. The mirrored tracks are back, and
  input_lag_hot is open.

V1's common mode reaching the differential signal
  At slow_cold the model bench's fit of the first integrator left 82 uV rms of code-dependent error, and the loop
  ran 8.5 dB below the model with a second harmonic at -80.6 dBc. V1's common mode moved 7.5 mV rms from cycle to
  cycle, and the fit's residual followed it at -1.05 %. The mirrored tracks of the entry above still give VGN
  49 fF more than VGP to fixed nodes (409 against 375 fF to ground, and 20 fF to VDD on VGN alone), which turns
  about 0.9 % of a common-mode step of the virtual grounds into a differential one. int1 now carries 49.6 fF
  (5.7 x 5.7 um cap_cmim) from VGP to VSS, which took the residual to 11.6 uV at slow_cold and 11.2 uV at typ.
  The loop at slow_cold then gave 80.06 dB against 78.66 dB, with the second harmonic at -83.1 dBc.
  When the array is next drawn, its virtual grounds should be balanced in the layout and this capacitor removed.

Second integrator's input short of V1 near mid-rail at slow_cold
  With the array's schematic the loop at slow_cold still carried a third harmonic at -76.9 dBc. A deck of INT2
  with the flash and residue stage, V1 held at DC, left the bottom plates of units 1 and 30 2.3 to 3.1 mV below V1
  at the end of phase 1 with V1 at 0.6 V on both sides, against a few microvolts with 0.27 V across V1. The
  minimum input gates (0.5 um NMOS, 1 um PMOS) barely conduct there, as the first integrator's did. At 2/4 um
  they leave 2 to 38 uV, the same on both sides.

V2 common mode at slow_cold, common-mode feedback variants
  v2_cm_mismatch without mismatch reads -13.8 mV at slow_cold against +1.0 mV at typ and -0.2 mV at fast_hot.
  OTA2's refresh switches do not finish charging the 200 fF refresh capacitors near mid-rail at slow_cold, so the
  error follows the signal. At four times their width they settle, but their charge on the then floating
  refresh capacitor moved typ to -3.9 mV and fast_hot to -5.5 mV (slow_cold -7.9 mV). Twice the width gave
  -8.9 mV at slow_cold, equal NMOS and PMOS widths +10.7 mV, refresh and share phases swapped -7.3 to -12.3 mV,
  400 fF capacitors -8.7 mV, and half the density in the PMOS tail and bias mirrors -9.8 mV. With a complete
  refresh, the control voltage that phase 1 needs after a large differential step of V2 still differs by up to
  10 mV from the one sampled in phase 2, and about 1 pF of top-source gate against 400 fF of sense capacitance
  multiplies that by 3.5 at V2. No variant was kept, and v2_common_mode stays open at slow_cold.

Top-plate switches at twice their width in LVS
  The kit's MOS generator takes w per finger. The layout script passes w / nf.

Trim search stopping at the input node
  With the bootstrapped input switches and the extracted array, two of the three fast_hot mismatch samples of
  int1_trim stopped with "timestep too small" ("trouble with node inp") at word -2 on trapezoidal integration,
  and sample 1 stopped the same way at word 0 with gear. The bootstrap's 1.2 pF capacitor takes its charge from the
  input at every rise of P1D, through the bench's 100 Ohm source. The device behind the failure has not been found,
  and int1_gain_trimmed is in signoff/pending until it is.

Held-phase input bench measuring a state the circuit never reaches
  ``input_track`` held phase 1 for 2 us with no reset. At ss and 85 C it read a 1.35 ns lag on the minus side that
  grew with the hold, while OTA1's unrefreshed common-mode feedback let its outputs drift to 0.07 V. Clocked, the
  same circuit lags 0.066 ns. The clocked ``input_sample`` replaced it.

Release device's gate against its boosted well
  With the turn-on node held on the bottom plate, the release device's gate fell with the clock while its well,
  the top plate, was still boosted, 1.70 V at typ. Its well is now on VDD.

Boosted gate below VSS in long steps
  On gear at reltol 1e-3 the boosted gate read 3.4 mV below VSS 2 ns after its fall at ss and 85 C, and 0.3 mV at
  reltol 1e-4. The error is numerical, and ``input_sample`` runs at reltol 3e-4.

Clock line lifted above the supply by the bootstrap's start devices
  The bottom plate's rise coupled through 2 um start devices into PH1D and lifted it 0.66 mV above the chip's
  supply node 1.4 ns after its edge. At 1 um it stays below.

Model short of 70 dB at fast_hot
  The model gave 69.65 dB at fast_hot. OTA1 left 88 uV a cycle on the sampling capacitors against 99 uV of kT/C,
  and the second integrator sampled 142 uV of OTA1's noise while it held V1 in phase 1, which the plan's budget had
  not counted. Miller capacitors of 3.4 pF in place of 2.3 pF lowered OTA1's bandwidth from 69 to 49 MHz there and
  brought the model to 70.04 dB, but at slow_cold the integration then no longer settled within phase 2, and the
  transistor fit fell 0.12 % below the model's prediction, outside model_agreement. The change was reverted. Longer
  first-stage loads cost gain and leak more than they saved in noise. The row stays open.

Threshold bench stopping on the supply node
  With wire loads on the comparators and the ladder taps, one of the 60 mismatch runs of ``comparator_offset``
  (slow_cold, sample 13) stopped at its first decision with "timestep too small" and "trouble with node vdd" on
  trapezoidal integration in the CI run of 03a6c2b, so the four comparator rows had no value. On gear that sample
  finished and eleven others matched trap within one bisection step, but sample 17 at slow_cold stopped the same
  way. The comparator's and the ladder's wire loads were taken out again and the bench is back on trap, as it
  passed all 60 runs before. The wire loads wait in ``signoff/pending``.

Rotation over its budget at the slow corner
  Found in the OpenROAD flow, not in ngspice. With the pointer held only in binary, ABC folded its decoding into
  the path from T to the latch, 13 cells deep, and the routed path from T to SB took 2.98 ns at the slow corner
  with the 5% derate against the 2.5 ns budget. Mapping for a shorter period gained only 0.04 ns. The logic now
  also registers the pointer as a one-hot selection at the fall of P2, so each element is one AND-OR of T with
  the selection, and T reaches SB in 2.41 ns.

Selections lost between d_cosim and the drivers
  With d_cosim's output delay at 0.5 ns and the rest of each path's delay in the input bridges, the selections
  that reached the drivers disagreed with CODE from the first cycle after reset, because single elements kept
  their old value after the logic had moved them. In d_cosim's source, when input changes at two instants fall in
  one time step, the second batch of outputs marks every bit that it leaves alone as unchanged, which cancels the
  first batch's changes. A transistor-free deck with staggered decisions lost elements in 15 of 16 cycles at
  0.5 ns, in 14 at 10 ps and in none at 1 ps. The output delay is now 1 ps, so d_cosim cuts the time step at each
  of its output changes and hands out one batch a step. ``loop_post`` fails a record in which CODE differs from
  the count of selected elements.

Loop testbench slowed by the open selection latch
  With the latch open whenever P2D was low, S and SB followed the comparators' reset at the start of phase 1 and
  each staggered decision after PL, and every change came back from d_cosim as a bridge ramp with a cut time
  step. The loop testbench at typ took 73.3 CPU minutes against 58.8 without the logic. The latch now opens only
  from the rise of P2 to the rise of P2D, so S moves once a cycle with every decision in. On 20-cycle runs at
  typ it took 465.9 s of user time where the old latch took 548.2 s.

OTA1's flicker counted as white noise
  The model drew each amplifier's noise as white noise of its per-cycle variance, so an eighth of OTA1's noise
  fell in band. Most of it was flicker of the 48/0.5 um pair and the 16/1 um loads (299 nV/rtHz at 1 kHz at the
  top plates at fast_hot), which no stage shapes. With the sampled spectrum the sndr row read 68.93 dB at fast_hot
  instead of 69.71 dB. OTA1's first stage now runs at 400 uA with a 160/0.75 um pair, 40/1 um loads and 5.8 pF
  Miller capacitors, and the second integrator's units are 110 fF, which gave 70.70 dB at fast_hot.

Third harmonic of the loop at fast_hot with the new OTA1
  With OTA1's larger first stage the loop testbench at fast_hot fell from 89.78 to 83.88 dB (clean-clone run of
  737f750), with a third harmonic at -88.2 dBc. Loop runs with one block taken back put it on OTA1 (83.19 dB with
  the new OTA1 and the old second-integrator units, 95.43 dB with the old OTA1 and the new units). The model bench's
  first-integrator deck shows no such harmonic (-105.6 dBc), so it arises only in the loop. No fix is in yet, and
  the mechanism is not traced. The slew rate, which fell from 90.3 to 62.7 V/us, and OTA1's hold of V1 in phase 1
  are the first suspects. loop_clean still holds with 7.9 dB to spare.

Code-record trim words off the first integrator's gain
  The row int1_gain_code_trimmed, which holds the first integrator at the word that the code-record fit picks for
  a alone on the loop bench's record, read +0.274, +0.904 and +0.509 % at typ, slow_cold and fast_hot (words -3,
  -4 and -4). The fit took the known input at 55 ns, while the sampling capacitors hold it earlier: a fit of the
  loop's own V1 puts the instant 0.56 ns (typ) and 0.77 ns (slow_cold) before 55 ns, so the input read late on a
  moving sine went into a, which came out 0.3 to 0.9 % low. The fit now carries the instant as one more
  coefficient, against the input's change a cycle, and picks -2, -1 and -3 (-0.239, -0.629 and -0.008 %).
  At slow_cold a second error remains in V2. With V1 saved in a loop run, the first integrator's equation leaves
  15 uV at slow_cold and the second integrator's 75 uV (12 and 15 uV at typ); the residual drifts over tens of
  cycles. Most of it arises while V2 is held in phase 1: from the end of phase 2 to the fall of P1, at which the
  flash and the residue stage sample it, V2 moves by 102 uV rms at slow_cold against 8 uV at typ, partly in
  proportion to V2 and partly with V2's common mode, which moves by up to 1.59 mV there and which the row
  v2_common_mode holds open at slow_cold. The fit's instant takes it up (-1.84 ns against -0.77 ns), and a comes
  out 0.5 % high. Three attempts were recorded:
  the instant term (kept; word -1, -0.629 %); a cubic term in the residue for the residue stage's compression at
  the larger residues that slow_cold's flash error brings (no change in a, word -1); and a fit of only the
  equations whose residues lie within 140 mV, 47 of 125 (word -3, +0.388 %, not kept because it rests on a third
  of the record). Fixing the instant in the fit at -0.77 ns leaves a 0.3 % low (word -3), so the second error
  alone moves the word by a step. The row stays open at slow_cold.

Model bench's deck cut at a long run folder
  In the clean-clone run of 2fdce9d the planted OTA2 fault's model runs at slow_cold and fast_hot stopped with
  ".include filename missing": the run folder under the temporary clone made the line that includes the corner's
  header 112 characters long, and the deck writer split it at 110 into a '+' continuation, which ngspice does not
  take for .include. The typ run's shorter folder name kept it whole. The writer now leaves .include and .lib
  lines whole, and a test writes a deck with a 130-character header path.
