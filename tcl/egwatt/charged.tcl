# ----------------------------------------------------------------------
# charged.tcl      OpenSTA charge per held state against the model
# ----------------------------------------------------------------------

namespace eval egwatt::charged {
    # block and conditions, ps
    variable top         one_flop
    variable instance    u1
    variable period_ps   1000.0
    variable slew_ps     20.0

    # bounds
    variable event_pct   1.0
    variable event_fj    0.0
    variable leakage_pct 1.0
    variable leakage_pw  0.0

    # reading tolerances of OpenSTA's figures
    variable duty_tolerance    0.0005
    variable density_tolerance 1e-5
}

# ----------------------------------------------------------------------
# Written cell
# ----------------------------------------------------------------------

# written pins by role
proc egwatt::charged::cell_pins {cell_group} {
    set pins [dict create inputs {} outputs {} clocks {}]
    foreach pin [egwatt::lib::children $cell_group pin] {
        set name [lindex [dict get $pin args] 0]
        set direction [egwatt::lib::attr $pin direction ""]
        switch -- $direction {
            input {
                dict lappend pins inputs $name
                if {[egwatt::lib::attr $pin clock false] eq "true"} {
                    dict lappend pins clocks $name
                }
            }
            output { dict lappend pins outputs $name }
            default { egwatt::fail "written pin $name has direction '$direction'" }
        }
    }
    return $pins
}

# when strings of a pin's groups
proc egwatt::charged::written_whens {cell_group pin} {
    set whens {}
    foreach group [egwatt::lib::children [egwatt::lib::child $cell_group pin $pin] internal_power] {
        set when [egwatt::lib::attr $group when ""]
        if {$when eq ""} {
            egwatt::fail "line [dict get $group line]: internal_power group of pin $pin has no when"
        }
        if {$when in $whens} {
            egwatt::fail "pin $pin has two internal_power groups with when '$when'"
        }
        lappend whens $when
    }
    if {[llength $whens] == 0} {
        egwatt::fail "written pin $pin has no internal_power group"
    }
    return $whens
}

# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

# Whens are matched by their levels, so the model may spell a state
# with other spacing or term order.
proc egwatt::charged::model_events {model pin when} {
    if {![dict exists $model held $pin]} {
        egwatt::fail "model has no held events of pin $pin"
    }
    set levels [egwatt::check::when_values $when]
    if {[dict exists $levels $pin]} {
        egwatt::fail "when '$when' of pin $pin names the pin itself"
    }
    set found {}
    dict for {key edges} [dict get $model held $pin] {
        if {[lsort -stride 2 [egwatt::check::when_values $key]] eq [lsort -stride 2 $levels]} {
            lappend found $key
        }
    }
    if {[llength $found] != 1} {
        egwatt::fail "written when '$when' of pin $pin matches [llength $found] held states of the model"
    }
    set key [lindex $found 0]
    set events [dict get $model held $pin $key]
    foreach edge {rise fall} {
        if {![dict exists $events $edge]} {
            egwatt::fail "model: $pin $key has no $edge event"
        }
        set before [expr {$edge eq "rise" ? 0 : 1}]
        set event [dict get $events $edge]
        if {![dict exists $event before] ||
            ![egwatt::check::meets [dict merge $levels [dict create $pin $before]] [dict get $event before]]} {
            egwatt::fail "model: $pin $key $edge does not start from the levels of '$when' with $pin at $before"
        }
    }
    return [list $key $events]
}

# An arc event is booked on the output arc, so it counts 0 here.
proc egwatt::charged::event_energy {label event slew} {
    if {![dict exists $event kind]} {
        egwatt::fail "model: $label has no kind"
    }
    switch -- [dict get $event kind] {
        arc { return 0.0 }
        held {}
        default { egwatt::fail "model: $label has kind '[dict get $event kind]'" }
    }
    foreach key {slews energy} {
        if {![dict exists $event $key]} {
            egwatt::fail "model: $label has no $key"
        }
    }
    set slews [dict get $event slews]
    set energies [dict get $event energy]
    if {[llength $slews] != [llength $energies]} {
        egwatt::fail "model: $label has [llength $slews] slews and [llength $energies] energies"
    }
    set index -1
    set i 0
    foreach point $slews {
        if {![string is double -strict $point]} {
            egwatt::fail "model: $label has slew '$point'"
        }
        if {abs($point - $slew) <= 1e-6 * $slew} { set index $i }
        incr i
    }
    if {$index < 0} {
        egwatt::fail "model: $label has no point at $slew ps"
    }
    set energy [lindex $energies $index]
    if {![string is double -strict $energy]} {
        egwatt::fail "model: $label has energy '$energy' at $slew ps"
    }
    return $energy
}

