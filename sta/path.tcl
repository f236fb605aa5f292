# ----------------------------------------------------------------------
# path.tcl      OpenSTA arrivals of a timed path block
# ----------------------------------------------------------------------

# The caller sets liberty, netlist, top, period_ps, clock_slew_ps,
# wire_ff, wires (nets) and reports ({NAME FROM TO} each), in the
# library's units.

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# connections
# Internal pins of the storage group (IQ, IQN) have no net and are left
# out.
foreach instance [get_cells *] {
    set words [list instance [get_full_name $instance] \
                   [get_name [get_lib_cells -of_objects $instance]]]
    foreach pin [get_pins -of_objects $instance] {
        set net [get_nets -quiet -of_objects $pin]
        if {$net eq "" || $net eq "NULL"} { continue }
        lappend words [get_property $pin lib_pin_name] [get_full_name $net]
    }
    puts $words
}

# clock and wires
# The clock is propagated so that the clock pins see the port's input
# transition and the gate's delay; an ideal clock would carry neither.
create_clock -name clk -period $period_ps [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $clock_slew_ps [get_ports clk]
foreach wire $wires {
    set_load $wire_ff [get_nets $wire]
}

# one report for each edge at the end
foreach report $reports {
    lassign $report name from to
    foreach {edge option} {rise -rise_to fall -fall_to} {
        puts "report $name $edge"
        report_checks -unconstrained -path_delay max \
            -from $from $option $to -format full_clock_expanded \
            -fields {slew cap} -digits 3
    }
}
