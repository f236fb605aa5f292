# ----------------------------------------------------------------------
# logic.tcl      cell function evaluation and when-states
# ----------------------------------------------------------------------

namespace eval egwatt::logic {}

# Evaluates a Liberty boolean expression for a dict of pin values.
proc egwatt::logic::evaluate {expression values} {
    set tcl ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!*+^()]|\S} $expression] {
        switch -- $token {
            "*" { append tcl " && " }
            "+" { append tcl " || " }
            "^" { append tcl " ^ " }
            "!" - "(" - ")" { append tcl $token }
            0 - 1 { append tcl $token }
            default {
                if {![regexp {^[A-Za-z_]} $token]} {
                    egwatt::fail "cannot read '$token' in expression '$expression'"
                }
                if {![dict exists $values $token]} {
                    egwatt::fail "expression '$expression' names $token, which has no value"
                }
                append tcl [expr {[dict get $values $token] ? 1 : 0}]
            }
        }
    }
    return [expr "($tcl) ? 1 : 0"]
}

proc egwatt::logic::when {pins values} {
    set terms [lmap pin $pins {
        expr {[dict get $values $pin] ? $pin : "!$pin"}
    }]
    return "([join $terms { * }])"
}

# Levels of a group of pins, in code order, as dicts.
proc egwatt::logic::combinations {pins} {
    set result {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $levels
    }
    return $result
}

# Settled states: every input combination with every stored value that
# the storage element allows. A transparent latch holds its data input.
# Each state carries its pin values, the stored value and its when.
proc egwatt::logic::states {cell} {
    set inputs [dict get $cell inputs]
    lassign [dict get $cell state] stored stored_inverse
    set attributes [dict get $cell attributes]
    set states {}
    foreach values [combinations $inputs] {
        foreach q {0 1} {
            set full [dict merge $values [dict create $stored $q $stored_inverse [expr {!$q}]]]
            if {[dict get $cell kind] ne "ff"} {
                set enable [evaluate [dict get $attributes enable] $full]
                set data [evaluate [dict get $attributes data_in] $full]
                if {$enable && $data != $q} { continue }
            }
            foreach {output expression} [dict get $cell function] {
                dict set full $output [evaluate $expression $full]
            }
            lappend states [dict create values $full stored $q]
        }
    }
    return $states
}

# ----------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------

# Stored value after the inputs move from before to after: a flop
# stores next_state at the clock edge that raises clocked_on, a latch
# or clock gate follows data_in while its enable is true.
proc egwatt::logic::next_stored {cell before after stored} {
    set attributes [dict get $cell attributes]
    if {[dict get $cell kind] eq "ff"} {
        set clocked_on [dict get $attributes clocked_on]
        if {![evaluate $clocked_on $before] && [evaluate $clocked_on $after]} {
            return [evaluate [dict get $attributes next_state] $before]
        }
        return $stored
    }
    if {[evaluate [dict get $attributes enable] $after]} {
        return [evaluate [dict get $attributes data_in] $after]
    }
    return $stored
}

# Pin values of a settled state: inputs, stored pair and outputs.
proc egwatt::logic::settle {cell inputs stored} {
    lassign [dict get $cell state] name inverse
    set values [dict merge $inputs [dict create $name $stored $inverse [expr {!$stored}]]]
    foreach {output expression} [dict get $cell function] {
        dict set values $output [evaluate $expression $values]
    }
    return $values
}

# Pins that the when of a group on pin names: the other inputs, and the
# outputs where OpenSTA reads them as a state. A clock gate's output is
# not read so, so its whens name inputs only.
proc egwatt::logic::when_pins {cell pin} {
    set pins [lmap input [dict get $cell inputs] {
        if {$input eq $pin} { continue }
        set input
    }]
    if {[dict get $cell kind] ne "clock_gate"} {
        lappend pins {*}[dict get $cell outputs]
    }
    return $pins
}

proc egwatt::logic::label {pins values} {
    return [join [lmap pin $pins {string cat $pin [dict get $values $pin]}] _]
}

