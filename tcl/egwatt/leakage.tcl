# ----------------------------------------------------------------------
# leakage.tcl      state leakage by operating point and long hold
# ----------------------------------------------------------------------

namespace eval egwatt::leakage {
    # state writer: input edge, phase length and settling after the last edge (ps)
    variable edge_ps        20.0
    variable phase_ps       200.0
    variable settle_ps      300.0
    # an output must lie within this share of the supply from its rail
    variable rail_share     0.1
    # hold: first length (ns), doublings allowed, settle rule, maximum step (ns)
    variable hold_first_ns  1000.0
    variable hold_doublings 5
    variable hold_extended_doublings 7
    variable hold_settle    0.005
    variable hold_step_ns   10.0
    # check of the operating points against the holds
    variable check_pct      5.0
    variable check_pw       1.0
}

proc egwatt::leakage::number {value} {
    return [format %.6g $value]
}

# ----------------------------------------------------------------------
# States and their writer levels
# ----------------------------------------------------------------------

# Pins that a when string names: inputs, then outputs.
proc egwatt::leakage::state_pins {cell} {
    return [concat [dict get $cell inputs] [dict get $cell outputs]]
}

proc egwatt::leakage::pins_of {cell key} {
    set expression [dict get $cell attributes $key]
    set pins {}
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
        if {$name ni [dict get $cell inputs]} {
            egwatt::fail "leakage: [dict get $cell name]: $key '$expression' names $name, which is not an input"
        }
        if {$name ni $pins} { lappend pins $name }
    }
    return $pins
}

proc egwatt::leakage::distance {levels reference} {
    set count 0
    dict for {pin level} $levels {
        if {$level != [dict get $reference $pin]} { incr count }
    }
    return $count
}

# Every when-state of a cell, with the input levels of the four writer
# phases. A flop gets its write levels with the clock off, the clock
# edge that stores the value, the clocks at their state levels, then
# the other inputs at theirs. A latch or clock gate gets its write
# levels with the enable on, the enable off, the enable pins at their
# state levels, then the other inputs. Each state is a dict of when,
# label, values (pins named by the when), stored and phases (pin ->
# four levels).
proc egwatt::leakage::states {cell} {
    set name [dict get $cell name]
    set kind [dict get $cell kind]
    set keys [dict get {ff {clocked_on next_state} latch {enable data_in} clock_gate {enable data_in}} $kind]
    foreach key $keys {
        if {![dict exists $cell attributes $key]} {
            egwatt::fail "leakage: $name has no $key"
        }
    }
    lassign $keys control_key data_key
    set control [dict get $cell attributes $control_key]
    set data_in [dict get $cell attributes $data_key]
    set clocks [pins_of $cell $control_key]
    set data [lmap pin [dict get $cell inputs] {
        if {$pin in $clocks} { continue }
        set pin
    }]
    foreach pin [pins_of $cell $data_key] {
        if {$pin in $clocks} {
            egwatt::fail "leakage: $name: $data_key '$data_in' names the clock pin $pin"
        }
    }

    # clock levels that hold and that store
    set off {}
    set on {}
    foreach levels [egwatt::logic::combinations $clocks] {
        if {[egwatt::logic::evaluate $control $levels]} {
            if {$on eq ""} { set on $levels }
        } elseif {$off eq ""} {
            set off $levels
        }
    }
    if {$off eq "" || $on eq ""} {
        egwatt::fail "leakage: $name: $control_key '$control' does not both hold and store"
    }
    set writing [expr {$kind eq "ff" ? [list $off $on] : [list $on $off]}]

    set pins [state_pins $cell]
    set states {}
    foreach state [egwatt::logic::states $cell] {
        set values [dict get $state values]
        set stored [dict get $state stored]

        # write levels nearest the state's own data levels
        set final [dict filter $values script {pin level} { expr {$pin in $data} }]
        set write ""
        foreach levels [lsort -command [list egwatt::leakage::nearer $final] [egwatt::logic::combinations $data]] {
            if {[egwatt::logic::evaluate $data_in $levels] == $stored} {
                set write $levels
                break
            }
        }
        if {$write eq ""} {
            egwatt::fail "leakage: $name: $data_key '$data_in' never takes $stored"
        }

        set phases [dict create]
        foreach pin $clocks {
            set level [dict get $values $pin]
            dict set phases $pin [list [dict get [lindex $writing 0] $pin] [dict get [lindex $writing 1] $pin] $level $level]
        }
        foreach pin $data {
            set level [dict get $write $pin]
            dict set phases $pin [list $level $level $level [dict get $values $pin]]
        }
        set named [dict create]
        foreach pin $pins {
            dict set named $pin [dict get $values $pin]
        }
        lappend states [dict create \
            when [egwatt::logic::when $pins $values] \
            label [join [lmap pin $pins {string cat $pin [dict get $values $pin]}] _] \
            values $named stored $stored phases $phases]
    }
    return $states
}

