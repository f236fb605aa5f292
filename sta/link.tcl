# ----------------------------------------------------------------------
# link.tcl      OpenSTA link of a mapped register bank
# ----------------------------------------------------------------------

# The caller sets written_liberty, kit_liberty, netlist and top.

# kit combinational cells
# FAx1 and HAxp5 in the kit library carry timing groups on output pins,
# which OpenSTA reports as message 1212 and skips. The message is held
# back for the kit files only, and the mapping never uses those cells.
suppress_msg 1212
foreach library $kit_liberty {
    read_liberty $library
}
unsuppress_msg 1212

# written library
set kit_names [lmap library [get_libs *] { get_name $library }]
read_liberty $written_liberty
set written_names [lmap library [get_libs *] {
    if {[get_name $library] in $kit_names} { continue }
    get_name $library
}]
if {[llength $written_names] != 1} {
    error "$written_liberty: expected one new library, found [llength $written_names]"
}
set written_name [lindex $written_names 0]

# mapped netlist
read_verilog $netlist
link_design $top

# every instance bound to a library cell
set instances 0
set written 0
array set counts {}
foreach instance [get_cells *] {
    set cell [get_lib_cells -quiet -of_objects $instance]
    if {[llength $cell] != 1} {
        error "instance [get_full_name $instance] has no library cell"
    }
    incr instances
    if {[get_name [get_property $cell library]] eq $written_name} {
        incr written
        incr counts([get_name $cell])
    }
}

# one timed clock through the written arcs
create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
report_checks -path_delay max -format end

puts "library $written_name"
puts "instances $instances"
puts "written $written"
foreach name [lsort [array names counts]] {
    puts "cell $name $counts($name)"
}
