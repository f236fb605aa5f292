# ----------------------------------------------------------------------
# block_power.tcl      OpenSTA power of a clocked block
# ----------------------------------------------------------------------

# The caller sets liberty, netlist, top, clock_port, instances, net,
# period_ps, clock_slew_ps, wire_ff, held_ports, toggled_ports,
# global_activity, pin_activities and report_pins, in the library's
# units.

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# clock, slews and wire
# The clock is propagated so that the power engine reads the port's
# input transition. An ideal clock has zero slew, and the clock pin's
# tables would be read below their first index point.
create_clock -name clk -period $period_ps [get_ports $clock_port]
set_propagated_clock [get_clocks clk]
set_input_transition $clock_slew_ps [all_inputs]
set_load $wire_ff [get_nets $net]

# activities
# The power engine reads no set_case_analysis or set_logic_zero, so a
# held port is a duty of 0 or 1 at zero activity.
foreach {port level} $held_ports {
    set_power_activity -input_ports [get_ports $port] -activity 0 -duty $level
}
# toggled ports, transitions a period and duty
foreach {port figures} $toggled_ports {
    lassign $figures activity duty
    set_power_activity -input_ports [get_ports $port] -activity $activity -duty $duty
}
# Activities are seeded at ports only, so the nets of a register loop
# stay unknown and are charged nothing, pin activities included. Their
# activity is set globally instead, which leaves the clock its own.
if {[llength $global_activity] == 2} {
    lassign $global_activity activity duty
    set_power_activity -global -activity $activity -duty $duty
}
# user pin activities, as a VCD would give them
foreach {pin figures} $pin_activities {
    lassign $figures activity duty
    set_power_activity -pins [get_pins $pin] -activity $activity -duty $duty
}

# activities, slews, load and power of the instances
foreach pin $report_pins {
    set object [get_pins $pin]
    puts "activity $pin [get_property $object activity]"
    puts "slew $pin [get_property $object slew_max_rise] [get_property $object slew_max_fall]"
}
puts "begin net"
report_net -digits 4 $net
puts "begin power"
report_power -instances [get_cells $instances] -digits 6
