# ----------------------------------------------------------------------
# path.tcl      OpenSTA arrival of the DFF to DFF path
# ----------------------------------------------------------------------

# The caller sets liberty, netlist, top, period_ps, clock_slew_ps and
# wire_ff, in the library's units.

# design
read_liberty $liberty
read_verilog $netlist
link_design $top

# clock and wire
# The clock is propagated so that u1/CLK sees the port's input
# transition; an ideal clock would carry a zero slew instead.
create_clock -name clk -period $period_ps [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $clock_slew_ps [get_ports clk]
set_load $wire_ff [get_nets n1]

# one report for each edge of u1/QN
foreach {edge option} {rise -rise_to fall -fall_to} {
    puts "edge $edge"
    report_checks -unconstrained -path_delay max \
        -from [get_pins u1/CLK] $option [get_pins u2/D] \
        -fields {slew cap} -digits 3
}
