.subckt comparator VDD VSS INP INN REFP REFN CLK OUTP OUTN

* kickback isolation
* Every input reaches its gate through 20 kohm with 75 fF to ground. The kick of the tail then lands on four
* matched local nodes, which cancel at the threshold, and not on the shared ladder taps or V2.
xr1 INP gatep VSS rppd w=0.5u l=38u b=0
xr2 INN gaten VSS rppd w=0.5u l=38u b=0
xr3 REFP gaterefp VSS rppd w=0.5u l=38u b=0
xr4 REFN gaterefn VSS rppd w=0.5u l=38u b=0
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