# Every single input edge from every settled state. An edge that
# switches an output is an arc event, booked on that output with the
# edge's pin as related pin; an edge with every output held is a held
# event, booked on its own pin under the when of the state before it.
proc egwatt::logic::events {cell} {
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set pins [concat $inputs $outputs]
    set events {}
    foreach state [states $cell] {
        set before [dict get $state values]
        set stored [dict get $state stored]
        foreach pin $inputs {
            set level [dict get $before $pin]
            set edge [expr {$level ? "fall" : "rise"}]
            set moved [dict create]
            foreach input $inputs {
                dict set moved $input [expr {$input eq $pin ? !$level : [dict get $before $input]}]
            }
            set after_stored [next_stored $cell $before $moved $stored]
            set after [settle $cell $moved $after_stored]
            set switches {}
            foreach output $outputs {
                if {[dict get $after $output] != [dict get $before $output]} {
                    lappend switches $output [expr {[dict get $after $output] ? "rise" : "fall"}]
                }
            }
            set named [when_pins $cell $pin]
            lappend events [dict create \
                label [string tolower "${pin}_${edge}_[label $pins $before]"] \
                pin $pin edge $edge kind [expr {[llength $switches] > 0 ? "arc" : "held"}] \
                switches $switches outputs $outputs \
                before [dict filter $before script {key value} {expr {$key in $pins}}] \
                after [dict filter $after script {key value} {expr {$key in $pins}}] \
                stored $stored after_stored $after_stored \
                when [when $named $before]]
        }
    }
    return $events
}

# Counts of an event table: states, edges, arc and held events.
proc egwatt::logic::event_counts {cell} {
    set events [events $cell]
    set arcs 0
    foreach event $events {
        if {[dict get $event kind] eq "arc"} { incr arcs }
    }
    return [dict create states [llength [states $cell]] edges [llength $events] \
                arc $arcs held [expr {[llength $events] - $arcs}]]
}

# The event table of a cell as aligned text lines.
proc egwatt::logic::event_lines {cell} {
    set pins [concat [dict get $cell inputs] [dict get $cell outputs]]
    set events [events $cell]

    # armed events: where their excess is booked, or that it is not
    set arc_energy [dict create]
    foreach event $events {
        if {[dict get $event kind] eq "arc" && [settled_input $cell $event]} {
            set edge [lindex [dict get $event switches] 1]
            if {![dict exists $arc_energy $edge]} { dict set arc_energy $edge [dict get $event label] }
        }
    }
    set booking [bookings $cell $events $arc_energy]
    set notes [dict create]
    foreach label [dict get $booking unbooked] { dict lappend notes $label "not exact" }
    set after [dict create]
    foreach event [dict get $booking after] {
        if {[dict exists $event via]} { dict set after [dict get $event label] $event }
    }
    dict for {key group} [dict get $booking groups] {
        foreach label [dict get $group armed] {
            if {[dict exists $after $label]} {
                set via [dict get $after $label via]
                dict lappend notes [dict get $after $label of] \
                    "half its excess after [dict get $via pin] [dict get $via edge] on [lindex $key 0] [lindex $key 2] [lindex $key 1]"
            } else {
                dict lappend notes $label "excess on [lindex $key 0] [lindex $key 2] [lindex $key 1]"
            }
        }
    }
    dict for {key group} [dict get $booking groups] {
        if {[dict get $group event] ne [dict get $group settled]} {
            dict lappend notes [dict get $group event] "charged at every enabled fall of its when"
        }
    }

    set rows [list [list state pin edge after kind "booked on" when armed]]
    foreach event $events {
        if {[dict get $event kind] eq "arc"} {
            lassign [dict get $event switches] output output_edge
            set booked "$output $output_edge, related [dict get $event pin]"
            set when "-"
        } else {
            set booked "[dict get $event pin] [dict get $event edge]"
            set when [dict get $event when]
        }
        set note [expr {[dict exists $notes [dict get $event label]] ? [join [dict get $notes [dict get $event label]] ", "] : ""}]
        lappend rows [list [label $pins [dict get $event before]] [dict get $event pin] \
                          [dict get $event edge] [label $pins [dict get $event after]] \
                          [dict get $event kind] $booked $when $note]
    }
    set widths {}
    foreach column [lindex $rows 0] { lappend widths 0 }
    foreach row $rows {
        set widths [lmap width $widths entry $row {expr {max($width, [string length $entry])}}]
    }
    set counts [event_counts $cell]
    set lines [list "[dict get $cell name]: [dict get $counts states] states, [dict get $counts edges] edges, [dict get $counts arc] arc events, [dict get $counts held] held events"]
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths entry $row {format "%-*s" $width $entry}] "  "]]
    }
    return $lines
}

