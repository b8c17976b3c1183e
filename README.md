# Titrel

Titrel is the modulator front end of a cascaded sigma-delta pipeline ADC for a wideband digital radio receiver, on
IHP SG13G2. A second-order switched-capacitor loop with a 31-level quantizer runs at 8 MHz with 8x oversampling for
a 500 kHz band. Its 5-bit flash of 30 StrongARM comparators is also the first pipeline stage, and a gain-8 MDAC
hands the flash error to the receiver's 12-bit back end. The receiver adds the delayed loop code to the back-end code
filtered by (1 - z^-1)^2, so the flash error cancels while the loop's noise transfer function equals that filter.
Instead of the amplifier gain that exact cancellation would need, the first integrator carries a 4-bit trim of its
integrating capacitor (0.5 % steps, -4 % to +3.5 %), set by pins.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, cap_cmim and rppd devices and its standard
cells. The first integrator's capacitor array is drawn by a Magic script from the kit's generators and simulated
extracted wherever it appears. Clocks, references and the back end come from the testbench.

A Python model of errors and noise (`model/`) runs the loop's difference equations with both integrators' gains
and leaks, the residue stage, the comparators' thresholds, DAC unit mismatch with data-weighted rotation, the back
end's quantization, the first integrator's nonlinearity and per-cycle kT/C and amplifier noise. Its bench takes
every parameter from transistor simulations that it runs at its corner. A code-record fit recovers the loop's
coefficients and the residue's scale from what the receiver sees (the flash level and the back end's code with the
known input) and picks the trim word for a b and for a alone. The noise is an estimate from .noise, because ngspice
has no periodic noise analysis and its devices are silent in transient.

```
            VREFP VREFN VCM VCMI                                    P1 P1D P2 P2D PL RSTN
                  |                                                          |
              +-------+   +-----------+                             +-----------------+
              | bias  |   | TRIM[3:0] |                             |  clock_buffer   |
              +-------+   +-----------+                             +-----------------+
                  |             |
 INP/INN -->[ int1: bootstrap + ota1 + int1_array ]--V1-->[ int2: ota2 + int2_array ]--V2--+-->[ flash: ladder + 30 comparators ]--> T[30:1]
                  ^                                            ^                           |                 |
                  |                                            |                           +-->[ mdac: ota2 + mdac_array ]--> RESP/RESN
                  |                                            |                                             ^
                  +----------------- 30 x dac_driver <-- S, SB -- rotation logic, CODE[4:0] -----------------+
```

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.14 to 1.26 V, -40 to 85 C |
| INP, INN | input | analog input, common mode VCM, full scale 1 V peak-to-peak differential |
| VREFP, VREFN, VCM, VCMI | input | 0.85 V, 0.35 V, 0.6 V and about 0.2 V from the bench |
| P1, P1D, P2, P2D | input | non-overlapping phases of the 125 ns period, each D version about 2 ns later |
| PL | input | comparator clock, evaluating while high (58 ns to the next P1) |
| RSTN | input | low clears the integrators, resets the CMFB and clears the rotation pointer and CODE |
| TRIM[3:0] | input | first-integrator trim word, two's complement, static |
| RESP, RESN | output | residue, valid at the end of phase 2 |
| T[30:1] | output | flash decisions, valid from about 3 ns after the rise of PL until the next P1 |
| CODE[4:0] | output | flash level 0 to 30, the count of selected elements, registered at the fall of P2 |

## Results

Every figure below comes from the `signoff run` inside `.ci/run` on a clean clone of commit 03a6c2b, on
2026-12-21, in ngspice 45 with the kit's models. The first integrator's array is the extracted layout wherever it
appears (int1_trim, ota1_loop, input_sample, loop, model); every other block is the schematic. Rows marked model
come from the Python model with parameters that its bench simulated at the corner. `doc/runs.rst` lists the block
runs behind the design changes, the crossed corners and the loop bench's settings.

