# ----------------------------------------------------------------------
# kit.tcl      comparison with the kit's shipped tables
# ----------------------------------------------------------------------

namespace eval egwatt::check {
    # The kit books about half of each event's rail energy on VDD and
    # half on VSS, so twice its VDD group is the VDD energy that Egwatt
    # books whole on VDD.
    variable kit_rail_factor 2.0
    # gate leakage hold: length and step (ns), averaged over the later half
    variable gate_hold_ns      2000.0
    variable gate_hold_step_ns 10.0
}

# ----------------------------------------------------------------------
# Kit groups
# ----------------------------------------------------------------------

# kit cell group
proc egwatt::check::kit_tables {corner cell} {
    set file [dict get $corner header_file]
    return [kit_cell $file [egwatt::lib::read_file $file] $cell]
}

proc egwatt::check::kit_cell {file text cell} {
    set body [egwatt::lib::cell_text $text $cell]
    if {$body eq ""} {
        egwatt::fail "kit library $file has no cell $cell"
    }
    # The cell is parsed alone, so the file's lines ahead of it are kept
    # as blank lines for errors to name file lines.
    set ahead [regexp -all "\n" [string range $text 0 [expr {[string first $body $text] - 1}]]]
    if {[catch {egwatt::lib::parse "[string repeat \n $ahead]$body" $file} groups]} {
        egwatt::fail "kit library $groups"
    }
    return [lindex $groups 0]
}

proc egwatt::check::kit_pin {kit_cell file name} {
    set pin [egwatt::lib::child $kit_cell pin $name]
    if {$pin eq ""} {
        egwatt::fail "kit library $file: cell [lindex [dict get $kit_cell args] 0] has no pin $name"
    }
    return $pin
}

# A when of product terms meets a state when every pin that it names
# has the state's level.
proc egwatt::check::meets {kit_values values} {
    dict for {pin level} $kit_values {
        if {![dict exists $values $pin] || [dict get $values $pin] != $level} {
            return 0
        }
    }
    return 1
}

proc egwatt::check::same_values {first second} {
    return [expr {[dict size $first] == [dict size $second] && [meets $first $second]}]
}

# Whether a state meets a group's when. A group without one meets every
# state.
proc egwatt::check::when_meets {group values where} {
    set when [egwatt::lib::attr $group when ""]
    if {$when eq ""} {
        return 1
    }
    if {[catch {egwatt::logic::evaluate $when $values} met]} {
        egwatt::fail "$where: when \"$when\": $met"
    }
    return $met
}

proc egwatt::check::kit_place {file group} {
    return "kit library $file:[dict get $group line]"
}

# edge table, or zero for a scalar 0
proc egwatt::check::power_table {group edge where} {
    set holder [egwatt::lib::first $group ${edge}_power]
    if {$holder eq ""} {
        egwatt::fail "$where has no ${edge}_power"
    }
    if {[catch {egwatt::lib::table $holder} table]} {
        egwatt::fail "$where, ${edge}_power: $table"
    }
    if {![dict exists $table index_1]} {
        set values [concat {*}[dict get $table values]]
        if {[llength $values] != 1 || [lindex $values 0] != 0} {
            egwatt::fail "$where: scalar ${edge}_power is {$values}, and only 0 (the edge's energy booked elsewhere) is read"
        }
        return zero
    }
    return $table
}

# passive edge table of slew
proc egwatt::check::edge_table {group edge where} {
    set table [power_table $group $edge $where]
    if {$table eq "zero"} {
        return zero
    }
    set values [concat {*}[dict get $table values]]
    set index [dict get $table index_1]
    if {[llength $values] != [llength $index]} {
        egwatt::fail "$where: ${edge}_power has [llength $values] values for [llength $index] index_1 points"
    }
    return [dict create index $index values $values]
}

# output edge table of slew and load
proc egwatt::check::arc_table {group edge where} {
    set table [power_table $group $edge $where]
    if {$table eq "zero"} {
        return zero
    }
    set rows [dict get $table values]
    set slews [llength [dict get $table index_1]]
    set loads [expr {[dict exists $table index_2] ? [llength [dict get $table index_2]] : 0}]
    if {[llength $rows] != $slews || [lsearch -exact -not [lmap row $rows {llength $row}] $loads] >= 0} {
        egwatt::fail "$where: ${edge}_power is not a table of $slews slews by $loads loads"
    }
    return $table
}

proc egwatt::check::scaled {values factor} {
    return [lmap value $values {expr {$factor * $value}}]
}

proc egwatt::check::scale_table {table factor} {
    if {$table eq "zero"} {
        return zero
    }
    if {[dict exists $table index_2]} {
        dict set table values [lmap row [dict get $table values] {scaled $row $factor}]
    } else {
        dict set table values [scaled [dict get $table values] $factor]
    }
    return $table
}

