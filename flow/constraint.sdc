# Controller constraints

# Clock
create_clock -name clk -period 62.5 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Each output drives one gate of a local buffer in the analog blocks or in the user's logic, plus its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Port groups
set analog_outputs [get_ports {sample reset d[*] dd cal[*] fine}]
set user_inputs [get_ports {rst_n calibrate cal_en cal_fine cal_repeat[*] read_sel[*]}]
set user_outputs [get_ports {data[*] valid ready cal_fault read_data[*]}]

# Count the user's budgets from the mean clock arrival at the registers, after the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Comparator decision
# Time COMP and the DAC controls from LATCH as it leaves the block, so that the strobe's own gate and wire count
# against the comparator's budget. With a reference pin, the edge is LATCH's own: its rise follows the falling clock edge.
set strobe [list -clock clk -reference_pin [get_ports latch]]
set_input_delay {*}$strobe -max 14.22 [get_ports comp] ;# the comparator resolves 0.5 LSB in 14.22 ns at slow (comparator_resolve)
set_input_delay {*}$strobe -min 0.0 [get_ports comp]  ;# COMP may move as soon as LATCH rises

# DAC controls
set_output_delay {*}$strobe -max 25.0 $analog_outputs ;# the plates must settle 25 ns before the next strobe
set_output_delay {*}$strobe -min -15.0 $analog_outputs ;# the plates may move once the comparator has resolved, 15 ns after the strobe
set_output_delay -clock clk -clock_fall -max 25.0 [get_ports latch] ;# the strobe enable settles with the plates
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports latch]  ;# the strobe rises no earlier than the falling clock edge

# User side
# RST_N has no synchroniser in the controller, so the user releases it in step with CLK.
set_input_delay {*}$outside -max 20.0 $user_inputs  ;# the user's register and wire take up to a third of the cycle
set_input_delay {*}$outside -min 0.0 $user_inputs   ;# the user's register may change right at the edge
set_output_delay {*}$outside -max 20.0 $user_outputs ;# the user's logic takes up to a third of the cycle before its register
set_output_delay {*}$outside -min 0.0 $user_outputs  ;# the user's register holds for no longer than the edge
