# ----------------------------------------------------------------------
# cell.tcl      cell definitions and kit name confirmation
# ----------------------------------------------------------------------

egwatt::define_cmd_args define_cell {NAME -pins PINS -ff|-latch|-clock_gate STORAGE -function FUNCTIONS}
proc egwatt::define_cell {name args} {
    variable cells
    set place [caller_place]
    set keys_allowed {-pins -ff -latch -clock_gate -function}
    if {[catch {parse_key_args define_cell args keys $keys_allowed flags {}} message]} {
        fail "$place: $message"
    }
    foreach key {-pins -function} {
        if {![info exists keys($key)]} {
            fail "$place: cell $name has no $key"
        }
    }
    set kinds [lmap kind {ff latch clock_gate} {
        if {[info exists keys(-$kind)]} { set kind } else { continue }
    }]
    if {[llength $kinds] != 1} {
        fail "$place: cell $name needs exactly one of -ff, -latch and -clock_gate"
    }
    set kind [lindex $kinds 0]
    set storage $keys(-$kind)
    if {[llength $storage] < 2 || [llength $storage] % 2 != 0} {
        fail "$place: cell $name: -$kind wants {STATE STATEN key value ...}"
    }
    set state [lrange $storage 0 1]
    set attributes [lrange $storage 2 end]
    set pins $keys(-pins)
    set function $keys(-function)
    set outputs [dict keys $function]
    foreach output $outputs {
        if {$output ni $pins} {
            fail "$place: cell $name: output $output is not among its pins"
        }
    }
    set inputs [lmap pin $pins {
        if {$pin in {VDD VSS} || $pin in $outputs} { continue }
        set pin
    }]
    dict set cells $name [dict create name $name pins $pins kind $kind \
        state $state attributes $attributes function $function \
        inputs $inputs outputs $outputs place $place]
    return $name
}

egwatt::define_cmd_args define_cell_set {NAME CELLS}
# Named cell lists, such as the cells built so far, each member a cell
# defined before the set.
proc egwatt::define_cell_set {name cell_names} {
    return [define_set cell $name $cell_names [caller_place]]
}

egwatt::define_cmd_args cell_set {NAME}
proc egwatt::cell_set {name} {
    return [defined cell_sets "cell set" $name]
}

egwatt::define_cmd_args cell {NAME}
proc egwatt::cell {name} {
    return [defined cells cell $name]
}

proc egwatt::kit_netlist {} {
    return [file join [kit_dir] netlist asap7sc7p5t_28_R.sp]
}

# Each named cell must be a subcircuit of the kit netlist with the
# declared port order; checked before any run.
proc egwatt::confirm_cells {names {netlist ""}} {
    if {$netlist eq ""} { set netlist [kit_netlist] }
    if {![file readable $netlist]} {
        fail "kit netlist $netlist is missing"
    }
    set ports [dict create]
    set channel [open $netlist r]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> subckt rest]} {
            dict set ports $subckt [regexp -all -inline {\S+} $rest]
        }
    }
    close $channel
    foreach name $names {
        set cell [cell $name]
        if {![dict exists $ports $name]} {
            fail "cell $name is not in the kit netlist $netlist"
        }
        if {[dict get $ports $name] ne [dict get $cell pins]} {
            fail "cell $name: kit netlist $netlist has ports {[dict get $ports $name]}, the cell list has {[dict get $cell pins]}"
        }
    }
    return $names
}