# ----------------------------------------------------------------------
# Kit booking: the groups that the kit charges for an event
# ----------------------------------------------------------------------

# A booking holds the table of the event's edge on its own pin (none,
# zero or a table of slew) and, for an arc event, the table of each
# switched output's edge (zero or a table of slew and load).

proc egwatt::check::state_when {event} {
    set before [dict get $event before]
    return [egwatt::logic::when [dict keys $before] $before]
}

proc egwatt::check::event_state {event} {
    return "state [state_when $event]"
}

# The kit's whens name GCLK, and may name the stored value, so a state
# gives them its pins and its stored pair.
proc egwatt::check::kit_values {cell event} {
    lassign [dict get $cell state] name inverse
    set stored [dict get $event stored]
    return [dict merge [dict get $event before] [dict create $name $stored $inverse [expr {!$stored}]]]
}

# kit groups that a state meets, by rail
proc egwatt::check::kit_met {kit_cell file pin_name related values} {
    set met [dict create VDD {} VSS {}]
    foreach group [egwatt::lib::children [kit_pin $kit_cell $file $pin_name] internal_power] {
        if {[egwatt::lib::attr $group related_pin ""] ne $related} { continue }
        set rail [egwatt::lib::attr $group related_pg_pin ""]
        if {$rail ni {VDD VSS}} {
            egwatt::fail "[kit_place $file $group]: pin $pin_name has an internal_power group with related_pg_pin '$rail'"
        }
        if {[when_meets $group $values "[kit_place $file $group]: pin $pin_name"]} {
            dict lappend met $rail $group
        }
    }
    return $met
}

# One group on each rail, or none on either where none is needed. A kit
# event without its VSS group would be booked whole on VDD and must not
# be doubled.
proc egwatt::check::kit_group {kit_cell file pin_name related values state need} {
    set met [kit_met $kit_cell $file $pin_name $related $values]
    set counts [list [llength [dict get $met VDD]] [llength [dict get $met VSS]]]
    set event [expr {$related eq "" ? "" : "related_pin $related, "}]
    foreach rail {VDD VSS} count $counts {
        if {$count > 1 || ($count == 0 && ($need || $counts ne {0 0}))} {
            egwatt::fail "kit library $file: pin $pin_name of [lindex [dict get $kit_cell args] 0] has $count internal_power groups on $rail for ${event}$state, expected one"
        }
    }
    if {$counts eq {0 0}} {
        return {}
    }
    return [list [lindex [dict get $met VDD] 0] [lindex [dict get $met VSS] 0]]
}

# kit booking of an event, VDD energy as twice the VDD group
proc egwatt::check::kit_booking {kit_cell file cell event need} {
    variable kit_rail_factor
    set values [kit_values $cell $event]
    set state [event_state $event]
    set pin [dict get $event pin]
    set edge [dict get $event edge]
    set booking [dict create pin none outputs {}]

    # own pin
    set pair [kit_group $kit_cell $file $pin "" $values $state $need]
    if {[llength $pair] == 2} {
        lassign [lmap group $pair rail {VDD VSS} {
            edge_table $group $edge "[kit_place $file $group]: pin $pin, $rail group of $state"
        }] vdd vss
        if {($vdd eq "zero") != ($vss eq "zero")} {
            egwatt::fail "kit library $file: pin $pin, $state: the $edge edge is 0 on one rail only"
        }
        dict set booking pin [scale_table $vdd $kit_rail_factor]
    }

    # switched outputs
    foreach {output output_edge} [dict get $event switches] {
        set group [lindex [kit_group $kit_cell $file $output $pin $values $state 1] 0]
        set table [arc_table $group $output_edge "[kit_place $file $group]: pin $output, VDD group related_pin $pin"]
        dict lappend booking outputs $output $output_edge [scale_table $table $kit_rail_factor]
    }
    return $booking
}

# Every kit group must meet a state of the cell, because one that meets
# none charges an event that the cell does not have.
proc egwatt::check::kit_unmet {kit_cell file cell} {
    set events [egwatt::logic::events $cell]
    foreach pin [egwatt::lib::children $kit_cell pin] {
        set pin_name [lindex [dict get $pin args] 0]
        foreach group [egwatt::lib::children $pin internal_power] {
            set related [egwatt::lib::attr $group related_pin ""]
            set met 0
            foreach event $events {
                if {$related eq ""} {
                    if {[dict get $event pin] ne $pin_name} { continue }
                } elseif {[dict get $event pin] ne $related || ![dict exists [dict get $event switches] $pin_name]} {
                    continue
                }
                if {[when_meets $group [kit_values $cell $event] "[kit_place $file $group]: pin $pin_name"]} {
                    set met 1
                    break
                }
            }
            if {!$met} {
                set when [egwatt::lib::attr $group when ""]
                set related_text [expr {$related eq "" ? "" : " related_pin $related"}]
                egwatt::fail "[kit_place $file $group]: pin $pin_name group${related_text} of when \"$when\" meets no event of the cell"
            }
        }
    }
}

