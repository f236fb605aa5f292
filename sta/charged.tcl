# ----------------------------------------------------------------------
# charged.tcl      OpenSTA power of one flop in a held state
# ----------------------------------------------------------------------

# The caller sets liberty, netlist, top, instance, period_ps, slew_ps,
# clock_port, toggle_port, held_ports, held_pins and report_pins, in
# the library's units.

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# rate of the toggled pin
# A toggled clock is propagated so that the power engine reads the
# port's input transition. An ideal clock has zero slew, and the input
# tables would be read below their first index point.
if {$clock_port ne ""} {
    create_clock -name clk -period $period_ps [get_ports $clock_port]
    set_propagated_clock [get_clocks clk]
} else {
    # -activity counts transitions per period of the fastest clock
    create_clock -name rate -period $period_ps
}
set_input_transition $slew_ps [all_inputs]
if {$toggle_port ne ""} {
    set_power_activity -input_ports [get_ports $toggle_port] -activity 2 -duty 0.5
}

# held levels
# The power engine reads no set_case_analysis or set_logic_zero, so
# every level is a duty of 0 or 1 at zero activity. A register output
# takes its activity from its D input unless the pin carries its own,
# so the output is held by a pin activity apart from D.
foreach {port level} $held_ports {
    set_power_activity -input_ports [get_ports $port] -activity 0 -duty $level
}
foreach {pin level} $held_pins {
    set_power_activity -pins [get_pins $instance/$pin] -activity 0 -duty $level
}

# activities, slews and power of the instance
foreach pin $report_pins {
    set object [get_pins $instance/$pin]
    puts "activity $instance/$pin [get_property $object activity]"
    puts "slew $instance/$pin [get_property $object slew_max_rise] [get_property $object slew_max_fall]"
}
report_power -instances [get_cells $instance] -digits 6
