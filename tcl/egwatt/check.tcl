# ----------------------------------------------------------------------
# check.tcl      own accuracy and bookkeeping checks
# ----------------------------------------------------------------------

namespace eval egwatt::check {
    # bounds of the own checks
    variable timing_pct        5.0
    variable timing_ps         2.0
    variable energy_pct        5.0
    variable energy_fj         0.01
    variable bookkeeping_pct   0.1
    variable leakage_state_pct 0.1
    variable kit_median_pct    40.0
    # second simulation of a grid point: energy per edge and peak current
    variable second_energy_pct 1.0
    variable second_energy_fj  0.001
    variable second_peak_pct   5.0
    # second simulation points: arcs by (slew ps, load fF), held by slew
    variable second_arc_points {40.0 5.76 320.0 46.08}
    variable second_held_slew  40.0
    # armed cycles at unequal slews, {arming flip} in ps, beside the equal
    # slews at the geometric middles of the arming table
    variable cycle_slew_pairs {
        {250.0  20.0}
        { 20.0 250.0}
        {  7.0 110.0}
        {110.0   7.0}
        {320.0  20.0}
        { 20.0 320.0}
        {  5.0  20.0}
        { 20.0   5.0}
    }
    # enabled clock cycles at unequal slews, {rise fall} in ps
    variable enabled_slew_pairs {
        { 20.0 250.0}
        {250.0  20.0}
    }
    # the specification's energy allowance, by which the edge sequences
    # are judged beside their own bound
    variable allowance_pct     5.0
    variable allowance_fj      0.05
    # sequences of the glitch checks that may miss while signoff/pending
    # lists them, by the kind that starts their name
    variable listable {glitch one three four}
    # data glitches with unequal data slews, {first back} in ps, at the
    # clock slew of the middle check point
    variable glitch_slew_pairs {
        {250.0  20.0}
        { 20.0 250.0}
    }
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# Error of one value against its reference, and whether it is within
# pct percent of the reference or within the absolute bound.
proc egwatt::check::error_of {value reference pct absolute} {
    foreach number [list $value $reference $pct $absolute] {
        if {![string is double -strict $number]} {
            egwatt::fail "comparison of '$value' with '$reference': not a number"
        }
    }
    set difference [expr {abs($value - $reference)}]
    set percent [expr {$reference == 0 ? ($difference == 0 ? 0.0 : Inf) : 100.0 * $difference / abs($reference)}]
    set pass [expr {$percent <= $pct || $difference <= $absolute}]
    return [dict create difference $difference percent $percent pass $pass]
}

# Rows are {label value reference}; returns every row's error, the
# worst row (largest error relative to its bound) and the verdict.
proc egwatt::check::compare {name rows pct absolute} {
    if {[llength $rows] == 0} {
        egwatt::fail "$name: nothing to compare"
    }
    set worst ""
    set worst_score -1.0
    set pass 1
    set results {}
    set percents {}
    foreach row $rows {
        if {[llength $row] != 3} {
            egwatt::fail "$name: row '$row' is not {label value reference}"
        }
        lassign $row label value reference
        set error [error_of $value $reference $pct $absolute]
        # how far past its bound, by the looser of the two bounds
        set percent [dict get $error percent]
        set by_pct [expr {$pct == Inf ? $percent : ($pct > 0 ? $percent / $pct : Inf)}]
        set by_abs [expr {$absolute == Inf ? $percent : ($absolute > 0 ? [dict get $error difference] / $absolute : Inf)}]
        set score [expr {min($by_pct, $by_abs)}]
        dict set error label $label
        dict set error value $value
        dict set error reference $reference
        dict set error score $score
        lappend results $error
        lappend percents [dict get $error percent]
        if {![dict get $error pass]} { set pass 0 }
        if {$score > $worst_score} {
            set worst_score $score
            set worst $error
        }
    }
    return [dict create name $name rows $results worst $worst pass $pass \
                median [median $percents] bound "$pct % or $absolute"]
}

# One sequence of edges at its slew points: its rows against the own
# energy bound, every row listed in the report, and the same rows
# against the specification's allowance. Each result may stand on
# signoff/pending, under the sequence's name and that name with
# _allowance.
proc egwatt::check::sequences {name key rows} {
    variable energy_pct
    variable energy_fj
    variable allowance_pct
    variable allowance_fj
    set result [compare $name $rows $energy_pct $energy_fj]
    set allowed [compare "$name, allowance" $rows $allowance_pct $allowance_fj]
    dict set result rows [lmap row [dict get $result rows] judged [dict get $allowed rows] {
        dict set row allowed [dict get $judged pass]
    }]
    return [list [dict replace $result listed 1 pending $key] [dict replace $allowed pending ${key}_allowance]]
}

proc egwatt::check::median {values} {
    if {[llength $values] == 0} {
        egwatt::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle])}]
}

# ----------------------------------------------------------------------
# Written Liberty
# ----------------------------------------------------------------------

proc egwatt::check::read_cell {lib_file cell} {
    set text [egwatt::lib::read_file $lib_file]
    set body [egwatt::lib::cell_text $text $cell]
    if {$body eq ""} {
        egwatt::fail "$lib_file has no cell $cell"
    }
    return [lindex [egwatt::lib::parse $body $lib_file] 0]
}

# Table of the output's arc or internal power: group is cell_rise,
# cell_fall, rise_transition, fall_transition, rise_power or fall_power.
proc egwatt::check::written_table {cell_group output group} {
    set pin [egwatt::lib::child $cell_group pin $output]
    if {$pin eq ""} {
        egwatt::fail "written cell has no pin $output"
    }
    set parent [expr {[string match *_power $group] ? "internal_power" : "timing"}]
    set found {}
    foreach holder [egwatt::lib::children $pin $parent] {
        set table [egwatt::lib::first $holder $group]
        if {$table ne ""} { lappend found $table }
    }
    if {[llength $found] != 1} {
        egwatt::fail "written pin $output has [llength $found] $group tables, expected one"
    }
    return [egwatt::lib::table [lindex $found 0]]
}

proc egwatt::check::lookup {table slew load} {
    return [egwatt::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] $slew $load]
}

