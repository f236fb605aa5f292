# ----------------------------------------------------------------------
# block.tcl      1 GHz block power, OpenSTA against ngspice
# ----------------------------------------------------------------------

namespace eval egwatt::block {
    # blocks and conditions, shared by OpenSTA and ngspice
    variable cell          DFFHQNx1_ASAP7_75t_R
    variable instance      u1
    variable net           qn
    variable period_ps     1000.0
    variable clock_slew_ps 20.0
    variable wire_ff       1.0
    variable periods       10

    # ngspice timeline, ps
    variable first_rise_ps 500.0
    variable quiet_ps      1000.0
    variable stopped_ps    2000.0

    # bounds
    variable limit_pct     10.0
    variable weighting_pct 0.5
    variable load_ff       0.001
    variable slew_pct      0.1
    variable leakage_pct   5.0

    # OpenSTA charges 0.5 C V^2 a transition to the instance whose
    # output drives a net, here the qn net with its wire and, in the
    # divider, the D pin. The clock and held data nets are driven by
    # ports, which no instance pays for. In the ngspice run VDD pays for
    # the qn net, D pin included, through the QN driver. The clock pin's
    # input charge is paid by the ideal clock source, which is not VDD.

    # Visits are the events each block really makes, as pin, edge, the
    # when of the state before the edge and count a period. Every clock
    # rise of the divider switches QN, so its rise groups are the zero
    # that the library writes there. The divider stops with D unequal to
    # the stored value, just after its master latch has flipped. At TT
    # it still drew 0.93 nW 1.25 ns after the last edge and 0.24 nW after
    # 24 ns, against 0.19 nW in the leakage bench, so only a block that
    # settles has its stopped span compared with the library.
    variable cases {
        held {
            top       one_flop
            start     {CLK 0 D 1 QN 0}
            data      held
            net_pins  {}
            toggles   0
            listable  0
            settles   1
            activity  {CLK {2 0.5} D {0 1} QN {0 0}}
            visits {
                {CLK rise {(D * !QN)} 1}
                {CLK fall {(D * !QN)} 1}
            }
        }
        divide_by_2 {
            top       divide_by_2
            start     {CLK 0 D 0 QN 0}
            data      loop
            net_pins  {D}
            toggles   1
            listable  1
            settles   0
            activity  {CLK {2 0.5} D {1 0.5} QN {1 0.5}}
            visits {
                {CLK rise {(D * QN)}    0.5}
                {CLK rise {(!D * !QN)}  0.5}
                {CLK fall {(D * QN)}    0.5}
                {CLK fall {(!D * !QN)}  0.5}
                {D   rise {(CLK * !QN)} 0.5}
                {D   fall {(CLK * QN)}  0.5}
            }
        }
    }
}

proc egwatt::block::case {name} {
    variable cases
    if {![dict exists $cases $name]} {
        egwatt::fail "unknown block case '$name' (defined: [join [dict keys $cases] {, }])"
    }
    return [dict get $cases $name]
}

# fJ a period to uW
proc egwatt::block::microwatts {energy_fj} {
    variable period_ps
    return [expr {1e3 * $energy_fj / $period_ps}]
}

# ----------------------------------------------------------------------
# Library tables
# ----------------------------------------------------------------------

