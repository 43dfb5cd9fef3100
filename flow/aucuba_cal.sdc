current_design aucuba_cal

set ref_period 13.061
set presc_period 1.633
set io_pct 0.2

create_clock -name REF -period $ref_period [get_ports REF]
create_clock -name PRESC -period $presc_period [get_ports PRESC]

# the count crosses from PRESC to REF frozen, and the window and clear cross
# the other way through a synchroniser or as an asynchronous clear
set_clock_groups -asynchronous -group REF -group PRESC

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RST_N is asynchronous and synchronised inside; DIV is not read
set_false_path -from [get_ports {RST_N DIV}]

set timed_inputs [get_ports {BAND_OVR_EN BAND_OVR[*] TXD}]
set_input_delay [expr {$ref_period * $io_pct}] -clock REF $timed_inputs
set_output_delay [expr {$ref_period * $io_pct}] -clock REF [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
