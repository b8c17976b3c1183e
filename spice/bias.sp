.subckt bias VDD VSS IOTA1 IOTA2 IMDAC

* beta multiplier
xm1 ng ng VSS VSS sg13_lv_nmos w=3u l=1u ng=3
* four times m1 for a 4:1 density ratio
xm2 pg ng ns VSS sg13_lv_nmos w=12u l=1u ng=12
* about 4.1 kohm sets 30 uA a branch at typ
xr1 ns VSS VSS rppd w=1u l=16u b=0
* wide pmos keeps its gate drop under 0.6 V at slow_cold
xm3 ng pg VDD VDD sg13_lv_pmos w=16u l=1u ng=4
xm4 pg pg VDD VDD sg13_lv_pmos w=16u l=1u ng=4

* start-up
* long weak pull-up, about 1 uA
xm5 kick VSS VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
* strong enough to hold kick low once ng is up
xm6 kick ng VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* pulls the pmos gates low while the core is dead
xm7 pg kick VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* mirrors to the amplifiers
* one finger of m1 gives 10 uA
xm8 IOTA1 ng VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xm9 IOTA2 ng VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xm10 IMDAC ng VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* bias lines to the amplifiers
xc1 IOTA1 VSS cparasitic c=5f
xc2 IOTA2 VSS cparasitic c=5f
xc3 IMDAC VSS cparasitic c=5f

.ends bias
