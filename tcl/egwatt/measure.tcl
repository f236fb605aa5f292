# ----------------------------------------------------------------------
# measure.tcl      ngspice log parsing into point records
# ----------------------------------------------------------------------

namespace eval egwatt::measure {
    # ngspice lines that void the whole session
    variable fatal {
        {^Error: (?!measure)}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {^Fatal}
        {[Ss]ingular matrix}
        {could not find}
        {^Error on line}
        {unknown (subckt|model|parameter)}
        {Unable to}
    }
}

# A log is read as points, each opened by a line "point = LABEL" that
# the deck echoes. Within a point, "name = number" lines are values and
# "meas ... NAME ... failed!" lines mark NAME failed. A line that
# matches a fatal pattern voids its point, or the session before any.
proc egwatt::measure::parse {log} {
    variable fatal
    set points [dict create]
    set order {}
    set errors {}
    set label ""
    foreach line [split $log "\n"] {
        set line [string trimright $line]
        foreach pattern $fatal {
            if {[regexp -- $pattern $line]} {
                if {$label eq ""} {
                    lappend errors $line
                } else {
                    dict set points $label errors \
                        [concat [dict get $points $label errors] [list $line]]
                }
                break
            }
        }
        if {[regexp {^point = (\S+)$} $line -> label]} {
            if {[dict exists $points $label]} {
                lappend errors "point '$label' appears twice"
            }
            dict set points $label [dict create values {} failed {} errors {}]
            lappend order $label
            continue
        }
        if {$label eq ""} { continue }
        if {[regexp {^\s*meas\S*\s+\S+\s+(\S+)\s.*failed!$} $line -> name]} {
            dict set points $label failed \
                [concat [dict get $points $label failed] [list [string tolower $name]]]
            continue
        }
        # A measure whose interval begins past the data prints 0 from= nan
        # in ngspice 45, which is a failure and not a value.
        if {[regexp {^(\S+)\s*=\s*(\S+)} $line -> name value] &&
            [string is double -strict $value]} {
            if {[regexp {\m(from|to|at)=\s*nan} $line]} {
                dict set points $label failed \
                    [concat [dict get $points $label failed] [list [string tolower $name]]]
                continue
            }
            dict set points $label values [string tolower $name] [expr {double($value)}]
        }
    }
    return [dict create order $order points $points errors $errors]
}

# The value of one measure at one point; a missing or failed measure is
# an error naming the bench, point and measure, never a default.
proc egwatt::measure::value {record label name} {
    set name [string tolower $name]
    set where "[dict get $record bench] point $label"
    if {![dict exists $record points $label]} {
        egwatt::fail "$where: no such point in the log"
    }
    if {[llength [dict get $record points $label errors]] > 0} {
        egwatt::fail "$where: [lindex [dict get $record points $label errors] 0]"
    }
    if {$name in [dict get $record points $label failed]} {
        egwatt::fail "$where: measure $name failed"
    }
    if {![dict exists $record points $label values $name]} {
        egwatt::fail "$where: measure $name is missing"
    }
    return [dict get $record points $label values $name]
}
