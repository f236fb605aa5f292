# ----------------------------------------------------------------------
# block.tcl      1 GHz block power, OpenSTA against ngspice
# ----------------------------------------------------------------------

namespace eval egwatt::block {
    # conditions, shared by OpenSTA and ngspice
    variable period_ps     1000.0
    variable clock_slew_ps 20.0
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
    # output drives a net. Here that is the net that carries the wire:
    # qn with the divider's D pin, or the gated clock with its three CLK
    # pins, booked to the clock gate. Port nets are paid by no instance.
    # In the ngspice run VDD pays for the same net through its driver,
    # and the clock port's input charge is paid by the ideal clock
    # source, which is not VDD.

    # Blocks by Verilog top: the cell of each instance, the net of each
    # pin, the clock port and the net that carries the wire. A split pin
    # sits on its own ngspice node, joined to its net by a 0 V source.
    # The divider's D pin is split, so that its deck stays the one that
    # its measured figures came from.
    variable blocks {
        one_flop {
            cells   {u1 DFFHQNx1_ASAP7_75t_R}
            pins    {u1 {CLK clk D d QN qn}}
            clock   clk
            net     qn
            wire_ff 1.0
            split   {}
        }
        divide_by_2 {
            cells   {u1 DFFHQNx1_ASAP7_75t_R}
            pins    {u1 {CLK clk D qn QN qn}}
            clock   clk
            net     qn
            wire_ff 1.0
            split   {u1/D d}
        }
        gated_bank {
            cells   {g  ICGx1_ASAP7_75t_R
                     u1 DFFHQNx1_ASAP7_75t_R
                     u2 DFFHQNx1_ASAP7_75t_R
                     u3 DFFHQNx1_ASAP7_75t_R}
            pins    {g  {ENA ena SE se CLK clk GCLK gclk}
                     u1 {CLK gclk D d QN qn1}
                     u2 {CLK gclk D d QN qn2}
                     u3 {CLK gclk D d QN qn3}}
            clock   clk
            net     gclk
            wire_ff 2.0
            split   {}
        }
    }

