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
    set rows [list [list state pin edge after kind "booked on" when]]
    foreach event [events $cell] {
        if {[dict get $event kind] eq "arc"} {
            lassign [dict get $event switches] output output_edge
            set booked "$output $output_edge, related [dict get $event pin]"
            set when "-"
        } else {
            set booked "[dict get $event pin] [dict get $event edge]"
            set when [dict get $event when]
        }
        lappend rows [list [label $pins [dict get $event before]] [dict get $event pin] \
                          [dict get $event edge] [label $pins [dict get $event after]] \
                          [dict get $event kind] $booked $when]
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