# ----------------------------------------------------------------------
# Runs: one state held, at most one pin toggling
# ----------------------------------------------------------------------

# runs: held events, then leakage states
proc egwatt::charged::plan {cell_group model} {
    variable slew_ps
    set pins [cell_pins $cell_group]
    set inputs [dict get $pins inputs]
    set outputs [dict get $pins outputs]
    set all [concat $inputs $outputs]
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        egwatt::fail "written cell has inputs {$inputs} and outputs {$outputs}"
    }
    if {![dict exists $model leakage] || [dict size [dict get $model leakage]] == 0} {
        egwatt::fail "model has no leakage states"
    }

    # held events of each written group
    set runs {}
    foreach pin $inputs {
        set matched {}
        foreach when [written_whens $cell_group $pin] {
            lassign [model_events $model $pin $when] key events
            if {$key in $matched} {
                egwatt::fail "held state '$key' of pin $pin is written twice"
            }
            lappend matched $key
            set levels [egwatt::check::when_values $when]
            foreach other $all {
                if {$other ne $pin && ![dict exists $levels $other]} {
                    egwatt::fail "when '$when' of pin $pin does not name $other"
                }
            }
            set reference 0.0
            foreach edge {rise fall} {
                set energy [event_energy "$pin $key $edge" [dict get $events $edge] $slew_ps]
                set reference [expr {$reference + $energy}]
            }
            lappend runs [dict create label "$pin/$when" kind event toggle $pin \
                              levels $levels reference $reference]
        }
        set missing [lmap key [dict keys [dict get $model held $pin]] {
            if {$key in $matched} { continue }
            set key
        }]
        if {[llength $missing] > 0} {
            egwatt::fail "held states of pin $pin not written: [join $missing {, }]"
        }
    }
    if {[lsort [dict keys [dict get $model held]]] ne [lsort $inputs]} {
        egwatt::fail "model has held events of {[dict keys [dict get $model held]]}, the written inputs are {$inputs}"
    }

    # leakage states
    dict for {when state} [dict get $model leakage] {
        foreach key {values total_pw} {
            if {![dict exists $state $key]} {
                egwatt::fail "model: leakage state $when has no $key"
            }
        }
        set levels [dict create]
        foreach pin $all {
            if {![dict exists $state values $pin]} {
                egwatt::fail "model: leakage state $when has no level of $pin"
            }
            dict set levels $pin [dict get $state values $pin]
        }
        lappend runs [dict create label $when kind leakage toggle "" \
                          levels $levels reference [dict get $state total_pw]]
    }
    return $runs
}

# Inputs map to the block's ports by name in lower case. Outputs are
# held on the instance pin.
proc egwatt::charged::run_variables {run pins library netlist} {
    variable top
    variable instance
    variable period_ps
    variable slew_ps
    set toggle [dict get $run toggle]
    set clock_port ""
    set toggle_port ""
    if {$toggle in [dict get $pins clocks]} {
        set clock_port [string tolower $toggle]
    } elseif {$toggle ne ""} {
        set toggle_port [string tolower $toggle]
    }
    set held_ports {}
    set held_pins {}
    dict for {pin level} [dict get $run levels] {
        if {$pin in [dict get $pins inputs]} {
            lappend held_ports [string tolower $pin] $level
        } else {
            lappend held_pins $pin $level
        }
    }
    return [dict create liberty $library netlist $netlist top $top instance $instance \
                period_ps $period_ps slew_ps $slew_ps clock_port $clock_port \
                toggle_port $toggle_port held_ports $held_ports held_pins $held_pins \
                report_pins [concat [dict get $pins inputs] [dict get $pins outputs]]]
}

proc egwatt::charged::run_sta {folder variables} {
    return [egwatt::path::run_sta "charge run" $folder $variables \
                [file join $egwatt::root sta charged.tcl]]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# report lines, read strictly
proc egwatt::charged::parse_report {text instance where} {
    set result [dict create activity {} slew {}]
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line eq ""} { continue }
        if {![egwatt::path::pin_line $line $instance result $where] &&
            ![egwatt::path::power_line $line $instance result $where]} {
            egwatt::fail "$where: cannot read line '$line'"
        }
    }
    egwatt::path::power_total $result $instance $where
    if {[dict size [dict get $result activity]] == 0} {
        egwatt::fail "$where: no activity lines"
    }
    return $result
}