    # Cases run a block from a start state per instance with held ports
    # at a level, or toggled every period as {toggle DELAY START}: DELAY
    # ps after each clock rise, settling period included, from the level
    # START. OpenSTA gets the held ports, a toggled port as one
    # transition a period at duty 0.5, a global activity for register
    # loops and user pin activities, and must report the activity of
    # each net as transitions a period and duty, or a pin's own where it
    # sets the pin apart from its net. ngspice nets are watched to stay
    # low or high, to toggle each period, to follow the clock, or to
    # follow it in alternate periods (the settling one and the even
    # measured ones) and stay low in the others.
    #
    # Visits are the events each instance really makes, as pin, edge,
    # the when of the state before the edge and count a period. Every
    # clock rise of the divider switches QN, so its rise groups are the
    # zero that the library writes there. The divider stops with D
    # unequal to the stored value, just after its master latch has
    # flipped. At TT it still drew 0.93 nW 1.25 ns after the last edge
    # and 0.24 nW after 24 ns, against 0.19 nW in the leakage bench, so
    # only a block that settles has its stopped span compared with the
    # library.
    #
    # A clock gate with ENA or SE high charges each clock fall its CLK
    # fall group, which holds the flip with GCLK held, and GCLK's fall
    # arc, which holds the enabled fall less that flip; its clock rise is
    # GCLK's rise arc alone. OpenSTA's clock-gate rule
    # gives GCLK the activity CLK x P(ENA) and never reads the test pin
    # SE. With ENA held low that rule gives GCLK no activity, and the
    # flop clock pins behind it then keep the clock's own activity (at
    # an ENA duty of 0.01 they take the propagated 2e7 a second). So
    # with ENA low the flops are charged as clocked, and in test mode
    # GCLK and its net are charged nothing. Both cases
    # stand on the pending list. Their twins give GCLK its activity on
    # the pin, as a VCD would, which also reaches the flops.
    #
    # With ENA toggled 150 ps after each clock rise, ENA rises and falls
    # with CLK high, and GCLK pulses in every other period. In a gated
    # period the clock rises under (!ENA * !SE), ENA rises and arms the
    # latch, and the clock fall that flips it is charged the CLK fall of
    # (ENA * !SE). In an enabled period the clock rise is GCLK's rise
    # arc, ENA falls with GCLK high, and the clock fall that closes the
    # gate is charged the CLK fall of (!ENA * !SE) and GCLK's fall arc,
    # its excess being on the ENA fall of (!SE * CLK). OpenSTA's
    # clock-gate rule adds ENA's density times P(CLK) to GCLK's, 1.5
    # transitions a period against the circuit's one, so that case
    # stands on the pending list too, and its twin gives GCLK its
    # activity on the pin. The toggled gate does not settle in the quiet
    # span. At TT, on a supply of its own, it drew 2.4 nW from 1.25 to
    # 2.25 ns after the last clock fall and 0.37 nW from 20 to 30 ns
    # after it, against 0.22 nW of leakage in its stopped state, so its
    # stopped span is not compared.
    variable cases {
        held {
            block    one_flop
            start    {u1 {CLK 0 D 1 QN 0}}
            held     {d 1}
            global   {}
            user     {}
            seen     {}
            activity {clk {2 0.5} d {0 1} qn {0 0}}
            watch    {qn low}
            listable 0
            settles  1
            visits   {u1 {{CLK rise {(D * !QN)} 1}
                          {CLK fall {(D * !QN)} 1}}}
        }
        divide_by_2 {
            block    divide_by_2
            start    {u1 {CLK 0 D 0 QN 0}}
            held     {}
            global   {1 0.5}
            user     {}
            seen     {}
            activity {clk {2 0.5} qn {1 0.5}}
            watch    {qn toggles}
            listable 1
            settles  0
            visits   {u1 {{CLK rise {(D * QN)}    0.5}
                          {CLK rise {(!D * !QN)}  0.5}
                          {CLK fall {(D * QN)}    0.5}
                          {CLK fall {(!D * !QN)}  0.5}
                          {D   rise {(CLK * !QN)} 0.5}
                          {D   fall {(CLK * QN)}  0.5}}}
        }
        gated_ena_high {
            block    gated_bank
            start    {g  {ENA 1 SE 0 CLK 0 GCLK 0}
                      u1 {CLK 0 D 1 QN 0}
                      u2 {CLK 0 D 1 QN 0}
                      u3 {CLK 0 D 1 QN 0}}
            held     {ena 1 se 0 d 1}
            global   {}
            user     {}
            seen     {}
            activity {clk {2 0.5} ena {0 1} se {0 0} gclk {2 0.5}
                      d {0 1} qn1 {0 0} qn2 {0 0} qn3 {0 0}}
            watch    {gclk clock qn1 low qn2 low qn3 low}
            listable 0
            settles  1
            visits   {g  {{CLK fall {(ENA * !SE)} 1}}
                      u1 {{CLK rise {(D * !QN)} 1}
                          {CLK fall {(D * !QN)} 1}}
                      u2 {{CLK rise {(D * !QN)} 1}
                          {CLK fall {(D * !QN)} 1}}
                      u3 {{CLK rise {(D * !QN)} 1}
                          {CLK fall {(D * !QN)} 1}}}
        }
        gated_ena_low {
            block    gated_bank
            start    {g  {ENA 0 SE 0 CLK 0 GCLK 0}
                      u1 {CLK 0 D 1 QN 0}
                      u2 {CLK 0 D 1 QN 0}
                      u3 {CLK 0 D 1 QN 0}}
            held     {ena 0 se 0 d 1}
            global   {}
            user     {}
            seen     {u1/CLK {2 0.5} u2/CLK {2 0.5} u3/CLK {2 0.5}}
            activity {clk {2 0.5} ena {0 0} se {0 0} gclk {0 0}
                      d {0 1} qn1 {0 0} qn2 {0 0} qn3 {0 0}}
            watch    {gclk low qn1 low qn2 low qn3 low}
            listable 1
            settles  1
            visits   {g  {{CLK rise {(!ENA * !SE)} 1}
                          {CLK fall {(!ENA * !SE)} 1}}
                      u1 {} u2 {} u3 {}}
        }
        gated_ena_low_gclk {
            circuit  gated_ena_low
            user     {g/GCLK {0 0}}
            seen     {}
            activity {clk {2 0.5} ena {0 0} se {0 0} gclk {0 0}
                      d {0 1} qn1 {0 0} qn2 {0 0} qn3 {0 0}}
            listable 0
        }
        gated_test_mode {
            block    gated_bank
            start    {g  {ENA 0 SE 1 CLK 0 GCLK 0}
                      u1 {CLK 0 D 1 QN 0}
                      u2 {CLK 0 D 1 QN 0}
                      u3 {CLK 0 D 1 QN 0}}
            held     {ena 0 se 1 d 1}
            global   {}
            user     {}
            seen     {u1/CLK {2 0.5} u2/CLK {2 0.5} u3/CLK {2 0.5}}
            activity {clk {2 0.5} ena {0 0} se {0 1} gclk {0 0}
                      d {0 1} qn1 {0 0} qn2 {0 0} qn3 {0 0}}
            watch    {gclk clock qn1 low qn2 low qn3 low}
            listable 1
            settles  1
            visits   {g  {{CLK fall {(!ENA * SE)} 1}}
                      u1 {{CLK rise {(D * !QN)} 1}
                          {CLK fall {(D * !QN)} 1}}
                      u2 {{CLK rise {(D * !QN)} 1}
                          {CLK fall {(D * !QN)} 1}}
                      u3 {{CLK rise {(D * !QN)} 1}
                          {CLK fall {(D * !QN)} 1}}}
        }
        gated_test_mode_gclk {
            circuit  gated_test_mode
            user     {g/GCLK {2 0.5}}
            seen     {}
            activity {clk {2 0.5} ena {0 0} se {0 1} gclk {2 0.5}
                      d {0 1} qn1 {0 0} qn2 {0 0} qn3 {0 0}}
            listable 0
        }
        gated_ena_toggle {
            block    gated_bank
            start    {g  {ENA 1 SE 0 CLK 0 GCLK 0}
                      u1 {CLK 0 D 1 QN 0}
                      u2 {CLK 0 D 1 QN 0}
                      u3 {CLK 0 D 1 QN 0}}
            held     {ena {toggle 150.0 1} se 0 d 1}
            global   {}
            user     {}
            seen     {}
            activity {clk {2 0.5} ena {1 0.5} se {0 0} gclk {1.5 0.25}
                      d {0 1} qn1 {0 0} qn2 {0 0} qn3 {0 0}}
            watch    {ena toggles gclk alternate qn1 low qn2 low qn3 low}
            listable 1
            settles  0
            visits   {g  {{CLK rise {(!ENA * !SE)} 0.5}
                          {CLK fall {(!ENA * !SE)} 0.5}
                          {CLK fall {(ENA * !SE)}  0.5}
                          {ENA rise {(!SE * CLK)}  0.5}
                          {ENA fall {(!SE * CLK)}  0.5}}
                      u1 {{CLK rise {(D * !QN)} 0.5}
                          {CLK fall {(D * !QN)} 0.5}}
                      u2 {{CLK rise {(D * !QN)} 0.5}
                          {CLK fall {(D * !QN)} 0.5}}
                      u3 {{CLK rise {(D * !QN)} 0.5}
                          {CLK fall {(D * !QN)} 0.5}}}
        }
        gated_ena_toggle_gclk {
            circuit  gated_ena_toggle
            user     {g/GCLK {1 0.25}}
            seen     {}
            activity {clk {2 0.5} ena {1 0.5} se {0 0} gclk {1 0.25}
                      d {0 1} qn1 {0 0} qn2 {0 0} qn3 {0 0}}
            listable 0
        }
    }
}

