current_design titrel_rotation

set period 125.0
create_clock -name p2 -period $period -waveform {68 121} [get_ports p2]
create_clock -name p2d -period $period -waveform {70 123} [get_ports p2d]
create_clock -name pl -period $period -waveform {58 121}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {p2 p2d}]
}

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# comparator buffers in, element drivers out (a NAND input and its line)
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {t[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {p2 p2d rstn}]
set_load 0.01 [all_outputs]

# selection timing
# The latch opens at the rise of P2 and closes at the rise of P2D, 2 ns later. S and SB must reach the element
# drivers before PH2D, which the clock buffer delays by about 0.2 ns, so they are due at the rise of P2D. A
# decision 3.3 ns after PL passes while the latch is still closed, and a later one is caught by the setup check
# at the rise of P2D.
set decision 3.3
set_input_delay $decision -clock pl [get_ports {t[*]}]
set_output_delay 0 -clock p2d [get_ports {s[*] sb[*]}]

# CODE is read by the digital back end a cycle later
set_output_delay 0 -clock p2 -clock_fall [get_ports {code[*]}]
