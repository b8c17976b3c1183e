* The cells of bench amp
.subckt array a b
c1 a b 1p
.ends
.subckt amplifier in out vdd vss
m1 out in vss vss sg13_lv_nmos w=1u l=1u
.ends amplifier