# Table of an input pin's internal power group at a when: group is
# rise_power or fall_power. Returns a table dict, with index_1 empty for
# a scalar.
proc egwatt::check::held_table {cell_group pin when group} {
    set holder [egwatt::lib::child $cell_group pin $pin]
    if {$holder eq ""} {
        egwatt::fail "written cell has no pin $pin"
    }
    set found {}
    foreach power [egwatt::lib::children $holder internal_power] {
        if {[egwatt::lib::attr $power when ""] eq $when} { lappend found $power }
    }
    if {[llength $found] != 1} {
        egwatt::fail "written pin $pin has [llength $found] internal_power groups with when $when, expected one"
    }
    set table [egwatt::lib::first [lindex $found 0] $group]
    if {$table eq ""} {
        egwatt::fail "written pin $pin, when $when, has no $group"
    }
    return [egwatt::lib::table $table]
}

# Linear lookup of a passive table; a scalar reads as its one value.
proc egwatt::check::lookup_slew {table slew} {
    set rows [dict get $table values]
    if {![dict exists $table index_1]} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            egwatt::fail "scalar power table has values {$rows}"
        }
        return [lindex $rows 0 0]
    }
    if {[llength $rows] != 1} {
        egwatt::fail "passive power table has [llength $rows] rows"
    }
    return [egwatt::interp::linear [dict get $table index_1] [lindex $rows 0] $slew]
}

# Events of a cell by label, with the edges after returning data edges.
proc egwatt::check::event_of {cell label} {
    set events [egwatt::logic::events $cell]
    foreach event [concat $events [egwatt::logic::returns $cell $events]] {
        if {[dict get $event label] eq $label} { return $event }
    }
    egwatt::fail "[dict get $cell name] has no event $label"
}

# Held tables of a model as {pin when edge entry} lists.
proc egwatt::check::held_tables {model} {
    set tables {}
    dict for {pin groups} [dict get $model held] {
        dict for {when edges} $groups {
            dict for {edge entry} $edges {
                if {[dict get $entry kind] eq "held"} {
                    lappend tables [list $pin $when $edge $entry]
                }
            }
        }
    }
    if {[llength $tables] == 0} {
        egwatt::fail "model of [dict get $model cell] has no held table"
    }
    return $tables
}

# Terms of a held entry as {event sign slew} lists, the slew empty where
# the term follows the table's slew; a model written before groups were
# booked as sums holds its one event.
proc egwatt::check::held_terms {cell held} {
    set terms [expr {[dict exists $held terms] ? [dict get $held terms] : [list [list [dict get $held event] 1]]}]
    return [lmap term $terms {
        lassign $term label sign at
        if {$at ne "" && ![string is double -strict $at]} {
            egwatt::fail "model: term $label is read at slew '$at'"
        }
        list [event_of $cell $label] $sign $at
    }]
}

# Terms of an output table as {event sign} pairs, its energy event alone
# in a model written before output tables were booked as sums.
proc egwatt::check::arc_terms {cell arcs edge} {
    set terms [expr {[dict exists $arcs $edge terms] ? [dict get $arcs $edge terms]
                     : [list [list [dict get [arc_event $cell $arcs $edge energy] label] 1]]}]
    return [lmap term $terms {
        lassign $term label sign
        list [event_of $cell $label] $sign
    }]
}

# An event as the model read it: a flip booked on a clock group at its
# longest window.
proc egwatt::check::as_read {model event} {
    if {[dict exists $model longest] && [dict get $event label] in [dict get $model longest]} {
        dict set event read longest
    }
    return $event
}

# Load at which a term of an output table is read: a held event's is
# the held load, because it moves no output.
proc egwatt::check::term_load {event load held_load} {
    return [expr {[dict get $event kind] eq "held" ? $held_load : $load}]
}

# Event of an arc table for a field: the timing side state for delay
# and slew, the energy side state for energy and peak current.
proc egwatt::check::arc_event {cell arcs edge field} {
    if {$field in {energy peak_ma} && [dict exists $arcs $edge energy_event]} {
        return [event_of $cell [dict get $arcs $edge energy_event]]
    }
    return [event_of $cell [dict get $arcs $edge event]]
}

# Leakage groups of a written cell as {when value} pairs.
proc egwatt::check::written_leakage {cell_group} {
    set pairs {}
    foreach group [egwatt::lib::children $cell_group leakage_power] {
        set when [egwatt::lib::attr $group when ""]
        set value [egwatt::lib::attr $group value]
        if {$when eq ""} {
            egwatt::fail "line [dict get $group line]: leakage_power group has no when"
        }
        lappend pairs $when $value
    }
    if {[llength $pairs] == 0} {
        egwatt::fail "written cell has no leakage_power group"
    }
    return $pairs
}

# Pin values that a when string of product terms names.
proc egwatt::check::when_values {when} {
    set values [dict create]
    set bare [string map {( "" ) "" " " ""} $when]
    if {$bare eq ""} {
        egwatt::fail "when '$when' names no pin"
    }
    set terms [split $bare "*"]
    foreach term $terms {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> bang pin]} {
            egwatt::fail "when '$when': cannot read term '$term'"
        }
        if {[dict exists $values $pin]} {
            egwatt::fail "when '$when' names $pin twice"
        }
        dict set values $pin [expr {$bang eq "" ? 1 : 0}]
    }
    return $values
}

# ----------------------------------------------------------------------
# Leakage states: each written when maps back to its measured state
# ----------------------------------------------------------------------

proc egwatt::check::leakage_states {written measured} {
    variable leakage_state_pct
    set rows {}
    set seen {}
    foreach {when value} $written {
        set pins [when_values $when]
        set match {}
        dict for {key state} $measured {
            set values [dict get $state values]
            set same 1
            dict for {pin level} $pins {
                if {![dict exists $values $pin] || [dict get $values $pin] != $level} {
                    set same 0
                    break
                }
            }
            if {$same} { lappend match $key }
        }
        if {[llength $match] != 1} {
            egwatt::fail "leakage when '$when' matches [llength $match] measured states"
        }
        set key [lindex $match 0]
        if {$key in $seen} {
            egwatt::fail "measured state $key is written twice"
        }
        lappend seen $key
        lappend rows [list $when $value [dict get $measured $key total_pw]]
    }
    if {[llength $seen] != [dict size $measured]} {
        egwatt::fail "written file has [llength $seen] leakage states, [dict size $measured] were measured"
    }
    return [compare "leakage states" $rows $leakage_state_pct 0.0]
}