proc egwatt::leakage::nearer {reference first second} {
    return [expr {[distance $first $reference] - [distance $second $reference]}]
}

# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

# Writer sources of a state: one piecewise-linear source per input
# through its four phase levels.
proc egwatt::leakage::writer_sources {cell state vdd} {
    variable edge_ps
    variable phase_ps
    set lines {}
    dict for {pin levels} [dict get $state phases] {
        set volts [lmap level $levels { number [expr {$level ? $vdd : 0.0}] }]
        set points [list 0 [lindex $volts 0]]
        for {set phase 1} {$phase < [llength $volts]} {incr phase} {
            set start [expr {$phase * $phase_ps}]
            lappend points "[number $start]p" [lindex $volts [expr {$phase - 1}]] \
                "[number [expr {$start + $edge_ps}]]p" [lindex $volts $phase]
        }
        lappend lines "v$pin $pin 0 pwl([join $points { }])"
    }
    return [join $lines "\n"]
}

# Sources at a state's input levels; a pin of waves gets its wave in
# place of the level.
proc egwatt::leakage::state_sources {cell state vdd {waves {}}} {
    set lines {}
    foreach pin [dict get $cell inputs] {
        if {[dict exists $waves $pin]} {
            set wave [dict get $waves $pin]
        } else {
            set wave [number [expr {[dict get $state values $pin] ? $vdd : 0.0}]]
        }
        lappend lines "v$pin $pin 0 $wave"
    }
    return [join $lines "\n"]
}

proc egwatt::leakage::writer_stop_ps {{phases 4}} {
    variable edge_ps
    variable phase_ps
    variable settle_ps
    return [expr {($phases - 1) * $phase_ps + $edge_ps + $settle_ps}]
}

proc egwatt::leakage::hold_lengths {{doublings ""}} {
    variable hold_first_ns
    variable hold_doublings
    if {$doublings eq ""} { set doublings $hold_doublings }
    set lengths {}
    for {set k 0} {$k <= $doublings} {incr k} {
        lappend lengths [expr {$hold_first_ns * (1 << $k)}]
    }
    return $lengths
}

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

# One bench for each state of a cell at a corner, from the state's node
# voltages as the state writer left them. Method op seeds a DC
# operating point with them, method hold runs a long transient from
# them. Returns one record that holds every state's point.
proc egwatt::leakage::state_records {method corner cell netlist} {
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]
    if {$netlist eq ""} {
        set netlist [egwatt::prepare_netlist $name]
    }
    set kind [dict get {op leakage hold hold} $method]
    set fields [egwatt::deck_fields $corner $cell $netlist]
    set combined [dict create bench $kind key {} order {} points {} errors {}]
    foreach state [states $cell] {
        set label [dict get $state label]
        set nodes [egwatt::bench::state_nodeset $corner $cell $netlist [dict get $state values] \
                       [expr {$method eq "op" ? "nodeset" : "ic"}]]
        set state_fields [dict merge $fields [dict create WHEN [dict get $state when] \
                              INPUTS [state_sources $cell $state $vdd] NODES $nodes]]
        set point [dict create label $label \
                       inputs [dict get $cell inputs] outputs [dict get $cell outputs]]
        egwatt::session::use $name [dict get $corner name]
        set record [egwatt::session::run_bench $kind "$kind.[string tolower $label]" \
                        [egwatt::render_deck leakage_$method.sp $state_fields] [list $point] \
                        [list egwatt::leakage::drive_$method] \
                        [list [dict get $corner model_file] $netlist $nodes]]
        dict lappend combined order $label
        dict set combined points $label [dict get $record points $label]
    }
    return $combined
}

# Drives one operating point: supply and input currents, and outputs.
proc egwatt::leakage::drive_op {point where} {
    set currents [lmap pin [dict get $point inputs] { string cat "i(v$pin)" }]
    set voltages [lmap pin [dict get $point outputs] { string cat "v($pin)" }]
    set output [egwatt::session::send [list "op" "print i(vdd) [join $currents] [join $voltages]" \
                                          "let timepoints = 0" "let least = 0" "let simulated = 0" \
                                          "print timepoints" "print least" "print simulated" \
                                          "destroy all"] $where]
    return [dict create lines $output]
}

