# ----------------------------------------------------------------------
# interp.tcl      table lookup as OpenSTA does it
# ----------------------------------------------------------------------

namespace eval egwatt::interp {}

# Interval of a sorted index that holds x; outside the index the end
# interval is used, so values extrapolate linearly.
proc egwatt::interp::interval {index x} {
    set count [llength $index]
    if {$count < 2} {
        egwatt::fail "index {$index} needs at least two points"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $index $i] <= [lindex $index [expr {$i - 1}]]} {
            egwatt::fail "index {$index} is not increasing"
        }
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x < [lindex $index [expr {$i + 1}]]} { return $i }
    }
    return [expr {$count - 2}]
}

# Bilinear lookup: rows follow index_1, columns index_2.
proc egwatt::interp::bilinear {index_1 index_2 rows x1 x2} {
    if {[llength $rows] != [llength $index_1]} {
        egwatt::fail "table has [llength $rows] rows for [llength $index_1] index_1 points"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            egwatt::fail "table row has [llength $row] values for [llength $index_2] index_2 points"
        }
    }
    set i [interval $index_1 $x1]
    set j [interval $index_2 $x2]
    set a0 [lindex $index_1 $i]
    set a1 [lindex $index_1 [expr {$i + 1}]]
    set b0 [lindex $index_2 $j]
    set b1 [lindex $index_2 [expr {$j + 1}]]
    set u [expr {($x1 - $a0) / double($a1 - $a0)}]
    set v [expr {($x2 - $b0) / double($b1 - $b0)}]
    set y00 [lindex $rows $i $j]
    set y01 [lindex $rows $i [expr {$j + 1}]]
    set y10 [lindex $rows [expr {$i + 1}] $j]
    set y11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $y00 + (1 - $u) * $v * $y01 + $u * (1 - $v) * $y10 + $u * $v * $y11}]
}

proc egwatt::interp::linear {index values x} {
    return [bilinear $index {0 1} [lmap value $values {list $value $value}] $x 0]
}

# Geometric middles of the first, middle and last interval of an index.
proc egwatt::interp::check_points {index} {
    set last [expr {[llength $index] - 2}]
    set points {}
    foreach i [list 0 [expr {$last / 2}] $last] {
        lappend points [expr {sqrt([lindex $index $i] * [lindex $index [expr {$i + 1}]])}]
    }
    return $points
}