# ----------------------------------------------------------------------
# Bench bookkeeping: the written value equals the run's VDD energy less
# leakage and the load's C V^2, recomputed from the stored record
# ----------------------------------------------------------------------

proc egwatt::check::bookkeeping_row {record point result vdd} {
    set label [dict get $result label]
    set k [dict get $result closing]
    set charge [egwatt::measure::value $record $label q$k]
    set vdd_energy [expr {-1e15 * $vdd * $charge}]
    set open [dict get $result open]
    set close [expr {$open + [dict get $result window]}]
    set half [dict get $result half]
    set leakage [expr {1e-9 * ([dict get $result before_pw] * ($half - $open) +
                               [dict get $result after_pw] * ($close - $half))}]
    set load_share [expr {[dict get $point rises] ? [dict get $point load] * $vdd * $vdd : 0.0}]
    return [expr {$vdd_energy - $leakage - $load_share}]
}

proc egwatt::check::stored_record {result} {
    return [egwatt::read_record [file join $egwatt::build cache [dict get $result record].json]]
}

# Energy of one model point recomputed from its stored run. A flip that
# the model reads at its longest window must have been closed there.
proc egwatt::check::stored_energy {model event slew load vdd} {
    set label [egwatt::bench::point_label $event $slew $load]
    if {![dict exists $model points $label]} {
        egwatt::fail "model has no point $label"
    }
    set result [dict get $model points $label]
    if {[dict exists [as_read $model $event] read] &&
        (![dict exists $result closed_by] || [dict get $result closed_by] ne "longest")} {
        egwatt::fail "model point $label is not read at its longest window"
    }
    set point [egwatt::bench::event_point $label $event $slew $load]
    return [bookkeeping_row [stored_record $result] $point $result $vdd]
}

# Every arc grid point and every held table point of the model against
# the written table.
proc egwatt::check::bookkeeping {model cell cell_group} {
    variable bookkeeping_pct
    set vdd [dict get $model vdd]
    set arcs [dict get $model arcs]
    set output [dict get $arcs output]
    set held_load [lindex [dict get $arcs loads] 0]
    set rows {}
    foreach edge {rise fall} {
        set table [written_table $cell_group $output ${edge}_power]
        set terms [arc_terms $cell $arcs $edge]
        set i 0
        foreach slew [dict get $arcs slews] {
            set j 0
            foreach load [dict get $arcs loads] {
                set expected 0.0
                foreach term $terms {
                    lassign $term event sign
                    set expected [expr {$expected + $sign * [stored_energy $model $event $slew [term_load $event $load $held_load] $vdd]}]
                }
                set label [egwatt::bench::point_label [lindex $terms 0 0] $slew $load]
                lappend rows [list $label [lindex [dict get $table values] $i $j] $expected]
                incr j
            }
            incr i
        }
    }
    set held_rows {}
    foreach entry [held_tables $model] {
        lassign $entry pin when edge held
        set table [held_table $cell_group $pin $when ${edge}_power]
        set terms [held_terms $cell $held]
        set i 0
        foreach slew [dict get $held slews] {
            set expected 0.0
            foreach term $terms {
                lassign $term event sign at
                set read [expr {$at eq "" ? $slew : $at}]
                set expected [expr {$expected + $sign * [stored_energy $model $event $read [dict get $held load] $vdd]}]
            }
            set label [egwatt::bench::point_label [lindex $terms 0 0] $slew [dict get $held load]]
            lappend held_rows [list $label [lindex [dict get $table values] 0 $i] $expected]
            incr i
        }
    }
    return [list [compare "bench bookkeeping" $rows $bookkeeping_pct 0.0] \
                [compare "bench bookkeeping, held" $held_rows $bookkeeping_pct 0.0]]
}

# ----------------------------------------------------------------------
# Direct runs at fixed off-grid points
# ----------------------------------------------------------------------