# kit leakage per when and rail
proc egwatt::check::kit_leakage_rails {kit_cell file} {
    set rails [dict create]
    foreach group [egwatt::lib::children $kit_cell leakage_power] {
        set when [egwatt::lib::attr $group when ""]
        if {$when eq ""} { continue }
        set rail [egwatt::lib::attr $group related_pg_pin ""]
        set value [egwatt::lib::attr $group value ""]
        if {$rail ni {VDD VSS}} {
            egwatt::fail "kit library $file: leakage_power of when $when has related_pg_pin '$rail'"
        }
        if {![string is double -strict $value]} {
            egwatt::fail "kit library $file: leakage_power of when $when on $rail has value '$value'"
        }
        if {[dict exists $rails $when $rail]} {
            egwatt::fail "kit library $file: when $when has two leakage_power groups on $rail"
        }
        dict set rails $when $rail [expr {double($value)}]
    }
    dict for {when pair} $rails {
        foreach rail {VDD VSS} {
            if {![dict exists $pair $rail]} {
                egwatt::fail "kit library $file: when $when has no leakage_power group on $rail"
            }
        }
    }
    return $rails
}

# kit leakage, rails summed
proc egwatt::check::kit_leakage {kit_cell file} {
    set sums [dict create]
    dict for {when pair} [kit_leakage_rails $kit_cell $file] {
        dict set sums $when [expr {[dict get $pair VDD] + [dict get $pair VSS]}]
    }
    return $sums
}

# ----------------------------------------------------------------------
# Written booking
# ----------------------------------------------------------------------

# written held groups
proc egwatt::check::written_held {cell_group pin_name} {
    set pin [egwatt::lib::child $cell_group pin $pin_name]
    if {$pin eq ""} {
        egwatt::fail "written cell has no pin $pin_name"
    }
    set groups {}
    set seen {}
    foreach group [egwatt::lib::children $pin internal_power] {
        if {[egwatt::lib::attr $group related_pin ""] ne ""} { continue }
        set when [egwatt::lib::attr $group when ""]
        if {$when eq ""} {
            egwatt::fail "written pin $pin_name, line [dict get $group line]: internal_power group has no when"
        }
        set rail [egwatt::lib::attr $group related_pg_pin ""]
        if {$rail ne "VDD"} {
            egwatt::fail "written pin $pin_name, when $when: related_pg_pin is '$rail', Egwatt books on VDD"
        }
        set values [when_values $when]
        foreach other $seen {
            if {[same_values $values $other]} {
                egwatt::fail "written pin $pin_name has two internal_power groups for when $when"
            }
        }
        lappend seen $values
        lappend groups $group
    }
    return $groups
}

# written booking of an event
proc egwatt::check::written_booking {cell_group event need} {
    set pin [dict get $event pin]
    set values [dict get $event before]
    set state [event_state $event]
    set booking [dict create pin none outputs {} when [dict get $event when]]

    # own pin
    set met {}
    foreach group [written_held $cell_group $pin] {
        if {[when_meets $group $values "written pin $pin"]} { lappend met $group }
    }
    if {[llength $met] > 1 || ([llength $met] == 0 && $need)} {
        egwatt::fail "written pin $pin has [llength $met] internal_power groups for $state, expected one"
    }
    if {[llength $met] == 1} {
        set when [egwatt::lib::attr [lindex $met 0] when]
        dict set booking when $when
        dict set booking pin [edge_table [lindex $met 0] [dict get $event edge] "written pin $pin, when $when"]
    }

    # switched outputs
    foreach {output output_edge} [dict get $event switches] {
        set holder [egwatt::lib::child $cell_group pin $output]
        if {$holder eq ""} {
            egwatt::fail "written cell has no pin $output"
        }
        set met {}
        foreach group [egwatt::lib::children $holder internal_power] {
            if {[egwatt::lib::attr $group related_pin ""] ne $pin} { continue }
            set rail [egwatt::lib::attr $group related_pg_pin ""]
            if {$rail ne "VDD"} {
                egwatt::fail "written pin $output, related_pin $pin: related_pg_pin is '$rail', Egwatt books on VDD"
            }
            if {[when_meets $group $values "written pin $output"]} { lappend met $group }
        }
        if {[llength $met] != 1} {
            egwatt::fail "written pin $output has [llength $met] internal_power groups for related_pin $pin, $state, expected one"
        }
        dict lappend booking outputs $output $output_edge \
            [arc_table [lindex $met 0] $output_edge "written pin $output, related_pin $pin"]
    }
    return $booking
}

