# Titrel

Titrel is the modulator front end of a cascaded sigma-delta pipeline ADC for a wideband digital radio receiver, on
IHP SG13G2. A second-order switched-capacitor loop with a 31-level quantizer runs at 8 MHz with 8x oversampling for
a 500 kHz band. Its 5-bit flash of 30 StrongARM comparators is also the first pipeline stage, and a gain-8 MDAC
hands the flash error to the receiver's 12-bit back end. The receiver adds the delayed loop code to the back-end code
filtered by (1 - z^-1)^2, so the flash error cancels while the loop's noise transfer function equals that filter.
Instead of the amplifier gain that exact cancellation would need, the first integrator carries a 4-bit trim of its
integrating capacitor (0.5 % steps, -4 % to +3.5 %), set by pins.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, cap_cmim and rppd devices and its standard
cells. Clocks, references and the back end come from the testbench.

```
            VREFP VREFN VCM VCMI                         P1 P1D P2 P2D PL RSTN
                  |                                              |
              +-------+   +-----------+                 +-----------------+
              | bias  |   | TRIM[3:0] |                 |  clock_buffer   |
              +-------+   +-----------+                 +-----------------+
                  |             |
 INP/INN -->[ int1: ota1 + int1_array ]--V1-->[ int2: ota2 + int2_array ]--V2--+-->[ flash: ladder + 30 comparators ]--> T[30:1]
                  ^                                   ^                        |                 |
                  |                                   |                        +-->[ mdac: ota2 + mdac_array ]--> RESP/RESN
                  |                                   |                                          ^
                  +---------------- 30 x dac_driver (S = T until the rotation logic) ------------+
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

See the table below; each figure names the run that made it.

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
