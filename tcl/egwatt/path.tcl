# ----------------------------------------------------------------------
# path.tcl      Yosys mapping, OpenSTA link and timed path checks
# ----------------------------------------------------------------------

namespace eval egwatt::path {
    # timed path conditions, shared by OpenSTA and ngspice
    variable wire_ff       3.0
    variable clock_slew_ps 20.0
    variable period_ps     400.0
    variable limit_pct     10.0

    # Timed path blocks of blocks/, one netlist each. Every instance
    # starts in a stored state with the clock low. The first clock rise
    # makes every QN fall, the data input moves a quarter period after
    # the clock falls, and the second rise makes every QN rise. Each
    # report runs once for each edge at its end, and each figure is the
    # arrival at one pin of a report, counted from the clock port.
    # Levels are sampled with the clock low, before the first rise and
    # after each rise.
    variable blocks {
        dff_path {
            start   {u1 {CLK 0 D 1 QN 1} u2 {CLK 0 D 1 QN 1}}
            inputs  {d {1 0}}
            wires   {n1}
            reports {{data u1/CLK u2/D}}
            figures {{data u2/D}}
            levels  {n1 {1 0 1} q {1 0 1}}
        }
        gated_path {
            start   {g {ENA 1 SE 0 CLK 0 GCLK 0} u1 {CLK 0 D 1 QN 1} u2 {CLK 0 D 1 QN 1}}
            inputs  {d {1 0} ena 1 se 0}
            wires   {n1 gclk q}
            reports {{data u1/CLK u2/D} {launch u2/CLK q}}
            figures {{data u2/D} {launch u2/CLK} {launch u2/QN}}
            levels  {n1 {1 0 1} q {1 0 1} gclk {0 0 0}}
        }
    }

    # clock rise of the run at which each edge at a report's end happens
    variable edge_rise {fall 1 rise 2}

    # Mapped designs of synth/, with the written cells that each must
    # hold and the clock gate that clockgate must insert.
    variable synth_designs {
        bank {
            gate  {}
            cells {DFFHQNx1_ASAP7_75t_R 4}
        }
        clock_gated_bank {
            gate  ICGx1_ASAP7_75t_R
            cells {DFFHQNx1_ASAP7_75t_R 4 ICGx1_ASAP7_75t_R 1}
        }
    }

    # ABC runs scorr on the purely combinational logic that Yosys hands
    # it and always notes that, so this one warning is expected.
    variable yosys_allowed {
        {^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$}
    }
}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

proc egwatt::path::written_library {corner} {
    return [file join $egwatt::build lib egwatt_$corner.lib]
}

# The kit's combinational RVT libraries of the corner's process.
proc egwatt::path::kit_libraries {corner} {
    set model [dict get [egwatt::corner $corner] model]
    if {![regexp {^7nm_(TT|SS|FF)$} $model -> process]} {
        egwatt::fail "corner $corner: no kit combinational library is known for model '$model'"
    }
    set folder [file join [egwatt::platform_dir] lib NLDM]
    set libraries {}
    foreach name [list \
        asap7sc7p5t_SIMPLE_RVT_${process}_nldm_211120.lib.gz \
        asap7sc7p5t_INVBUF_RVT_${process}_nldm_220122.lib.gz] {
        set path [file join $folder $name]
        if {![file readable $path]} {
            egwatt::fail "corner $corner: kit library $path is missing"
        }
        lappend libraries $path
    }
    return $libraries
}

proc egwatt::path::need_file {what path} {
    if {![file readable $path]} {
        egwatt::fail "$what $path is missing"
    }
}

# Runs a tool with all its output in a log file. A non-zero exit is an
# error quoting the log's error lines, or its last lines if none.
proc egwatt::path::run_tool {tool log command {allowed {}}} {
    file mkdir [file dirname $log]
    set status [catch {exec {*}$command >& $log} message]
    if {$status != 0} {
        set lines {}
        if {[file exists $log]} {
            set text [egwatt::read_text $log]
            set lines [lrange [complaints $text $allowed] 0 4]
            if {[llength $lines] == 0} {
                set lines [lrange [split [string trimright $text] "\n"] end-4 end]
            }
        }
        egwatt::fail "$tool failed ($log): $message\n[join $lines \n]"
    }
    return [egwatt::read_text $log]
}

# Warning and error lines of a tool log, less the allowed patterns.
proc egwatt::path::complaints {text {allowed {}}} {
    set found {}
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {![regexp -nocase {\m(warning|error)\M} $line]} { continue }
        set expected 0
        foreach pattern $allowed {
            if {[regexp -- $pattern $line]} {
                set expected 1
                break
            }
        }
        if {!$expected} { lappend found $line }
    }
    return $found
}

# A Tcl script that sets the named variables and sources a script.
proc egwatt::path::driver {path variables script} {
    set text ""
    dict for {name value} $variables {
        append text [list set $name $value] "\n"
    }
    append text [list source $script] "\n"
    egwatt::write_atomic $path $text
    return $path
}

