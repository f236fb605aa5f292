# ----------------------------------------------------------------------
# block_power.tcl      OpenSTA power of a clocked flop block
# ----------------------------------------------------------------------

# The caller sets liberty, netlist, top, instance, net, period_ps,
# clock_slew_ps, wire_ff, held_ports, loop_activity and report_pins, in
# the library's units.

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# clock, slews and wire
# The clock is propagated so that the power engine reads the port's
# input transition. An ideal clock has zero slew, and the clock pin's
# tables would be read below their first index point.
create_clock -name clk -period $period_ps [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $clock_slew_ps [all_inputs]
set_load $wire_ff [get_nets $net]

# activities
# The power engine reads no set_case_analysis or set_logic_zero, so a
# held port is a duty of 0 or 1 at zero activity.
foreach {port level} $held_ports {
    set_power_activity -input_ports [get_ports $port] -activity 0 -duty $level
}
# Activities are seeded at ports only, so the nets of a register loop
# stay unknown and are charged nothing, pin activities included. Their
# activity is set globally instead, which leaves the clock its own.
if {[llength $loop_activity] == 2} {
    lassign $loop_activity activity duty
    set_power_activity -global -activity $activity -duty $duty
}

# activities, slews, load and power of the instance
foreach pin $report_pins {
    set object [get_pins $instance/$pin]
    puts "activity $instance/$pin [get_property $object activity]"
    puts "slew $instance/$pin [get_property $object slew_max_rise] [get_property $object slew_max_fall]"
}
puts "begin net"
report_net -digits 4 $net
puts "begin power"
report_power -instances [get_cells $instance] -digits 6