# Drives one hold: the mean supplied power over the later half of each
# doubling of the hold. The run stops past the last doubling of the
# settle rule and is judged there; a state that has not settled is
# resumed to the extended doublings in the same run.
proc egwatt::leakage::drive_hold {point where} {
    variable hold_step_ns
    variable hold_doublings
    variable hold_extended_doublings
    set step [number $hold_step_ns]
    set terms [list "v(VDD)*i(vdd)"]
    foreach pin [dict get $point inputs] {
        lappend terms "v($pin)*i(v$pin)"
    }
    set all [hold_lengths $hold_extended_doublings]
    # stop past the last window, whose end the final short step would disturb
    set ends [lmap length $all {egwatt::session::whole_step [expr {$length + 4 * $hold_step_ns}] $hold_step_ns}]
    set judged [list $hold_doublings $hold_extended_doublings]

    set output [egwatt::session::send [list \
        "delete all" \
        [egwatt::bench::pause_line [expr {1e3 * [lindex $ends $hold_doublings]}]] \
        "tran ${step}n [egwatt::bench::scaled [expr {2 * [lindex $ends end]}] n] 0 ${step}n"] $where]
    set measured 0
    foreach doublings $judged {
        set lines [list "let supplied = -([join $terms { + }])"]
        for {} {$measured <= $doublings} {incr measured} {
            set length [lindex $all $measured]
            lappend lines "meas tran hold$measured avg supplied from=[egwatt::bench::scaled [expr {$length / 2}] n] to=[egwatt::bench::scaled $length n]"
        }
        foreach pin [dict get $point outputs] {
            lappend lines "meas tran out_[string tolower $pin] find v($pin) at=[egwatt::bench::scaled [lindex $all $doublings] n]"
        }
        lappend output {*}[egwatt::session::send $lines $where]
        if {[egwatt::bench::aborted $output] || $doublings == $hold_extended_doublings} { break }

        set values [dict get [egwatt::measure::parse [join [concat [list "point = hold"] $output] \n]] points hold values]
        set averages {}
        for {set k 0} {$k <= $doublings} {incr k} {
            if {![dict exists $values hold$k]} { break }
            lappend averages [dict get $values hold$k]
        }
        if {[llength $averages] == $doublings + 1 && [settled_from $averages] ne ""} { break }
        lappend output {*}[egwatt::session::send [list "delete all" \
            [egwatt::bench::pause_line [expr {1e3 * [lindex $ends $hold_extended_doublings]}]] "resume"] $where]
    }
    lappend output {*}[egwatt::session::send [egwatt::bench::work_lines \
        [expr {1e3 * [lindex $all [expr {$measured - 1}]]}] [expr {1e3 * $hold_step_ns}]] $where]
    return [dict create lines $output]
}

# The first doubling from which every mean, up to the last but one, lies
# within the settle share of the last; empty when the last but one does
# not, so that small moves cannot add up.
proc egwatt::leakage::settled_from {averages} {
    variable hold_settle
    set last [lindex $averages end]
    set settled ""
    for {set k [expr {[llength $averages] - 2}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $averages $k] - $last) >= $hold_settle * abs($last)} { break }
        set settled $k
    }
    return $settled
}

# Each output must sit at the rail that its state names.
proc egwatt::leakage::check_outputs {corner cell state voltages} {
    variable rail_share
    set vdd [dict get $corner vdd]
    dict for {pin voltage} $voltages {
        set rail [expr {[dict get $state values $pin] ? $vdd : 0.0}]
        if {abs($voltage - $rail) > $rail_share * $vdd} {
            egwatt::fail "leakage: [dict get $cell name] at [dict get $corner name], state [dict get $state when]: $pin is at [number $voltage] V, not at its rail of [number $rail] V"
        }
    }
}

# ----------------------------------------------------------------------
# Nodeset-seeded operating points
# ----------------------------------------------------------------------

# Leakage of every state, keyed by when: pin values, the power from
# every source and the power from VDD alone (pW).
proc egwatt::leakage::operating_points {corner cell {netlist ""}} {
    return [op_results $corner $cell [state_records op $corner $cell $netlist]]
}

# Value reader of one state's point, after its outputs were checked
# against their rails; outputs are read under the format of output.
proc egwatt::leakage::state_reader {corner cell record state output} {
    set value [list egwatt::measure::value $record [dict get $state label]]
    set voltages [dict create]
    foreach pin [dict get $cell outputs] {
        dict set voltages $pin [{*}$value [format $output $pin [string tolower $pin]]]
    }
    check_outputs $corner $cell $state $voltages
    return $value
}

proc egwatt::leakage::op_results {corner cell record} {
    set vdd [dict get $corner vdd]
    set result [dict create]
    foreach state [states $cell] {
        set value [state_reader $corner $cell $record $state {v(%1$s)}]

        set vdd_pw [expr {-1e12 * $vdd * [{*}$value i(vdd)]}]
        set total_pw $vdd_pw
        foreach pin [dict get $cell inputs] {
            set level [expr {[dict get $state values $pin] ? $vdd : 0.0}]
            set total_pw [expr {$total_pw - 1e12 * $level * [{*}$value "i(v$pin)"]}]
        }
        dict set result [dict get $state when] [dict create \
            values [dict get $state values] total_pw $total_pw vdd_pw $vdd_pw]
    }
    return $result
}