# Runs an OpenSTA script in a folder with the variables set, and
# returns its output; any warning or error is an error naming what.
proc egwatt::path::run_sta {what folder variables script} {
    need_file "OpenSTA script" $script
    set driver [driver [file join $folder sta_run.tcl] $variables $script]
    set log [file join $folder sta.log]
    set text [run_tool sta $log [list sta -no_init -no_splash -exit $driver]]
    set found [complaints $text]
    if {[llength $found] > 0} {
        egwatt::fail "sta $what ($log): [join $found {; }]"
    }
    return $text
}

# ----------------------------------------------------------------------
# OpenSTA power reports
# ----------------------------------------------------------------------

# Reads one pin line that the power scripts print for an instance
# ("activity INST/PIN density duty origin", "slew INST/PIN rise fall")
# into the result; returns 0 for any other line.
proc egwatt::path::pin_line {line instance result_var where} {
    upvar 1 $result_var result
    set number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    if {[regexp "^activity $instance/(\\S+) ($number) ($number) (\\S+)\$" $line -> pin density duty origin]} {
        if {[dict exists $result activity $pin]} {
            egwatt::fail "$where: activity of $pin appears twice"
        }
        dict set result activity $pin [dict create density $density duty $duty origin $origin]
        return 1
    }
    if {[regexp "^slew $instance/(\\S+) ($number) ($number)\$" $line -> pin rise fall]} {
        if {[dict exists $result slew $pin]} {
            egwatt::fail "$where: slew of $pin appears twice"
        }
        dict set result slew $pin [dict create rise $rise fall $fall]
        return 1
    }
    return 0
}

# Reads one line of report_power -instances into the result, in the
# order header, units, rule, row; returns 0 for any other line.
proc egwatt::path::power_line {line instance result_var where} {
    upvar 1 $result_var result
    set number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set header [expr {[dict exists $result power_header] ? [dict get $result power_header] : 0}]
    if {[regexp {^\s*Internal\s+Switching\s+Leakage\s+Total$} $line]} {
        if {$header != 0} { egwatt::fail "$where: power table starts twice" }
        dict set result power_header 1
    } elseif {[regexp {^\s*Power\s+Power\s+Power\s+Power \(Watts\)$} $line]} {
        if {$header != 1} { egwatt::fail "$where: power units out of place" }
        dict set result power_header 2
    } elseif {[regexp {^-+$} $line]} {
        if {$header != 2} { egwatt::fail "$where: power rule out of place" }
        dict set result power_header 3
    } elseif {[regexp "^\\s*($number) ($number) ($number) ($number) $instance\$" \
                   $line -> internal switching leakage total]} {
        if {$header != 3} { egwatt::fail "$where: power row out of place" }
        if {[dict exists $result internal_w]} {
            egwatt::fail "$where: power of $instance appears twice"
        }
        foreach key {internal switching leakage total} {
            dict set result ${key}_w [set $key]
        }
    } else {
        return 0
    }
    return 1
}

# The power row must be there and its parts must add to its total.
proc egwatt::path::power_total {result instance where} {
    if {![dict exists $result internal_w]} {
        egwatt::fail "$where: no power row for $instance"
    }
    set sum [expr {[dict get $result internal_w] + [dict get $result switching_w] + [dict get $result leakage_w]}]
    set total [dict get $result total_w]
    if {abs($sum - $total) > 1e-5 * max(abs($total), 1e-15)} {
        egwatt::fail [format "%s: power parts add to %.6e W, the total is %s W" $where $sum $total]
    }
}

# ----------------------------------------------------------------------
# Yosys mapping and OpenSTA link
# ----------------------------------------------------------------------

# Every design of synth/ mapped onto the written library and linked.
proc egwatt::check_synth {corner {library ""}} {
    if {$library eq ""} { set library [path::written_library $corner] }
    set result [dict create corner $corner]
    dict for {design expected} $path::synth_designs {
        dict set result $design [path::map_design $corner $library $design $expected]
    }
    return $result
}

