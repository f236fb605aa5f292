# ----------------------------------------------------------------------
# kit.tcl      comparison with the kit's shipped tables
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Kit medians at a shipped corner: energy and leakage
# ----------------------------------------------------------------------

# Kit value of a cell's power group at a when (or a related pin), with
# the VDD and VSS groups summed.
proc egwatt::check::kit_tables {corner cell} {
    set text [egwatt::lib::read_file [dict get $corner header_file]]
    set body [egwatt::lib::cell_text $text $cell]
    if {$body eq ""} {
        egwatt::fail "kit library [dict get $corner header_file] has no cell $cell"
    }
    return [lindex [egwatt::lib::parse $body [dict get $corner header_file]] 0]
}

proc egwatt::check::kit_energy {kit_cell output related edge} {
    set pin [egwatt::lib::child $kit_cell pin $output]
    set sum {}
    set groups 0
    foreach group [egwatt::lib::children $pin internal_power] {
        if {[egwatt::lib::attr $group related_pin ""] ne $related} { continue }
        set table [egwatt::lib::table [egwatt::lib::first $group ${edge}_power]]
        incr groups
        if {$sum eq ""} {
            set sum $table
        } else {
            set rows {}
            foreach a [dict get $sum values] b [dict get $table values] {
                lappend rows [lmap x $a y $b {expr {$x + $y}}]
            }
            dict set sum values $rows
        }
    }
    if {$groups != 2} {
        egwatt::fail "kit pin $output has $groups internal_power groups for $related, expected VDD and VSS"
    }
    return $sum
}

proc egwatt::check::kit_leakage {kit_cell} {
    set sums [dict create]
    foreach group [egwatt::lib::children $kit_cell leakage_power] {
        set when [egwatt::lib::attr $group when ""]
        if {$when eq ""} { continue }
        dict set sums $when [expr {[dict get [dict merge [dict create $when 0.0] $sums] $when] +
                                   [egwatt::lib::attr $group value]}]
    }
    return $sums
}

proc egwatt::check::kit_medians {corner cell model cell_group} {
    variable kit_median_pct
    set name [dict get $cell name]
    set output [lindex [dict get $cell outputs] 0]
    set clock [dict get $cell attributes clocked_on]
    set kit [kit_tables $corner $name]
    set energy_rows {}
    foreach edge {rise fall} {
        set ours [written_table $cell_group $output ${edge}_power]
        set theirs [kit_energy $kit $output $clock $edge]
        set i 0
        foreach slew [dict get $ours index_1] {
            set j 0
            foreach load [dict get $ours index_2] {
                lappend energy_rows [list ${edge}_s${i}_l$j [lindex [dict get $ours values] $i $j] \
                                         [lookup $theirs $slew $load]]
                incr j
            }
            incr i
        }
    }
    set leakage_rows {}
    set kit_leakage [kit_leakage $kit]
    foreach {when value} [written_leakage $cell_group] {
        set want [when_values $when]
        set match {}
        dict for {kit_when kit_value} $kit_leakage {
            if {[when_values $kit_when] eq $want} { lappend match $kit_value }
        }
        if {[llength $match] != 1} {
            egwatt::fail "kit has [llength $match] leakage groups for when $when"
        }
        lappend leakage_rows [list $when $value [lindex $match 0]]
    }
    return [list [median_verdict "kit energy" $energy_rows $kit_median_pct] \
                [median_verdict "kit leakage" $leakage_rows $kit_median_pct]]
}

# Rows {label ours kit}: passes when the median percent error is at
# most the bound; the worst row is the one with the largest error.
proc egwatt::check::median_verdict {name rows bound_pct} {
    set verdict [compare $name $rows Inf Inf]
    dict set verdict pass [expr {[dict get $verdict median] <= $bound_pct}]
    dict set verdict bound "median $bound_pct %"
    return $verdict
}

# Histogram of percent errors in bins of 10 %, as text lines.
proc egwatt::check::histogram {result} {
    set bins [dict create]
    foreach row [dict get $result rows] {
        set percent [dict get $row percent]
        set bin [expr {$percent >= 100.0 ? 10 : int($percent / 10.0)}]
        dict incr bins $bin
    }
    # bars scaled to at most 40 marks
    set most 1
    dict for {bin count} $bins { set most [expr {max($most, $count)}] }
    set lines {}
    for {set bin 0} {$bin <= 10} {incr bin} {
        set count [expr {[dict exists $bins $bin] ? [dict get $bins $bin] : 0}]
        set range [expr {$bin < 10 ? [format "%3d-%3d %%" [expr {$bin * 10}] [expr {$bin * 10 + 10}]] : " >=100 %"}]
        set marks [expr {$count == 0 ? 0 : max(1, round(40.0 * $count / $most))}]
        lappend lines [format "  %s %4d %s" $range $count [string repeat "#" $marks]]
    }
    return $lines
}


proc egwatt::check::write_histogram {corner cell medians} {
    set lines [list "Kit medians of $cell at $corner, from the run of make check that wrote build/lib/egwatt_$corner.lib." \
                   "Each kit entry is the sum of its VDD and VSS groups at the same when, because the kit splits" \
                   "each event's energy and each state's leakage between the two." ""]
    foreach result $medians {
        lappend lines "[dict get $result name]: [llength [dict get $result rows]] entries, median error [format %.1f [dict get $result median]] %, bound [dict get $result bound]"
        lappend lines {*}[histogram $result] ""
    }
    egwatt::write_atomic [file join $egwatt::build reports kit_median_${corner}_$cell.txt] "[join $lines \n]\n"
}
