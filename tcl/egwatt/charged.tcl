# ----------------------------------------------------------------------
# charged.tcl      OpenSTA charge per held state against the model
# ----------------------------------------------------------------------

namespace eval egwatt::charged {
    # block and conditions, ps
    variable top         one_cell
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
    # OpenSTA holds loads and powers in single precision
    variable single_tolerance  1e-5
    # a booked group's terms against its stored sum, relative
    variable booked_tolerance  1e-9
}

# ----------------------------------------------------------------------
# Cell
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

# Pins by role from the cell definition. The clock pins are those that
# clock a flop, open a latch or feed a clock gate, and the written cell
# must agree on every role.
proc egwatt::charged::cell_roles {definition cell_group} {
    set name [dict get $definition name]
    set key [dict get {ff clocked_on latch enable clock_gate clock_pin} [dict get $definition kind]]
    if {![dict exists $definition attributes $key]} {
        egwatt::fail "cell $name has no $key"
    }
    set clocks [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} \
                                   [dict get $definition attributes $key]]]
    set roles [dict create inputs [dict get $definition inputs] \
                   outputs [dict get $definition outputs] clocks $clocks]
    set written [cell_pins $cell_group]
    foreach role {inputs outputs clocks} {
        if {[lsort [dict get $written $role]] ne [lsort [dict get $roles $role]]} {
            egwatt::fail "written cell $name has $role {[dict get $written $role]}, its definition {[dict get $roles $role]}"
        }
    }
    return $roles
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

# The block: one instance with every signal pin at a port of the same
# name in lower case.
proc egwatt::charged::write_netlist {folder cell roles} {
    variable top
    variable instance
    set pins [concat [dict get $roles inputs] [dict get $roles outputs]]
    set text "// $top.v      one $cell with its pins at ports\n\n"
    append text "module $top ([join [lmap pin $pins {string tolower $pin}] {, }]);\n"
    foreach pin [dict get $roles inputs] {
        append text "    input  [string tolower $pin];\n"
    }
    foreach pin [dict get $roles outputs] {
        append text "    output [string tolower $pin];\n"
    }
    set connections [lmap pin $pins {format ".%s(%s)" $pin [string tolower $pin]}]
    append text "\n    $cell $instance ([join $connections {, }]);\nendmodule\n"
    set path [file join $folder $top.v]
    egwatt::write_atomic $path $text
    return $path
}

# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

# Whens are matched by their levels, so the model may spell a state
# with other spacing or term order.
proc egwatt::charged::model_key {model pin when} {
    if {![dict exists $model held $pin]} {
        egwatt::fail "model has no held events of pin $pin"
    }
    set levels [egwatt::check::when_values $when]
    set found {}
    dict for {key edges} [dict get $model held $pin] {
        if {[lsort -stride 2 [egwatt::check::when_values $key]] eq [lsort -stride 2 $levels]} {
            lappend found $key
        }
    }
    if {[llength $found] != 1} {
        egwatt::fail "written when '$when' of pin $pin matches [llength $found] held states of the model"
    }
    return [lindex $found 0]
}

# Both edges of a group, each starting from the when with the pin at
# its level before the edge.
proc egwatt::charged::group_events {model pin key} {
    set levels [egwatt::check::when_values $key]
    if {[dict exists $levels $pin]} {
        egwatt::fail "when '$key' of pin $pin names the pin itself"
    }
    set events [dict get $model held $pin $key]
    foreach edge {rise fall} {
        if {![dict exists $events $edge]} {
            egwatt::fail "model: $pin $key has no $edge event"
        }
        set before [expr {$edge eq "rise" ? 0 : 1}]
        set event [dict get $events $edge]
        if {![dict exists $event before] ||
            ![egwatt::check::meets [dict merge $levels [dict create $pin $before]] [dict get $event before]]} {
            egwatt::fail "model: $pin $key $edge does not start from the levels of '$key' with $pin at $before"
        }
    }
    return $events
}

# Whether a group has an edge that holds every output, and so a
# written internal_power group.
proc egwatt::charged::holds_edge {events} {
    dict for {edge event} $events {
        if {[dict exists $event kind] && [dict get $event kind] eq "held"} { return 1 }
    }
    return 0
}