proc egwatt::block::case {name} {
    variable cases
    if {![dict exists $cases $name]} {
        egwatt::fail "unknown block case '$name' (defined: [join [dict keys $cases] {, }])"
    }
    set case [dict get $cases $name]

    # a twin takes its circuit case's block, start, ports, watch and visits
    if {[dict exists $case circuit]} {
        set circuit [dict get $case circuit]
        if {![dict exists $cases $circuit] || [dict exists $cases $circuit circuit]} {
            egwatt::fail "block case $name: its circuit $circuit is not a case with a circuit of its own"
        }
        set case [dict merge [dict remove [dict get $cases $circuit] user seen activity listable] $case]
    }
    dict for {net value} [dict get $case held] {
        if {[catch {held_port $net $value} message]} {
            egwatt::fail "block case $name: $message"
        }
    }
    return $case
}

# A case that differs from another only in what OpenSTA is told shares
# that case's ngspice run.
proc egwatt::block::circuit_of {name} {
    set case [case $name]
    if {![dict exists $case circuit]} { return $name }
    set circuit [dict get $case circuit]
    foreach key {block start held watch} {
        if {[dict get $case $key] ne [dict get [case $circuit] $key]} {
            egwatt::fail "block case $name shares the ngspice run of $circuit, but its $key differs"
        }
    }
    return $circuit
}

proc egwatt::block::block_of {name} {
    variable blocks
    set top [dict get [case $name] block]
    if {![dict exists $blocks $top]} {
        egwatt::fail "block case $name: no block '$top'"
    }
    return [dict get $blocks $top]
}

# cells of every block, each once
proc egwatt::block::all_cells {} {
    variable blocks
    set cells {}
    dict for {top block} $blocks {
        foreach cell [dict values [dict get $block cells]] {
            if {$cell ni $cells} { lappend cells $cell }
        }
    }
    return $cells
}

# fJ a period to uW
proc egwatt::block::microwatts {energy_fj} {
    variable period_ps
    return [expr {1e3 * $energy_fj / $period_ps}]
}

# ----------------------------------------------------------------------
# Nets and pins
# ----------------------------------------------------------------------

proc egwatt::block::net_of {block instance pin} {
    if {![dict exists $block pins $instance $pin]} {
        egwatt::fail "block has no pin $instance/$pin"
    }
    return [dict get $block pins $instance $pin]
}

# instance pins on a net, as INSTANCE/PIN
proc egwatt::block::pins_on {block net} {
    set found {}
    dict for {instance pins} [dict get $block pins] {
        dict for {pin name} $pins {
            if {$name eq $net} { lappend found $instance/$pin }
        }
    }
    return $found
}

# Activity that OpenSTA must report on a pin, as {transitions duty}:
# the pin's own where OpenSTA sets it apart from its net, else the net's.
proc egwatt::block::expected_activity {case block instance pin} {
    if {[dict exists $case seen $instance/$pin]} {
        return [dict get $case seen $instance/$pin]
    }
    set net [net_of $block $instance $pin]
    if {![dict exists $case activity $net]} {
        egwatt::fail "no activity of net $net, on pin $instance/$pin"
    }
    return [dict get $case activity $net]
}

# reported activity of an instance's pins, {PIN {transitions duty}}
proc egwatt::block::pin_activity {case block instance} {
    set result [dict create]
    foreach pin [dict keys [dict get $block pins $instance]] {
        dict set result $pin [expected_activity $case $block $instance $pin]
    }
    return $result
}

# transitions a period of a watched net
proc egwatt::block::watched_transitions {case net} {
    if {![dict exists $case watch $net]} {
        egwatt::fail "net $net is not watched in ngspice"
    }
    switch -- [dict get $case watch $net] {
        low - high { return 0 }
        toggles    { return 1 }
        clock      { return 2 }
        alternate  { return 1 }
        default    { egwatt::fail "net $net is watched as '[dict get $case watch $net]', not low, high, toggles, clock or alternate" }
    }
}

# A held port's value as {level L} or {toggle DELAY START}. A toggled
# port's edges start DELAY ps after the clock's, on ramps of the
# clock's, and end before the next clock rise.
proc egwatt::block::held_port {net value} {
    variable period_ps
    if {$value in {0 1}} {
        return [dict create level $value]
    }
    set ramp [dict get [timeline] ramp]
    if {![string is list $value] || [llength $value] != 3 ||
        [lindex $value 0] ne "toggle" || ![string is double -strict [lindex $value 1]] ||
        [lindex $value 2] ni {0 1} || [lindex $value 1] <= 0 ||
        [lindex $value 1] + $ramp >= $period_ps} {
        egwatt::fail "held port $net is '$value', not 0, 1 or {toggle DELAY START} with DELAY in ps within a period"
    }
    lassign $value kind delay start
    return [dict create toggle $delay start $start]
}

# level of a held port once the clock has stopped
proc egwatt::block::held_level {net value} {
    set port [held_port $net $value]
    if {[dict exists $port level]} {
        return [dict get $port level]
    }
    set edges [dict get [timeline] pulses]
    return [expr {[dict get $port start] ^ ($edges % 2)}]
}

# ngspice source of a held port, a level or a piecewise linear toggle
proc egwatt::block::held_source {net value vdd} {
    variable period_ps
    variable first_rise_ps
    set f egwatt::bench::format_number
    set port [held_port $net $value]
    if {[dict exists $port level]} {
        return "v$net $net 0 [$f [expr {[dict get $port level] ? $vdd : 0.0}]]"
    }
    set times [timeline]
    set ramp [dict get $times ramp]
    set level [dict get $port start]
    set points [list 0 [$f [expr {$level ? $vdd : 0.0}]]]
    for {set k 0} {$k < [dict get $times pulses]} {incr k} {
        set edge [expr {$first_rise_ps + $k * $period_ps + [dict get $port toggle]}]
        lappend points [$f $edge]p [$f [expr {$level ? $vdd : 0.0}]]
        set level [expr {!$level}]
        lappend points [$f [expr {$edge + $ramp}]]p [$f [expr {$level ? $vdd : 0.0}]]
    }
    return "v$net $net 0 PWL([join $points])"
}

# OpenSTA's held ports at a level and toggled ports as {activity duty}
proc egwatt::block::held_activities {held} {
    set levels {}
    set toggled {}
    dict for {net value} $held {
        set port [held_port $net $value]
        if {[dict exists $port level]} {
            lappend levels $net [dict get $port level]
        } else {
            lappend toggled $net {1 0.5}
        }
    }
    return [list $levels $toggled]
}

