# ----------------------------------------------------------------------
# netlist.tcl      kit netlist cut and ngspice preparation
# ----------------------------------------------------------------------

namespace eval egwatt::netlist {
    # least resistance kept, ohm
    variable resistor_floor 1e-3
}

# Subcircuit bodies of a netlist, by name, as lists of logical lines
# with their continuations joined.
proc egwatt::netlist::subcircuits {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found [dict create]
    set name ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set body [list $line]
        } elseif {$name ne ""} {
            lappend body $line
            if {[regexp -nocase {^\.ends} $line]} {
                dict set found $name $body
                set name ""
            }
        }
    }
    return $found
}

# One prepared line: device names M become N, W= goes, $ annotations go.
# The kit joins some nodes by 1e-5 ohm resistors, which cost the solver
# the pA currents of a held state (the supply current of a held flop
# moved by about 10 % with the solver and the step), so resistors are
# raised to the floor, which moves no node by more than a nanovolt.
proc egwatt::netlist::prepare_line {line} {
    variable resistor_floor
    regsub -all {\s\$\S*} " $line" "" line
    set line [string trim $line]
    if {[regexp -nocase {^m} $line]} {
        set line "N[string range $line 1 end]"
        regsub -all -nocase {\s+W=\S+} $line "" line
    } elseif {[regexp -nocase {^r} $line]} {
        set words [regexp -all -inline {\S+} $line]
        set value [lindex $words 3]
        if {[llength $words] != 4 || ![string is double -strict $value]} {
            egwatt::fail "resistor line '$line' is not 'name node node value'"
        }
        if {$value < $resistor_floor} {
            set line [join [lreplace $words 3 3 $resistor_floor] " "]
        }
    }
    return $line
}

# The cell and every subcircuit it calls, in definition order.
proc egwatt::netlist::cut {subcircuits cell} {
    if {![dict exists $subcircuits $cell]} {
        egwatt::fail "cell $cell has no subcircuit"
    }
    set order {}
    set pending [list $cell]
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {$name in $order} { continue }
        lappend order $name
        foreach line [dict get $subcircuits $name] {
            if {[regexp -nocase {^x} $line]} {
                set called [lindex [regexp -all -inline {\S+} $line] end]
                if {![dict exists $subcircuits $called]} {
                    egwatt::fail "cell $cell calls $called, which the netlist does not define"
                }
                lappend pending $called
            }
        }
    }
    set text ""
    foreach name [lreverse $order] {
        foreach line [dict get $subcircuits $name] {
            if {[string index $line 0] eq "*" || [string trim $line] eq ""} { continue }
            append text [prepare_line $line] "\n"
        }
        append text "\n"
    }
    return $text
}

# build/netlists/CELL.sp, rewritten only when its text changes.
proc egwatt::prepare_netlist {cell {netlist ""}} {
    variable build
    variable netlist_cache
    if {$netlist eq ""} { set netlist [kit_netlist] }
    if {![info exists netlist_cache($netlist)]} {
        set netlist_cache($netlist) [netlist::subcircuits $netlist]
    }
    set text "* $cell prepared for ngspice from [file tail $netlist]\n"
    append text [netlist::cut $netlist_cache($netlist) $cell]
    set path [file join $build netlists $cell.sp]
    if {![file exists $path] || [read_text $path] ne $text} {
        write_atomic $path $text
    }
    return $path
}