# ----------------------------------------------------------------------
# Events compared alone and within cycles
# ----------------------------------------------------------------------

# Whether a state holds the stored value that its data input gives, by
# the rule of the booking.
proc egwatt::check::settled {cell values stored} {
    return [egwatt::logic::settled_input $cell [dict create before $values stored $stored]]
}

proc egwatt::check::follows {second first} {
    return [expr {[same_values [dict get $second before] [dict get $first after]] &&
                  [dict get $second stored] == [dict get $first after_stored]}]
}

# Events of a cell as compared with the kit. The libraries book some
# events in different places, so these are compared as cycles, each
# library's charge summed over the cycle:
#   arming  a data edge from a settled state into an armed one, then the
#           clock edge that flips the stored value (Egwatt books the
#           flip on the clock group or its excess on the data edge, the
#           kit on the clock pin or output)
#   clock   a rising arc event from a settled state, then the falling
#           edge of its pin that switches the output back (the kit books
#           the rise of an enabled clock as 0 and its energy on the fall)
# Every other event from a settled state is compared alone. An event
# from an armed state outside these cycles is charged the group of a
# settled event in Egwatt's booking, and is not compared.
proc egwatt::check::compared_events {cell} {
    set events [egwatt::logic::events $cell]
    set cycles {}
    set members {}
    foreach first $events {
        if {![settled $cell [dict get $first before] [dict get $first stored]]} { continue }
        set armed [expr {![settled $cell [dict get $first after] [dict get $first after_stored]]}]
        foreach second $events {
            if {![follows $second $first]} { continue }
            if {$armed} {
                if {[dict get $second stored] == [dict get $second after_stored]} { continue }
                set kind arming
            } else {
                if {[dict get $first edge] ne "rise" || [dict get $first kind] ne "arc" || [dict get $second kind] ne "arc" ||
                    [dict get $second pin] ne [dict get $first pin] ||
                    ![same_values [dict get $second after] [dict get $first before]]} { continue }
                set kind clock
            }
            lappend cycles [dict create kind $kind events [list $first $second]]
            lappend members [dict get $first label] [dict get $second label]
        }
    }
    set alone {}
    set apart {}
    foreach event $events {
        if {[dict get $event label] in $members} { continue }
        if {[settled $cell [dict get $event before] [dict get $event stored]]} {
            lappend alone $event
        } else {
            lappend apart $event
        }
    }
    return [dict create alone $alone cycles $cycles apart $apart]
}

# ----------------------------------------------------------------------
# Rows {label ours kit}
# ----------------------------------------------------------------------

# An event compared alone must be booked in the same places by both
# libraries.
proc egwatt::check::booked_alike {file event ours theirs} {
    set pin [dict get $event pin]
    set mine [dict get $ours pin]
    set kits [dict get $theirs pin]
    if {($mine in {none zero}) != ($kits in {none zero})} {
        egwatt::fail "written pin $pin, when [dict get $ours when]: the [dict get $event edge] edge is [table_text $mine], the kit's ($file) is [table_text $kits]"
    }
    foreach {output edge mine} [dict get $ours outputs] {kit_output kit_edge kits} [dict get $theirs outputs] {
        if {($mine eq "zero") != ($kits eq "zero")} {
            egwatt::fail "written pin $output, related_pin $pin: the $edge edge is [table_text $mine], the kit's ($file) is [table_text $kits]"
        }
    }
}

proc egwatt::check::table_text {table} {
    switch -- $table {
        none    { return "not written" }
        zero    { return "0" }
        default { return "a table" }
    }
}

# energy that a booking charges at a slew and load
proc egwatt::check::charge {booking slew load} {
    set total 0.0
    set table [dict get $booking pin]
    if {$table ni {none zero}} {
        set total [egwatt::interp::linear [dict get $table index] [dict get $table values] $slew]
    }
    foreach {output edge table} [dict get $booking outputs] {
        if {$table ne "zero"} {
            set total [expr {$total + [lookup $table $slew $load]}]
        }
    }
    return $total
}

# Written slews and loads of an item. An arc item (every event switches
# an output) takes the grid of its first written output table. A held
# item takes the slews of its first written edge and, where an event of
# it switches an output, the first load of that output's table, at which
# Egwatt's held groups are measured.
proc egwatt::check::item_grid {name verdict bookings} {
    set outputs {}
    foreach booking $bookings {
        foreach {output edge table} [dict get $booking outputs] {
            if {$table ne "zero"} { lappend outputs $table }
        }
    }
    if {$verdict eq "arc"} {
        if {[llength $outputs] == 0} {
            egwatt::fail "written cell books no output table for $name"
        }
        set table [lindex $outputs 0]
        return [list [dict get $table index_1] [dict get $table index_2]]
    }
    set loads [expr {[llength $outputs] > 0 ? [list [lindex [dict get [lindex $outputs 0] index_2] 0]] : {{}}}]
    foreach booking $bookings {
        set table [dict get $booking pin]
        if {$table ni {none zero}} {
            return [list [dict get $table index] $loads]
        }
    }
    egwatt::fail "written cell books no held table for $name"
}

