amplifier case
.include $ROOT/spice/level.sp
xdut in out vdd 0 level
xload out 0 cap_cmim w=10u l=10u
.end