# ----------------------------------------------------------------------
# Long holds
# ----------------------------------------------------------------------

# Leakage of every state by a transient hold, keyed by when: the mean
# power from every source over the later half of the longest hold (pW),
# with the shortest length (ns) from which every mean lies within
# hold_settle of it. Slow internal nodes can hold the mean flat for a
# while and then move it (at TT a DFFHQNx1 state stayed at 158 pW from
# 0.25 to 1 us and settled at 162 pW after 2 us), so every doubling up
# to the last is simulated and judged. A state that wanders for 32 us
# (one did at ff_0p77v_0c) is resumed to the extended doublings in the
# same run; still unsettled is an error.
proc egwatt::leakage::holds {corner cell {netlist ""}} {
    return [hold_results $corner $cell [state_records hold $corner $cell $netlist]]
}

proc egwatt::leakage::hold_results {corner cell record} {
    variable hold_doublings
    variable hold_extended_doublings
    set result [dict create]
    foreach state [states $cell] {
        set value [state_reader $corner $cell $record $state {out_%2$s}]

        set averages {}
        while {[llength $averages] <= $hold_extended_doublings &&
               [dict exists $record points [dict get $state label] values hold[llength $averages]]} {
            lappend averages [expr {1e12 * [{*}$value hold[llength $averages]]}]
        }
        set doublings [expr {[llength $averages] - 1}]
        if {$doublings != $hold_doublings && $doublings != $hold_extended_doublings} {
            egwatt::fail "leakage: [dict get $cell name] at [dict get $corner name], state [dict get $state when]: the hold has [llength $averages] means, expected [expr {$hold_doublings + 1}] or [expr {$hold_extended_doublings + 1}]"
        }
        set lengths [hold_lengths $doublings]
        set settled [settled_from $averages]
        if {$settled eq "" && $doublings == $hold_doublings} {
            egwatt::fail "leakage: [dict get $cell name] at [dict get $corner name], state [dict get $state when]: the hold stopped at [number [lindex $lengths end]] ns without settling"
        }
        if {$settled eq ""} {
            set last [lindex $averages end]
            set change [expr {100.0 * abs($last - [lindex $averages end-1]) / abs($last)}]
            egwatt::fail "leakage: [dict get $cell name] at [dict get $corner name], state [dict get $state when]: the hold did not settle in $doublings doublings up to [number [lindex $lengths end]] ns (last change [number $change] %)"
        }
        dict set result [dict get $state when] [dict create \
            total_pw [lindex $averages end] \
            hold_ns [lindex $lengths $settled] \
            averages_pw $averages]
    }
    return $result
}

# ----------------------------------------------------------------------
# Check: each operating point against its hold
# ----------------------------------------------------------------------

# Per state the difference of the operating point from the hold (pW
# and percent of the hold), the worst state by its share of the bound,
# and the verdict: a state passes within check_pct of the hold or
# within check_pw.
proc egwatt::leakage::compare {nodeset holds} {
    variable check_pct
    variable check_pw
    if {[dict size $nodeset] == 0 || [dict size $holds] == 0} {
        egwatt::fail "leakage check: no states to compare"
    }
    foreach when [dict keys $holds] {
        if {![dict exists $nodeset $when]} {
            egwatt::fail "leakage check: state $when has a hold but no operating point"
        }
    }
    set rows {}
    dict for {when point} $nodeset {
        if {![dict exists $holds $when]} {
            egwatt::fail "leakage check: state $when has an operating point but no hold"
        }
        set pair {}
        foreach method {"operating point" hold} entry [list $point [dict get $holds $when]] {
            if {[catch {dict exists $entry total_pw} present] || !$present} {
                egwatt::fail "leakage check: the $method of state $when has no total_pw"
            }
            set power [dict get $entry total_pw]
            if {![string is double -strict $power] || !($power > 0) || $power == Inf} {
                egwatt::fail "leakage check: the $method of state $when is '$power', not a positive power"
            }
            lappend pair $power
        }
        lappend rows [list $when {*}$pair]
    }

    set outcome [egwatt::check::compare "leakage against hold" $rows $check_pct $check_pw]
    set result [dict create]
    foreach row [dict get $outcome rows] {
        dict set result states [dict get $row label] [dict create \
            nodeset_pw [dict get $row value] hold_pw [dict get $row reference] \
            error_pw [dict get $row difference] error_pct [dict get $row percent] \
            pass [dict get $row pass]]
    }
    set worst [dict get $outcome worst]
    dict set result worst [dict get $worst label]
    dict set result worst_pw [dict get $worst difference]
    dict set result worst_pct [dict get $worst percent]
    dict set result pass [dict get $outcome pass]
    dict set result bound "[number $check_pct] % or [number $check_pw] pW"
    dict set result outcome $outcome
    return $result
}