# Rows of the events compared alone and of the cycles, split into arc
# (every event of the item switches an output) and held, with the
# items in row order as {name count} and the events not compared.
proc egwatt::check::event_rows {kit_cell file cell cell_group} {
    set compared [compared_events $cell]
    set items {}
    foreach event [dict get $compared alone] {
        lappend items [list "[dict get $event pin] [dict get $event edge] from [state_when $event]" 1 [list $event]]
    }
    foreach cycle [dict get $compared cycles] {
        set events [dict get $cycle events]
        set steps [lmap event $events {string cat [dict get $event pin] " " [dict get $event edge]}]
        lappend items [list "[join $steps { then }] from [state_when [lindex $events 0]]" 0 $events]
    }

    set apart [lmap event [dict get $compared apart] {
        string cat [dict get $event pin] " " [dict get $event edge] " from " [state_when $event]
    }]
    array set rows {arc {} held {}}
    array set names {arc {} held {}}
    foreach item $items {
        lassign $item name alone events
        set ours {}
        set theirs {}
        set verdict arc
        foreach event $events {
            set held [expr {[dict get $event kind] eq "held"}]
            set mine [written_booking $cell_group $event [expr {$alone && $held}]]
            set kits [kit_booking $kit_cell $file $cell $event $held]
            if {$alone} {
                booked_alike $file $event $mine $kits
            }
            lappend ours $mine
            lappend theirs $kits
            if {$held} { set verdict held }
        }
        lassign [item_grid $name $verdict $ours] slews loads
        set count 0
        foreach slew $slews {
            foreach load $loads {
                set label [string trimright "$name [format %g $slew] [expr {$load eq {} ? {} : [format %g $load]}]"]
                set value 0.0
                set reference 0.0
                foreach mine $ours kits $theirs {
                    set value [expr {$value + [charge $mine $slew $load]}]
                    set reference [expr {$reference + [charge $kits $slew $load]}]
                }
                lappend rows($verdict) [list $label $value $reference]
                incr count
            }
        }
        lappend names($verdict) [list $name $count]
    }
    return [dict create rows [array get rows] items [array get names] apart $apart]
}

# leakage rows
proc egwatt::check::leakage_rows {kit_cell file cell_group} {
    set kit [kit_leakage $kit_cell $file]
    set rows {}
    foreach {when value} [written_leakage $cell_group] {
        set want [when_values $when]
        set match {}
        dict for {kit_when kit_value} $kit {
            if {[same_values [when_values $kit_when] $want]} { lappend match $kit_value }
        }
        if {[llength $match] != 1} {
            egwatt::fail "kit library $file has [llength $match] leakage states for when $when"
        }
        lappend rows [list $when $value [lindex $match 0]]
    }
    return $rows
}

# ----------------------------------------------------------------------
# Kit medians at a shipped corner
# ----------------------------------------------------------------------

# arc, held and leakage verdicts
proc egwatt::check::kit_medians {corner cell model cell_group} {
    variable kit_median_pct
    set file [dict get $corner header_file]
    set kit [kit_tables $corner [dict get $cell name]]
    kit_unmet $kit $file $cell
    set rows [event_rows $kit $file $cell $cell_group]
    set verdicts {}
    foreach key {arc held} name {"kit arc energy" "kit held energy"} {
        set verdict [median_verdict $name [dict get $rows rows $key] $kit_median_pct]
        dict set verdict items [dict get $rows items $key]
        dict set verdict apart [dict get $rows apart]
        lappend verdicts $verdict
    }
    lappend verdicts [median_verdict "kit leakage" [leakage_rows $kit $file $cell_group] $kit_median_pct]
    return $verdicts
}

# median verdict
proc egwatt::check::median_verdict {name rows bound_pct} {
    set verdict [compare $name $rows Inf Inf]
    dict set verdict pass [expr {[dict get $verdict median] <= $bound_pct}]
    dict set verdict bound "median $bound_pct %"
    return $verdict
}

# histogram in bins of 10 %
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

