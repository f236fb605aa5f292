# ----------------------------------------------------------------------
# charged.tcl      OpenSTA power of one cell in a held state
# ----------------------------------------------------------------------

# The caller sets liberty, netlist, top, instance, period_ps, slew_ps,
# load_ff, clock_port, toggle_port, held_ports, held_pins, toggled_pins
# and report_pins, in the library's units.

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
set_load $load_ff [all_outputs]
if {$toggle_port ne ""} {
    set_power_activity -input_ports [get_ports $toggle_port] -activity 2 -duty 0.5
}

# held levels
# The power engine reads no set_case_analysis or set_logic_zero, so
# every level is a duty at zero activity. A register output takes its
# activity from its D input, and a clock gate's output from the
# clock-gate rule, unless the pin carries its own, so each output is
# held by a pin activity.
foreach {port level} $held_ports {
    set_power_activity -input_ports [get_ports $port] -activity 0 -duty $level
}
foreach {pin level} $held_pins {
    set_power_activity -pins [get_pins $instance/$pin] -activity 0 -duty $level
}

# toggled outputs
# A pin activity here too, because the clock-gate rule reads the enable
# pin alone and never the test pin.
foreach pin $toggled_pins {
    set_power_activity -pins [get_pins $instance/$pin] -activity 2 -duty 0.5
}

# activities, slews, loads and power of the instance
# The load is the net's capacitance in farads, read through the Net
# object because no get_property gives it.
foreach pin $report_pins {
    set object [get_pins $instance/$pin]
    puts "activity $instance/$pin [get_property $object activity]"
    puts "slew $instance/$pin [get_property $object slew_max_rise] [get_property $object slew_max_fall]"
    if {[get_property $object direction] eq "output"} {
        set net [get_nets -of_objects $object]
        puts [format "load %s/%s %.6e" $instance $pin [$net capacitance [sta::cmd_scene] max]]
    }
}
report_power -instances [get_cells $instance] -digits 6