# run as OpenSTA saw it
proc egwatt::charged::confirm_run {report run pins where} {
    variable period_ps
    variable slew_ps
    variable duty_tolerance
    variable density_tolerance
    variable instance
    # activities
    set toggle [dict get $run toggle]
    set expected [dict create]
    if {$toggle ne ""} {
        set origin [expr {$toggle in [dict get $pins clocks] ? "clock" : "propagated"}]
        dict set expected $toggle [list [expr {2.0 / ($period_ps * 1e-12)}] 0.5 $origin]
    }
    dict for {pin level} [dict get $run levels] {
        set origin [expr {$pin in [dict get $pins inputs] ? "propagated" : "user"}]
        dict set expected $pin [list 0.0 $level $origin]
    }
    if {[lsort [dict keys [dict get $report activity]]] ne [lsort [dict keys $expected]]} {
        egwatt::fail "$where: activities of {[dict keys [dict get $report activity]]}, expected {[dict keys $expected]}"
    }
    dict for {pin figures} $expected {
        lassign $figures density duty origin
        set seen [dict get $report activity $pin]
        if {abs([dict get $seen density] - $density) > $density_tolerance * max($density, 1.0) ||
            abs([dict get $seen duty] - $duty) > $duty_tolerance ||
            [dict get $seen origin] ne $origin} {
            egwatt::fail [format "%s: %s/%s has activity %s /s, duty %s (%s), expected %g /s, duty %g (%s)" \
                $where $instance $pin [dict get $seen density] [dict get $seen duty] \
                [dict get $seen origin] $density $duty $origin]
        }
    }
    # slew of the toggled pin
    if {$toggle ne ""} {
        if {![dict exists $report slew $toggle]} {
            egwatt::fail "$where: no slew of $instance/$toggle"
        }
        foreach edge {rise fall} {
            set slew [dict get $report slew $toggle $edge]
            if {abs($slew - $slew_ps) > 1e-3 * $slew_ps} {
                egwatt::fail "$where: $instance/$toggle $edge slew is $slew ps, expected $slew_ps ps"
            }
        }
    }
    # held outputs
    if {[dict get $report switching_w] != 0.0} {
        egwatt::fail "$where: switching power [dict get $report switching_w] W with every output held"
    }
    if {[dict get $run kind] eq "leakage" && [dict get $report internal_w] != 0.0} {
        egwatt::fail "$where: internal power [dict get $report internal_w] W with every pin held"
    }
}

# charge a period in fJ, or leakage in pW
proc egwatt::charged::charge {report run} {
    variable period_ps
    if {[dict get $run kind] eq "event"} {
        return [expr {[dict get $report internal_w] * $period_ps * 1e3}]
    }
    return [expr {[dict get $report leakage_w] * 1e12}]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# both verdicts
proc egwatt::charged::compare {event_rows leakage_rows} {
    variable event_pct
    variable event_fj
    variable leakage_pct
    variable leakage_pw
    return [list \
        [egwatt::check::compare "charged per state, held events" $event_rows $event_pct $event_fj] \
        [egwatt::check::compare "charged per state, leakage" $leakage_rows $leakage_pct $leakage_pw]]
}

# Logs go to build/charged/CORNER/CELL unless another folder is given.
proc egwatt::charged::check {corner cell lib_file model {folder ""}} {
    variable top
    variable instance
    egwatt::path::need_file "written library" $lib_file
    set lib_file [file normalize $lib_file]
    set netlist [file join $egwatt::root blocks $top.v]
    egwatt::path::need_file "block netlist" $netlist
    foreach {key value} [list corner $corner cell $cell] {
        if {![dict exists $model $key] || [dict get $model $key] ne $value} {
            egwatt::fail "charged per state: the model is not of $key $value"
        }
    }
    set cell_group [egwatt::check::read_cell $lib_file $cell]
    set pins [cell_pins $cell_group]
    set runs [plan $cell_group $model]

    if {$folder eq ""} {
        set folder [file join $egwatt::build charged $corner $cell]
    }

    # one OpenSTA run per state
    set rows [dict create event {} leakage {}]
    set count 0
    foreach run $runs {
        set label [dict get $run label]
        set where "charged per state, $label"
        set variables [run_variables $run $pins $lib_file $netlist]
        set text [run_sta [file join $folder run[incr count]] $variables]
        set report [parse_report $text $instance $where]
        confirm_run $report $run $pins $where
        dict lappend rows [dict get $run kind] [list $label [charge $report $run] [dict get $run reference]]
    }
    return [compare [dict get $rows event] [dict get $rows leakage]]
}