proc egwatt::check::offgrid {corner cell model cell_group} {
    variable timing_pct
    variable timing_ps
    variable energy_pct
    variable energy_fj
    set arcs [dict get $model arcs]
    set output [dict get $arcs output]
    set held_load [lindex [dict get $arcs loads] 0]
    set points {}
    set arc_points {}
    foreach edge {rise fall} {
        set timing [arc_event $cell $arcs $edge delay]
        set terms [arc_terms $cell $arcs $edge]
        set i 0
        foreach slew [egwatt::interp::check_points [dict get $arcs slews]] {
            set j 0
            foreach load [egwatt::interp::check_points [dict get $arcs loads]] {
                set point [egwatt::bench::event_point ${edge}_x${i}_y$j $timing $slew $load]
                lappend points $point

                # each term of the output table run on its own
                set term_points {}
                set k 0
                foreach term $terms {
                    lassign $term event sign
                    set event [as_read $model $event]
                    if {$k == 0 && [dict get $event label] eq [dict get $timing label]} {
                        set term_point $point
                    } elseif {[dict get $event kind] eq "held"} {
                        set term_point [egwatt::bench::event_point ${edge}_e${k}_x$i $event $slew $held_load]
                        if {[dict get $term_point label] ni [lmap known $points {dict get $known label}]} {
                            lappend points $term_point
                        }
                    } else {
                        set tag [expr {$k == 0 ? "e" : "e$k"}]
                        set term_point [egwatt::bench::event_point ${edge}_${tag}_x${i}_y$j $event $slew $load]
                        lappend points $term_point
                    }
                    lappend term_points [list $term_point $sign]
                    incr k
                }
                lappend arc_points [list $edge $point $term_points]
                incr j
            }
            incr i
        }
    }

    # held tables at the geometric middles of their slew intervals
    set held_points {}
    foreach entry [held_tables $model] {
        lassign $entry pin when edge held
        set terms [held_terms $cell $held]
        set i 0
        foreach slew [egwatt::interp::check_points [dict get $held slews]] {
            set term_points {}
            foreach term $terms {
                lassign $term event sign at
                set read [expr {$at eq "" ? $slew : $at}]
                set point [egwatt::bench::event_point [dict get $event label]_x[format %g $read] \
                               [as_read $model $event] $read [dict get $held load]]
                lappend term_points [list $point $sign]
                if {[dict get $point label] ni [lmap known $points {dict get $known label}]} {
                    lappend points $point
                }
            }
            lappend held_points [list $pin $when $edge $slew [dict get $held event]_x$i $term_points]
            incr i
        }
    }

    set netlist [egwatt::prepare_netlist [dict get $cell name]]
    set direct [egwatt::bench::measure_points $corner $cell $netlist offgrid $points \
                    [dict get $model step step_ps] [dict get $model leakage]]
    set rows [dict create delay {} slew {} energy {}]
    foreach entry $arc_points {
        lassign $entry edge point term_points
        set label [dict get $point label]
        set slew [dict get $point slew]
        set load [dict get $point load]
        foreach {field group} [list delay cell_$edge slew ${edge}_transition] {
            dict lappend rows $field [list $label [lookup [written_table $cell_group $output $group] $slew $load] \
                                      [dict get $direct $label $field]]
        }
        set measured 0.0
        foreach term $term_points {
            lassign $term term_point sign
            set measured [expr {$measured + $sign * [dict get $direct [dict get $term_point label] energy]}]
        }
        dict lappend rows energy [list [dict get [lindex $term_points 0 0] label] \
            [lookup [written_table $cell_group $output ${edge}_power] $slew $load] $measured]
    }
    set held_rows [dict create rise {} fall {}]
    foreach entry $held_points {
        lassign $entry pin when edge slew label term_points
        set table [held_table $cell_group $pin $when ${edge}_power]
        set measured 0.0
        foreach term $term_points {
            lassign $term point sign
            set measured [expr {$measured + $sign * [dict get $direct [dict get $point label] energy]}]
        }
        dict lappend held_rows $edge [list $label [lookup_slew $table $slew] $measured]
    }
    return [list \
        [compare "off-grid delay" [dict get $rows delay] $timing_pct $timing_ps] \
        [compare "off-grid slew" [dict get $rows slew] $timing_pct $timing_ps] \
        [compare "off-grid energy" [dict get $rows energy] $energy_pct $energy_fj] \
        [compare "off-grid held energy, rise" [dict get $held_rows rise] $energy_pct $energy_fj] \
        [compare "off-grid held energy, fall" [dict get $held_rows fall] $energy_pct $energy_fj]]
}

# ----------------------------------------------------------------------
# Second simulation of grid points: energy by the longest window without
# the window rule, and peak current, at half the point's own step
# ----------------------------------------------------------------------

# Energy (fJ) and peak current (mA) of one point simulated again at half
# its step, leakage split at the input's 50 % point. The energy is read
# at the longest window where the written point converged, and at its
# closing window where the supply current had settled into a slow tail,
# because beyond that window the rule books nothing.
proc egwatt::check::second_point {corner cell model netlist event slew load label} {
    set vdd [dict get $corner vdd]
    set original_label [egwatt::bench::point_label $event $slew $load]
    if {![dict exists $model points $original_label]} {
        egwatt::fail "second simulation: the model has no grid point $original_label"
    }
    set original [dict get $model points $original_label]
    set step [expr {[dict get $original step_ps] / 2.0}]
    set point [dict replace [egwatt::bench::event_point $label $event $slew $load] least_step $step]
    set record [egwatt::bench::run_event $corner $cell $netlist second second $event [list $point] \
                    $step [dict get $original options] whole [dict get $model leakage]]
    lassign [egwatt::bench::event_leakage $cell [dict get $model leakage] $event] before_pw after_pw
    set lengths [egwatt::power::window_lengths [egwatt::power::base_window $slew $load]]
    set window [expr {[dict get $original closed_by] in {settled tail} ? [dict get $original closing] : [llength $lengths] - 1}]
    set length [lindex $lengths $window]
    set open [expr {$egwatt::bench::edge_ps - $egwatt::power::open_before_ps}]
    set half [expr {1e12 * [egwatt::measure::value $record $label tin]}]
    set charge [egwatt::measure::value $record $label q$window]
    set energy [expr {-1e15 * $vdd * $charge
                      - 1e-9 * ($before_pw * ($half - $open) + $after_pw * ($open + $length - $half))}]
    if {[dict get $point rises]} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return [dict create energy $energy peak_ma [expr {-1e3 * [egwatt::measure::value $record $label imin]}] \
                original $original]
}

# Arcs at fixed grid points by slew and load, so that an added index
# point does not move them; held events at one slew for each pin's rise
# and fall.
proc egwatt::check::second_simulation {corner cell model cell_group} {
    variable second_energy_pct
    variable second_energy_fj
    variable second_peak_pct
    variable second_arc_points
    variable second_held_slew
    set arcs [dict get $model arcs]
    set output [dict get $arcs output]
    set held_load [lindex [dict get $arcs loads] 0]
    set netlist [egwatt::prepare_netlist [dict get $cell name]]
    set energy_rows {}
    set peak_rows {}
    foreach {slew load} $second_arc_points {
        set i [lsearch -real -exact [dict get $arcs slews] $slew]
        set j [lsearch -real -exact [dict get $arcs loads] $load]
        if {$i < 0 || $j < 0} {
            egwatt::fail "second simulation: ($slew ps, $load fF) is not a grid point of the arcs"
        }
        foreach edge {rise fall} {
            set energy 0.0
            set k 0
            foreach term [arc_terms $cell $arcs $edge] {
                lassign $term event sign
                set label ${edge}_second_s[format %g $slew]_l[format %g $load]
                if {$k > 0} { append label _$k }
                set second [second_point $corner $cell $model $netlist $event $slew \
                                [term_load $event $load $held_load] $label]
                set energy [expr {$energy + $sign * [dict get $second energy]}]
                if {$k == 0} {
                    set arc_label $label
                    lappend peak_rows [list $label [dict get $second original peak_ma] [dict get $second peak_ma]]
                }
                incr k
            }
            set written [lindex [dict get [written_table $cell_group $output ${edge}_power] values] $i $j]
            lappend energy_rows [list $arc_label $written $energy]
        }
    }

    # the first held table of each pin and edge, and every table with a
    # term at its own slew
    set done {}
    set held_rows {}
    foreach entry [held_tables $model] {
        lassign $entry pin when edge held
        set fixed [lsearch -all -inline -not [lmap term [held_terms $cell $held] {lindex $term 2}] {}]
        if {[list $pin $edge] in $done && [llength $fixed] == 0} { continue }
        lappend done [list $pin $edge]
        set i [lsearch -real -exact [dict get $held slews] $second_held_slew]
        if {$i < 0} {
            egwatt::fail "second simulation: $second_held_slew ps is not a grid slew of $pin $edge, when $when"
        }
        set energy 0.0
        set first 1
        foreach term [held_terms $cell $held] {
            lassign $term event sign at
            set read [expr {$at eq "" ? $second_held_slew : $at}]
            set label "[dict get $event label]_second"
            if {$at ne ""} { append label _s[format %g $at] }
            set second [second_point $corner $cell $model $netlist $event $read [dict get $held load] $label]
            set energy [expr {$energy + $sign * [dict get $second energy]}]
            if {$first} {
                lappend peak_rows [list $label [dict get $second original peak_ma] [dict get $second peak_ma]]
                set held_label $label
                set first 0
            }
        }
        set written [lindex [dict get [held_table $cell_group $pin $when ${edge}_power] values] 0 $i]
        lappend held_rows [list $held_label $written $energy]
    }
    return [list \
        [compare "second simulation energy" $energy_rows $second_energy_pct $second_energy_fj] \
        [compare "second simulation held energy" $held_rows $second_energy_pct $second_energy_fj] \
        [compare "second simulation peak current" $peak_rows $second_peak_pct 0.0]]
}

