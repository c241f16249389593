# mdll_ctrl on REF at 400 MHz, in ps and fF (asap7)
source /opt/signoff/sdc.tcl

set period 2500
create_clock -name ref_clk -period $period [get_ports ref_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# Port budgets
# They count from the mean clock arrival at the registers, once the tree is built.
# The detector flags (early, miss, passed) settle within tens of ps after the REF
# edge and then hold for the cycle, and high comes from the duty comparator, so
# we give them 500 ps (20% of the period) late and 50 ps early. The other inputs
# come from the PHY's own REF logic: 1000 ps late and 50 ps early. Every output
# (codes and flags to the analog blocks, read data to the PHY) must be settled
# 1000 ps ahead of the next REF edge. FORCE leaves on the falling edge, so it has
# 250 ps after it.
set outside [at_mean_arrival ref_clk]
set flags [get_ports {early miss passed high}]
set logic_inputs {}
foreach port $inputs {
    if {[get_name $port] ni {early miss passed high}} { lappend logic_inputs $port }
}
set_input_delay {*}$outside -max 500 $flags
set_input_delay {*}$outside -min 50 $flags
set_input_delay {*}$outside -max 1000 $logic_inputs
set_input_delay {*}$outside -min 50 $logic_inputs
set_output_delay {*}$outside -max 1000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