# median and worst error of each item compared
proc egwatt::check::item_lines {result} {
    set rows [dict get $result rows]
    set lines [list [format "  %-58s %7s %8s %8s" item entries median worst]]
    set first 0
    foreach item [dict get $result items] {
        lassign $item name count
        set percents [lmap row [lrange $rows $first [expr {$first + $count - 1}]] {dict get $row percent}]
        lappend lines [format "  %-58s %7d %7.1f%% %7.1f%%" $name $count [median $percents] \
                           [tcl::mathfunc::max {*}$percents]]
        incr first $count
    }
    return $lines
}

proc egwatt::check::write_histogram {corner cell medians} {
    set lines [list "Kit medians of $cell at $corner, from the run of make check that wrote build/lib/egwatt_$corner.lib." \
                   "Each energy is the one that each library charges under its own booking. Egwatt books an event" \
                   "whole on VDD, and the kit splits it about evenly between VDD and VSS, so the kit's entry is twice" \
                   "its VDD group. Events that the two libraries book in different places are compared as cycles," \
                   "each library's charge summed over the cycle. Leakage leaves through both rails, and the kit's" \
                   "entry is its VDD and VSS groups summed." ""]
    set apart {}
    foreach result $medians {
        lappend lines "[dict get $result name]: [llength [dict get $result rows]] entries, median error [format %.1f [dict get $result median]] %, bound [dict get $result bound]"
        lappend lines {*}[histogram $result] ""
        if {[dict exists $result items]} {
            lappend lines {*}[item_lines $result] ""
            set apart [dict get $result apart]
        }
    }
    if {[llength $apart] > 0} {
        lappend lines "Events from an armed state outside the cycles, not compared:" {*}[lmap name $apart {string cat "  " $name}] ""
    }
    egwatt::write_atomic [file join $egwatt::build reports kit_median_${corner}_$cell.txt] "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Gate leakage: operating points of a plain kit gate against the kit's
# leakage tables at a shipped corner
# ----------------------------------------------------------------------

# shipped RVT library of the gate
proc egwatt::check::gate_library {corner cell_name} {
    if {![regexp {^7nm_(TT|SS|FF)$} [dict get $corner model] -> process]} {
        egwatt::fail "gate leakage: no shipped library is known for model '[dict get $corner model]'"
    }
    set pattern [file join [egwatt::platform_dir] lib NLDM asap7sc7p5t_*_RVT_${process}_nldm_*.lib*]
    set found {}
    foreach file [lsort [glob -nocomplain $pattern]] {
        set text [egwatt::lib::read_file $file]
        if {[egwatt::lib::cell_text $text $cell_name] ne ""} {
            lappend found $file $text
        }
    }
    if {[llength $found] != 2} {
        egwatt::fail "gate leakage: [expr {[llength $found] / 2}] kit libraries matching $pattern hold $cell_name, expected one"
    }
    lassign $found file text
    shipped_at $file $text $corner
    return [list $file $text]
}

# library at the corner
proc egwatt::check::shipped_at {file text corner} {
    set conditions [library_conditions $file $text]
    if {abs([dict get $conditions nom_voltage] - [dict get $corner vdd]) > 1e-6 ||
        abs([dict get $conditions nom_temperature] - [dict get $corner temp]) > 1e-6} {
        egwatt::fail "gate leakage: $file is shipped at [dict get $conditions nom_voltage] V and [dict get $conditions nom_temperature] C, not at [dict get $corner name]"
    }
}

# nominal supply and temperature
proc egwatt::check::library_conditions {file text} {
    if {[regexp -indices -- {\n\s*cell\s*\(} $text range]} {
        set text "[string range $text 0 [lindex $range 0]]\n\}\n"
    }
    if {[catch {egwatt::lib::parse $text $file} groups]} {
        egwatt::fail "kit library $groups"
    }
    set library [lindex $groups 0]
    set conditions [dict create]
    foreach key {nom_voltage nom_temperature} {
        set value [egwatt::lib::attr $library $key ""]
        if {![string is double -strict $value]} {
            egwatt::fail "kit library $file: $key is '$value'"
        }
        dict set conditions $key [expr {double($value)}]
    }
    return $conditions
}

# gate as a cell
proc egwatt::check::gate_cell {cell_name kit_cell file ports} {
    set inputs {}
    set function {}
    foreach pin [egwatt::lib::children $kit_cell pin] {
        set name [lindex [dict get $pin args] 0]
        switch -- [egwatt::lib::attr $pin direction ""] {
            input   { lappend inputs $name }
            output  { lappend function $name [egwatt::lib::attr $pin function] }
            default { egwatt::fail "kit library $file: pin $name of $cell_name is neither input nor output" }
        }
    }
    set named [concat VDD VSS $inputs [dict keys $function]]
    if {[lsort $named] ne [lsort $ports]} {
        egwatt::fail "gate leakage: $cell_name has ports {$ports} in the kit netlist and pins {$named} in $file"
    }
    if {[llength $inputs] == 0 || [llength $function] == 0} {
        egwatt::fail "gate leakage: $cell_name in $file has no input or no output"
    }
    return [dict create name $cell_name pins $ports inputs $inputs \
                outputs [dict keys $function] function $function]
}

# ports from the kit netlist
proc egwatt::check::netlist_ports {cell_name} {
    set netlist [egwatt::kit_netlist]
    if {![file readable $netlist]} {
        egwatt::fail "kit netlist $netlist is missing"
    }
    set channel [open $netlist r]
    set ports ""
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest] && $name eq $cell_name} {
            set ports [regexp -all -inline {\S+} $rest]
            break
        }
    }
    close $channel
    if {$ports eq ""} {
        egwatt::fail "gate leakage: $cell_name is not in the kit netlist $netlist"
    }
    return $ports
}