# ----------------------------------------------------------------------
# Library tables
# ----------------------------------------------------------------------

# groups, arcs, capacitance and leakage of the cell
proc egwatt::block::library_tables {lib_file cell} {
    set cell_group [egwatt::check::read_cell $lib_file $cell]
    set result [dict create groups {} arcs {} capacitance {} transitions {} related {}]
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
                # arc power, transitions and related pin
                foreach {parent kind} {internal_power arcs timing transitions} {
                    set holders [egwatt::lib::children $pin $parent]
                    if {[llength $holders] != 1} {
                        egwatt::fail "$lib_file: output $name has [llength $holders] $parent groups, expected one"
                    }
                    set related [egwatt::lib::attr [lindex $holders 0] related_pin ""]
                    if {$related eq ""} {
                        egwatt::fail "$lib_file: $parent group of output $name has no related_pin"
                    }
                    if {[dict exists $result related $name] && [dict get $result related $name] ne $related} {
                        egwatt::fail "$lib_file: output $name has related pins [dict get $result related $name] and $related"
                    }
                    dict set result related $name $related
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

# A weighting is of one instance. Activity is {PIN {transitions duty}},
# slews {PIN {rise R fall F}} in ps and loads {OUTPUT fF}. Output arcs
# are read at the related pin's slew, as OpenSTA reads them. A weighting
# returns its total and each pin's part, uW.

# states the instance visits
proc egwatt::block::visited_weighting {tables visits transitions slews loads} {
    set parts [dict create]
    foreach visit $visits {
        lassign $visit pin edge when rate
        set group [find_group $tables $pin $when]
        if {![dict exists $slews $pin $edge]} {
            egwatt::fail "no $edge slew of pin $pin"
        }
        if {![dict exists $parts $pin]} { dict set parts $pin 0.0 }
        dict set parts $pin [expr {[dict get $parts $pin]
                                   + $rate * [egwatt::check::lookup_slew [dict get $group $edge] [dict get $slews $pin $edge]]}]
    }
    return [weighting_total [dict merge $parts [output_energy $tables $transitions $slews $loads]]]
}

# OpenSTA's weighting: every group of an input pin at the mean of its
# rise and fall energies, times the pin's transitions, times the chance
# of its when with every named pin independent at its duty.
proc egwatt::block::independent_weighting {tables activity slews loads} {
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
    set transitions [dict create]
    dict for {output edges} [dict get $tables arcs] {
        if {![dict exists $activity $output]} {
            egwatt::fail "no activity of output $output"
        }
        dict set transitions $output [lindex [dict get $activity $output] 0]
    }
    return [weighting_total [dict merge $parts [output_energy $tables $transitions $slews $loads]]]
}

# Output arcs, fJ a period. An output that does not switch costs
# nothing, so neither its load nor its table is read.
proc egwatt::block::output_energy {tables transitions slews loads} {
    set parts [dict create]
    dict for {output edges} [dict get $tables arcs] {
        if {![dict exists $transitions $output]} {
            egwatt::fail "no transitions of output $output"
        }
        set count [dict get $transitions $output]
        if {$count == 0} {
            dict set parts $output 0.0
            continue
        }
        if {![dict exists $loads $output]} {
            egwatt::fail "output $output switches and drives no known load"
        }
        set related [dict get $tables related $output]
        set energy 0.0
        foreach edge {rise fall} {
            if {![dict exists $slews $related $edge]} {
                egwatt::fail "no $edge slew of pin $related"
            }
            set value [egwatt::check::lookup [dict get $edges $edge] [dict get $slews $related $edge] [dict get $loads $output]]
            set energy [expr {$energy + 0.5 * $count * $value}]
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

# output net switching of an instance, uW
proc egwatt::block::switching {transitions loads vdd} {
    set energy 0.0
    dict for {output count} $transitions {
        if {$count == 0} { continue }
        if {![dict exists $loads $output]} {
            egwatt::fail "output $output switches and drives no known load"
        }
        set energy [expr {$energy + 0.5 * [dict get $loads $output] * $vdd * $vdd * $count}]
    }
    return [microwatts $energy]
}

# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

proc egwatt::block::sta_variables {name library} {
    variable period_ps
    variable clock_slew_ps
    set case [case $name]
    set block [block_of $name]
    set top [dict get $case block]
    set report_pins {}
    dict for {instance pins} [dict get $block pins] {
        foreach pin [dict keys $pins] { lappend report_pins $instance/$pin }
    }
    lassign [held_activities [dict get $case held]] held toggled
    return [dict create liberty $library netlist [file join $egwatt::root blocks $top.v] \
                top $top clock_port [dict get $block clock] \
                instances [dict keys [dict get $block cells]] net [dict get $block net] \
                period_ps $period_ps clock_slew_ps $clock_slew_ps wire_ff [dict get $block wire_ff] \
                held_ports $held toggled_ports $toggled global_activity [dict get $case global] \
                pin_activities [dict get $case user] report_pins $report_pins]
}

# report lines, read strictly
proc egwatt::block::parse_report {text instances net where} {
    set number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set range "($number)(?:-($number))?"
    set parts [dict create]
    foreach instance $instances {
        dict set parts $instance [dict create activity {} slew {}]
    }
    set result [dict create]
    set header 0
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
                set read 0
                foreach instance $instances {
                    set part [dict get $parts $instance]
                    if {[egwatt::path::pin_line $line $instance part $where]} {
                        dict set parts $instance $part
                        set read 1
                        break
                    }
                }
                if {!$read} {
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
                } elseif {[regexp "^ (\\S+)/\\S+ (input|output) \\(\\S+\\)( $range)?\$" $line -> instance]} {
                    if {$instance ni $instances} {
                        egwatt::fail "$where: net $net reaches instance $instance, which is not in the block"
                    }
                } elseif {![regexp "^Net $net\$" $line] &&
                          ![regexp "^ (Pin|Wire) capacitance: $range\$" $line] &&
                          ![regexp {^ Number of (drivers|loads|pins): [0-9]+$} $line] &&
                          ![regexp {^(Driver|Load) pins$} $line] &&
                          ![regexp {^ \S+ (input|output) port$} $line]} {
                    egwatt::fail "$where: cannot read net line '$line'"
                }
            }
            power {
                # power table, one row an instance
                # The table's header is tracked across the instances,
                # since each row belongs to one of them.
                set read 0
                foreach instance $instances {
                    set part [dict get $parts $instance]
                    dict set part power_header $header
                    if {[egwatt::path::power_line $line $instance part $where]} {
                        set header [dict get $part power_header]
                        dict set parts $instance [dict remove $part power_header]
                        set read 1
                        break
                    }
                }
                if {!$read} {
                    egwatt::fail "$where: cannot read power line '$line'"
                }
            }
        }
    }
    dict for {instance part} $parts {
        if {[dict size [dict get $part activity]] == 0} {
            egwatt::fail "$where: no activity lines of $instance"
        }
        egwatt::path::power_total $part $instance $where
    }
    if {![dict exists $result load_ff]} {
        egwatt::fail "$where: no total capacitance of net $net"
    }
    dict set result instances $parts
    return $result
}

proc egwatt::block::run_sta {corner_name name library} {
    set variables [sta_variables $name $library]
    egwatt::path::need_file "block netlist" [dict get $variables netlist]
    set text [egwatt::path::run_sta "block power at $corner_name" \
                  [file join $egwatt::build block $corner_name $name] $variables \
                  [file join $egwatt::root sta block_power.tcl]]
    return [parse_report $text [dict get $variables instances] [dict get $variables net] \
                "OpenSTA $name at $corner_name"]
}

# run as OpenSTA saw it; returns the net's load
proc egwatt::block::confirm_sta {report case block tables where} {
    variable period_ps
    variable clock_slew_ps
    variable load_ff
    variable slew_pct

    # activities
    dict for {instance pins} [dict get $block pins] {
        foreach pin [dict keys $pins] {
            if {![dict exists $report instances $instance activity $pin]} {
                egwatt::fail "$where: no activity of $instance/$pin"
            }
            lassign [expected_activity $case $block $instance $pin] transitions duty
            set seen [dict get $report instances $instance activity $pin]
            set density [expr {$transitions / ($period_ps * 1e-12)}]
            if {abs([dict get $seen density] - $density) > 1e-5 * max($density, 1.0) ||
                abs([dict get $seen duty] - $duty) > 0.0005} {
                egwatt::fail [format "%s: %s/%s has activity %s /s, duty %s, expected %g /s, duty %g" \
                    $where $instance $pin [dict get $seen density] [dict get $seen duty] $density $duty]
            }
        }
    }

    # clock slew
    foreach pin [pins_on $block [dict get $block clock]] {
        lassign [split $pin /] instance name
        foreach edge {rise fall} {
            if {![dict exists $report instances $instance slew $name $edge]} {
                egwatt::fail "$where: no slew of $pin"
            }
            set slew [dict get $report instances $instance slew $name $edge]
            if {abs($slew - $clock_slew_ps) > 0.01 * $slew_pct * $clock_slew_ps} {
                egwatt::fail "$where: $pin $edge slew is $slew ps, expected $clock_slew_ps ps"
            }
        }
    }

    # net load
    set net [dict get $block net]
    set load [dict get $block wire_ff]
    foreach pin [load_pins $block $tables] {
        lassign [split $pin /] instance name
        set cell [dict get $block cells $instance]
        set load [expr {$load + [dict get $tables $cell capacitance $name capacitance]}]
    }
    if {abs([dict get $report load_ff] - $load) > $load_ff} {
        egwatt::fail "$where: $net net carries [dict get $report load_ff] fF, expected $load fF"
    }
    return $load
}

# input pins on the wired net
proc egwatt::block::load_pins {block tables} {
    set found {}
    foreach pin [pins_on $block [dict get $block net]] {
        lassign [split $pin /] instance name
        set cell [dict get $block cells $instance]
        if {[dict exists $tables $cell capacitance $name]} { lappend found $pin }
    }
    return $found
}

# the one output on the wired net
proc egwatt::block::driver_pin {block tables} {
    set found {}
    foreach pin [pins_on $block [dict get $block net]] {
        lassign [split $pin /] instance name
        set cell [dict get $block cells $instance]
        if {[dict exists $tables $cell arcs $name]} { lappend found $pin }
    }
    if {[llength $found] != 1} {
        egwatt::fail "net [dict get $block net] has [llength $found] driving pins, expected one"
    }
    return [lindex $found 0]
}

# Slews of the load pins against the driver's transition table, read
# at the related pin's slew and the load of each edge. OpenSTA reads
# slews at each edge's own pin capacitance and power at the larger of
# the two, so the check does the same.
proc egwatt::block::confirm_net_slews {report block tables load where} {
    variable slew_pct
    lassign [split [driver_pin $block $tables] /] driver output
    set driver_tables [dict get $tables [dict get $block cells $driver]]
    set related [dict get $driver_tables related $output]
    set pins [load_pins $block $tables]
    foreach edge {rise fall} {
        set edge_load $load
        foreach pin $pins {
            lassign [split $pin /] instance name
            set caps [dict get $tables [dict get $block cells $instance] capacitance $name]
            set edge_load [expr {$edge_load - [dict get $caps capacitance] + [dict get $caps ${edge}_capacitance]}]
        }
        if {![dict exists $report instances $driver slew $related $edge]} {
            egwatt::fail "$where: no slew of $driver/$related"
        }
        set expected [egwatt::check::lookup [dict get $driver_tables transitions $output $edge] \
                          [dict get $report instances $driver slew $related $edge] $edge_load]
        foreach pin $pins {
            lassign [split $pin /] instance name
            if {![dict exists $report instances $instance slew $name $edge]} {
                egwatt::fail "$where: no slew of $pin"
            }
            set seen [dict get $report instances $instance slew $name $edge]
            if {abs($seen - $expected) > 0.01 * $slew_pct * $expected + 0.001} {
                egwatt::fail "$where: $pin $edge slew is $seen ps, the library gives $expected ps"
            }
        }
    }
}

# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

# Clock rises at first_rise_ps and every period after, for one settling
# period and the measured ones. The measured span opens a quarter period
# before the first measured rise, so it holds whole periods. Nets are
# sampled there and a quarter period after each measured rise, with the
# clock high, and a net that follows the clock, in every period or in
# alternate ones, also a quarter period before each next rise, with the
# clock low.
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
    set lows {}
    for {set k 1} {$k <= $periods} {incr k} {
        lappend samples [expr {$first_rise_ps + $k * $period_ps + $ramp + 0.25 * $period_ps}]
        lappend lows [expr {$run_from + $k * $period_ps}]
    }
    set stopped_from [expr {$run_to + $quiet_ps}]
    set stopped_to [expr {$stopped_from + $stopped_ps}]
    return [dict create ramp $ramp run_from $run_from run_to $run_to samples $samples lows $lows \
                stopped_from $stopped_from stopped_to $stopped_to pulses [expr {$periods + 1}]]
}

# ngspice node of an instance pin
proc egwatt::block::node_of {block instance pin} {
    if {[dict exists $block split $instance/$pin]} {
        return [dict get $block split $instance/$pin]
    }
    return [net_of $block $instance $pin]
}

# One seed file of the whole block from each instance's state writer
# file, written only when it changes.
proc egwatt::block::start_nodeset {corner name block netlists path} {
    set case [case $name]
    set sources {}
    dict for {instance cell} [dict get $block cells] {
        if {![dict exists $case start $instance]} {
            egwatt::fail "block case $name: no start state of $instance"
        }
        set cell_dict [egwatt::cell $cell]
        set file [egwatt::bench::state_nodeset $corner $cell_dict [dict get $netlists $cell] \
                      [dict get $case start $instance]]
        set map [dict create]
        foreach pin [dict get $cell_dict pins] {
            if {$pin ni {VSS VDD}} { dict set map $pin [node_of $block $instance $pin] }
        }
        lappend sources [list $file $instance $map]
    }
    set vdd [dict get $corner vdd]
    set fixed [dict create vdd $vdd vss 0.0 [dict get $block clock] 0.0]
    dict for {net value} [dict get $case held] {
        set port [held_port $net $value]
        set level [expr {[dict exists $port level] ? [dict get $port level] : [dict get $port start]}]
        dict set fixed $net [expr {$level ? $vdd : 0.0}]
    }
    set text "* block [circuit_of $name] at [dict get $corner name], seeded from the state writers\n"
    append text [merge_seeds "block $name start" $sources $fixed $vdd]
    if {![file exists $path] || [egwatt::read_text $path] ne $text} {
        egwatt::write_atomic $path $text
    }
    return $path
}

# Seeds of several state writer files, each given as {FILE INSTANCE
# {PIN NODE ...}}: the writer's instance xdut becomes the block's
# instance and the writer's pin nodes become the block's nodes. A node
# that two files seed, or that a source drives (fixed), must get the
# same level from each.
proc egwatt::block::merge_seeds {what sources fixed vdd} {
    set parts {}
    foreach source $sources {
        lassign $source file instance pins
        if {![file readable $file]} {
            egwatt::fail "state writer file $file is missing"
        }
        set nets [dict create vdd vdd vss vss]
        dict for {pin node} $pins {
            dict set nets [string tolower $pin] $node
        }
        lappend parts "$instance ([file tail $file])" \
            [egwatt::bench::instance_seeds [egwatt::read_text $file] $file $instance $nets]
    }
    return [egwatt::bench::merge_seeds $what $parts $fixed $vdd]
}

proc egwatt::block::spice_fields {corner_name name} {
    variable period_ps
    variable first_rise_ps
    set case [case $name]
    set block [block_of $name]
    set corner [egwatt::corner $corner_name]
    set vdd [dict get $corner vdd]
    set f egwatt::bench::format_number
    set times [timeline]

    # netlists, one a cell
    set netlists [dict create]
    set includes {}
    foreach cell [dict values [dict get $block cells]] {
        if {[dict exists $netlists $cell]} { continue }
        dict set netlists $cell [egwatt::prepare_netlist $cell]
        lappend includes ".include \"[dict get $netlists $cell]\""
    }
    set first [lindex [dict values [dict get $block cells]] 0]
    set fields [egwatt::deck_fields $corner [egwatt::cell $first] [dict get $netlists $first]]
    dict set fields NETLISTS [join $includes \n]
    dict set fields netlist_files [dict values $netlists]
    dict set fields CELLS [join [dict keys $netlists] " and "]

    # start state
    set folder [file join $egwatt::build runs block $corner_name [circuit_of $name]]
    file mkdir $folder
    dict set fields NODESET [start_nodeset $corner $name $block $netlists [file join $folder start.nodeset]]

    # held ports and split pins
    set sources {}
    dict for {net value} [dict get $case held] {
        lappend sources [held_source $net $value $vdd]
    }
    dict for {pin node} [dict get $block split] {
        lassign [split $pin /] instance pin_name
        lappend sources "vjoin_$node [net_of $block $instance $pin_name] $node 0"
    }
    dict set fields SOURCES [join $sources \n]

    # instances
    set lines {}
    dict for {instance cell} [dict get $block cells] {
        set nodes {}
        foreach pin [dict get [egwatt::cell $cell] pins] {
            lappend nodes [expr {$pin in {VSS VDD} ? $pin : [node_of $block $instance $pin]}]
        }
        lappend lines "x$instance [join $nodes] $cell"
    }
    dict set fields INSTANCES [join $lines \n]

    # clock, wire and spans
    set ramp [dict get $times ramp]
    dict set fields BLOCK [circuit_of $name]
    dict set fields CLOCK [dict get $block clock]
    dict set fields NET [dict get $block net]
    dict set fields WIRE [$f [dict get $block wire_ff]]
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

    # samples of the watched nets
    # The last sample is read just inside the last time point.
    set lines {}
    dict for {net kind} [dict get $case watch] {
        watched_transitions $case $net
        set k 0
        foreach time [dict get $times samples] {
            lappend lines "meas tran ${net}_$k find v($net) at=[$f $time]p"
            incr k
        }
        if {$kind in {clock alternate}} {
            set k 1
            foreach time [dict get $times lows] {
                lappend lines "meas tran ${net}_low_$k find v($net) at=[$f $time]p"
                incr k
            }
        }
        lappend lines "meas tran ${net}_stopped_from find v($net) at=[$f [dict get $times stopped_from]]p"
        lappend lines "meas tran ${net}_stopped_to find v($net) at=[$f [expr {[dict get $times stopped_to] - 0.5 * $egwatt::default_step_ps}]]p"
    }
    dict set fields SAMPLES [join $lines "\n"]
    return $fields
}

# level of a sampled net
proc egwatt::block::level_of {volts vdd where net sample} {
    if {abs($volts) <= 0.1 * $vdd} { return 0 }
    if {abs($volts - $vdd) <= 0.1 * $vdd} { return 1 }
    egwatt::fail "$where: $net is at $volts V $sample, between the rails"
}

# supply power and the watched levels of a record
proc egwatt::block::spice_figures {record name vdd} {
    variable period_ps
    variable periods
    variable clock_slew_ps
    variable stopped_ps
    set case [case $name]
    set value [list egwatt::measure::value $record [circuit_of $name]]
    set where "ngspice $name"

    # clock slew
    set slew [expr {1e12 * [{*}$value clock_slew]}]
    if {abs($slew - $clock_slew_ps) > 0.01 * $clock_slew_ps} {
        egwatt::fail "$where: clock slew is [format %.3f $slew] ps, expected $clock_slew_ps ps"
    }

    # watched levels
    set final [dict create]
    dict for {net kind} [dict get $case watch] {
        watched_transitions $case $net
        set levels {}
        for {set k 0} {$k <= $periods} {incr k} {
            lappend levels [level_of [{*}$value ${net}_$k] $vdd $where $net "at sample $k"]
        }
        switch -- $kind {
            low     { set expected 0 }
            high    { set expected 1 }
            clock   { set expected 0 }
            toggles { set expected [lindex $levels 0] }
            alternate { set expected 0 }
        }
        if {[lindex $levels 0] != $expected} {
            egwatt::fail "$where: $net is [lindex $levels 0] before the measured clock rises, expected $expected"
        }
        for {set k 1} {$k <= $periods} {incr k} {
            switch -- $kind {
                toggles { set expected [expr {!$expected}] }
                clock   { set expected 1 }
                alternate { set expected [expr {$k % 2 == 0}] }
            }
            if {[lindex $levels $k] != $expected} {
                egwatt::fail "$where: $net is [lindex $levels $k] after measured clock rise $k, expected $expected"
            }
        }
        if {$kind in {clock alternate}} {
            set expected 0
            for {set k 1} {$k <= $periods} {incr k} {
                set level [level_of [{*}$value ${net}_low_$k] $vdd $where $net "with the clock low after rise $k"]
                if {$level != 0} {
                    egwatt::fail "$where: $net is 1 with the clock low after measured clock rise $k, expected 0"
                }
            }
        }
        foreach key {stopped_from stopped_to} {
            set volts [{*}$value ${net}_$key]
            if {abs($volts - $expected * $vdd) > 0.1 * $vdd} {
                egwatt::fail "$where: $net is at $volts V in the stopped span, expected $expected"
            }
        }
        dict set final $net $expected
    }

    # supply power
    set run [expr {-1e6 * $vdd * [{*}$value qrun] / ($periods * $period_ps * 1e-12)}]
    set stopped [expr {-1e6 * $vdd * [{*}$value qstopped] / ($stopped_ps * 1e-12)}]
    return [dict create run_uw $run stopped_uw $stopped dynamic_uw [expr {$run - $stopped}] \
                clock_slew_ps $slew final $final]
}

proc egwatt::block::run_spice {corner_name name} {
    set fields [spice_fields $corner_name $name]
    set deck [egwatt::render_deck block.sp $fields]
    set circuit [circuit_of $name]
    set folder [file join $egwatt::build runs block $corner_name $circuit]
    set inputs [list [dict get $fields MODEL] [dict get $fields NODESET] {*}[dict get $fields netlist_files]]
    set start [clock milliseconds]
    set record [egwatt::run_deck block_${circuit}_$corner_name $deck $folder $inputs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set result [spice_figures $record $name [dict get $fields VDD]]
    dict set result seconds $seconds
    dict set result cached [dict get $record cached]
    return $result
}

# ----------------------------------------------------------------------
# Verdicts and the pending list
# ----------------------------------------------------------------------

# a figure within pct of its reference, or within the floor
proc egwatt::block::agrees {seen expected pct floor} {
    foreach number [list $seen $expected] {
        if {![string is double -strict $number]} {
            egwatt::fail "block power comparison of '$seen' with '$expected': not a number"
        }
    }
    return [expr {abs($seen - $expected) <= 0.01 * $pct * abs($expected) + $floor}]
}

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
    return [egwatt::pending_rows $path block "block:CASE/CORNER  reason" 2 egwatt::block::listable_row]
}

proc egwatt::block::listable_row {key parts} {
    variable cases
    set name [lindex $parts 0]
    if {![dict exists $cases $name]} {
        return "block row $key names no block case"
    }
    if {![dict get $cases $name listable]} {
        return "block case $name has no known cause to miss by, so it cannot be listed"
    }
    return ""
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

# stopped span levels of the block's nets
proc egwatt::block::stopped_levels {case block final} {
    set levels [dict create [dict get $block clock] 0]
    dict for {net value} [dict get $case held] {
        dict set levels $net [held_level $net $value]
    }
    dict for {net level} $final { dict set levels $net $level }
    return $levels
}

# library leakage of an instance at net levels: {when W}
proc egwatt::block::instance_leakage {tables block instance levels} {
    set state [dict create]
    dict for {pin net} [dict get $block pins $instance] {
        if {![dict exists $levels $net]} {
            egwatt::fail "no stopped level of net $net, on pin $instance/$pin"
        }
        dict set state $pin [dict get $levels $net]
    }
    foreach {when value} [dict get $tables leakage] {
        if {[lsort -stride 2 [egwatt::check::when_values $when]] eq [lsort -stride 2 $state]} {
            return [list $when $value]
        }
    }
    egwatt::fail "library has no leakage of $instance in the stopped state {$state}"
}

# both tools for one case
proc egwatt::block::measure_case {corner_name name library tables} {
    variable limit_pct
    variable weighting_pct
    variable leakage_pct
    set corner [egwatt::corner $corner_name]
    set vdd [dict get $corner vdd]
    set case [case $name]
    set block [block_of $name]
    set where "block $name at $corner_name"

    # both runs
    set spice [run_spice $corner_name $name]
    set report [run_sta $corner_name $name $library]
    set load [confirm_sta $report $case $block $tables "OpenSTA $where"]
    confirm_net_slews $report $block $tables $load "OpenSTA $where"
    lassign [split [driver_pin $block $tables] /] driver output

    # each instance, OpenSTA's weighting and the visited states
    set internal 0.0
    set switching 0.0
    set leakage 0.0
    set independent 0.0
    set independent_pins [dict create]
    set hand 0.0
    set hand_pins [dict create]
    set hand_error ""
    dict for {instance cell} [dict get $block cells] {
        set cell_tables [dict get $tables $cell]
        set part [dict get $report instances $instance]
        set slews [dict create]
        dict for {pin figures} [dict get $part slew] {
            foreach edge {rise fall} {
                dict set slews $pin $edge [dict get $figures $edge]
            }
        }
        set loads [expr {$instance eq $driver ? [dict create $output $load] : {}}]
        set activity [pin_activity $case $block $instance]
        set requested [dict create]
        set actual [dict create]
        foreach pin [dict keys [dict get $cell_tables arcs]] {
            dict set requested $pin [lindex [dict get $activity $pin] 0]
            dict set actual $pin [watched_transitions $case [net_of $block $instance $pin]]
        }

        set seen_internal [expr {1e6 * [dict get $part internal_w]}]
        set seen_switching [expr {1e6 * [dict get $part switching_w]}]
        set weighted [independent_weighting $cell_tables $activity $slews $loads]
        set expected_switching [switching $requested $loads $vdd]
        foreach {what seen expected} [list internal $seen_internal [dict get $weighted total] \
                                          switching $seen_switching $expected_switching] {
            if {![agrees $seen $expected $weighting_pct 1e-6]} {
                egwatt::fail [format "OpenSTA %s: %s power of %s %.6g uW, the library weighted as OpenSTA weighs it gives %.6g uW" \
                    $where $what $instance $seen $expected]
            }
        }
        set internal [expr {$internal + $seen_internal}]
        set switching [expr {$switching + $seen_switching}]
        set leakage [expr {$leakage + 1e6 * [dict get $part leakage_w]}]
        set independent [expr {$independent + [dict get $weighted total]}]
        dict for {pin part_uw} [dict get $weighted pins] {
            dict set independent_pins $instance/$pin $part_uw
        }

        # visited states
        if {$hand_error ne ""} { continue }
        if {[catch {
            if {![dict exists $case visits $instance]} {
                egwatt::fail "no visits of $instance"
            }
            set visited [visited_weighting $cell_tables [dict get $case visits $instance] $actual $slews $loads]
            set visited_switching [switching $actual $loads $vdd]
        } message]} {
            set hand_error $message
            continue
        }
        set hand [expr {$hand + [dict get $visited total] + $visited_switching}]
        dict for {pin part_uw} [dict get $visited pins] {
            dict set hand_pins $instance/$pin $part_uw
        }
    }

    set result [dict create name $name spice $spice internal_uw $internal switching_uw $switching \
                    leakage_uw $leakage independent_uw $independent independent_pins $independent_pins \
                    load_ff $load sta_uw [expr {$internal + $switching}]]
    dict set result sta [error_of [expr {$internal + $switching}] [dict get $spice dynamic_uw] $limit_pct]
    if {$hand_error ne ""} {
        dict set result hand_error $hand_error
    } else {
        dict set result hand_uw $hand
        dict set result hand_pins $hand_pins
        dict set result hand [error_of $hand [dict get $spice dynamic_uw] $limit_pct]
    }

    # stopped span
    set levels [stopped_levels $case $block [dict get $spice final]]
    set library_leakage 0.0
    set whens {}
    dict for {instance cell} [dict get $block cells] {
        lassign [instance_leakage [dict get $tables $cell] $block $instance $levels] when value
        set library_leakage [expr {$library_leakage + 1e-6 * $value}]
        lappend whens "$instance $when"
    }
    dict set result library_leakage_uw $library_leakage
    dict set result stopped_when [join $whens ", "]
    if {[dict get $case settles]} {
        set stopped [dict get $spice stopped_uw]
        if {![agrees $stopped $library_leakage $leakage_pct 0.0]} {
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
    lappend lines [format "  ngspice  run %.5g uW, stopped span %.5g uW (library %s: %.5g uW), dynamic %.5g uW, run time %s" \
        [dict get $spice run_uw] [dict get $spice stopped_uw] [dict get $result stopped_when] \
        [dict get $result library_leakage_uw] [dict get $spice dynamic_uw] $timing]
    lappend lines [format "  OpenSTA  internal %.5g uW, switching %.5g uW (%.4g fF), leakage %.5g uW, library weighted as OpenSTA weighs it %.5g uW" \
        [dict get $result internal_uw] [dict get $result switching_uw] [dict get $result load_ff] \
        [dict get $result leakage_uw] [expr {[dict get $result independent_uw] + [dict get $result switching_uw]}]]
    if {[dict exists $result hand_uw]} {
        lappend lines [format "  hand     library weighted by the visited states %.5g uW, error %.3f %%" \
            [dict get $result hand_uw] [dict get $result hand error_pct]]
        set parts {}
        set pins [dict keys [dict merge [dict get $result independent_pins] [dict get $result hand_pins]]]
        foreach pin $pins {
            set visited 0.0
            set weighted 0.0
            if {[dict exists $result hand_pins $pin]} { set visited [dict get $result hand_pins $pin] }
            if {[dict exists $result independent_pins $pin]} { set weighted [dict get $result independent_pins $pin] }
            if {$visited == 0 && $weighted == 0} { continue }
            lappend parts [format "%s %.5g uW (OpenSTA's weighting %.5g uW)" $pin $visited $weighted]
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
    set tables [dict create]
    foreach cell [block::all_cells] {
        dict set tables $cell [block::library_tables $library $cell]
    }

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