# ----------------------------------------------------------------------
# Armed cycles: the data edge that arms a latch flip and the clock edge
# that then flips it, simulated in one run, against what the written
# groups charge for the two edges
# ----------------------------------------------------------------------

# Sources of a sequence of edges ({event slew at_ps} each): every input
# at its level before the first edge, and each edge's pin ramping at its
# time and slew; one pin may make several edges.
proc egwatt::check::sequence_sources {cell edges vdd} {
    set f egwatt::bench::format_number
    set points [dict create]
    foreach edge $edges {
        lassign $edge event slew_ps at
        set pin [dict get $event pin]
        set from [expr {[dict get $event before $pin] ? $vdd : 0.0}]
        set to [expr {$vdd - $from}]
        if {![dict exists $points $pin]} {
            dict set points $pin [list 0 [$f $from]]
        }
        dict lappend points $pin [egwatt::bench::scaled $at p] [$f $from] \
            [egwatt::bench::scaled [expr {$at + $slew_ps / 0.8}] p] [$f $to]
    }
    set waves [dict map {pin values} $points {string cat "pwl(" [join $values " "] ")"}]
    return [egwatt::leakage::state_sources $cell [dict create values [dict get [lindex $edges 0 0] before]] $vdd $waves]
}

# Drives one sequence: the whole run, VDD charge from each edge's window
# opening to the next one's and from the last to its close, each 50 %
# point, the outputs before each next edge and at the end.
proc egwatt::check::drive_sequence {point where} {
    set f egwatt::bench::format_number
    set s egwatt::bench::scaled
    set step [dict get $point step]
    set end [egwatt::session::whole_step [dict get $point end] $step]
    set half [expr {[dict get $point vdd] / 2.0}]
    set opens [dict get $point opens]
    set ends [concat [lrange $opens 1 end] [list [dict get $point close]]]
    set lines [list "tran [$s $step p] [$s $end p] 0 [$s $step p]"]
    set k 0
    foreach open $opens close $ends pin [dict get $point pins] edge [dict get $point edges] {
        incr k
        lappend lines "meas tran q$k integ i(vdd) from=[$s $open p] to=[$s $close p]" \
            "meas tran tin$k when v($pin)=[$f $half] $edge=1"
        foreach output [dict get $point outputs] {
            if {$k < [llength $opens]} {
                lappend lines "meas tran at${k}_$output find v($output) at=[$s $close p]"
            } else {
                lappend lines "meas tran end_$output find v($output) at=[$s [expr {$end - 0.5 * $step}] p]"
            }
        }
    }
    lappend lines {*}[egwatt::bench::work_lines $end $step]
    return [dict create lines [egwatt::session::send $lines $where]]
}

# Cycles of a cell as {first second} pairs, of the kit comparison's
# kinds: arming (a data edge from a settled state into an armed one, then
# the clock edge that flips the stored value) or clock (a rising arc from
# a settled state, then the fall of its pin that switches the output back).
proc egwatt::check::cycles_of {cell kind} {
    set pairs {}
    foreach cycle [dict get [compared_events $cell] cycles] {
        if {[dict get $cycle kind] eq $kind} {
            lappend pairs [dict get $cycle events]
        }
    }
    return $pairs
}

# Slew pairs of a cycle in ps: both edges at each geometric middle of
# the slew intervals, then the unequal pairs of a list.
proc egwatt::check::cycle_pairs {slews {unequal ""}} {
    variable cycle_slew_pairs
    if {$unequal eq ""} { set unequal $cycle_slew_pairs }
    set pairs [lmap slew [egwatt::interp::check_points $slews] {list $slew $slew}]
    foreach pair $unequal {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] ||
            ![string is double -strict [lindex $pair 1]] || [lindex $pair 0] <= 0 || [lindex $pair 1] <= 0} {
            egwatt::fail "cycle slew pair '$pair' is not {first second} in ps"
        }
        lappend pairs $pair
    }
    return $pairs
}

# What the written library charges one edge: its group at its slew (0
# where the group's edge is an arc of its settled event) and the table
# of each output it switches at that slew and the load.
proc egwatt::check::event_charge {cell_group model event slew load} {
    set charged 0.0
    set entry [dict get $model held [dict get $event pin] [dict get $event when] [dict get $event edge]]
    if {[dict get $entry kind] eq "held"} {
        set charged [lookup_slew [held_table $cell_group [dict get $event pin] [dict get $event when] \
                                      [dict get $event edge]_power] $slew]
    }
    foreach {output edge} [dict get $event switches] {
        set charged [expr {$charged + [lookup [written_table $cell_group $output ${edge}_power] $slew $load]}]
    }
    return $charged
}