# groups, arcs, capacitance and leakage of the cell
proc egwatt::block::library_tables {lib_file cell} {
    set cell_group [egwatt::check::read_cell $lib_file $cell]
    set result [dict create groups {} arcs {} capacitance {} transitions {}]
    foreach pin [egwatt::lib::children $cell_group pin] {
        set name [lindex [dict get $pin args] 0]
        switch -- [egwatt::lib::attr $pin direction ""] {
            input {
                # capacitance and held groups
                foreach key {capacitance rise_capacitance fall_capacitance} {
                    set cap [egwatt::lib::attr $pin $key ""]
                    if {![string is double -strict $cap]} {
                        egwatt::fail "$lib_file: pin $name has $key '$cap'"
                    }
                    dict set result capacitance $name $key $cap
                }
                foreach group [egwatt::lib::children $pin internal_power] {
                    set when [egwatt::lib::attr $group when ""]
                    if {$when eq ""} {
                        egwatt::fail "$lib_file line [dict get $group line]: internal_power group of pin $name has no when"
                    }
                    set entry [dict create pin $name when $when levels [egwatt::check::when_values $when]]
                    foreach edge {rise fall} {
                        set table [egwatt::lib::first $group ${edge}_power]
                        if {$table eq ""} {
                            egwatt::fail "$lib_file: pin $name group '$when' has no ${edge}_power"
                        }
                        dict set entry $edge [egwatt::lib::table $table]
                    }
                    dict lappend result groups $entry
                }
            }
            output {
                # arc power and transitions
                foreach {parent kind} {internal_power arcs timing transitions} {
                    set holders [egwatt::lib::children $pin $parent]
                    if {[llength $holders] != 1} {
                        egwatt::fail "$lib_file: output $name has [llength $holders] $parent groups, expected one"
                    }
                    set groups [expr {$kind eq "arcs" ? {rise rise_power fall fall_power}
                                                      : {rise rise_transition fall fall_transition}}]
                    foreach {edge type} $groups {
                        set table [egwatt::lib::first [lindex $holders 0] $type]
                        if {$table eq ""} {
                            egwatt::fail "$lib_file: output $name has no $type"
                        }
                        set table [egwatt::lib::table $table]
                        if {![dict exists $table index_1] || ![dict exists $table index_2]} {
                            egwatt::fail "$lib_file: $type of $name is not a slew by load table"
                        }
                        dict set result $kind $name $edge $table
                    }
                }
            }
            default {
                egwatt::fail "$lib_file: pin $name has no input or output direction"
            }
        }
    }
    dict set result leakage [egwatt::check::written_leakage $cell_group]
    return $result
}

