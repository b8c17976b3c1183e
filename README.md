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
                  +---------------------- 30 x dac_driver (S = T until the rotation logic) ------------------+
```

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.14 to 1.26 V, -40 to 85 C |
| INP, INN | input | analog input, common mode VCM, full scale 1 V peak-to-peak differential |
| VREFP, VREFN, VCM, VCMI | input | 0.85 V, 0.35 V, 0.6 V and about 0.2 V from the bench |
| P1, P1D, P2, P2D | input | non-overlapping phases of the 125 ns period, each D version about 2 ns later |
| PL | input | comparator clock, evaluating while high (58 ns to the next P1) |
| RSTN | input | low clears the integrators and resets the CMFB |
| TRIM[3:0] | input | first-integrator trim word, two's complement, static |
| RESP, RESN | output | residue, valid at the end of phase 2 |
| T[30:1] | output | flash decisions, valid from about 3 ns after the rise of PL until the next P1 |

## Results

Every figure comes from the schematic in ngspice 45 with the kit's models, from `signoff sim signoff/titrel.toml
BENCH --corner CORNER` runs on 2026-12-19 that `doc/runs.rst` lists with their CPU times. Nothing is drawn or
extracted yet, and the model is not built. Each CI run repeats all of them through `signoff run` and prints the
figures it measured.

| Row | Figure | typ | slow_cold | fast_hot | Limit |
| --- | --- | --- | --- | --- | --- |
| int1_gain_untrimmed | first-integrator gain error at word 0 (%) | -0.398 | -0.332 | -0.546 | reported |
| int1_gain_trimmed | after trim (%) | +0.101 | +0.158 | -0.048 | within 0.3 |
| ota1_pm, ota1_hold_pm, ota1_cm_pm | OTA1 margins (deg) | 91 / 85 / 72 | 92 / 95 / 87 | 91 / 81 / 74 | 60 / 45 / 45 |
| ota2_pm, ota2_hold_pm, ota2_cm_pm | OTA2 margins in INT2 (deg) | 90 / 84 / 93 | 92 / 85 / 92 | 90 / 81 / 93 | 60 / 45 / 45 |
| mdac_pm, mdac_az_pm, mdac_cm_pm | OTA2 margins in the MDAC (deg) | 86 / 71 / 86 | 87 / 74 / 81 | 86 / 69 / 90 | 60 / 45 / 45 |
| residue_redundancy | residue check over the redundancy (mV rms) | 0.047 | 0.39 | 0.71 | 1.0 |
| comparator_offset | offset sigma, 20 samples (mV) | 3.58 | 3.64 | 3.64 | 8 |
| comparator_threshold | mean - 3 sigma / mean + 3 sigma (mV) | -17.3 / 4.2 | -17.6 / 4.3 | -17.4 / 4.5 | 30 |
| bias_startup | start after ramps of 0 / 0.1 / 10 us (us) | 0.03 / 0.04 / 0 | 0.05 / 0.07 / 0 | 0.02 / 0 / 0 | 5 |
| residue_typical, residue | residue / 8 + level - V2 over 128 cycles at -6 dBFS (mV rms) | 0.214 | 0.348 | 0.247 | 1.0 |
| loop_typical, loop | cancelled output SNDR in 500 kHz (dB), no device noise | 86.9 | 61.4 | 82.5 | 60 |
| power | supply and references (mW) | 2.05 | 1.18 | 3.32 | 3.6 at typ |
| v2_common_mode | V2's common mode against VCM while the flash decides (mV) | -3.8 | +1.2 | -9.0 | within 3 |

The loop figures come from the `signoff run` of a clean clone on 2026-12-19 (39 minutes of wall time for the
whole run on 8 cores). The typ run is plotted in `doc/loop_residue.png` (made by `scripts/loop_post.py --plot`
from the same deck's record). In that run the ota1_loop bench gave no margin at typ because its .ac operating
point failed. The OTA1 figures above are from the bench with that fixed, run at each corner on its own. The cancelled SNDR is far above the 60 dB row because the transient has no
device noise and the record is short; the 70 dB requirement with noise and mismatch belongs to the model, which is
not built yet.
The trim rows above are without mismatch, except that three mismatch samples at typ gave -0.431 to -0.403 %
before and +0.068 to +0.095 % after trim. Rows that are not met, and parts of the specification not built yet, are
listed in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 and `signoff`, the project's sign-off
tool, which must be installed on the machine. `signoff run signoff/titrel.toml` judges every locked row at the
typical, slow and fast corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

## Use

    make loop     # the whole circuit at typ: residue_error_mv, cancelled_sndr_db, power_mw and a plot
    make check    # pytest, then signoff run on each configuration in signoff/

`.ci/run` installs what is missing, prints `signoff/pending` and runs `make check`.

| Folder | Contents |
| --- | --- |
| spice/ | one leaf block a file, and the levels int1, int2, mdac, flash, titrel_core and titrel |
| benches/ | ngspice decks and the trim-search bench |
| scripts/ | measurement code used by the benches |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, cases and planted faults |
| doc/ | design review, design failures and run records |
