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
