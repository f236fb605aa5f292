# ----------------------------------------------------------------------
# map.tcl      Yosys mapping onto the written library
# ----------------------------------------------------------------------

# yosys -c map.tcl -- ?-clock_gate? DESIGN TOP FLOPLIB OUTPUT COMBLIB...
set arguments $argv
set gating [expr {[lindex $arguments 0] eq "-clock_gate"}]
if {$gating} { set arguments [lrange $arguments 1 end] }
if {[llength $arguments] < 5} {
    error "usage: yosys -c map.tcl -- ?-clock_gate? DESIGN TOP FLOPLIB OUTPUT COMBLIB..."
}
set combinational [lassign $arguments design top flops output]

# cells as black boxes, so that checks know their pin directions
set libraries [concat [list $flops] $combinational]
foreach library $libraries {
    yosys read_liberty -lib $library
}

# read and elaborate
yosys read_verilog $design
yosys synth -flatten -top $top

# clock gates and flops from the written library only
# clockgate takes the ICG by its clock gating flags and ties the test
# pin low. It must run before dfflibmap, which would otherwise turn the
# enables into multiplexers.
if {$gating} {
    yosys clockgate -liberty $flops
}
yosys dfflibmap -liberty $flops

# logic from the kit's combinational library
# FAx1 and HAxp5 carry timing groups on output pins, which OpenSTA
# skips, so the mapping leaves both out.
set arguments {-dont_use FAx1_ASAP7_75t_R -dont_use HAxp5_ASAP7_75t_R}
foreach library $combinational {
    lappend arguments -liberty $library
}
yosys abc {*}$arguments
yosys opt_clean -purge

# area by library, and no internal cell left unmapped
set arguments {}
foreach library $libraries {
    lappend arguments -liberty $library
}
yosys stat {*}$arguments
yosys check -assert -noinit -mapped

yosys write_verilog -noattr -noexpr -nohex -nodec $output