# What the written library charges a sequence of edges ({event slew}).
proc egwatt::check::sequence_charge {cell_group model edges load} {
    set charged 0.0
    foreach edge $edges {
        lassign $edge event slew
        set charged [expr {$charged + [event_charge $cell_group $model $event $slew $load]}]
    }
    return $charged
}

# One run of a sequence of edges ({event slew}) from the state writer's
# node voltages: each edge a longest window of the one before later, the
# run read to the end of the last edge's longest window. Returns the VDD
# energy less the leakage of the states between the edges and the load's
# C V^2 of each output rise, fJ.
proc egwatt::check::sequence_energy {corner cell model edges load label} {
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    set netlist [egwatt::prepare_netlist $name]
    set leakage [dict get $model leakage]
    set pins [concat [dict get $cell inputs] [dict get $cell outputs]]
    set open_before $egwatt::power::open_before_ps
    set first [lindex $edges 0 0]
    for {set k 1} {$k < [llength $edges]} {incr k} {
        set event [lindex $edges $k 0]
        set previous [lindex $edges $k-1 0]
        if {![egwatt::logic::same [dict get $event before] [dict get $previous after]] ||
            [dict get $event stored] != [dict get $previous after_stored]} {
            egwatt::fail "$label: [dict get [lindex $edges $k 0] label] does not follow [dict get [lindex $edges $k-1 0] label]"
        }
    }

    # edge times and window opening, and the close of the last
    set at $egwatt::bench::edge_ps
    set timed {}
    set opens {}
    foreach edge $edges {
        lassign $edge event slew
        lappend timed [list $event $slew $at]
        lappend opens [expr {$at - $open_before}]
        set longest [lindex [egwatt::power::window_lengths [egwatt::power::base_window $slew $load]] end]
        set close [expr {$at - $open_before + $longest}]
        set at [expr {$at + $longest}]
    }

    set nodeset [egwatt::bench::event_nodeset $corner $cell $netlist $first ic]
    set fields [egwatt::deck_fields $corner $cell $netlist]
    dict set fields NODESET $nodeset
    dict set fields EVENT $label
    dict set fields TEDGE [egwatt::bench::scaled $egwatt::bench::edge_ps p]
    dict set fields SOURCES [sequence_sources $cell $timed $vdd]
    dict set fields LOADS [join [lmap out [dict get $cell outputs] {string cat "c$out $out 0 [egwatt::bench::scaled $load f]"}] "\n"]
    set step [dict get $model step step_ps]
    set point [dict create label $label step $step vdd $vdd end [expr {$close + $step}] opens $opens close $close \
                   pins [lmap edge $edges {string tolower [dict get [lindex $edge 0] pin]}] \
                   edges [lmap edge $edges {dict get [lindex $edge 0] edge}] \
                   outputs [lmap out [dict get $cell outputs] {string tolower $out}]]
    egwatt::session::use $name [dict get $corner name]
    set record [egwatt::session::run_bench cycle $label [egwatt::render_deck event.sp $fields] \
                    [list $point] [list egwatt::check::drive_sequence] \
                    [list [dict get $corner model_file] $netlist $nodeset]]
    set value [list egwatt::measure::value $record $label]

    # outputs as each edge leaves them
    set k 0
    foreach edge $edges {
        incr k
        set event [lindex $edge 0]
        foreach out [dict get $cell outputs] {
            set measure [expr {$k < [llength $edges] ? "at${k}_[string tolower $out]" : "end_[string tolower $out]"}]
            set level [expr {[dict get $event after $out] ? $vdd : 0.0}]
            if {abs([{*}$value $measure] - $level) > 0.1 * $vdd} {
                egwatt::fail "$label: $out is at [{*}$value $measure] V after [dict get $event label], expected $level V"
            }
        }
    }

    # VDD energy less the leakage of each state for its time
    set measured 0.0
    set from [lindex $opens 0]
    set state [dict get $first before]
    set k 0
    foreach edge $edges {
        incr k
        set event [lindex $edge 0]
        set half [expr {1e12 * [{*}$value tin$k]}]
        set power [dict get $leakage [egwatt::logic::when $pins $state] total_pw]
        set measured [expr {$measured - 1e15 * $vdd * [{*}$value q$k] - 1e-9 * $power * ($half - $from)}]
        set from $half
        set state [dict get $event after]
        foreach {output output_edge} [dict get $event switches] {
            if {$output_edge eq "rise"} {
                set measured [expr {$measured - $load * $vdd * $vdd}]
            }
        }
    }
    set power [dict get $leakage [egwatt::logic::when $pins $state] total_pw]
    return [expr {$measured - 1e-9 * $power * ($close - $from)}]
}

# Every armed cycle at its slew pairs with the held load on the
# outputs, and a cycle whose flip switches an output also at the middle
# check point of the output's loads.
proc egwatt::check::armed_cycles {corner cell model cell_group} {
    variable energy_pct
    variable energy_fj
    set arc_loads [egwatt::interp::check_points [dict get $model arcs loads]]
    set rows {}
    foreach cycle [cycles_of $cell arming] {
        lassign $cycle arming flip
        set held [dict get $model held [dict get $arming pin] [dict get $arming when] [dict get $arming edge]]
        set runs [lmap pair [cycle_pairs [dict get $held slews]] {list {*}$pair [dict get $held load]}]
        if {[llength [dict get $flip switches]] > 0} {
            set middle [lindex [egwatt::interp::check_points [dict get $held slews]] 1]
            lappend runs [list $middle $middle [lindex $arc_loads 1]]
        }
        foreach run $runs {
            lassign $run arming_slew flip_slew load
            set label "cycle_[dict get $arming label]_a[format %g $arming_slew]_c[format %g $flip_slew]"
            if {$load != [dict get $held load]} { append label _l[format %g $load] }
            set edges [list [list $arming $arming_slew] [list $flip $flip_slew]]
            lappend rows [list $label [sequence_charge $cell_group $model $edges $load] \
                              [sequence_energy $corner $cell $model $edges $load $label]]
        }
    }
    if {[llength $rows] == 0} {
        return {}
    }
    return [list [dict replace [compare "armed cycles against direct runs" $rows $energy_pct $energy_fj] listed 1]]
}