# index of a value in a model axis
proc egwatt::charged::axis_index {label axis values value unit} {
    set index -1
    set i 0
    foreach point $values {
        if {![string is double -strict $point]} {
            egwatt::fail "model: $label has $axis '$point'"
        }
        if {abs($point - $value) <= 1e-6 * $value} { set index $i }
        incr i
    }
    if {$index < 0} {
        egwatt::fail "model: $label has no point at $value $unit"
    }
    return $index
}

# The load of every held event, at which the output arcs are read too.
proc egwatt::charged::held_load {model} {
    set loads {}
    dict for {pin groups} [dict get $model held] {
        dict for {key events} $groups {
            dict for {edge event} $events {
                if {![dict exists $event kind] || [dict get $event kind] ne "held"} { continue }
                if {![dict exists $event load]} {
                    egwatt::fail "model: $pin $key $edge has no load"
                }
                set load [dict get $event load]
                if {![string is double -strict $load] || $load <= 0} {
                    egwatt::fail "model: $pin $key $edge has load '$load'"
                }
                if {$load ni $loads} { lappend loads $load }
            }
        }
    }
    if {[llength $loads] != 1} {
        egwatt::fail "model: held events at loads {$loads}, one is needed"
    }
    return [lindex $loads 0]
}

# A term's weight: a finite number other than 0.
proc egwatt::charged::finite_weight {weight} {
    return [expr {[string is double -strict $weight] && ![catch {expr {double($weight)}} value] &&
                  $value != 0 && abs($value) != Inf}]
}

# Booked energy of one edge at a slew. An arc edge counts 0, because
# its energy is on the output's arc. A held edge books the sum of its
# terms, each a weighted event energy at the held load and at the slew or
# the term's own clock slew, and that sum must equal the energy the
# model stores for the group.
proc egwatt::charged::event_energy {label event slew model} {
    variable booked_tolerance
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
    set energy [lindex $energies [axis_index $label slew $slews $slew ps]]
    if {![string is double -strict $energy]} {
        egwatt::fail "model: $label has energy '$energy' at $slew ps"
    }

    # A model without terms books each group as its one event.
    if {![dict exists $event terms]} {
        return $energy
    }
    set terms [dict get $event terms]
    if {[llength $terms] == 0} {
        egwatt::fail "model: $label has no terms"
    }
    foreach term $terms {
        if {[llength $term] ni {2 3} || ![finite_weight [lindex $term 1]] ||
            ([llength $term] == 3 && ![string is double -strict [lindex $term 2]])} {
            egwatt::fail "model: $label has term '$term'"
        }
    }
    set energy_of [list apply {{model label load term_label slew} {
        set point [egwatt::bench::point_label [dict create label $term_label] $slew $load]
        if {![dict exists $model points $point energy]} {
            egwatt::fail "model: $label has no point $point"
        }
        set value [dict get $model points $point energy]
        if {![string is double -strict $value]} {
            egwatt::fail "model: point $point has energy '$value'"
        }
        return $value
    }} $model $label [dict get $event load]]
    set sum [lindex [egwatt::booked_energies "model: $label" $terms $energy_of [list $slew]] 0]
    if {abs($sum - $energy) > $booked_tolerance * max(1.0, abs($energy))} {
        egwatt::fail [format "model: %s stores %s fJ at %s ps, its terms add to %.9g fJ" \
                          $label $energy $slew $sum]
    }
    return $sum
}

# Rise plus fall energy of an output's arc at a slew and load.
proc egwatt::charged::arc_energy {model output related slew load} {
    if {![dict exists $model arcs]} {
        egwatt::fail "model has no arcs"
    }
    set arcs [dict get $model arcs]
    foreach key {output related slews loads rise fall} {
        if {![dict exists $arcs $key]} {
            egwatt::fail "model: arcs have no $key"
        }
    }
    if {[dict get $arcs output] ne $output || [dict get $arcs related] ne $related} {
        egwatt::fail "model: arcs are of [dict get $arcs output] related [dict get $arcs related], not $output related $related"
    }
    set row [axis_index "$output arc table" slew [dict get $arcs slews] $slew ps]
    set column [axis_index "$output arc table" load [dict get $arcs loads] $load fF]
    set sum 0.0
    foreach edge {rise fall} {
        if {![dict exists $arcs $edge energy]} {
            egwatt::fail "model: $output $edge arc has no energy"
        }
        set energy [lindex [dict get $arcs $edge energy] $row $column]
        if {![string is double -strict $energy]} {
            egwatt::fail "model: $output $edge arc has energy '$energy' at $slew ps and $load fF"
        }
        set sum [expr {$sum + $energy}]
    }
    return $sum
}