# input states with outputs
proc egwatt::check::gate_states {cell} {
    set pins [concat [dict get $cell inputs] [dict get $cell outputs]]
    set states {}
    foreach levels [egwatt::logic::combinations [dict get $cell inputs]] {
        set values $levels
        foreach {output expression} [dict get $cell function] {
            dict set values $output [egwatt::logic::evaluate $expression $levels]
        }
        lappend states [dict create \
            label [join [lmap pin $pins {string cat $pin [dict get $values $pin]}] _] \
            when [egwatt::logic::when $pins $values] values $values]
    }
    return $states
}

# operating points and holds
proc egwatt::check::gate_session {corner cell netlist} {
    variable gate_hold_ns
    variable gate_hold_step_ns
    set vdd [dict get $corner vdd]
    set run_dir [file join $egwatt::build runs [dict get $cell name] [dict get $corner name] gate_leakage]
    file mkdir $run_dir
    set fields [egwatt::deck_fields $corner $cell $netlist]
    # A gate settles to one operating point, so no node voltages are seeded.
    set nodes gate.ns
    egwatt::write_atomic [file join $run_dir $nodes] "* no node voltages: a gate has one operating point\n"
    set inputs [list [dict get $corner model_file] $netlist [file join $run_dir $nodes]]
    set printed [concat i(vdd) i(vss) \
                     [lmap pin [dict get $cell inputs] {string cat "i(v[string tolower $pin])"}] \
                     [lmap pin [dict get $cell outputs] {string cat "v([string tolower $pin])"}]]
    set terms [list "v(vdd)*i(vdd)"]
    foreach pin [dict get $cell inputs] {
        set name [string tolower $pin]
        lappend terms "v($name)*i(v$name)"
    }
    set step [format %g $gate_hold_step_ns]
    set hold [list "tran ${step}n [format %g $gate_hold_ns]n 0 ${step}n" \
                  "let supplied = -([join $terms { + }])" \
                  "meas tran hold avg supplied from=[format %g [expr {$gate_hold_ns / 2}]]n to=[format %g $gate_hold_ns]n"]
    set lines {}
    foreach state [gate_states $cell] {
        set sources [lmap pin [dict get $cell inputs] {
            format "v%s %s 0 %.6g" [string tolower $pin] $pin [expr {[dict get $state values $pin] ? $vdd : 0.0}]
        }]
        set state_fields [dict merge $fields [dict create WHEN [dict get $state when] \
                              INPUTS [join $sources \n] NODES $nodes]]
        set deck [string tolower "[dict get $state label]_op.sp"]
        egwatt::write_atomic [file join $run_dir $deck] [egwatt::render_deck leakage_op.sp $state_fields]
        lappend inputs [file join $run_dir $deck]
        lappend lines "echo \"point = [dict get $state label]\"" "source $deck" "op" \
            "print [join $printed]" {*}$hold "remcirc" "destroy all"
    }
    dict set fields STATES [join $lines \n]
    return [egwatt::run_deck gate_leakage [egwatt::render_deck gate_leakage.sp $fields] $run_dir $inputs]
}

# power per state
proc egwatt::check::gate_power {corner cell record} {
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    set result [dict create]
    foreach state [gate_states $cell] {
        set label [dict get $state label]
        set value [list egwatt::measure::value $record $label]
        foreach pin [dict get $cell outputs] {
            set voltage [{*}$value v([string tolower $pin])]
            set rail [expr {[dict get $state values $pin] ? $vdd : 0.0}]
            if {abs($voltage - $rail) > 0.1 * $vdd} {
                egwatt::fail "gate leakage: $name state [dict get $state when]: $pin is at $voltage V, not at its rail of $rail V"
            }
        }
        set levels [dict create vdd $vdd vss 0.0]
        foreach pin [dict get $cell inputs] {
            dict set levels v[string tolower $pin] [expr {[dict get $state values $pin] ? $vdd : 0.0}]
        }
        # BSIM-CMG in ngspice leaves up to 0.5 pA of the source currents
        # unbalanced (NAND2xp33 at TT), so the sum is reported, not checked.
        set total 0.0
        set balance 0.0
        dict for {source level} $levels {
            set current [{*}$value i($source)]
            set total [expr {$total - $level * $current}]
            set balance [expr {$balance + $current}]
        }
        dict set result [dict get $state when] [dict create values [dict get $state values] \
            total_pw [expr {1e12 * $total}] vdd_pw [expr {-1e12 * $vdd * [{*}$value i(vdd)]}] \
            balance_pa [expr {1e12 * $balance}] hold_pw [expr {1e12 * [{*}$value hold]}]]
    }
    return $result
}