# Every clock cycle whose edges both switch the output, at the slew
# pairs of the output's tables (rise, fall) with the first load check
# point, and at the middle slew and load check points.
proc egwatt::check::enabled_cycles {corner cell model cell_group} {
    variable energy_pct
    variable energy_fj
    variable enabled_slew_pairs
    set slews [dict get $model arcs slews]
    set loads [egwatt::interp::check_points [dict get $model arcs loads]]
    set middle [lindex [egwatt::interp::check_points $slews] 1]
    set rows {}
    foreach cycle [cycles_of $cell clock] {
        lassign $cycle rise fall
        set runs [lmap pair [cycle_pairs $slews $enabled_slew_pairs] {list {*}$pair [lindex $loads 0]}]
        lappend runs [list $middle $middle [lindex $loads 1]]
        foreach run $runs {
            lassign $run rise_slew fall_slew load
            set label "clock_[dict get $rise label]_r[format %g $rise_slew]_f[format %g $fall_slew]_l[format %g $load]"
            set edges [list [list $rise $rise_slew] [list $fall $fall_slew]]
            lappend rows [list $label [sequence_charge $cell_group $model $edges $load] \
                              [sequence_energy $corner $cell $model $edges $load $label]]
        }
    }
    if {[llength $rows] == 0} {
        return {}
    }
    return [list [dict replace [compare "enabled cycles against direct runs" $rows $energy_pct $energy_fj] listed 1]]
}

# ----------------------------------------------------------------------
# Data glitches: a data edge and its return while a flop's clock is past
# its storing edge, then the clock edge, simulated in one run against
# what the written groups charge for the three edges
# ----------------------------------------------------------------------

# Glitches of a flop as {edge return clock} event lists, from every
# state past the storing edge whose data pins give its stored value.
proc egwatt::check::glitches_of {cell} {
    if {[dict get $cell kind] ne "ff"} { return {} }
    set attributes [dict get $cell attributes]
    set clocks [egwatt::leakage::pins_of $cell clocked_on]
    set events [egwatt::logic::events $cell]
    set next [list egwatt::check::following $events]
    set glitches {}
    foreach first $events {
        set before [dict get $first before]
        if {[dict get $first pin] in $clocks || ![egwatt::logic::evaluate [dict get $attributes clocked_on] $before] ||
            [egwatt::logic::evaluate [dict get $attributes next_state] $before] != [dict get $first stored]} { continue }
        foreach back [{*}$next $first [list [dict get $first pin]]] {
            foreach clock [{*}$next $back $clocks] {
                lappend glitches [list $first $back $clock]
            }
        }
    }
    return $glitches
}

# Events of one of the pins that follow an event.
proc egwatt::check::following {events event pins} {
    return [lmap other $events {
        if {[dict get $other pin] ni $pins || ![follows $other $event]} { continue }
        set other
    }]
}

# Every glitch at the slew pairs {data clock} of the cycles, both data
# edges at the data slew, and at the unequal data slews of the glitch
# pairs, with the held load on the outputs; one sequence a glitch.
proc egwatt::check::data_glitches {corner cell model cell_group} {
    variable glitch_slew_pairs
    set glitches [glitches_of $cell]
    if {[llength $glitches] == 0} {
        if {[dict get $cell kind] eq "ff"} {
            egwatt::fail "[dict get $cell name]: a flop without data glitches"
        }
        return {}
    }
    set results {}
    foreach glitch $glitches {
        lassign $glitch first back clock
        set held [dict get $model held [dict get $first pin] [dict get $first when] [dict get $first edge]]
        set load [dict get $held load]
        set name "glitch_[dict get $first label]"
        set runs [lmap pair [cycle_pairs [dict get $held slews]] {
            lassign $pair data_slew clock_slew
            list $data_slew $data_slew $clock_slew "${name}_d[format %g $data_slew]_c[format %g $clock_slew]"
        }]
        set points [egwatt::interp::check_points [dict get $held slews]]
        set middle [lindex $points 1]
        # cycle_pairs puts the equal pairs of the check points first
        foreach pair [lrange [cycle_pairs [dict get $held slews] $glitch_slew_pairs] [llength $points] end] {
            lassign $pair first_slew back_slew
            lappend runs [list $first_slew $back_slew $middle \
                              "${name}_d[format %g $first_slew]_b[format %g $back_slew]_c[format %g $middle]"]
        }
        set rows {}
        foreach run $runs {
            lassign $run first_slew back_slew clock_slew label
            set edges [list [list $first $first_slew] [list $back $back_slew] [list $clock $clock_slew]]
            lappend rows [list $label [sequence_charge $cell_group $model $edges $load] \
                              [sequence_energy $corner $cell $model $edges $load $label]]
        }
        lappend results {*}[sequences "data glitches, [dict get $first pin] [dict get $first edge] from [state_when $first]" \
                                $name $rows]
    }
    return $results
}

# Each glitch with a third data edge before the clock edge, and with a
# second glitch, and beside them the first data edge alone before the
# clock edge, at the middle slew of the first edge's table: the data
# edges of one clock phase, one to four with the glitch check. The
# booking is not exact for the glitches (Egwatt Characterisation
# Method, section 3), so a sequence that misses stands on
# signoff/pending.
proc egwatt::check::repeated_glitches {corner cell model cell_group} {
    set glitches [glitches_of $cell]
    if {[llength $glitches] == 0} {
        return {}
    }
    set events [egwatt::logic::events $cell]
    set clocks [egwatt::leakage::pins_of $cell clocked_on]
    set results {}
    foreach glitch $glitches {
        lassign $glitch first back clock
        set held [dict get $model held [dict get $first pin] [dict get $first when] [dict get $first edge]]
        set slew [lindex [egwatt::interp::check_points [dict get $held slews]] 1]
        set after [following $events $first $clocks]
        if {[llength $after] != 1} {
            egwatt::fail "[dict get $cell name]: [llength $after] clock edges follow [dict get $first label], one is needed"
        }
        foreach {count sequence} [list one [list $first {*}$after] three [list $first $back $first {*}$after] \
                                      four [list $first $back $first $back $clock]] {
            set name "${count}_[dict get $first label]"
            set label "${name}_s[format %g $slew]"
            set edges [lmap event $sequence {list $event $slew}]
            set row [list $label [sequence_charge $cell_group $model $edges [dict get $held load]] \
                         [sequence_energy $corner $cell $model $edges [dict get $held load] $label]]
            set edges_name [expr {$count eq "one" ? "one data edge" : "$count data edges"}]
            lappend results {*}[sequences "$edges_name, [dict get $first pin] [dict get $first edge] from [state_when $first]" \
                                    $name [list $row]]
        }
    }
    return $results
}