proc egwatt::path::map_design {corner library design expected} {
    variable yosys_allowed
    set root $egwatt::root
    set source [file join $root synth $design.v]
    set script [file join $root synth map.tcl]
    set link [file join $root sta link.tcl]
    set kit [kit_libraries $corner]
    foreach {what file} [list "written library" $library design $source \
                            "Yosys script" $script "OpenSTA script" $link] {
        need_file $what $file
    }
    set folder [file join $egwatt::build synth $corner $design]
    set netlist [file join $folder $design.v]
    file delete $netlist

    # mapping
    # ABC stalls under a long TMPDIR when TERM is unset, so Yosys is
    # given /tmp whatever the caller's setting.
    set options [expr {[dict get $expected gate] eq "" ? {} : {-clock_gate}}]
    set yosys_log [file join $folder yosys.log]
    set text [run_tool yosys $yosys_log [list env TMPDIR=/tmp yosys -c $script -- \
        {*}$options $source $design $library $netlist {*}$kit] $yosys_allowed]
    set found [complaints $text $yosys_allowed]
    if {[llength $found] > 0} {
        egwatt::fail "yosys $design at $corner ($yosys_log): [join $found {; }]"
    }
    set summary [yosys_summary $text $design $expected [written_cells $library] $yosys_log]
    need_file "mapped netlist" $netlist
    set gate [dict get $expected gate]
    if {$gate ne ""} {
        set test_pin [dict get [egwatt::cell $gate] attributes test_pin]
        tied_low [egwatt::read_text $netlist] $gate $test_pin \
            [dict get $expected cells $gate] $netlist
    }

    # link
    set driver [driver [file join $folder link_run.tcl] [dict create \
        written_liberty $library kit_liberty $kit netlist $netlist top $design] $link]
    set sta_log [file join $folder sta.log]
    set text [run_tool sta $sta_log [list sta -no_init -no_splash -exit $driver]]
    set found [complaints $text]
    if {[llength $found] > 0} {
        egwatt::fail "sta link $design at $corner ($sta_log): [join $found {; }]"
    }
    set summary [dict merge $summary [link_summary $text [dict get $expected cells] $sta_log]]
    dict set summary netlist $netlist
    return $summary
}

# Cell names of a Liberty file.
proc egwatt::path::written_cells {library} {
    need_file "written library" $library
    set names {}
    foreach {match name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)} \
                              [egwatt::read_text $library]] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        egwatt::fail "written library $library holds no cell"
    }
    return $names
}

# The clock gate that clockgate chose, the flops it converted and the
# cell counts of the last statistics in a Yosys log. The written cells
# must be exactly the expected ones, and no internal cell may be left.
proc egwatt::path::yosys_summary {text design expected written where} {
    set gate [dict get $expected gate]
    set cells [dict get $expected cells]

    # clock gate
    set selected {}
    foreach {match edge name} [regexp -all -inline -line \
            {^Selected (\S+) edge ICG \\?(\S+) from Liberty file$} $text] {
        lappend selected "$edge $name"
    }
    set converted [regexp -all -inline -line {^Converted (\S+) FFs\.$} $text]
    if {$gate eq ""} {
        if {[llength $selected] > 0 || [llength $converted] > 0} {
            egwatt::fail "$where: clockgate ran on $design, which has no clock gate"
        }
    } else {
        if {[llength $selected] == 0} {
            egwatt::fail "$where: clockgate selected no clock gate, expected rising $gate"
        }
        if {$selected ne [list "rising $gate"]} {
            egwatt::fail "$where: clockgate selected [join $selected {, }], expected rising $gate"
        }
        if {[llength $converted] != 2 || ![string is integer -strict [lindex $converted 1]]} {
            egwatt::fail "$where: no single count of converted flops"
        }
        set flops 0
        dict for {cell count} $cells {
            if {$cell ne $gate} { incr flops $count }
        }
        if {[lindex $converted 1] != $flops} {
            egwatt::fail "$where: clockgate converted [lindex $converted 1] flops, expected $flops"
        }
    }

    # last statistics
    set start [string last "Printing statistics." $text]
    if {$start < 0} {
        egwatt::fail "$where: no statistics"
    }
    set counts [dict create]
    set state header
    foreach line [lrange [split [string range $text $start end] "\n"] 1 end] {
        set line [string trimright $line]
        switch -- $state {
            header {
                if {[regexp {^=== (\S+) ===$} $line -> module]} {
                    if {$module ne $design} {
                        egwatt::fail "$where: statistics of module $module, expected $design"
                    }
                    set state counts
                }
            }
            counts {
                if {[regexp {^\s+\d+\s+\S+\s+cells$} $line]} { set state cells }
            }
            cells {
                if {$line eq ""} { break }
                if {![regexp {^\s+(\d+)\s+\S+\s+(\S+)$} $line -> count cell]} {
                    egwatt::fail "$where: cannot read statistics line '$line'"
                }
                if {[dict exists $counts $cell]} {
                    egwatt::fail "$where: cell $cell appears twice in the statistics"
                }
                dict set counts $cell $count
            }
        }
    }
    if {$state ne "cells" || [dict size $counts] == 0} {
        egwatt::fail "$where: no cell counts in the statistics"
    }
    set mapped [dict create]
    dict for {cell count} $counts {
        if {[string index $cell 0] eq "\$"} {
            egwatt::fail "$where: internal cell $cell left unmapped"
        }
        if {$cell in $written} { dict set mapped $cell $count }
    }
    check_cells "$where: mapped" $mapped $cells
    return [dict create gate $gate mapped $mapped]
}

# Each instance of the clock gate in a netlist that Yosys wrote must
# have its test pin tied to 0, and count instances must be found.
proc egwatt::path::tied_low {text gate pin count where} {
    set found 0
    foreach {match name body} [regexp -all -inline "\\m$gate\\s+(\\S+)\\s*\\((\[^;\]*)\\);" $text] {
        if {![regexp "\\.$pin\\(1'b0\\)" $body]} {
            egwatt::fail "$where: $gate $name has its $pin pin not tied to 0"
        }
        incr found
    }
    if {$found != $count} {
        egwatt::fail "$where: $found instances of $gate, expected $count"
    }
}

