current_design saptca_seq

set period 1000.0
create_clock -name ph1 -period $period -waveform {0 480} [get_ports ph1]
set_clock_uncertainty 0.2 [get_clocks ph1]

# every output must settle within 20 ns of the edge that moves it, inside the phases'
# 20 ns gap. ph2 is timed as if its edges came with ph1's, and rst, which ph1 itself
# moves, gets a path delay because an output delay would capture it at the next edge
set_input_delay 0 -clock ph1 [get_ports ph2]
set_output_delay [expr {$period - 20}] -clock ph1 [get_ports {xfer preset ready}]
set_max_delay 20 -from [get_ports ph1] -to [get_ports rst]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {ph1 ph2 rst_n}]
set_load 0.02 [all_outputs]

# rst_n is asynchronous and is not timed. After its release, only the count's lowest bit
# has a next value unlike its reset value, so a release on a ph1 edge delays the count by
# one period at most, and a metastable bit has a whole period to settle. The assertion
# acts at once through the clear and set pins.
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
