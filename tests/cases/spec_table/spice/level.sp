* level of the case
.subckt level in out vdd vss
xamp in out vdd vss amplifier
xarr in out
+ array
.ends level