# ----------------------------------------------------------------------
# Booking
# ----------------------------------------------------------------------

# Whether the stored value of a state is the one its data input would
# give. A flop always is; a latch or clock gate is not after a data edge
# while it was opaque, and its next opening then flips it (armed).
proc egwatt::logic::settled_input {cell event} {
    if {[dict get $cell kind] eq "ff"} { return 1 }
    lassign [dict get $cell state] name inverse
    set stored [dict get $event stored]
    set values [dict merge [dict get $event before] [dict create $name $stored $inverse [expr {!$stored}]]]
    return [expr {[evaluate [dict get $cell attributes data_in] $values] == $stored}]
}

# Bookings of a cell's groups and output tables (doc/method.rst section
# 3). arc_energy maps an output edge to the arc event whose energy its
# table holds. Returns groups (pin when edge -> kind, event, settled,
# terms {{label sign ?clock?} ...}, armed), outputs (output edge ->
# terms) and the events whose charge the booking does not make exact.
proc egwatt::logic::bookings {cell events arc_energy} {
    set name [dict get $cell name]
    set by_label [dict create]
    set members [dict create]
    foreach event $events {
        dict set by_label [dict get $event label] $event
        dict lappend members [list [dict get $event pin] [dict get $event when] [dict get $event edge]] $event
    }

    # booked event of each group
    set groups [dict create]
    dict for {key list} $members {
        set settled [lmap event $list {
            if {![settled_input $cell $event]} { continue }
            set event
        }]
        if {[llength $settled] != 1} {
            egwatt::fail "$name: [lindex $key 0] [lindex $key 2] under [lindex $key 1] has [llength $settled] events from a settled state ([join [lmap event $list {dict get $event label}] {, }]), one is needed"
        }
        set event [lindex $settled 0]
        set label [dict get $event label]
        set terms [expr {[dict get $event kind] eq "held" ? [list [list $label 1]] : {}}]
        dict set groups $key [dict create kind [dict get $event kind] event $label settled $label \
                                  terms $terms armed {}]
    }
    set outputs [dict create]
    dict for {edge label} $arc_energy {
        dict set outputs $edge [list [list $label 1]]
    }

    # flips with the outputs held, on the clock groups of arc events,
    # taken back by the arc energy event's table
    set armed_flips [lmap event $events {
        if {[settled_input $cell $event] ||
            [dict get $event stored] == [dict get $event after_stored]} { continue }
        set event
    }]
    set moved [dict create]
    foreach event $armed_flips {
        set key [list [dict get $event pin] [dict get $event when] [dict get $event edge]]
        if {[dict get $event kind] ne "held" || [dict get $groups $key kind] ne "arc"} { continue }
        set label [dict get $event label]
        set settled [dict get $groups $key settled]
        lassign [dict get $by_label $settled switches] output edge
        dict set groups $key kind held
        dict set groups $key event $label
        dict set groups $key terms [list [list $label 1]]
        dict lappend moved $edge $settled
        if {[dict exists $arc_energy $edge] && [dict get $arc_energy $edge] eq $settled} {
            dict lappend outputs $edge [list $label -1]
        }
    }

    # every arc group of a moved output edge, with the arc energy event's
    dict for {edge labels} $moved {
        if {![dict exists $arc_energy $edge]} {
            egwatt::fail "no arc energy event for [lindex [dict get $by_label [lindex $labels 0] switches] 0] $edge"
        }
        dict for {key group} $groups {
            if {[dict get $group kind] eq "arc" &&
                [lindex [dict get $by_label [dict get $group settled] switches] 1] eq $edge &&
                [dict get $by_label [dict get $group settled] pin] eq [dict get $by_label [lindex $labels 0] pin]} {
                egwatt::fail "$name: [lindex $key 0] [lindex $key 2] under [lindex $key 1] holds no flip with the outputs held, while other groups of its arc do"
            }
        }
        if {[dict get $arc_energy $edge] ni $labels} {
            egwatt::fail "$name: the $edge arc energy event [dict get $arc_energy $edge] has no flip on its clock group"
        }
    }

    # what OpenSTA charges an event: its group and the output's table
    set charged [list apply {{groups outputs event} {
        set key [list [dict get $event pin] [dict get $event when] [dict get $event edge]]
        set terms [dict get $groups $key terms]
        if {[dict get $event kind] eq "arc"} {
            lassign [dict get $event switches] output edge
            if {![dict exists $outputs $edge]} {
                egwatt::fail "no arc energy event for $output $edge"
            }
            lappend terms {*}[dict get $outputs $edge]
        }
        return $terms
    }} $groups $outputs]

    # excess of each other armed flip, on the data edges that arm it, at
    # the clock's slew
    set unbooked {}
    foreach event $events {
        if {[settled_input $cell $event]} { continue }
        set label [dict get $event label]
        set key [list [dict get $event pin] [dict get $event when] [dict get $event edge]]
        if {[dict get $groups $key event] eq $label} { continue }
        set arming [lmap candidate $events {
            if {[dict get $candidate after] ne [dict get $event before] ||
                [dict get $candidate after_stored] != [dict get $event stored] ||
                ![settled_input $cell $candidate] || [dict get $candidate kind] ne "held"} { continue }
            set candidate
        }]
        set flips [expr {[dict get $event stored] != [dict get $event after_stored]}]
        if {!$flips || [llength $arming] == 0} {
            lappend unbooked $label
            continue
        }
        set excess [list [list $label 1 clock]]
        foreach term [{*}$charged $event] {
            lassign $term term_label sign
            lappend excess [list $term_label [expr {-$sign}] clock]
        }
        foreach candidate $arming {
            set key [list [dict get $candidate pin] [dict get $candidate when] [dict get $candidate edge]]
            dict set groups $key terms [concat [dict get $groups $key terms] $excess]
            dict set groups $key armed [concat [dict get $groups $key armed] [list $label]]
        }
    }

    # half the excess of the clock edge after a returning data edge, at
    # the clock's slew, and half that of the data edge back, at the
    # table's slew, on the returning edge (Egwatt Characterisation Method,
    # section 3)
    set after [returns $cell $events]
    foreach event $after {
        if {![dict exists $event via]} { continue }
        set from [dict get $by_label [dict get $event via label]]
        set at [expr {[dict get $by_label [dict get $event of] pin] eq [dict get $from pin] ? {} : {clock}}]
        set excess [list [list [dict get $event label] 0.5 {*}$at]]
        foreach term [{*}$charged [dict get $by_label [dict get $event of]]] {
            lassign $term term_label sign
            if {$term_label ne [dict get $event of]} {
                egwatt::fail "$name: [dict get $event of] is charged $term_label too; only an edge booked alone is taken back"
            }
            lappend excess [list ${term_label}_longest [expr {-0.5 * $sign}] {*}$at]
        }
        set key [list [dict get $from pin] [dict get $from when] [dict get $from edge]]
        if {[dict get $groups $key kind] ne "held" || [dict get $groups $key event] ne [dict get $from label]} {
            egwatt::fail "$name: [lindex $key 0] [lindex $key 2] under [lindex $key 1] does not book [dict get $from label]"
        }
        dict set groups $key terms [concat [dict get $groups $key terms] $excess]
        dict set groups $key armed [concat [dict get $groups $key armed] [list [dict get $event label]]]
    }
    return [dict create groups $groups outputs $outputs unbooked $unbooked after $after]
}