# one group of a pin, matched by level
proc egwatt::block::find_group {tables pin when} {
    set levels [egwatt::check::when_values $when]
    set found {}
    foreach group [dict get $tables groups] {
        if {[dict get $group pin] eq $pin && [egwatt::check::same_values [dict get $group levels] $levels]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        egwatt::fail "library has [llength $found] internal_power groups of pin $pin with when $when, expected one"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------
# Weightings
# ----------------------------------------------------------------------

# Slews are {PIN {rise R fall F}}, ps. Output arcs are read at the
# clock's slew, as OpenSTA reads them. A weighting returns its total
# and each pin's part, uW.

# states the block visits
proc egwatt::block::visited_weighting {tables case slews load clock} {
    set parts [dict create]
    foreach visit [dict get $case visits] {
        lassign $visit pin edge when rate
        set group [find_group $tables $pin $when]
        if {![dict exists $slews $pin $edge]} {
            egwatt::fail "no $edge slew of pin $pin"
        }
        if {![dict exists $parts $pin]} { dict set parts $pin 0.0 }
        dict set parts $pin [expr {[dict get $parts $pin]
                                   + $rate * [egwatt::check::lookup_slew [dict get $group $edge] [dict get $slews $pin $edge]]}]
    }
    return [weighting_total [dict merge $parts [output_energy $tables $case $slews $load $clock]]]
}

# OpenSTA's weighting: every group of an input pin at the mean of its
# rise and fall energies, times the pin's transitions, times the chance
# of its when with every named pin independent at its duty.
proc egwatt::block::independent_weighting {tables case slews load clock} {
    set activity [dict get $case activity]
    set parts [dict create]
    foreach group [dict get $tables groups] {
        set pin [dict get $group pin]
        if {![dict exists $activity $pin]} {
            egwatt::fail "no activity of pin $pin"
        }
        set chance 1.0
        dict for {named level} [dict get $group levels] {
            if {![dict exists $activity $named]} {
                egwatt::fail "no activity of pin $named, named by when [dict get $group when]"
            }
            set duty [lindex [dict get $activity $named] 1]
            set chance [expr {$chance * ($level ? $duty : 1.0 - $duty)}]
        }
        set mean 0.0
        foreach edge {rise fall} {
            if {![dict exists $slews $pin $edge]} {
                egwatt::fail "no $edge slew of pin $pin"
            }
            set mean [expr {$mean + 0.5 * [egwatt::check::lookup_slew [dict get $group $edge] [dict get $slews $pin $edge]]}]
        }
        if {![dict exists $parts $pin]} { dict set parts $pin 0.0 }
        dict set parts $pin [expr {[dict get $parts $pin] + $mean * $chance * [lindex [dict get $activity $pin] 0]}]
    }
    return [weighting_total [dict merge $parts [output_energy $tables $case $slews $load $clock]]]
}

# output arcs, fJ a period
proc egwatt::block::output_energy {tables case slews load clock} {
    set parts [dict create]
    dict for {output edges} [dict get $tables arcs] {
        if {![dict exists $case activity $output]} {
            egwatt::fail "no activity of output $output"
        }
        set transitions [lindex [dict get $case activity $output] 0]
        set energy 0.0
        foreach edge {rise fall} {
            if {![dict exists $slews $clock $edge]} {
                egwatt::fail "no $edge slew of pin $clock"
            }
            set value [egwatt::check::lookup [dict get $edges $edge] [dict get $slews $clock $edge] $load]
            set energy [expr {$energy + 0.5 * $transitions * $value}]
        }
        dict set parts $output $energy
    }
    return $parts
}

# parts and total, uW
proc egwatt::block::weighting_total {parts} {
    set total 0.0
    set pins [dict create]
    dict for {pin energy} $parts {
        dict set pins $pin [microwatts $energy]
        set total [expr {$total + $energy}]
    }
    return [dict create total [microwatts $total] pins $pins]
}

# output net switching, uW
proc egwatt::block::switching {case output load vdd} {
    set transitions [lindex [dict get $case activity $output] 0]
    return [microwatts [expr {0.5 * $load * $vdd * $vdd * $transitions}]]
}

# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

proc egwatt::block::sta_variables {name library} {
    variable instance
    variable net
    variable period_ps
    variable clock_slew_ps
    variable wire_ff
    set case [case $name]
    set top [dict get $case top]
    set held_ports {}
    set loop_activity {}
    switch -- [dict get $case data] {
        held { set held_ports [list d [dict get $case start D]] }
        loop { set loop_activity [dict get $case activity QN] }
        default { egwatt::fail "block case $name: data '[dict get $case data]' is neither held nor loop" }
    }
    return [dict create liberty $library netlist [file join $egwatt::root blocks $top.v] \
                top $top instance $instance net $net period_ps $period_ps \
                clock_slew_ps $clock_slew_ps wire_ff $wire_ff held_ports $held_ports \
                loop_activity $loop_activity report_pins {CLK D QN}]
}

# report lines, read strictly
proc egwatt::block::parse_report {text instance net where} {
    set number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set range "($number)(?:-($number))?"
    set result [dict create activity {} slew {}]
    set section ""
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line eq ""} { continue }
        if {[regexp {^begin (net|power)$} $line -> name]} {
            if {$section eq $name || ($name eq "net" && $section eq "power")} {
                egwatt::fail "$where: $name report out of place"
            }
            set section $name
            continue
        }
        switch -- $section {
            "" {
                # activities and slews
                if {![egwatt::path::pin_line $line $instance result $where]} {
                    egwatt::fail "$where: cannot read line '$line'"
                }
            }
            net {
                # net report, total capacitance kept
                if {[regexp "^ Total capacitance: $range\$" $line -> low high]} {
                    if {[dict exists $result load_ff]} {
                        egwatt::fail "$where: net $net has two total capacitances"
                    }
                    dict set result load_ff [expr {$high eq "" ? $low : max($low, $high)}]
                } elseif {![regexp "^Net $net\$" $line] &&
                          ![regexp "^ (Pin|Wire) capacitance: $range\$" $line] &&
                          ![regexp {^ Number of (drivers|loads|pins): [0-9]+$} $line] &&
                          ![regexp {^(Driver|Load) pins$} $line] &&
                          ![regexp "^ $instance/\\S+ (input|output) \\(\\S+\\)( $range)?\$" $line] &&
                          ![regexp {^ \S+ (input|output) port$} $line]} {
                    egwatt::fail "$where: cannot read net line '$line'"
                }
            }
            power {
                # power table
                if {![egwatt::path::power_line $line $instance result $where]} {
                    egwatt::fail "$where: cannot read power line '$line'"
                }
            }
        }
    }
    if {[dict size [dict get $result activity]] == 0} {
        egwatt::fail "$where: no activity lines"
    }
    if {![dict exists $result load_ff]} {
        egwatt::fail "$where: no total capacitance of net $net"
    }
    egwatt::path::power_total $result $instance $where
    return $result
}

proc egwatt::block::run_sta {corner_name name library} {
    variable instance
    variable net
    set variables [sta_variables $name $library]
    egwatt::path::need_file "block netlist" [dict get $variables netlist]
    set text [egwatt::path::run_sta "block power at $corner_name" \
                  [file join $egwatt::build block $corner_name $name] $variables \
                  [file join $egwatt::root sta block_power.tcl]]
    return [parse_report $text $instance $net "OpenSTA $name at $corner_name"]
}

# run as OpenSTA saw it
proc egwatt::block::confirm_sta {report case tables where} {
    variable period_ps
    variable clock_slew_ps
    variable wire_ff
    variable load_ff
    variable slew_pct

    # activities
    dict for {pin figures} [dict get $case activity] {
        lassign $figures transitions duty
        if {![dict exists $report activity $pin]} {
            egwatt::fail "$where: no activity of $pin"
        }
        set seen [dict get $report activity $pin]
        set density [expr {$transitions / ($period_ps * 1e-12)}]
        if {abs([dict get $seen density] - $density) > 1e-5 * max($density, 1.0) ||
            abs([dict get $seen duty] - $duty) > 0.0005} {
            egwatt::fail [format "%s: %s has activity %s /s, duty %s, expected %g /s, duty %g" \
                $where $pin [dict get $seen density] [dict get $seen duty] $density $duty]
        }
    }

    # clock slew
    foreach edge {rise fall} {
        if {![dict exists $report slew CLK $edge]} {
            egwatt::fail "$where: no slew of CLK"
        }
        set slew [dict get $report slew CLK $edge]
        if {abs($slew - $clock_slew_ps) > 0.01 * $slew_pct * $clock_slew_ps} {
            egwatt::fail "$where: CLK $edge slew is $slew ps, expected $clock_slew_ps ps"
        }
    }

    # qn net load
    set load $wire_ff
    foreach pin [dict get $case net_pins] {
        set load [expr {$load + [dict get $tables capacitance $pin capacitance]}]
    }
    if {abs([dict get $report load_ff] - $load) > $load_ff} {
        egwatt::fail "$where: qn net carries [dict get $report load_ff] fF, expected $load fF"
    }
    return $load
}

# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

# Clock rises at first_rise_ps and every period after, for one settling
# period and the measured ones. The measured span opens a quarter period
# before the first measured rise, so it holds whole periods. QN is
# sampled there and a quarter period after each measured rise.
proc egwatt::block::timeline {} {
    variable period_ps
    variable periods
    variable first_rise_ps
    variable quiet_ps
    variable stopped_ps
    variable clock_slew_ps
    set ramp [expr {$clock_slew_ps / 0.8}]
    set run_from [expr {$first_rise_ps + 0.75 * $period_ps}]
    set run_to [expr {$run_from + $periods * $period_ps}]
    set samples [list $run_from]
    for {set k 1} {$k <= $periods} {incr k} {
        lappend samples [expr {$first_rise_ps + $k * $period_ps + $ramp + 0.25 * $period_ps}]
    }
    set stopped_from [expr {$run_to + $quiet_ps}]
    set stopped_to [expr {$stopped_from + $stopped_ps}]
    return [dict create ramp $ramp run_from $run_from run_to $run_to samples $samples \
                stopped_from $stopped_from stopped_to $stopped_to pulses [expr {$periods + 1}]]
}

proc egwatt::block::spice_fields {corner_name name} {
    variable cell
    variable period_ps
    variable wire_ff
    variable first_rise_ps
    set case [case $name]
    set corner [egwatt::corner $corner_name]
    set cell_dict [egwatt::cell $cell]
    if {[lsort [dict get $cell_dict pins]] ne [lsort {VSS VDD CLK D QN}]} {
        egwatt::fail "block power: cell $cell has pins {[dict get $cell_dict pins]}, expected VSS VDD CLK D QN"
    }
    set netlist [egwatt::prepare_netlist $cell]
    set fields [egwatt::deck_fields $corner $cell_dict $netlist]
    set vdd [dict get $corner vdd]
    set f egwatt::bench::format_number
    set times [timeline]

    # start state
    dict set fields NODESET [egwatt::bench::state_nodeset $corner $cell_dict $netlist [dict get $case start]]

    # A 0 V source joins QN to D in the divider, so that both nodes
    # keep the names of the state writer's node file.
    switch -- [dict get $case data] {
        held { dict set fields DATA "vd D 0 [$f [expr {[dict get $case start D] ? $vdd : 0.0}]]" }
        loop { dict set fields DATA "vloop QN D 0" }
        default { egwatt::fail "block case $name: data '[dict get $case data]' is neither held nor loop" }
    }

    # clock and spans
    set ramp [dict get $times ramp]
    dict set fields BLOCK $name
    dict set fields WIRE [$f $wire_ff]
    dict set fields RAMP [$f $ramp]
    dict set fields PERIOD [$f $period_ps]
    dict set fields CLOCK_DELAY [$f $first_rise_ps]
    dict set fields CLOCK_HIGH [$f [expr {$period_ps / 2.0 - $ramp}]]
    dict set fields PULSES [dict get $times pulses]
    dict set fields STEP [$f $egwatt::default_step_ps]
    dict set fields STOP [$f [dict get $times stopped_to]]
    foreach key {run_from run_to stopped_from stopped_to} {
        dict set fields [string toupper $key] [$f [dict get $times $key]]
    }
    dict set fields LOW [$f [expr {0.1 * $vdd}]]
    dict set fields HIGH [$f [expr {0.9 * $vdd}]]

    # QN samples
    # The last sample is read just inside the last time point.
    set lines {}
    set k 0
    foreach time [dict get $times samples] {
        lappend lines "meas tran qn$k find v(qn) at=[$f $time]p"
        incr k
    }
    lappend lines "meas tran qn_stopped_from find v(qn) at=[$f [dict get $times stopped_from]]p"
    lappend lines "meas tran qn_stopped_to find v(qn) at=[$f [expr {[dict get $times stopped_to] - 0.5 * $egwatt::default_step_ps}]]p"
    dict set fields SAMPLES [join $lines "\n"]
    return $fields
}

# supply power and QN levels of a record
proc egwatt::block::spice_figures {record name vdd} {
    variable period_ps
    variable periods
    variable clock_slew_ps
    variable stopped_ps
    set case [case $name]
    set value [list egwatt::measure::value $record $name]
    set where "ngspice $name"

    # clock slew
    set slew [expr {1e12 * [{*}$value clock_slew]}]
    if {abs($slew - $clock_slew_ps) > 0.01 * $clock_slew_ps} {
        egwatt::fail "$where: clock slew is [format %.3f $slew] ps, expected $clock_slew_ps ps"
    }

    # QN levels
    set levels {}
    for {set k 0} {$k <= $periods} {incr k} {
        set volts [{*}$value qn$k]
        if {abs($volts) <= 0.1 * $vdd} {
            lappend levels 0
        } elseif {abs($volts - $vdd) <= 0.1 * $vdd} {
            lappend levels 1
        } else {
            egwatt::fail "$where: QN is at $volts V at sample $k, between the rails"
        }
    }
    set expected [lindex $levels 0]
    if {[dict get $case data] eq "held" && $expected != ![dict get $case start D]} {
        egwatt::fail "$where: QN is $expected with D held at [dict get $case start D]"
    }
    for {set k 1} {$k <= $periods} {incr k} {
        if {[dict get $case toggles]} { set expected [expr {!$expected}] }
        if {[lindex $levels $k] != $expected} {
            egwatt::fail "$where: QN is [lindex $levels $k] after measured clock rise $k, expected $expected"
        }
    }
    foreach key {qn_stopped_from qn_stopped_to} {
        set volts [{*}$value $key]
        if {abs($volts - $expected * $vdd) > 0.1 * $vdd} {
            egwatt::fail "$where: QN is at $volts V in the stopped span, expected $expected"
        }
    }

    # supply power
    set run [expr {-1e6 * $vdd * [{*}$value qrun] / ($periods * $period_ps * 1e-12)}]
    set stopped [expr {-1e6 * $vdd * [{*}$value qstopped] / ($stopped_ps * 1e-12)}]
    return [dict create run_uw $run stopped_uw $stopped dynamic_uw [expr {$run - $stopped}] \
                clock_slew_ps $slew final_qn $expected]
}

proc egwatt::block::run_spice {corner_name name} {
    variable cell
    set fields [spice_fields $corner_name $name]
    set deck [egwatt::render_deck block.sp $fields]
    set folder [file join $egwatt::build runs block $corner_name $name]
    set inputs [list [dict get $fields NETLIST] [dict get $fields MODEL] [dict get $fields NODESET]]
    set start [clock milliseconds]
    set record [egwatt::run_deck block_${name}_$corner_name $deck $folder $inputs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set result [spice_figures $record $name [dict get $fields VDD]]
    dict set result seconds $seconds
    dict set result cached [dict get $record cached]
    return $result
}

# ----------------------------------------------------------------------
# Verdicts and the pending list
# ----------------------------------------------------------------------

# signed error against ngspice
proc egwatt::block::error_of {sta spice limit} {
    foreach number [list $sta $spice $limit] {
        if {![string is double -strict $number]} {
            egwatt::fail "block power comparison of '$sta' with '$spice': not a number"
        }
    }
    if {$spice <= 0} {
        egwatt::fail "block power: ngspice dynamic power $spice uW is not positive"
    }
    set error [expr {100.0 * ($sta - $spice) / $spice}]
    return [dict create error_pct $error pass [expr {abs($error) <= $limit}]]
}

# block rows of the pending list
proc egwatt::block::read_pending {path} {
    variable cases
    if {![file readable $path]} {
        egwatt::fail "pending list $path is missing"
    }
    set rows [dict create]
    set number 0
    foreach line [split [egwatt::read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![string match block:* $line]} { continue }
        if {![regexp {^(block:([^/\s]+)/([^/\s]+))(?:\s+(.*))?$} $line -> key name corner reason]} {
            egwatt::fail "$path:$number: block row '$line' is not 'block:CASE/CORNER  reason'"
        }
        if {$reason eq ""} {
            egwatt::fail "$path:$number: block row $key gives no reason"
        }
        if {![dict exists $cases $name]} {
            egwatt::fail "$path:$number: block row $key names no block case"
        }
        if {![dict get $cases $name listable]} {
            egwatt::fail "$path:$number: block case $name has no known cause to miss by, so it cannot be listed"
        }
        if {[dict exists $rows $key]} {
            egwatt::fail "$path:$number: block row $key appears twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

# pass, listed, MISS (not listed) or STALE (listed, yet passes)
proc egwatt::block::verdict {key pass rows} {
    set listed [dict exists $rows $key]
    if {$pass} {
        return [expr {$listed ? "STALE" : "pass"}]
    }
    return [expr {$listed ? "listed" : "MISS"}]
}

# ----------------------------------------------------------------------
# check_block
# ----------------------------------------------------------------------

proc egwatt::block::report_line {label status error sta spice limit} {
    return [format "%-34s %-10s error %8.3f%% (%.5g uW against ngspice %.5g uW)  bound %g %%" \
                $label $status $error $sta $spice $limit]
}

# both tools for one case
proc egwatt::block::measure_case {corner_name name library tables} {
    variable limit_pct
    variable weighting_pct
    variable leakage_pct
    variable slew_pct
    set corner [egwatt::corner $corner_name]
    set vdd [dict get $corner vdd]
    set case [case $name]
    set where "block $name at $corner_name"

    # both runs
    set spice [run_spice $corner_name $name]
    set report [run_sta $corner_name $name $library]
    set load [confirm_sta $report $case $tables "OpenSTA $where"]

    # slews on the qn net
    # OpenSTA reads slews at each edge's own pin capacitance and power at
    # the larger of the two, so the check does the same.
    set slews [dict create]
    dict for {pin figures} [dict get $report slew] {
        foreach edge {rise fall} {
            dict set slews $pin $edge [dict get $figures $edge]
        }
    }
    foreach pin [dict get $case net_pins] {
        foreach edge {rise fall} {
            set edge_load [expr {$load - [dict get $tables capacitance $pin capacitance]
                                 + [dict get $tables capacitance $pin ${edge}_capacitance]}]
            set expected [egwatt::check::lookup [dict get $tables transitions QN $edge] [dict get $slews CLK $edge] $edge_load]
            set seen [dict get $slews $pin $edge]
            if {abs($seen - $expected) > 0.01 * $slew_pct * $expected + 0.001} {
                egwatt::fail "OpenSTA $where: $pin $edge slew is $seen ps, the library gives $expected ps"
            }
        }
    }

    # OpenSTA's own weighting
    set internal [expr {1e6 * [dict get $report internal_w]}]
    set switching [expr {1e6 * [dict get $report switching_w]}]
    set weighted [independent_weighting $tables $case $slews $load CLK]
    set independent [dict get $weighted total]
    set hand_switching [switching $case QN $load $vdd]
    foreach {what seen expected} [list internal $internal $independent switching $switching $hand_switching] {
        if {abs($seen - $expected) > 0.01 * $weighting_pct * abs($expected) + 1e-6} {
            egwatt::fail [format "OpenSTA %s: %s power %.6g uW, the library weighted as OpenSTA weighs it gives %.6g uW" \
                $where $what $seen $expected]
        }
    }

    set result [dict create name $name spice $spice internal_uw $internal switching_uw $switching \
                    leakage_uw [expr {1e6 * [dict get $report leakage_w]}] independent_uw $independent \
                    independent_pins [dict get $weighted pins] \
                    load_ff $load sta_uw [expr {$internal + $switching}]]
    dict set result sta [error_of [expr {$internal + $switching}] [dict get $spice dynamic_uw] $limit_pct]

    # visited states
    if {[catch {visited_weighting $tables $case $slews $load CLK} visited]} {
        dict set result hand_error $visited
    } else {
        set hand [expr {[dict get $visited total] + $hand_switching}]
        dict set result hand_uw $hand
        dict set result hand_pins [dict get $visited pins]
        dict set result hand [error_of $hand [dict get $spice dynamic_uw] $limit_pct]
    }

    # stopped span
    set stopped_state [dict create CLK 0 D [dict get $spice final_qn] QN [dict get $spice final_qn]]
    if {[dict get $case data] eq "held"} {
        dict set stopped_state D [dict get $case start D]
    }
    foreach {when value} [dict get $tables leakage] {
        if {[lsort -stride 2 [egwatt::check::when_values $when]] eq [lsort -stride 2 $stopped_state]} {
            dict set result library_leakage_uw [expr {1e-6 * $value}]
            dict set result stopped_when $when
        }
    }
    if {![dict exists $result library_leakage_uw]} {
        egwatt::fail "$where: library has no leakage of the stopped state {$stopped_state}"
    }
    if {[dict get $case settles]} {
        set stopped [dict get $spice stopped_uw]
        set library_leakage [dict get $result library_leakage_uw]
        if {abs($stopped - $library_leakage) > 0.01 * $leakage_pct * $library_leakage} {
            egwatt::fail [format "ngspice %s: stopped span draws %.5g uW, the library's leakage of %s is %.5g uW" \
                $where $stopped [dict get $result stopped_when] $library_leakage]
        }
    }
    return $result
}

proc egwatt::block::figure_lines {result} {
    set spice [dict get $result spice]
    set timing [expr {[dict get $spice cached] ? "cached" : [format "%.1f s" [dict get $spice seconds]]}]
    set lines {}
    lappend lines [format "  ngspice  run %.5g uW, stopped span %.5g uW (library %s %.5g uW), dynamic %.5g uW, run time %s" \
        [dict get $spice run_uw] [dict get $spice stopped_uw] [dict get $result stopped_when] \
        [dict get $result library_leakage_uw] [dict get $spice dynamic_uw] $timing]
    lappend lines [format "  OpenSTA  internal %.5g uW, switching %.5g uW (%.4g fF), leakage %.5g uW, library weighted as OpenSTA weighs it %.5g uW" \
        [dict get $result internal_uw] [dict get $result switching_uw] [dict get $result load_ff] \
        [dict get $result leakage_uw] [expr {[dict get $result independent_uw] + [dict get $result switching_uw]}]]
    if {[dict exists $result hand_uw]} {
        lappend lines [format "  hand     library weighted by the visited states %.5g uW, error %.3f %%" \
            [dict get $result hand_uw] [dict get $result hand error_pct]]
        set parts {}
        dict for {pin visited} [dict get $result hand_pins] {
            lappend parts [format "%s %.5g uW (OpenSTA's weighting %.5g uW)" \
                $pin $visited [dict get $result independent_pins $pin]]
        }
        lappend lines "  by pin   [join $parts {, }]"
    } else {
        lappend lines "  hand     no weighting by the visited states: [dict get $result hand_error]"
    }
    return $lines
}

# written library, or a probe library
proc egwatt::check_block {corner_name {library ""}} {
    variable root
    variable build
    set corner [corner $corner_name]
    if {$library eq ""} { set library [file join $build lib egwatt_$corner_name.lib] }
    path::need_file "written library" $library
    set rows [block::read_pending [file join $root signoff pending]]
    set tables [block::library_tables $library $block::cell]

    # cases and verdicts
    set lines [list "block power at $corner_name (library $library)"]
    set failed {}
    foreach name [dict keys $block::cases] {
        set result [block::measure_case $corner_name $name $library $tables]
        set key "block:$name/$corner_name"
        set status [block::verdict $key [dict get $result sta pass] $rows]
        lappend lines [block::report_line "block $name" $status [dict get $result sta error_pct] \
                           [dict get $result sta_uw] [dict get $result spice dynamic_uw] $block::limit_pct]
        lappend lines {*}[block::figure_lines $result]
        switch -- $status {
            MISS  { lappend failed "$key missed and has no row in signoff/pending" }
            STALE { lappend failed "$key passes, so its row in signoff/pending must be removed" }
            listed { lappend lines "  listed in signoff/pending: [dict get $rows $key]" }
        }
        if {![dict exists $result hand]} {
            lappend failed "$key: no weighting by the visited states"
        } elseif {![dict get $result hand pass]} {
            lappend failed "$key: the weighting by the visited states misses ngspice too"
        }
    }

    # report
    foreach reason $failed {
        lappend lines "missed: $reason"
    }
    set text "[join $lines \n]\n"
    write_atomic [file join $build reports block_$corner_name.txt] $text
    puts -nonewline $text
    if {[llength $failed] > 0} {
        fail "block power missed at $corner_name: [join $failed {; }]"
    }
    return $text
}
