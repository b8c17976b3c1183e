.subckt bootstrap VDD VSS VIN CLK CLKB GATE

* The gate of every input switch on one side rides on the input, so each switch sees about VDD of gate drive
* at any input level. A transmission gate passing mid-rail at slow_cold had almost no overdrive and lagged a
* moving input by up to 3.8 ns.

* boost capacitor
* 1.2 pF against about 0.15 pF of switch gates keeps 0.87 VDD of drive
xcboost top bottom cap_cmim w=28u l=28u

* precharge while the clock is low
xmcharge top GATE VDD top sg13_lv_pmos w=4u l=0.13u ng=2
* narrow, because it briefly pulls the input through the input device while the gate falls
xmbottom bottom CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* gate discharge, cascoded because the gate reaches VIN + VDD
xmoffcas GATE VDD gateoff VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmoff gateoff CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* boost while the clock is high
xmtop GATE turnon top top sg13_lv_pmos w=4u l=0.13u ng=2
xminput bottom GATE VIN VSS sg13_lv_nmos w=4u l=0.13u ng=2

* turn-on control
* pulled to the top plate while the gate is low, so the top switch stays off
xmhold turnon GATE top top sg13_lv_pmos w=0.5u l=0.13u ng=1
xmoncas turnon VDD onmid VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmon onmid CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* released to VDD as the clock falls, so the top switch opens while the bottom plate drops and the gate
* discharges alone; without it the top plate followed the gate down to 0.70 V, forward-biasing the well of
* the precharge switch, and the gate fell 1.6 ns later
xmrelease turnon CLK VDD top sg13_lv_pmos w=1u l=0.13u ng=1

.ends bootstrap