# Whether the pins of values have the same levels in other.
proc egwatt::logic::same {values other} {
    dict for {pin level} $values {
        if {![dict exists $other $pin] || [dict get $other $pin] != $level} { return 0 }
    }
    return 1
}

# Edges of a flop after a returning data edge: a held data edge, with
# the clock past its storing edge, that leaves the data pins having
# visited levels since that edge that the state writer of the state it
# reaches never applies. Such an edge leaves the input stage's nodes
# unlike the writer, so the next clock edge and the data edge back are
# events of their own, from the writer's state before the data edge and
# the data edge itself (via). Each is read at its longest window, and so
# is a twin of each from the writer's state (label _longest) that the
# excess takes back.
proc egwatt::logic::returns {cell events} {
    if {[dict get $cell kind] ne "ff"} { return {} }
    set name [dict get $cell name]
    set control [dict get $cell attributes clocked_on]
    set clocks [egwatt::leakage::pins_of $cell clocked_on]
    set data [lmap pin [dict get $cell inputs] {
        if {$pin in $clocks} { continue }
        set pin
    }]

    # data levels that a state's writer visits from its clock edge on
    set visited [list apply {{states data values} {
        foreach state $states {
            if {![same [dict get $state values] $values]} { continue }
            return [lsort -unique [lmap phase {1 2 3} {
                lmap pin $data {lindex [dict get $state phases $pin] $phase}
            }]]
        }
        egwatt::fail "no writer state for {$values}"
    } ::egwatt::logic} [egwatt::leakage::states $cell] $data]

    # returning data edges
    set returning [lmap event $events {
        if {[dict get $event kind] ne "held" || [dict get $event pin] ni $data ||
            ![evaluate $control [dict get $event before]]} { continue }
        set levels [concat [{*}$visited [dict get $event before]] \
                        [list [lmap pin $data {dict get $event after $pin}]]]
        if {[lsort -unique $levels] eq [{*}$visited [dict get $event after]]} { continue }
        set event
    }]
    set labels [lmap event $returning {dict get $event label}]

    # the clock edge and the data edge back after each
    set after {}
    set twins {}
    foreach event $returning {
        set found {}
        foreach next $events {
            set clocked [expr {[dict get $next pin] in $clocks}]
            if {!($clocked || ([dict get $next pin] eq [dict get $event pin] &&
                               [dict get $next edge] ne [dict get $event edge])) ||
                ![same [dict get $event after] [dict get $next before]] ||
                [dict get $next stored] != [dict get $event after_stored]} { continue }
            if {[dict get $next kind] ne "held"} {
                set what [expr {$clocked ? "clock edges after a returning data edge" : "data edges back"}]
                egwatt::fail "$name: [dict get $next label] after [dict get $event label] switches an output; only held $what are booked"
            }
            if {[dict get $next label] in $labels} {
                egwatt::fail "$name: [dict get $next label] after [dict get $event label] returns too; the booking of a data edge back that returns is not derived"
            }
            lappend found [expr {$clocked ? "clock" : "back"}]
            lappend after [dict merge $next [dict create \
                label "[dict get $next label]_after_[string tolower [dict get $event pin]]_[dict get $event edge]" \
                of [dict get $next label] read longest \
                via [dict create label [dict get $event label] pin [dict get $event pin] \
                         edge [dict get $event edge] before [dict get $event before]]]]
            if {[dict get $next label] ni $twins} {
                lappend twins [dict get $next label]
                lappend after [dict merge $next [dict create label "[dict get $next label]_longest" \
                                                     of [dict get $next label] read longest]]
            }
        }
        foreach what {clock back} text {"clock edges" "data edges back"} {
            set count [llength [lsearch -all $found $what]]
            if {$count != 1} {
                egwatt::fail "$name: $count $text after [dict get $event label], where the halves of the booking need one"
            }
        }
    }
    return $after
}
