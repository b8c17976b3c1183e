.subckt bootstrap VDD VSS VIN CLK CLKB GATE

* The gate of every input switch on one side rides on the input, so each switch sees about VDD of gate drive
* at any input level. A transmission gate passing mid-rail at slow_cold had almost no overdrive and lagged a
* moving input by up to 3.8 ns.

* Every node that rises above VDD reaches only devices whose other terminals follow it, so no terminal pair
* exceeds VDD outside the clock edges. The NMOS with a boosted gate or drain sit in isolated p-wells.

* boost capacitor
* 1.2 pF against about 0.15 pF of switch gates keeps 0.87 VDD of drive
xcboost top bottom cap_cmim w=28u l=28u

* precharge while the clock is low
xmcharge top GATE VDD top sg13_lv_pmos w=4u l=0.13u ng=2
* narrow, because it briefly pulls the input through the input device while the gate falls
xmbottom bottom CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* gate discharge
* cascoded because the gate reaches VIN + VDD, with its well on its source so that its drain never holds the
* boosted gate against VSS
xmoffcas GATE VDD gateoff gateoff sg13_lv_nmos w=2u l=0.13u ng=1
xisooff gateoff VDD VSS isolbox w=4u l=5u
xmoff gateoff CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* boost while the clock is high
xmtop GATE turnon top top sg13_lv_pmos w=4u l=0.13u ng=2
* well on the bottom plate, so its oxide sees the boost and not the input plus the boost
xminput bottom GATE VIN bottom sg13_lv_nmos w=4u l=0.13u ng=2
xisoinput bottom VDD VSS isolbox w=6u l=8u

* turn-on control
* pulled to the top plate while the gate is low, so the top switch stays off
xmhold turnon GATE top top sg13_lv_pmos w=0.5u l=0.13u ng=1
* Started through the bottom plate, which is still near VSS as the clock rises. A path to VSS that stayed on
* in phase 1 beside the follower would draw current from the input. Narrow, because the bottom plate's rise
* couples through them into the clock line.
xmoncas turnon VDD onmid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmon onmid CLK bottom VSS sg13_lv_nmos w=1u l=0.13u ng=1
* Held on the bottom plate by the boosted gate, so the top switch's gate follows the input and its oxide sees
* VDD. The clocked pair alone passes only up to VDD - VT and left the node floating above about 0.7 V.
xmfollow turnon GATE bottom bottom sg13_lv_nmos w=1u l=0.13u ng=1
* Released to VDD as the clock falls, so the top switch opens while the bottom plate drops and the gate
* discharges alone. Without it the top plate followed the gate down to 0.70 V, forward-biasing the well of the
* precharge switch, and the gate fell 1.6 ns later. Its well is on VDD, because on the top plate its gate saw
* the boosted well as the clock fell (1.70 V at typ).
xmrelease turnon CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* wire load
* run to the array's input switches, about 100 um of metal2 beside the clock lines
xwgate GATE VSS cparasitic c=20f

.ends bootstrap