# The written cells found against the expected ones, name by name.
proc egwatt::path::check_cells {what found expected} {
    dict for {cell count} $found {
        if {![dict exists $expected $cell]} {
            egwatt::fail "$what: unexpected cell $cell ($count)"
        }
    }
    dict for {cell count} $expected {
        if {![dict exists $found $cell]} {
            egwatt::fail "$what: no $cell, expected $count"
        }
        if {[dict get $found $cell] != $count} {
            egwatt::fail "$what: [dict get $found $cell] $cell, expected $count"
        }
    }
}

# The counts and timed endpoint that link.tcl prints, checked against
# the written cells expected.
proc egwatt::path::link_summary {text expected where} {
    foreach key {library instances written} {
        if {[regexp -all -line "^$key \\S+\$" $text] != 1} {
            egwatt::fail "$where: no single '$key' line in the link report"
        }
        regexp -line "^$key (\\S+)\$" $text -> value
        dict set summary $key $value
    }
    set linked [dict create]
    set sum 0
    foreach line [split $text "\n"] {
        if {![string match "cell *" $line]} { continue }
        if {![regexp {^cell (\S+) ([0-9]+)$} $line -> cell count]} {
            egwatt::fail "$where: cannot read line '$line'"
        }
        if {[dict exists $linked $cell]} {
            egwatt::fail "$where: cell $cell appears twice in the link report"
        }
        dict set linked $cell $count
        incr sum $count
    }
    if {$sum != [dict get $summary written]} {
        egwatt::fail "$where: the cell lines add to $sum, the written library has [dict get $summary written] instances"
    }
    check_cells "$where: linked" $linked $expected
    dict set summary linked $linked
    set number {-?[0-9]+(?:\.[0-9]+)?}
    if {![regexp -line "^(\\S+) \\(\\S+\\)\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
            $text -> endpoint required arrival slack]} {
        egwatt::fail "$where: no timed endpoint in the link report"
    }
    if {$arrival <= 0} {
        egwatt::fail "$where: endpoint $endpoint has arrival $arrival"
    }
    dict set summary endpoint $endpoint
    dict set summary arrival_ps $arrival
    return $summary
}

# ----------------------------------------------------------------------
# Timed path: OpenSTA report
# ----------------------------------------------------------------------

proc egwatt::path::block {name} {
    variable blocks
    if {![dict exists $blocks $name]} {
        egwatt::fail "timed path: no block $name"
    }
    return [dict get $blocks $name]
}

# Reads the output of path.tcl: the instance lines, then one report for
# each edge of each of the reports ({NAME FROM TO} each). Returns the
# instances (name -> cell and pins, pin -> net) and, for each report
# and edge, its rows and origin (see parse_section). A line that is not
# understood, or a missing report, is an error.
proc egwatt::path::parse_report {text clock_slew reports} {
    set instances [dict create]
    set sections [dict create]
    set key ""
    foreach line [split $text "\n"] {
        if {[regexp {^report (\S+) (\S+)$} $line -> name edge]} {
            set key [list $name $edge]
            if {$edge ni {rise fall}} {
                egwatt::fail "timed path report: unknown edge '$edge'"
            }
            if {[dict exists $sections $key]} {
                egwatt::fail "timed path report: report $name $edge appears twice"
            }
            dict set sections $key {}
        } elseif {$key ne ""} {
            dict lappend sections $key $line
        } elseif {[string match "instance *" $line]} {
            if {[catch {llength $line} size] || $size < 3 || $size % 2 == 0} {
                egwatt::fail "timed path report: cannot read line '$line'"
            }
            set pins [lassign $line word instance cell]
            if {[dict exists $instances $instance]} {
                egwatt::fail "timed path report: instance $instance appears twice"
            }
            dict set instances $instance [dict create cell $cell pins $pins]
        } elseif {[string trim $line] ne ""} {
            egwatt::fail "timed path report: cannot read line '$line'"
        }
    }
    if {[dict size $instances] == 0} {
        egwatt::fail "timed path report: no instance lines"
    }
    set result [dict create instances $instances reports [dict create]]
    set names {}
    foreach report $reports {
        lassign $report name from to
        lappend names $name
        foreach edge {rise fall} {
            if {![dict exists $sections [list $name $edge]]} {
                egwatt::fail "timed path report: no report $name for the $edge edge"
            }
            dict set result reports $name $edge [parse_section "$name $edge" $edge \
                [dict get $sections [list $name $edge]] $clock_slew $from $to $instances]
        }
    }
    foreach key [dict keys $sections] {
        if {[lindex $key 0] ni $names} {
            egwatt::fail "timed path report: unexpected report [lindex $key 0]"
        }
    }
    return $result
}