# gate rows against the kit
proc egwatt::check::gate_compare {file measured kit_rails} {
    set rows {}
    set used {}
    dict for {when state} $measured {
        set match {}
        dict for {kit_when pair} $kit_rails {
            if {[same_values [when_values $kit_when] [dict get $state values]]} { lappend match $kit_when }
        }
        if {[llength $match] != 1} {
            egwatt::fail "kit library $file has [llength $match] leakage states for when $when"
        }
        set kit_when [lindex $match 0]
        lappend used $kit_when
        set pair [dict get $kit_rails $kit_when]
        set ours [dict get $state total_pw]
        set kit [expr {[dict get $pair VDD] + [dict get $pair VSS]}]
        if {!($ours > 0) || !($kit > 0)} {
            egwatt::fail "gate leakage: state $when has power $ours pW against the kit's $kit pW, not two positive powers"
        }
        lappend rows [list $when $ours [dict get $state hold_pw] [dict get $state vdd_pw] \
                          [dict get $pair VDD] [dict get $pair VSS] $kit \
                          [expr {100.0 * ($kit - $ours) / $kit}] [expr {100.0 * ($kit - $ours) / $ours}] \
                          [dict get $state balance_pa]]
    }
    foreach kit_when [dict keys $kit_rails] {
        if {$kit_when ni $used} {
            egwatt::fail "kit library $file: leakage state $kit_when meets no state of the cell"
        }
    }
    return $rows
}

# operating points against holds
proc egwatt::check::gate_hold {rows} {
    set pairs [lmap row $rows { lrange $row 0 2 }]
    return [compare "gate leakage against hold" $pairs $egwatt::leakage::check_pct $egwatt::leakage::check_pw]
}

proc egwatt::check::gate_table {cell_name corner_name file rows} {
    set columns "  %-16s %9s %9s %9s %9s %9s %9s %10s %9s %11s"
    set lines [list "$cell_name at $corner_name against [file tail $file]" \
                   [format $columns when ngspice hold "from VDD" "kit VDD" "kit VSS" "kit sum" "under kit" "kit over" "unbalanced"] \
                   [format $columns "" pW pW pW pW pW pW "% of kit" % pA]]
    set ours 0.0
    set kit 0.0
    foreach row $rows {
        lassign $row when total hold vdd kit_vdd kit_vss kit_sum under above balance
        lappend lines [format "  %-16s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %10.1f %9.1f %11.3f" \
                           $when $total $hold $vdd $kit_vdd $kit_vss $kit_sum $under $above $balance]
        set ours [expr {$ours + $total}]
        set kit [expr {$kit + $kit_sum}]
    }
    set count [llength $rows]
    lappend lines [format "  %-16s %9.3f %9s %9s %9s %9s %9.3f %10.1f %9.1f" mean [expr {$ours / $count}] "" "" "" "" \
                       [expr {$kit / $count}] [expr {100.0 * ($kit - $ours) / $kit}] [expr {100.0 * ($kit - $ours) / $ours}]]
    return $lines
}

# gate-leakage command
proc egwatt::check::gate_leakage {cell_name corner_name} {
    set corner [egwatt::corner $corner_name]
    lassign [gate_library $corner $cell_name] file text
    set kit_cell [kit_cell $file $text $cell_name]
    set cell [gate_cell $cell_name $kit_cell $file [netlist_ports $cell_name]]
    set netlist [egwatt::prepare_netlist $cell_name]
    set record [gate_session $corner $cell $netlist]
    set rows [gate_compare $file [gate_power $corner $cell $record] [kit_leakage_rails $kit_cell $file]]
    set verdict [gate_hold $rows]
    set lines [gate_table $cell_name $corner_name $file $rows]
    lappend lines [report_line $verdict]
    set text "[join $lines \n]\n"
    egwatt::write_atomic [file join $egwatt::build reports kit_gate_leakage_${corner_name}_$cell_name.txt] $text
    puts -nonewline $text
    if {![dict get $verdict pass]} {
        egwatt::fail "gate leakage of $cell_name at $corner_name missed its hold"
    }
    return $rows
}
