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
        foreach phase {1 2 3} {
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

proc egwatt::leakage::writer_stop_ps {} {
    variable edge_ps
    variable phase_ps
    variable settle_ps
    return [expr {3 * $phase_ps + $edge_ps + $settle_ps}]
}

# Files of one state in the run folder, lowercase because ngspice
# lowercases file names in a control block.
proc egwatt::leakage::state_file {state suffix} {
    return [string tolower "[dict get $state label]$suffix"]
}

# Control lines of one state for method op or hold.
proc egwatt::leakage::state_lines {method cell state} {
    variable hold_step_ns
    set step [number $egwatt::default_step_ps]
    set nodes [state_file $state .ic]
    set lines [list \
        "echo \"point = [dict get $state label]\"" \
        "source [state_file $state _tran.sp]" \
        "tran ${step}p [number [writer_stop_ps]]p 0 ${step}p" \
        "wrnodev $nodes"]

    if {$method eq "op"} {
        set currents [lmap pin [dict get $cell inputs] { string cat "i(v$pin)" }]
        set voltages [lmap pin [dict get $cell outputs] { string cat "v($pin)" }]
        lappend lines \
            "shell sed -n s/^\[.\]ic/.nodeset/w[state_file $state .ns] $nodes" \
            "source [state_file $state _op.sp]" \
            "op" \
            "print i(vdd) [join $currents] [join $voltages]"
    } else {
        set terms [list "v(VDD)*i(vdd)"]
        foreach pin [dict get $cell inputs] {
            lappend terms "v($pin)*i(v$pin)"
        }
        set lengths [hold_lengths]
        set last [lindex $lengths end]
        # stop past the last window, whose end the final short step would disturb
        lappend lines \
            "source [state_file $state _hold.sp]" \
            "tran [number $hold_step_ns]n [number [expr {$last + 4 * $hold_step_ns}]]n 0 [number $hold_step_ns]n" \
            "let supplied = -([join $terms { + }])"
        set k 0
        foreach length $lengths {
            lappend lines "meas tran hold$k avg supplied from=[number [expr {$length / 2}]]n to=[number $length]n"
            incr k
        }
        foreach pin [dict get $cell outputs] {
            lappend lines "meas tran out_[string tolower $pin] find v($pin) at=[number $last]n"
        }
    }
    # drop the state's two circuits and their plots
    lappend lines "remcirc" "remcirc" "destroy all"
    return $lines
}

proc egwatt::leakage::hold_lengths {} {
    variable hold_first_ns
    variable hold_doublings
    set lengths {}
    for {set k 0} {$k <= $hold_doublings} {incr k} {
        lappend lengths [expr {$hold_first_ns * (1 << $k)}]
    }
    return $lengths
}

# ----------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------

# One session for every state of a cell at a corner. Method op seeds a
# DC operating point with the written node voltages, method hold runs a
# long transient from them. Returns the record.
proc egwatt::leakage::session {method corner cell netlist} {
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]
    set states [states $cell]
    if {$netlist eq ""} {
        set netlist [egwatt::prepare_netlist $name]
    }
    set bench [dict get {op leakage hold leakage_hold} $method]
    set run_dir [file join $egwatt::build runs $name [dict get $corner name] $bench]
    file mkdir $run_dir

    # node files of an earlier run must not stand in for missing ones
    foreach stale [glob -nocomplain -directory $run_dir *.ic *.ns] {
        file delete $stale
    }

    set fields [egwatt::deck_fields $corner $cell $netlist]
    set inputs [list [dict get $corner model_file] $netlist]
    set decks {}
    set lines {}
    foreach state $states {
        set state_fields [dict merge $fields [dict create WHEN [dict get $state when]]]
        dict set state_fields INPUTS [writer_sources $cell $state $vdd]
        lappend decks [state_file $state _tran.sp] [egwatt::render_deck leakage_tran.sp $state_fields]
        dict set state_fields INPUTS [state_sources $cell $state $vdd]
        dict set state_fields NODES [state_file $state [expr {$method eq "op" ? ".ns" : ".ic"}]]
        lappend decks [state_file $state _$method.sp] [egwatt::render_deck leakage_$method.sp $state_fields]
        lappend lines {*}[state_lines $method $cell $state]
    }
    foreach {file text} $decks {
        egwatt::write_atomic [file join $run_dir $file] $text
        lappend inputs [file join $run_dir $file]
    }

    dict set fields STATES [join $lines "\n"]
    return [egwatt::run_session $bench [egwatt::render_deck leakage.sp $fields] $run_dir $inputs]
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
    return [op_results $corner $cell [session op $corner $cell $netlist]]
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
# hold_settle of it. Slow internal nodes can hold the mean flat for a while and then
# move it (at TT a DFFHQNx1 state stayed at 158 pW from 0.25 to 1 us and
# settled at 162 pW after 2 us), so every doubling up to the last is
# simulated and judged.
proc egwatt::leakage::holds {corner cell {netlist ""}} {
    variable hold_doublings
    variable hold_extended_doublings
    set status [catch {hold_results $corner $cell [session hold $corner $cell $netlist]} result options]
    if {$status == 0 || ![string match "*did not settle*" $result]} {
        return -options $options $result
    }

    # A state that wanders for 32 us (one did at ff_0p77v_0c) gets the
    # whole session again with more doublings; still unsettled is an error.
    set saved $hold_doublings
    set hold_doublings $hold_extended_doublings
    try {
        set result [hold_results $corner $cell [session hold $corner $cell $netlist]]
    } finally {
        set hold_doublings $saved
    }
    return $result
}

proc egwatt::leakage::hold_results {corner cell record} {
    variable hold_doublings
    variable hold_settle
    set lengths [hold_lengths]
    set result [dict create]
    foreach state [states $cell] {
        set value [state_reader $corner $cell $record $state {out_%2$s}]

        set averages {}
        foreach length $lengths {
            lappend averages [expr {1e12 * [{*}$value hold[llength $averages]]}]
        }
        # Settled from the first length whose average, and every later
        # one, lies within the settle share of the longest hold, so that
        # small moves cannot add up; the longest hold is the value.
        set last [lindex $averages end]
        set settled ""
        for {set k [expr {$hold_doublings - 1}]} {$k >= 0} {incr k -1} {
            if {abs([lindex $averages $k] - $last) >= $hold_settle * abs($last)} { break }
            set settled $k
        }
        if {$settled eq ""} {
            set last [lindex $averages end]
            set change [expr {100.0 * abs($last - [lindex $averages end-1]) / abs($last)}]
            egwatt::fail "leakage: [dict get $cell name] at [dict get $corner name], state [dict get $state when]: the hold did not settle in $hold_doublings doublings up to [number [lindex $lengths end]] ns (last change [number $change] %)"
        }
        dict set result [dict get $state when] [dict create \
            total_pw $last \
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