# One report_checks path from the clock port, through the clock pin
# FROM, to TO. Rows up to FROM rise and rows after it carry the edge.
# Returns rows (pin -> direction cap slew time) and origin, the time at
# the clock port.
proc egwatt::path::parse_section {what edge lines clock_slew from to instances} {
    set where "timed path report, $what"
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set arrow [dict get {rise ^ fall v} $edge]
    set rows [dict create]
    set order {}
    set arrival ""
    set start ""
    set end ""
    foreach line $lines {
        set line [string trimright $line]
        if {[regexp {^Startpoint: (\S+) } $line -> start]} { continue }
        if {[regexp {^Endpoint: (\S+) } $line -> end]} { continue }
        if {[regexp {^(Path Group: \S+|Path Type: max)$} $line] ||
            [regexp {^\s*(Cap\s+)?Slew\s+Delay\s+Time\s+Description$} $line] ||
            [regexp {^-+$} $line] || $line eq ""} {
            continue
        }
        if {[regexp "^\\s*(?:$number\\s+)+clock (clk \\(rise edge\\)|source latency|network delay \\((ideal|propagated)\\))\$" $line]} {
            continue
        }
        if {[regexp "^\\s*($number)\\s+data arrival time\$" $line -> arrival]} {
            break
        }
        if {[regexp "^\\s*((?:$number\\s+){2,3}$number)\\s+(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\$" \
                $line -> values direction pin cell]} {
            if {[dict exists $rows $pin]} {
                egwatt::fail "$where: pin $pin appears twice"
            }
            if {[pin_cell $pin $instances] ne $cell} {
                egwatt::fail "$where: unexpected pin $pin ($cell) on the path"
            }
            set values [regexp -all -inline {\S+} $values]
            if {[llength $values] == 3} { set values [linsert $values 0 ""] }
            lassign $values cap slew delay time
            dict set rows $pin [dict create direction $direction cap $cap slew $slew time $time]
            lappend order $pin
            continue
        }
        egwatt::fail "$where: cannot read line '$line'"
    }
    if {$start ne [lindex [split $from /] 0]} {
        egwatt::fail "$where: no startpoint at [lindex [split $from /] 0]"
    }
    if {$end ne $to && $end ne [lindex [split $to /] 0]} {
        egwatt::fail "$where: no endpoint at $to"
    }
    if {$arrival eq ""} {
        egwatt::fail "$where: no data arrival time"
    }
    foreach pin [list clk $from $to] {
        if {![dict exists $rows $pin]} {
            egwatt::fail "$where: pin $pin is not on the path"
        }
    }
    if {[lindex $order 0] ne "clk"} {
        egwatt::fail "$where: the path starts at [lindex $order 0], not at the clock port"
    }
    set after 0
    foreach pin $order {
        set want [expr {$after ? $arrow : "^"}]
        if {[dict get $rows $pin direction] ne $want} {
            egwatt::fail "$where: $pin has edge [dict get $rows $pin direction], expected $want"
        }
        if {$pin eq $from} { set after 1 }
    }
    set slew [dict get $rows clk slew]
    if {abs($slew - $clock_slew) > 0.001 * max(1.0, abs($clock_slew))} {
        egwatt::fail "$where: clk slew is $slew, expected $clock_slew"
    }
    if {abs([dict get $rows $to time] - $arrival) > 0.001} {
        egwatt::fail "$where: $to time [dict get $rows $to time] differs from the arrival $arrival"
    }
    return [dict create rows $rows origin [dict get $rows clk time]]
}

# The cell of a report pin: an instance's cell, "in" for the clock port
# and "out" for any other port.
proc egwatt::path::pin_cell {pin instances} {
    if {$pin eq "clk"} { return in }
    lassign [split $pin /] instance name
    if {$name eq ""} { return out }
    if {![dict exists $instances $instance]} { return "" }
    if {![dict exists $instances $instance pins $name]} { return "" }
    return [dict get $instances $instance cell]
}