# ----------------------------------------------------------------------
# Runs: one state held, at most one input toggling
# ----------------------------------------------------------------------

# One group's run. An output that the when names is held at its level.
# Any other output is held at the mean of its levels in the two events
# when neither edge switches it, or toggled when both do, and then its
# arc energies join the reference. A clock gate's CLK fall under an
# enabling when books the flip with GCLK held, and the group is charged
# in the state of its settled event, whose edges both switch GCLK.
proc egwatt::charged::event_run {model pin when key roles load} {
    variable slew_ps
    set events [group_events $model $pin $key]
    set levels [egwatt::check::when_values $when]
    foreach other [dict get $roles inputs] {
        if {$other ne $pin && ![dict exists $levels $other]} {
            egwatt::fail "when '$when' of pin $pin does not name $other"
        }
    }

    # outputs the when does not name
    set toggled {}
    foreach output [dict get $roles outputs] {
        if {[dict exists $levels $output]} { continue }
        set moves {}
        foreach edge {rise fall} {
            foreach side {before after} {
                if {![dict exists $events $edge $side $output]} {
                    egwatt::fail "model: $pin $key $edge has no $side level of $output"
                }
                lappend moves [dict get $events $edge $side $output]
            }
        }
        lassign $moves rise_before rise_after fall_before fall_after
        if {$rise_before == $rise_after && $fall_before == $fall_after} {
            dict set levels $output [expr {$rise_before == $fall_before ? $rise_before : 0.5}]
        } elseif {$rise_before != $rise_after && $fall_before != $fall_after && $rise_after != $fall_after} {
            lappend toggled $output
        } else {
            egwatt::fail "model: $pin $key neither holds nor toggles $output"
        }
    }

    # booked rise plus fall, and toggled arcs
    set reference 0.0
    set armed {}
    foreach edge {rise fall} {
        set event [dict get $events $edge]
        set reference [expr {$reference + [event_energy "$pin $key $edge" $event $slew_ps $model]}]
        if {[dict exists $event armed] && [llength [dict get $event armed]] > 0} {
            lappend armed $edge
        }
    }
    foreach output $toggled {
        foreach edge {rise fall} {
            set event [dict get $events $edge]
            if {[dict get $event kind] ne "arc" &&
                (![dict exists $event settled] || [dict get $event settled] eq [dict get $event event])} {
                egwatt::fail "model: $pin $key $edge switches $output and is booked [dict get $event kind]"
            }
        }
        set reference [expr {$reference + [arc_energy $model $output $pin $slew_ps $load]}]
    }

    set label "$pin/$when"
    if {[llength $armed] == 1} {
        append label " with excess on $armed"
    } elseif {[llength $armed] == 2} {
        append label " with excess on rise and fall"
    }
    if {[llength $toggled] > 0} {
        append label " with [join $toggled {, }] arcs"
    }
    return [dict create label $label kind event toggle $pin levels $levels \
                toggled $toggled free {} load $load reference $reference]
}

# Runs: held events, then leakage states. Each written group and each
# group whose edges all switch an output gets a run, the written ones
# in their written order.
proc egwatt::charged::plan {cell_group model roles} {
    set inputs [dict get $roles inputs]
    set outputs [dict get $roles outputs]
    set all [concat $inputs $outputs]
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        egwatt::fail "cell has inputs {$inputs} and outputs {$outputs}"
    }
    if {![dict exists $model leakage] || [dict size [dict get $model leakage]] == 0} {
        egwatt::fail "model has no leakage states"
    }
    if {![dict exists $model held]} {
        egwatt::fail "model has no held events"
    }
    set load [held_load $model]

    # held events of each group
    set runs {}
    foreach pin $inputs {
        set written [dict create]
        foreach when [written_whens $cell_group $pin] {
            set key [model_key $model $pin $when]
            if {[dict exists $written $key]} {
                egwatt::fail "held state '$key' of pin $pin is written twice"
            }
            dict set written $key $when
        }
        set groups [dict get $model held $pin]
        set missing [lmap key [dict keys $groups] {
            if {[dict exists $written $key] || ![holds_edge [dict get $groups $key]]} { continue }
            set key
        }]
        if {[llength $missing] > 0} {
            egwatt::fail "held states of pin $pin not written: [join $missing {, }]"
        }
        dict for {key when} $written {
            lappend runs [event_run $model $pin $when $key $roles $load]
        }
        foreach key [dict keys $groups] {
            if {[dict exists $written $key]} { continue }
            lappend runs [event_run $model $pin $key $key $roles $load]
        }
    }
    if {[lsort [dict keys [dict get $model held]]] ne [lsort $inputs]} {
        egwatt::fail "model has held events of {[dict keys [dict get $model held]]}, the inputs are {$inputs}"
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
        lappend runs [dict create label $when kind leakage toggle "" levels $levels \
                          toggled {} free {} load $load reference [dict get $state total_pw]]
    }
    return $runs
}

