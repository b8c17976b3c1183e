.subckt comparator VDD VSS INP INN REFP REFN TRACK TRACKB CLK OUTP OUTN

* kickback isolation
* Every input reaches its switch through 20 kohm, so the reset and the tracking edges reach the shared ladder
* taps and V2 only through the resistors.
xr1 INP trackp VSS rppd w=0.5u l=38u b=0
xr2 INN trackn VSS rppd w=0.5u l=38u b=0
xr3 REFP trackrefp VSS rppd w=0.5u l=38u b=0
xr4 REFN trackrefn VSS rppd w=0.5u l=38u b=0

* input hold
* All four gate nodes open together at the fall of P1, so each comparator decides on its own four held nodes
* and its kick lands on them alike. The signal pair and the reference pair then stay matched at the threshold
* whatever the other 29 comparators do. The gates are the int1 input unit's. They reach about 50 kohm at
* mid-rail at slow_cold and still track a 160 mV step to 0.1 mV within phase 1.
xs1n trackp TRACK gatep VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs1p trackp TRACKB gatep VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs2n trackn TRACK gaten VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2p trackn TRACKB gaten VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs3n trackrefp TRACK gaterefp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs3p trackrefp TRACKB gaterefp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs4n trackrefn TRACK gaterefn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4p trackrefn TRACKB gaterefn VDD sg13_lv_pmos w=2u l=0.13u ng=1
* 75 fF holds each gate while PL is high
xc1 gatep VSS cap_cmim w=7u l=7u
xc2 gaten VSS cap_cmim w=7u l=7u
xc3 gaterefp VSS cap_cmim w=7u l=7u
xc4 gaterefn VSS cap_cmim w=7u l=7u

* tail
* A weak tail keeps the input pairs near weak inversion, where their gain hides the latch offset. It also slows
* the common-mode fall, so the losing side stays above its buffer threshold.
xm1 tail CLK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* input and reference pairs
* 4 um2 each for offset, wide for gain at a weak tail
xm2 drainp gatep tail VSS sg13_lv_nmos w=16u l=0.25u ng=8
xm3 drainp gaterefn tail VSS sg13_lv_nmos w=16u l=0.25u ng=8
xm4 drainn gaten tail VSS sg13_lv_nmos w=16u l=0.25u ng=8
xm5 drainn gaterefp tail VSS sg13_lv_nmos w=16u l=0.25u ng=8

* regenerative latch
* 2 um2 nmos for latch matching
xm6 latchn latchp drainp VSS sg13_lv_nmos w=4u l=0.5u ng=2
xm7 latchp latchn drainn VSS sg13_lv_nmos w=4u l=0.5u ng=2
* strong pmos pulls the loser back before it trips its buffer, longer than minimum for matching
xm8 latchn latchp VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2
xm9 latchp latchn VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2

* reset
* small, so the clock load stays low
xm10 latchn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm11 latchp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm12 drainp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm13 drainn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* output buffers
xbufp OUTP latchn VDD VSS sg13g2_inv_1
xbufn OUTN latchp VDD VSS sg13g2_inv_1

.ends comparator