| Row | Figure | typ | slow_cold | fast_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| residue_typical, residue | residue check over 128 cycles of the loop (mV rms) | 0.279 | 0.565 | 0.366 | 1.0 |
| loop_typical, loop | cancelled SNDR, 128 cycles, no device noise (dB) | 87.2 | 79.9 | 84.7 | 60 |
| loop_clean | the same against the project's margin (dB) | 87.2 | 79.9 | 84.7 | 76 |
| power | supply and references as delivered (mW) | 2.141 |  |  | 3.6 at typ |
| v2_common_mode | V2's common mode at the held gates as PL rises (mV) | -0.98 | -8.22 | 0.20 | within 3 |
| flash_error | V2 against its flash level beyond half a step (mV) | 0.11 | 13.02 | 0.52 | 10 |
| sndr | cancelled SNDR at -6 dBFS after trim, worst of five draws, model (dB) | 70.83 | 72.31 | 69.71 | 70 |
| sndr_stretch | the same against the stretch row (dB) | 70.83 | 72.31 | 69.71 | 76 (stretch) |
| dwa_mismatch_noise | DAC mismatch noise after rotation at 0.3 %, model (dBFS) | -95.0 | -94.2 | -94.8 | -85 (stretch) |
| model_agreement | model against transistors on the first integrator's gain (%) | -0.0025 | -0.0016 | 0.0154 | within 0.1 |
| int1_gain_untrimmed | first-integrator gain error at word 0, 3 samples (%) | -1.36 to -1.17 | -1.16 to -1.03 | -1.51 to -1.46 | reported |
| int1_gain_trimmed | after trim, 3 samples (%) | -0.21 to 0.15 | -0.21 to -0.04 | -0.00 to 0.06 | within 0.3 |
| ota1_pm, ota1_hold_pm, ota1_cm_pm | OTA1 margins (deg) | 86 / 75 / 67 | 87 / 77 / 70 | 85 / 73 / 72 | 60 / 45 / 45 |
| ota2_pm, ota2_hold_pm, ota2_cm_pm | OTA2 margins in INT2 (deg) | 75 / 91 / 86 | 76 / 94 / 85 | 74 / 89 / 87 | 60 / 45 / 45 |
| mdac_pm, mdac_az_pm, mdac_cm_pm | OTA2 margins in the MDAC (deg) | 87 / 77 / 82 | 86 / 75 / 81 | 88 / 77 / 83 | 60 / 45 / 45 |
| residue_redundancy | residue check over the redundancy (mV rms) | 0.227 | 0.441 | 0.474 | 1.0 |
| input_sampling_distortion | sampling harmonics below the fundamental, differential, 85 C (dB) | 119.4 | 115.9 | 126.5 | 83 |
| input_sampling_side_distortion | the same for either side (dB) | 94.1 | 93.1 | 97.1 | 83 |
| input_sampling_lag | sampling lag of either side, 85 C (ns) | 0.053 | 0.075 | 0.041 | 0.25 |
| bootstrap_stress | largest terminal pair outside the clock edges over the supply, 85 C | 0.99967 | 0.99992 | 0.99962 | 1 |
| bootstrap_stress_edges | largest terminal pair anywhere, 85 C (V) | 1.546 | 1.509 | 1.581 | 1.65 |
| v2_common_mode_mismatch | V2's common mode with mismatch, 3 samples at typ (mV) | -5.38 to 3.14 |  |  | within 3 |
| sampling_ratio | sampling over integrating capacitance at word 0, extracted (int1_array configuration) | 0.4966 | 0.4969 | 0.4962 | 0.495 to 0.505 |
| bias_startup | start after a 0 us ramp (us) | 0.028 | 0.048 | 0.017 | 5 |
| bias_startup | start after a 0.1 us ramp (us) | 0.042 | 0.068 | 0.000 | 5 |
| bias_startup | start after a 10 us ramp (us) | 0.000 | 0.000 | 0.000 | 5 |

The comparator rows (offset sigma and 3-sigma threshold of comparators 30 and 1) have no value in this run: one of
their 60 mismatch runs (slow_cold, sample 13) stopped with "timestep too small" once the comparators and the
ladder carried estimated wire loads, and on gear another sample stopped the same way. Those wire loads were taken
out again, so the flash is the one whose clean-clone run gave sigmas of 5.2 to 5.7 mV and 3-sigma thresholds
within -25.0 to 8.8 mV. The loop figures above were simulated with them.

The rows still missed are listed in `signoff/pending`, which CI prints: the model's SNDR at fast_hot, V2's common
mode at slow_cold and the flash error that follows it, V2's common mode with mismatch, and the findings of the
second design review left open (E2, E6, E7, E8), the flash's estimated wire loads, and the OTA2 fault, which cannot be seen to fail the sndr row
while that row misses at fast_hot without it. So are the loop bench's added cost with the rotation logic in the
loop and the parts of the specification not built yet (the logic's benches and rows, its planted fault, and the
datasheet). The int1_array configuration passes DRC, LVS and
its row, and its planted fault (a trim unit left unconnected) fails LVS as it should.

The model misses 70 dB at fast_hot because OTA1's noise adds 78 % to kT/C on the sampling capacitors and the
second integrator samples OTA1's noise while it holds V1. Larger Miller capacitors met the row there but slowed the
integration so much that the model no longer predicted the first integrator's gain within 0.1 % at slow_cold, so
they were not kept (`doc/runs.rst`).

The loop bench runs at trim word -2, which int1_trim chooses at typ and slow_cold (it chooses -3 at fast_hot).
Its power_mw is the average power that VDD and each reference deliver over the measured cycles, integrated over
the record's own time points. A source whose average current flows into it counts zero, so a reference that sinks
current earns no credit.

The loop bench takes about an hour a corner, against the 20 minutes that the plan aims at, and its time-out is 120
minutes. The whole `.ci/run` of 03a6c2b took 83 minutes of wall time and 537 CPU minutes on 8 cores. That is within the
90 minutes of wall time set for it but far over the 150 CPU minutes that CI should use, so a slower machine or one
with fewer cores may not finish it in CI's 120 minutes. The model bench takes 11 to 13 CPU minutes a corner.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Magic (the array is drawn on every run),
Python 3 (with numpy, pytest and matplotlib in a venv that `make venv` builds) and `signoff`, the project's sign-off tool, which must be installed on the machine. KLayout draws the
array's picture. `signoff run signoff/titrel.toml` judges every locked row at the
typical, slow and fast corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

## Use

    make loop       # the whole circuit at typ: residue_error_mv, cancelled_sndr_db, power_mw and a plot
    make model      # the model bench at typ: sndr_db, dwa_noise_dbfs, gain_agreement_pct and its parameters
    make check      # pytest, the array drawn, then signoff run on each configuration in signoff/
    make layout     # the array drawn and doc/int1_array.png
    make crossings  # each block's bench at the crossed corners, outside CI

`.ci/run` installs what is missing, prints `signoff/pending` and runs `make check`.

| Folder | Contents |
| --- | --- |
| spice/ | one leaf block a file, and the levels int1, int2, mdac, flash, titrel_core and titrel |
| benches/ | ngspice decks, the trim-search bench and the model bench |
| scripts/ | measurement code used by the benches |
| model/ | the model's loop equations, the code-record fit, the spectrum routines and the model bench's parts |
| layout/ | the Magic script that draws int1_array and the script that pictures it |
| signoff/ | the locked limits, the configurations and the pending list |
| crossings/ | the configuration of the crossed corners |
| tests/ | pytest tests, cases and planted faults |
| doc/ | design review, design failures and run records |