# Inputs map to the block's ports by name in lower case. Outputs are
# held or toggled on the instance pin, and a free output is left to
# OpenSTA.
proc egwatt::charged::run_variables {run roles library netlist} {
    variable top
    variable instance
    variable period_ps
    variable slew_ps
    set toggle [dict get $run toggle]
    set clock_port ""
    set toggle_port ""
    if {$toggle in [dict get $roles clocks]} {
        set clock_port [string tolower $toggle]
    } elseif {$toggle ne ""} {
        set toggle_port [string tolower $toggle]
    }
    set held_ports {}
    set held_pins {}
    dict for {pin level} [dict get $run levels] {
        if {$pin in [dict get $run free]} { continue }
        if {$pin in [dict get $roles inputs]} {
            lappend held_ports [string tolower $pin] $level
        } else {
            lappend held_pins $pin $level
        }
    }
    return [dict create liberty $library netlist $netlist top $top instance $instance \
                period_ps $period_ps slew_ps $slew_ps load_ff [dict get $run load] \
                clock_port $clock_port toggle_port $toggle_port held_ports $held_ports \
                held_pins $held_pins toggled_pins [dict get $run toggled] \
                report_pins [concat [dict get $roles inputs] [dict get $roles outputs]]]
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
    set number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set result [dict create activity {} slew {} load {}]
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line eq ""} { continue }
        if {[regexp "^load $instance/(\\S+) ($number)\$" $line -> pin farads]} {
            if {[dict exists $result load $pin]} {
                egwatt::fail "$where: load of $pin appears twice"
            }
            dict set result load $pin $farads
            continue
        }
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

