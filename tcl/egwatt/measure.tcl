# ----------------------------------------------------------------------
# measure.tcl      ngspice log parsing into point records
# ----------------------------------------------------------------------

namespace eval egwatt::measure {
    # ngspice lines that void the whole session
    variable fatal {
        {^Error: (?!measure)}
        {[Tt]imestep too small}
        {simulation(\(s\))? aborted}
        {matrix is singular}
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

        # interval asked for by an echoed measure command
        if {[regexp {^ngspice \d+ -> meas\S*\s+\S+\s+(\S+)\s(.*)$} $line -> name request]} {
            set asked([string tolower $name]) [interval $request]
            continue
        }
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
            # ngspice cuts an interval that runs past the data to its end
            # without a word, so a printed end before the one asked for
            # fails the measure
            set key [string tolower $name]
            if {[info exists asked($key)] && [cut_short $asked($key) [interval $line]]} {
                dict set points $label failed \
                    [concat [dict get $points $label failed] [list $key]]
                dict set points $label errors \
                    [concat [dict get $points $label errors] [list "measure $key ended at [format %.6g [dict get [interval $line] to]] s, before the [format %.6g [dict get $asked($key) to]] s asked for"]]
                unset asked($key)
                continue
            }
            unset -nocomplain asked($key)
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

# The from= and to= of a measure command or of its printed line, in
# seconds: a dict with the keys present.
proc egwatt::measure::interval {text} {
    set result [dict create]
    foreach key {from to} {
        if {[regexp "\\m$key=\\s*(\\S+)" $text -> word]} {
            set value [number $word]
            if {$value ne ""} { dict set result $key $value }
        }
    }
    return $result
}

# Whether a printed interval ends before the end asked for, beyond the
# six digits that ngspice prints. An average prints the first time point
# at or after its end, so a later end is no cut.
proc egwatt::measure::cut_short {asked printed} {
    if {![dict exists $asked to] || ![dict exists $printed to]} {
        return 0
    }
    set want [dict get $asked to]
    set got [dict get $printed to]
    return [expr {$got < $want - 1e-5 * abs($want) - 1e-21}]
}

# A SPICE number in seconds or units: a scale suffix counts only where
# there is no exponent, as ngspice reads it. Empty where the text is not
# a number.
proc egwatt::measure::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|[fpnumkgt])?} $text -> mantissa exponent suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$exponent ne "" || $suffix eq ""} {
        return $value
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {$value * $scale}]
}
