Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix that went into the
circuit. All were found in ngspice runs of the schematic.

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
