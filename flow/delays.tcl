# routed delays at the slow corner with the derate, for the d_cosim bridges of the loop bench
set results $::env(RESULTS)
read_db $results/6_final.odb
read_liberty $::env(SLOW_LIB)
set ::clock_tree_built 1
source $::env(TITREL_SDC)
read_spef $results/6_final.spef

# S and SB are due at the rise of P2D, 2 ns after the rise of P2 opens the latch
proc worst_delay {ports} {
  set worst 0.0
  foreach port [get_ports $ports] {
    set delay [expr {2.0 - [get_property $port slack_max]}]
    if {$delay > $worst} { set worst $delay }
  }
  return $worst
}

proc worst_slew {ports} {
  set worst 0.0
  foreach port [get_ports $ports] {
    set slew [get_property $port slew_max]
    if {$slew > $worst} { set worst $slew }
  }
  return $worst
}

# CODE is due at the next fall of P2, a period after the fall that registers it
set code_delay 0.0
foreach port [get_ports {code[*]}] {
  set delay [expr {$period - [get_property $port slack_max]}]
  if {$delay > $code_delay} { set code_delay $delay }
}

puts [format "p2_to_s_ns = %.3f" [worst_delay {s[*]}]]
puts [format "p2_to_sb_ns = %.3f" [worst_delay {sb[*]}]]
puts [format "p2_to_code_ns = %.3f" $code_delay]
puts [format "output_slew_ns = %.3f" [worst_slew {s[*] sb[*] code[*]}]]