# ----------------------------------------------------------------------
# check_power: every own check of a cell at a corner
# ----------------------------------------------------------------------

proc egwatt::check::report_line {result} {
    set worst [dict get $result worst]
    return [format "%-34s %-5s worst %-32s %9.4g%% (%g against %g)  median %7.3g%%  bound %s" \
                [dict get $result name] [expr {[dict get $result pass] ? "pass" : "MISS"}] \
                [dict get $worst label] [dict get $worst percent] [dict get $worst value] \
                [dict get $worst reference] [dict get $result median] [dict get $result bound]]
}

egwatt::define_cmd_args check_power {-cell CELL -corner CORNER ?-written?}
proc egwatt::check_power {args} {
    parse_key_args check_power args keys {-corner -cell} flags {-written}
    need check_power keys {-corner -cell}
    set corner [corner $keys(-corner)]
    set cell [cell $keys(-cell)]
    set name [dict get $cell name]
    set corner_name [dict get $corner name]
    set output [lindex [dict get $cell outputs] 0]
    set model [read_model $corner_name $name]
    set lib_file [file join $egwatt::build lib egwatt_$corner_name.lib]
    set cell_group [check::read_cell $lib_file $name]

    session::use $name $corner_name
    session::reset_work
    set results {}
    lappend results [check::leakage_states [check::written_leakage $cell_group] [dict get $model leakage]]
    lappend results {*}[check::bookkeeping $model $cell $cell_group]
    if {$flags(-written)} {
        return [check::conclude $corner_name $name $lib_file written $results]
    }
    lappend results {*}[check::offgrid $corner $cell $model $cell_group]
    lappend results {*}[check::second_simulation $corner $cell $model $cell_group]
    lappend results {*}[check::armed_cycles $corner $cell $model $cell_group]
    lappend results {*}[check::enabled_cycles $corner $cell $model $cell_group]
    lappend results {*}[check::data_glitches $corner $cell $model $cell_group]
    lappend results {*}[check::repeated_glitches $corner $cell $model $cell_group]
    lappend results [dict get [leakage::compare [dict get $model leakage] [leakage::holds $corner $cell]] outcome]
    session::finish
    session::write_work check $corner_name $name
    lappend results {*}[charged::check $corner_name $name $lib_file $model]
    if {[egwatt::shipped_corner $corner]} {
        set medians [check::kit_medians $corner $cell $model $cell_group]
        lappend results {*}$medians
        check::write_histogram $corner_name $name $medians
    }

    return [check::conclude $corner_name $name $lib_file own $results]
}

# Own rows of the pending list (own:CELL/CORNER/CHECK  reason), CHECK
# a sequence of the glitch checks.
proc egwatt::check::read_pending {path} {
    return [egwatt::pending_rows $path own "own:CELL/CORNER/CHECK  reason" 3 egwatt::check::listable_row]
}

proc egwatt::check::listable_row {key parts} {
    variable listable
    lassign $parts cell corner check
    if {![dict exists $egwatt::cells $cell] || ![dict exists $egwatt::corners $corner]} {
        return "own row $key names no defined cell and corner"
    }
    if {![regexp {^([a-z]+)_([a-z0-9_]+?)(_allowance)?$} $check -> kind label] || $kind ni $listable ||
        [catch {event_of [egwatt::cell $cell] $label}]} {
        return "own row $key names no sequence that may stand on the list"
    }
    return ""
}

# Prints and stores the report lines; any miss is an error, but for a
# check that may stand on the pending list and does.
proc egwatt::check::conclude {corner cell lib_file kind results {pending ""}} {
    if {$pending eq ""} { set pending [file join $egwatt::root signoff pending] }
    set lines [list "$kind checks of $cell at $corner (library $lib_file)"]
    set missed {}
    set rows ""
    foreach result $results {
        lappend lines [report_line $result]
        if {![dict exists $result pending]} {
            if {![dict get $result pass]} { lappend missed [dict get $result name] }
            continue
        }
        if {$rows eq ""} { set rows [read_pending $pending] }
        set key "own:$cell/$corner/[dict get $result pending]"
        switch -- [egwatt::block::verdict $key [dict get $result pass] $rows] {
            MISS   { lappend missed "[dict get $result name] ($key has no row in signoff/pending)" }
            STALE  { lappend missed "[dict get $result name] ($key passes, so its row in signoff/pending must be removed)" }
            listed { lappend lines "  listed in signoff/pending: [dict get $rows $key]" }
        }
    }

    # every row of a listed check
    foreach result $results {
        if {![dict exists $result listed]} { continue }
        lappend lines "[dict get $result name], every row:"
        foreach row [dict get $result rows] {
            set reference [dict get $row reference]
            set error [expr {$reference == 0 ? "" : [format "%+7.3f%%" [expr {100.0 * ([dict get $row value] - $reference) / abs($reference)}]]}]
            set allowed [expr {![dict exists $row allowed] ? "" : [dict get $row allowed] ? "allowed" : "past allowance"}]
            lappend lines [string trimright [format "  %-52s %-5s %9.4f against %9.4f  %-9s %+.4f  %s" [dict get $row label] \
                               [expr {[dict get $row pass] ? "pass" : "MISS"}] [dict get $row value] $reference $error \
                               [expr {[dict get $row value] - $reference}] $allowed]]
        }
    }
    foreach name $missed {
        lappend lines "missed: $name"
    }
    set text "[join $lines \n]\n"
    egwatt::write_atomic [file join $egwatt::build reports ${kind}_${corner}_$cell.txt] $text
    puts -nonewline $text
    if {[llength $missed] > 0} {
        egwatt::fail "$kind checks missed at $corner for $cell: [join $missed {, }]"
    }
    return $results
}
