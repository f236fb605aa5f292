# ----------------------------------------------------------------------
# map.tcl      Yosys mapping onto the written flop library
# ----------------------------------------------------------------------

# yosys -c map.tcl -- DESIGN TOP FLOPLIB OUTPUT COMBLIB...
if {$argc < 5} {
    error "usage: yosys -c map.tcl -- DESIGN TOP FLOPLIB OUTPUT COMBLIB..."
}
set combinational [lassign $argv design top flops output]

# cells as black boxes, so that checks know their pin directions
set libraries [concat [list $flops] $combinational]
foreach library $libraries {
    yosys read_liberty -lib $library
}

# read and elaborate
yosys read_verilog $design
yosys synth -flatten -top $top

# flops from the written library only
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