# Run as OpenSTA saw it; a free output is not compared.
proc egwatt::charged::confirm_run {report run roles vdd where} {
    variable period_ps
    variable slew_ps
    variable duty_tolerance
    variable density_tolerance
    variable single_tolerance
    variable instance
    set rate [expr {2.0 / ($period_ps * 1e-12)}]
    set free [dict get $run free]

    # activities
    set toggle [dict get $run toggle]
    set expected [dict create]
    if {$toggle ne ""} {
        set origin [expr {$toggle in [dict get $roles clocks] ? "clock" : "propagated"}]
        dict set expected $toggle [list $rate 0.5 $origin]
    }
    dict for {pin level} [dict get $run levels] {
        set origin [expr {$pin in [dict get $roles inputs] ? "propagated" : "user"}]
        dict set expected $pin [list 0.0 $level $origin]
    }
    foreach pin [dict get $run toggled] {
        dict set expected $pin [list $rate 0.5 user]
    }
    foreach pin $free {
        dict unset expected $pin
    }
    set pins [concat [dict keys $expected] $free]
    if {[lsort [dict keys [dict get $report activity]]] ne [lsort $pins]} {
        egwatt::fail "$where: activities of {[dict keys [dict get $report activity]]}, expected {$pins}"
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

    # output loads
    set load [expr {[dict get $run load] * 1e-15}]
    foreach pin [dict get $roles outputs] {
        if {![dict exists $report load $pin]} {
            egwatt::fail "$where: no load of $instance/$pin"
        }
        set seen [dict get $report load $pin]
        if {abs($seen - $load) > $single_tolerance * $load} {
            egwatt::fail [format "%s: %s/%s has a load of %s F, expected %g F" $where $instance $pin $seen $load]
        }
    }

    # switching of the toggled outputs only
    if {[llength $free] > 0} { return }
    set switching [expr {[llength [dict get $run toggled]] * 0.5 * $load * $vdd * $vdd * $rate}]
    set seen [dict get $report switching_w]
    if {$switching == 0.0 && $seen != 0.0} {
        egwatt::fail "$where: switching power $seen W with every output held"
    }
    if {abs($seen - $switching) > $single_tolerance * $switching} {
        egwatt::fail [format "%s: switching power %s W, expected %.6e W from the toggled outputs" \
                          $where $seen $switching]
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

# Written cell, pin roles, runs and the block, for the check and the
# probe.
proc egwatt::charged::setup {what corner cell lib_file model folder} {
    egwatt::path::need_file "written library" $lib_file
    foreach {key value} [list corner $corner cell $cell] {
        if {![dict exists $model $key] || [dict get $model $key] ne $value} {
            egwatt::fail "$what: the model is not of $key $value"
        }
    }
    if {![dict exists $model vdd] || ![string is double -strict [dict get $model vdd]]} {
        egwatt::fail "$what: the model has no vdd"
    }
    set definition [egwatt::cell $cell]
    set cell_group [egwatt::check::read_cell $lib_file $cell]
    set roles [cell_roles $definition $cell_group]
    set runs [plan $cell_group $model $roles]
    set netlist [write_netlist $folder $cell $roles]
    return [dict create definition $definition roles $roles runs $runs netlist $netlist \
                library [file normalize $lib_file]]
}

# one OpenSTA run, read and confirmed
proc egwatt::charged::run_one {folder run setup vdd where} {
    variable instance
    set variables [run_variables $run [dict get $setup roles] [dict get $setup library] \
                       [dict get $setup netlist]]
    set report [parse_report [run_sta $folder $variables] $instance $where]
    confirm_run $report $run [dict get $setup roles] $vdd $where
    return $report
}

# Logs go to build/charged/CORNER/CELL unless another folder is given.
proc egwatt::charged::check {corner cell lib_file model {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $egwatt::build charged $corner $cell]
    }
    set setup [setup "charged per state" $corner $cell $lib_file $model $folder]

    # one OpenSTA run per state
    set rows [dict create event {} leakage {}]
    set count 0
    foreach run [dict get $setup runs] {
        set label [dict get $run label]
        set report [run_one [file join $folder run[incr count]] $run $setup \
                        [dict get $model vdd] "charged per state, $label"]
        dict lappend rows [dict get $run kind] [list $label [charge $report $run] [dict get $run reference]]
    }
    return [compare [dict get $rows event] [dict get $rows leakage]]
}

# ----------------------------------------------------------------------
# Clock-gate rule probe
# ----------------------------------------------------------------------

# The check's runs of a clock gate with its output left to OpenSTA's
# clock-gate rule instead of a pin activity. Returns one row a run:
# label, kind, charge, reference, switching energy a period (fJ), the
# outputs that the check toggles in the run, and the output's activity
# as OpenSTA saw it. Logs go to build/charged/CORNER/CELL/probe unless
# another folder is given.
proc egwatt::charged::probe {corner cell lib_file model {folder ""}} {
    variable period_ps
    if {$folder eq ""} {
        set folder [file join $egwatt::build charged $corner $cell probe]
    }
    set definition [egwatt::cell $cell]
    if {[dict get $definition kind] ne "clock_gate"} {
        egwatt::fail "clock-gate probe: $cell is not a clock gate"
    }
    set output [dict get $definition attributes out_pin]
    set setup [setup "clock-gate probe" $corner $cell $lib_file $model $folder]

    set rows {}
    set count 0
    foreach run [dict get $setup runs] {
        set toggled [dict get $run toggled]
        dict unset run levels $output
        dict set run toggled [lsearch -all -inline -not -exact [dict get $run toggled] $output]
        dict set run free [list $output]
        set label [dict get $run label]
        set report [run_one [file join $folder run[incr count]] $run $setup \
                        [dict get $model vdd] "clock-gate probe, $label"]
        set seen [dict get $report activity $output]
        lappend rows [dict create label $label kind [dict get $run kind] \
                          charge [charge $report $run] reference [dict get $run reference] \
                          switching [expr {[dict get $report switching_w] * $period_ps * 1e3}] \
                          toggled $toggled density [dict get $seen density] duty [dict get $seen duty] \
                          origin [dict get $seen origin]]
    }
    return $rows
}