# Each figure {REPORT PIN} for both edges, labelled "REPORT EDGE PIN":
# the OpenSTA arrival counted from the clock port, with the pin's edge
# and slew.
proc egwatt::path::sta_figures {parsed figures} {
    set result [dict create]
    foreach figure $figures {
        lassign $figure report pin
        foreach edge {rise fall} {
            if {![dict exists $parsed reports $report $edge]} {
                egwatt::fail "timed path: figure $report $pin has no report"
            }
            set section [dict get $parsed reports $report $edge]
            if {![dict exists $section rows $pin]} {
                egwatt::fail "timed path report, $report $edge: pin $pin is not on the path"
            }
            set row [dict get $section rows $pin]
            dict set result "$report $edge $pin" [dict create \
                report $report edge $edge pin $pin \
                direction [dict get {^ rise v fall} [dict get $row direction]] \
                sta_ps [expr {[dict get $row time] - [dict get $section origin]}] \
                slew_ps [dict get $row slew]]
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Timed path: comparison
# ----------------------------------------------------------------------

# Figures are {LABEL {sta_ps S spice_ps P} ...}. Returns each with its
# error in percent of the ngspice delay, with worst and worst_pct
# beside them. A figure past the limit is an error naming it.
proc egwatt::path::compare {what figures limit} {
    if {[dict size $figures] == 0} {
        egwatt::fail "timed path $what: no figure to compare"
    }
    set result [dict create]
    set worst ""
    set worst_pct -1.0
    dict for {label figure} $figures {
        foreach key {sta_ps spice_ps} {
            if {![dict exists $figure $key] || ![string is double -strict [dict get $figure $key]]} {
                egwatt::fail "timed path $what, $label: $key is missing or not a number"
            }
        }
        set sta [dict get $figure sta_ps]
        set spice [dict get $figure spice_ps]
        if {$spice <= 0 || $sta <= 0} {
            egwatt::fail "timed path $what, $label: delays must be positive (OpenSTA $sta ps, ngspice $spice ps)"
        }
        set error [expr {100.0 * ($sta - $spice) / $spice}]
        dict set result $label [dict create sta_ps $sta spice_ps $spice error_pct $error]
        if {abs($error) > $worst_pct} {
            set worst $label
            set worst_pct [expr {abs($error)}]
        }
    }
    dict set result worst $worst
    dict set result worst_pct $worst_pct
    if {$worst_pct > $limit} {
        set figure [dict get $result $worst]
        egwatt::fail [format "timed path %s, %s: OpenSTA %.2f ps against ngspice %.2f ps, error %.2f %% over %g %%" \
            $what $worst [dict get $figure sta_ps] [dict get $figure spice_ps] [dict get $figure error_pct] $limit]
    }
    return $result
}

# ----------------------------------------------------------------------
# Timed path: ngspice block
# ----------------------------------------------------------------------

# Times in ps. Clock rise k starts at half a period plus k-1 periods.
# Windows and samples open an eighth of a period before each rise, with
# the clock low, and the last sample lies as far before the stop, where
# a third rise would start.
proc egwatt::path::timeline {} {
    variable period_ps
    variable clock_slew_ps
    set half [expr {$period_ps / 2.0}]
    set ramp [expr {$clock_slew_ps / 0.8}]
    set lead [expr {$period_ps / 8.0}]
    set samples [lmap k {0 1 2} { expr {$half + $k * $period_ps - $lead} }]
    return [dict create ramp $ramp half $half samples $samples \
        windows [lrange $samples 0 1] \
        move [expr {$half + 0.75 * $period_ps}] \
        stop [expr {$half + 2 * $period_ps}]]
}

# The ngspice instances of a block from the instances that OpenSTA
# linked: for each, its cell, its nets in the cell's pin order and its
# nets by lowercase pin. Every instance needs a start state, every net
# that an instance reads a driver, and every wire and sampled net must
# be a net of the block. Returns instances and drivers (net -> pin).
proc egwatt::path::block_nets {name instances} {
    set block [block $name]
    set where "timed path $name"
    set start [dict get $block start]
    if {[lsort [dict keys $instances]] ne [lsort [dict keys $start]]} {
        egwatt::fail "$where: OpenSTA links {[dict keys $instances]}, the start states name {[dict keys $start]}"
    }

    # instances
    set drivers [dict create clk clock]
    set readers [dict create]
    set result [dict create]
    dict for {instance entry} $instances {
        set cell [egwatt::cell [dict get $entry cell]]
        set linked [dict get $entry pins]
        foreach pin [dict keys $linked] {
            if {$pin ni [dict get $cell pins]} {
                egwatt::fail "$where: [dict get $cell name] has no pin $pin ($instance)"
            }
        }
        set nets [dict create vss 0 vdd vdd]
        set ports {}
        foreach pin [dict get $cell pins] {
            if {$pin eq "VSS"} { lappend ports 0; continue }
            if {$pin eq "VDD"} { lappend ports vdd; continue }
            if {![dict exists $linked $pin]} {
                egwatt::fail "$where: pin $instance/$pin has no net"
            }
            set net [string tolower [dict get $linked $pin]]
            dict set nets [string tolower $pin] $net
            lappend ports $net
            if {$pin in [dict get $cell outputs]} {
                dict set drivers $net $instance/$pin
            } else {
                dict set readers $net $instance/$pin
            }
        }
        dict set result $instance [dict create cell $cell ports $ports nets $nets \
                                       start [dict get $start $instance]]
    }

    # nets
    dict for {net levels} [dict get $block inputs] {
        if {![dict exists $readers $net]} {
            egwatt::fail "$where: input $net reaches no instance"
        }
        dict set drivers $net input
    }
    dict for {net pin} $readers {
        if {![dict exists $drivers $net]} {
            egwatt::fail "$where: net $net of $pin has no driver"
        }
    }
    foreach net [concat [dict get $block wires] [dict keys [dict get $block levels]]] {
        if {![dict exists $drivers $net]} {
            egwatt::fail "$where: $net is no net of the block"
        }
    }
    return [dict create instances $result drivers $drivers]
}

# Deck fields of a block from the instances that OpenSTA linked and the
# figures it reported; writes the block's seed file.
proc egwatt::path::spice_fields {corner_name name instances figures} {
    variable wire_ff
    variable period_ps
    variable edge_rise
    set block [block $name]
    set nets [block_nets $name $instances]
    set corner [egwatt::corner $corner_name]
    set vdd [dict get $corner vdd]
    set f egwatt::bench::format_number
    set times [timeline]
    set where "timed path $name"

    # instances and their seeds
    set netlists {}
    set lines {}
    set parts {}
    dict for {instance entry} [dict get $nets instances] {
        set cell [dict get $entry cell]
        set netlist [egwatt::prepare_netlist [dict get $cell name]]
        if {$netlist ni $netlists} { lappend netlists $netlist }
        lappend lines "X$instance [join [dict get $entry ports]] [dict get $cell name]"
        set file [egwatt::bench::state_nodeset $corner $cell $netlist [dict get $entry start]]
        lappend parts "$instance ([file tail $file])" \
            [egwatt::bench::instance_seeds [egwatt::read_text $file] $file $instance [dict get $entry nets]]
    }

    # sources
    set ramp [dict get $times ramp]
    set half [dict get $times half]
    set fixed [dict create 0 0.0 vdd $vdd clk 0.0]
    set sources [list [format "Vclk clk 0 PULSE(0 %s %sp %sp %sp %sp %sp)" $vdd \
        [$f $half] [$f $ramp] [$f $ramp] [$f [expr {$half - $ramp}]] [$f $period_ps]]]
    dict for {net levels} [dict get $block inputs] {
        set volts [lmap level $levels { expr {$level ? $vdd : 0.0} }]
        dict set fixed $net [lindex $volts 0]
        if {[llength $volts] == 1} {
            lappend sources "V$net $net 0 [lindex $volts 0]"
        } else {
            set move [dict get $times move]
            lappend sources [format "V%s %s 0 PWL(0 %s %sp %s %sp %s)" $net $net \
                [lindex $volts 0] [$f $move] [lindex $volts 0] [$f [expr {$move + $ramp}]] [lindex $volts 1]]
        }
    }

    # seeds
    set seeds [file join $egwatt::build runs path $corner_name $name.nodeset]
    set text [egwatt::bench::merge_seeds "timed path start" $parts $fixed $vdd]
    if {![file exists $seeds] || [egwatt::read_text $seeds] ne $text} {
        egwatt::write_atomic $seeds $text
    }

    # wires
    set wires [lmap net [dict get $block wires] { string cat "Cwire_$net $net 0 [$f $wire_ff]f" }]

    # measures
    set windows [dict get $times windows]
    set half_vdd [$f [expr {0.5 * $vdd}]]
    set measures {}
    set delays [dict create]
    set index 0
    dict for {label figure} $figures {
        lassign [split [dict get $figure pin] /] instance pin
        if {$pin eq ""} {
            set net $instance
        } elseif {[dict exists $instances $instance pins $pin]} {
            set net [string tolower [dict get $instances $instance pins $pin]]
        } else {
            egwatt::fail "$where: figure $label names no linked pin"
        }
        set window [$f [lindex $windows [expr {[dict get $edge_rise [dict get $figure edge]] - 1}]]]
        set cross [string toupper [dict get $figure direction]]
        lappend measures "meas tran delay$index TRIG v(clk) VAL=$half_vdd RISE=1 TD=${window}p TARG v($net) VAL=$half_vdd $cross=1 TD=${window}p"
        dict set delays $label delay$index
        incr index
    }
    set samples [dict get $times samples]
    set levels [dict create]
    set index 0
    dict for {net expected} [dict get $block levels] {
        if {[llength $expected] != [llength $samples]} {
            egwatt::fail "$where: net $net has [llength $expected] levels, expected [llength $samples]"
        }
        foreach time $samples k {0 1 2} {
            lappend measures "meas tran level${index}_$k find v($net) at=[$f $time]p"
        }
        dict set levels $net [list level$index $expected]
        incr index
    }
    set first [$f [lindex $samples 0]]
    lappend measures "meas tran clock_slew TRIG v(clk) VAL=[$f [expr {0.1 * $vdd}]] RISE=1 TD=${first}p TARG v(clk) VAL=[$f [expr {0.9 * $vdd}]] RISE=1 TD=${first}p"

    return [dict create \
        TOP       $name \
        CORNER    $corner_name \
        MODEL     [dict get $corner model_file] \
        NETLISTS  [join [lmap netlist $netlists { string cat ".include \"$netlist\"" }] "\n"] \
        NODESET   $seeds \
        OPTIONS   $egwatt::spice_options \
        TEMP      [dict get $corner temp] \
        VDD       $vdd \
        OSDI      [egwatt::osdi_file] \
        SOURCES   [join $sources "\n"] \
        INSTANCES [join $lines "\n"] \
        WIRES     [join $wires "\n"] \
        STEP      [$f $egwatt::default_step_ps] \
        STOP      [$f [dict get $times stop]] \
        MEASURES  [join $measures "\n"] \
        delays    $delays \
        levels    $levels \
        inputs    [concat $netlists [list [dict get $corner model_file] $seeds]]]
}

# ngspice delays (ps) of the figures of one block.
proc egwatt::path::spice_delays {corner_name name instances figures} {
    set fields [spice_fields $corner_name $name $instances $figures]
    set deck [egwatt::render_deck path.sp [dict remove $fields delays levels inputs]]
    set folder [file join $egwatt::build runs path $corner_name]
    set record [egwatt::run_deck path_${name}_$corner_name $deck $folder [dict get $fields inputs]]
    return [spice_figures $record $fields "timed path $name at $corner_name"]
}

# Delays (ps) of a block's record by figure label, once the clock slew
# is within 1 % and every sampled net within a tenth of the supply of
# its level.
proc egwatt::path::spice_figures {record fields where} {
    variable clock_slew_ps
    set value [list egwatt::measure::value $record path]
    set vdd [dict get $fields VDD]

    # clock slew
    set slew [expr {1e12 * [{*}$value clock_slew]}]
    if {abs($slew - $clock_slew_ps) > 0.01 * $clock_slew_ps} {
        egwatt::fail "$where: ngspice clock slew is [format %.3f $slew] ps, expected $clock_slew_ps ps"
    }

    # sampled levels
    set moments {"before the first clock rise" "after clock rise 1" "after clock rise 2"}
    dict for {net entry} [dict get $fields levels] {
        lassign $entry measure expected
        foreach level $expected k {0 1 2} {
            set volts [{*}$value ${measure}_$k]
            if {abs($volts - $level * $vdd) > 0.1 * $vdd} {
                egwatt::fail "$where: net $net is at [format %.4g $volts] V [lindex $moments $k], expected $level"
            }
        }
    }

    # delays
    set delays [dict create]
    dict for {label measure} [dict get $fields delays] {
        dict set delays $label [expr {1e12 * [{*}$value $measure]}]
    }
    return $delays
}

# ----------------------------------------------------------------------
# Timed path: runs
# ----------------------------------------------------------------------

proc egwatt::path::sta_report {corner library name} {
    variable period_ps
    variable clock_slew_ps
    variable wire_ff
    set block [block $name]
    set netlist [file join $egwatt::root blocks $name.v]
    need_file "block netlist" $netlist
    set reports [dict get $block reports]
    set text [run_sta "timed path $name at $corner" [file join $egwatt::build path $corner $name] \
        [dict create liberty $library netlist $netlist top $name period_ps $period_ps \
             clock_slew_ps $clock_slew_ps wire_ff $wire_ff wires [dict get $block wires] \
             reports $reports] \
        [file join $egwatt::root sta path.tcl]]
    return [parse_report $text $clock_slew_ps $reports]
}

# One block: OpenSTA against ngspice for every figure.
proc egwatt::path::check_block {corner library name} {
    set parsed [sta_report $corner $library $name]
    set figures [sta_figures $parsed [dict get [block $name] figures]]
    set delays [spice_delays $corner $name [dict get $parsed instances] $figures]
    dict for {label figure} $figures {
        dict set figures $label spice_ps [dict get $delays $label]
    }
    set result [compare $name $figures $egwatt::path::limit_pct]
    dict for {label figure} $figures {
        dict set result $label slew_ps [dict get $figure slew_ps]
    }
    return $result
}

# Every timed path block, or the named ones, at one corner.
proc egwatt::check_timed_path {corner library {names ""}} {
    egwatt::corner $corner
    path::need_file "written library" $library
    if {$names eq ""} { set names [dict keys $path::blocks] }
    set result [dict create corner $corner]
    foreach name $names {
        dict set result $name [path::check_block $corner $library $name]
    }
    return $result
}

# ----------------------------------------------------------------------
# Report lines
# ----------------------------------------------------------------------

# One aligned line a figure of check_timed_path's result.
proc egwatt::path::timed_lines {result} {
    set lines [list "timed paths at [dict get $result corner]"]
    lappend lines [format "%-11s %-7s %-5s %-8s %12s %12s %9s" block figure edge pin "OpenSTA ps" "ngspice ps" error]
    dict for {block figures} $result {
        if {$block eq "corner"} { continue }
        dict for {key figure} $figures {
            if {$key in {worst worst_pct}} { continue }
            lassign $key kind edge pin
            lappend lines [format "%-11s %-7s %-5s %-8s %12.3f %12.3f %8.3f%%" $block $kind $edge $pin \
                               [dict get $figure sta_ps] [dict get $figure spice_ps] [dict get $figure error_pct]]
        }
    }
    return $lines
}

# One line a mapped design of check_synth's result.
proc egwatt::path::synth_lines {result} {
    set lines [list "Yosys mapping and OpenSTA link at [dict get $result corner]"]
    dict for {design entry} $result {
        if {$design eq "corner"} { continue }
        set cells [join [lmap {cell count} [dict get $entry linked] {string cat "$count $cell"}] ", "]
        lappend lines [format "%-17s %3d instances, written cells linked: %s; worst arrival %.2f ps at %s" \
                           $design [dict get $entry instances] $cells [dict get $entry arrival_ps] [dict get $entry endpoint]]
    }
    return $lines
}
