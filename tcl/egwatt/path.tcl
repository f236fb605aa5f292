# ----------------------------------------------------------------------
# path.tcl      Yosys mapping, OpenSTA link and timed path checks
# ----------------------------------------------------------------------

namespace eval egwatt::path {
    # timed path conditions, shared by OpenSTA and ngspice
    variable cell          DFFHQNx1_ASAP7_75t_R
    variable top           dff_path
    variable wire_ff       3.0
    variable clock_slew_ps 20.0
    variable period_ps     400.0
    variable limit_pct     10.0

    # mapped design
    variable synth_top     bank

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

proc egwatt::check_synth {corner {library ""}} {
    variable root
    variable build
    set design [file join $root synth bank.v]
    set script [file join $root synth map.tcl]
    set link [file join $root sta link.tcl]
    if {$library eq ""} { set library [path::written_library $corner] }
    set kit [path::kit_libraries $corner]
    foreach {what file} [list "written library" $library design $design \
                            "Yosys script" $script "OpenSTA script" $link] {
        path::need_file $what $file
    }
    set folder [file join $build synth $corner]
    set netlist [file join $folder bank.v]
    file delete $netlist

    # mapping
    # ABC stalls under a long TMPDIR when TERM is unset, so Yosys is
    # given /tmp whatever the caller's setting.
    set yosys_log [file join $folder yosys.log]
    set text [path::run_tool yosys $yosys_log [list env TMPDIR=/tmp yosys \
        -c $script -- $design $path::synth_top $library $netlist {*}$kit] $path::yosys_allowed]
    set found [path::complaints $text $path::yosys_allowed]
    if {[llength $found] > 0} {
        egwatt::fail "yosys at $corner ($yosys_log): [join $found {; }]"
    }
    path::need_file "mapped netlist" $netlist
    set cell $path::cell
    set mapped [regexp -all -line "^\\s*$cell\\s" [egwatt::read_text $netlist]]
    if {$mapped == 0} {
        egwatt::fail "yosys at $corner: mapped netlist $netlist holds no $cell"
    }

    # link
    set driver [path::driver [file join $folder link_run.tcl] [dict create \
        written_liberty $library kit_liberty $kit netlist $netlist top $path::synth_top] $link]
    set sta_log [file join $folder sta.log]
    set text [path::run_tool sta $sta_log [list sta -no_init -no_splash -exit $driver]]
    set found [path::complaints $text]
    if {[llength $found] > 0} {
        egwatt::fail "sta link at $corner ($sta_log): [join $found {; }]"
    }
    set summary [path::link_summary $text $mapped $sta_log]
    dict set summary corner $corner
    dict set summary netlist $netlist
    return $summary
}

# The counts and timed endpoint that link.tcl prints, checked against
# the flops that Yosys wrote.
proc egwatt::path::link_summary {text mapped where} {
    foreach key {library instances flops} {
        if {[regexp -all -line "^$key \\S+\$" $text] != 1} {
            egwatt::fail "$where: no single '$key' line in the link report"
        }
        regexp -line "^$key (\\S+)\$" $text -> value
        dict set summary $key $value
    }
    if {[dict get $summary flops] != $mapped} {
        egwatt::fail "$where: [dict get $summary flops] instances link to the written library, the netlist has $mapped flops"
    }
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

# Reads the report_checks output of path.tcl into the arrival at u2/D,
# counted from u1/CLK, for each edge of u1/QN. Any line of an arrival
# part that is not understood, or a missing part, is an error.
proc egwatt::path::parse_report {text clock_slew} {
    set sections [dict create]
    set edge ""
    foreach line [split $text "\n"] {
        if {[regexp {^edge (\S+)$} $line -> edge]} {
            if {$edge ni {rise fall}} {
                egwatt::fail "timed path report: unknown edge '$edge'"
            }
            if {[dict exists $sections $edge]} {
                egwatt::fail "timed path report: edge $edge appears twice"
            }
            dict set sections $edge {}
        } elseif {$edge ne ""} {
            dict lappend sections $edge $line
        }
    }
    set result [dict create]
    foreach edge {rise fall} {
        if {![dict exists $sections $edge]} {
            egwatt::fail "timed path report: no report for the $edge edge"
        }
        dict set result $edge [parse_section $edge [dict get $sections $edge] $clock_slew]
    }
    return $result
}

proc egwatt::path::parse_section {edge lines clock_slew} {
    set where "timed path report, $edge edge"
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set arrow [dict get {rise ^ fall v} $edge]
    set rows [dict create]
    set arrival ""
    set start 0
    foreach line $lines {
        set line [string trimright $line]
        if {[regexp {^Startpoint: u1 } $line]} {
            set start 1
            continue
        }
        if {[regexp {^(Endpoint: u2[ /]|Path Group: |Path Type: max$)} $line] ||
            [regexp {^\s*(Cap\s+)?Slew\s+Delay\s+Time\s+Description$} $line] ||
            [regexp {^-+$} $line] || $line eq ""} {
            continue
        }
        if {[regexp "^\\s*(?:$number\\s+)+clock (clk \\(rise edge\\)|network delay \\((ideal|propagated)\\))\$" $line]} {
            continue
        }
        if {[regexp "^\\s*($number)\\s+data arrival time\$" $line -> arrival]} {
            break
        }
        if {[regexp "^\\s*((?:$number\\s+){2,3}$number)\\s+(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\$" \
                $line -> values direction pin cell]} {
            if {$pin ni {clk u1/CLK u1/QN u2/D}} {
                egwatt::fail "$where: unexpected pin $pin on the path"
            }
            if {[dict exists $rows $pin]} {
                egwatt::fail "$where: pin $pin appears twice"
            }
            set values [regexp -all -inline {\S+} $values]
            if {[llength $values] == 3} { set values [linsert $values 0 ""] }
            lassign $values cap slew delay time
            dict set rows $pin [dict create direction $direction cap $cap slew $slew time $time]
            continue
        }
        egwatt::fail "$where: cannot read line '$line'"
    }
    if {!$start} {
        egwatt::fail "$where: no startpoint at u1"
    }
    if {$arrival eq ""} {
        egwatt::fail "$where: no data arrival time"
    }
    foreach pin {u1/CLK u1/QN u2/D} {
        if {![dict exists $rows $pin]} {
            egwatt::fail "$where: pin $pin is not on the path"
        }
    }
    if {[dict get $rows u1/CLK direction] ne "^"} {
        egwatt::fail "$where: u1/CLK is not a rising edge"
    }
    foreach pin {u1/QN u2/D} {
        if {[dict get $rows $pin direction] ne $arrow} {
            egwatt::fail "$where: $pin has edge [dict get $rows $pin direction], expected $arrow"
        }
    }
    set slew [dict get $rows u1/CLK slew]
    if {abs($slew - $clock_slew) > 0.001 * max(1.0, abs($clock_slew))} {
        egwatt::fail "$where: u1/CLK slew is $slew, expected $clock_slew"
    }
    set load [dict get $rows u1/QN cap]
    if {$load eq ""} {
        egwatt::fail "$where: u1/QN has no load"
    }
    if {abs([dict get $rows u2/D time] - $arrival) > 0.001} {
        egwatt::fail "$where: u2/D time [dict get $rows u2/D time] differs from the arrival $arrival"
    }
    set delay [expr {$arrival - [dict get $rows u1/CLK time]}]
    return [dict create arrival_ps $delay load_ff $load slew_ps [dict get $rows u1/QN slew]]
}

# ----------------------------------------------------------------------
# Timed path: comparison
# ----------------------------------------------------------------------

# Figures are {EDGE {sta_ps S spice_ps P} ...}. Returns each edge with
# its error in percent of the ngspice delay, with worst_edge and
# worst_pct beside them. An edge past the limit is an error naming it.
proc egwatt::path::compare {figures limit} {
    if {[dict size $figures] == 0} {
        egwatt::fail "timed path: no edge to compare"
    }
    set result [dict create]
    set worst ""
    set worst_pct -1.0
    dict for {edge figure} $figures {
        foreach key {sta_ps spice_ps} {
            if {![dict exists $figure $key] || ![string is double -strict [dict get $figure $key]]} {
                egwatt::fail "timed path, $edge edge: $key is missing or not a number"
            }
        }
        set sta [dict get $figure sta_ps]
        set spice [dict get $figure spice_ps]
        if {$spice <= 0 || $sta <= 0} {
            egwatt::fail "timed path, $edge edge: delays must be positive (OpenSTA $sta ps, ngspice $spice ps)"
        }
        set error [expr {100.0 * ($sta - $spice) / $spice}]
        dict set result $edge [dict create sta_ps $sta spice_ps $spice error_pct $error]
        if {abs($error) > $worst_pct} {
            set worst $edge
            set worst_pct [expr {abs($error)}]
        }
    }
    dict set result worst_edge $worst
    dict set result worst_pct $worst_pct
    if {$worst_pct > $limit} {
        set figure [dict get $result $worst]
        egwatt::fail [format "timed path, %s edge: OpenSTA %.2f ps against ngspice %.2f ps, error %.2f %% over %g %%" \
            $worst [dict get $figure sta_ps] [dict get $figure spice_ps] [dict get $figure error_pct] $limit]
    }
    return $result
}

# ----------------------------------------------------------------------
# Timed path: runs
# ----------------------------------------------------------------------

proc egwatt::path::sta_arrivals {corner library} {
    variable top
    variable period_ps
    variable clock_slew_ps
    variable wire_ff
    set netlist [file join $egwatt::root blocks $top.v]
    need_file "block netlist" $netlist
    set text [run_sta "timed path at $corner" [file join $egwatt::build path $corner] [dict create \
        liberty $library netlist $netlist top $top period_ps $period_ps \
        clock_slew_ps $clock_slew_ps wire_ff $wire_ff] [file join $egwatt::root sta path.tcl]]
    return [parse_report $text $clock_slew_ps]
}

# Clock rises start at half a period and every period after. The first
# stores D high, the second makes QN rise and the third makes it fall.
# D moves a quarter period after each clock fall, clear of both edges.
proc egwatt::path::spice_fields {corner_name} {
    variable cell
    variable wire_ff
    variable clock_slew_ps
    variable period_ps
    set corner [egwatt::corner $corner_name]
    set cell_dict [egwatt::cell $cell]
    set netlist [egwatt::prepare_netlist $cell]
    set fields [egwatt::deck_fields $corner $cell_dict $netlist]

    set pins [dict get $cell_dict pins]
    if {[lsort $pins] ne [lsort {VSS VDD CLK D QN}]} {
        egwatt::fail "timed path: cell $cell has pins {$pins}, expected VSS VDD CLK D QN"
    }
    set first [dict create VSS 0 VDD vdd CLK clk D d QN n1]
    set second [dict create VSS 0 VDD vdd CLK clk D n1 QN q]
    dict set fields U1 [join [lmap pin $pins { dict get $first $pin }]]
    dict set fields U2 [join [lmap pin $pins { dict get $second $pin }]]

    set vdd [dict get $corner vdd]
    set ramp [expr {$clock_slew_ps / 0.8}]
    set half [expr {$period_ps / 2.0}]
    dict set fields WIRE $wire_ff
    dict set fields RAMP [format %.6g $ramp]
    dict set fields PERIOD [format %.6g $period_ps]
    dict set fields CLOCK_DELAY [format %.6g $half]
    dict set fields CLOCK_HIGH [format %.6g [expr {$half - $ramp}]]
    dict set fields DATA_FALL [format %.6g [expr {2.5 * $half}]]
    dict set fields DATA_FALL_END [format %.6g [expr {2.5 * $half + $ramp}]]
    dict set fields DATA_RISE [format %.6g [expr {4.5 * $half}]]
    dict set fields DATA_RISE_END [format %.6g [expr {4.5 * $half + $ramp}]]
    dict set fields RISE_WINDOW [format %.6g [expr {2.75 * $half}]]
    dict set fields FALL_WINDOW [format %.6g [expr {4.75 * $half}]]
    dict set fields STOP [format %.6g [expr {6 * $half}]]
    dict set fields STEP [format %.6g $egwatt::default_step_ps]
    dict set fields LOW [format %.6g [expr {0.1 * $vdd}]]
    dict set fields HALF [format %.6g [expr {0.5 * $vdd}]]
    dict set fields HIGH [format %.6g [expr {0.9 * $vdd}]]
    return $fields
}

proc egwatt::path::spice_delays {corner_name} {
    variable clock_slew_ps
    set fields [spice_fields $corner_name]
    set deck [egwatt::render_deck path.sp $fields]
    set folder [file join $egwatt::build runs path $corner_name]
    set inputs [list [dict get $fields NETLIST] [dict get $fields MODEL]]
    set record [egwatt::run_deck path_$corner_name $deck $folder $inputs]

    set slew [expr {1e12 * [egwatt::measure::value $record path clock_slew]}]
    if {abs($slew - $clock_slew_ps) > 0.01 * $clock_slew_ps} {
        egwatt::fail "timed path at $corner_name: ngspice clock slew is [format %.3f $slew] ps, expected $clock_slew_ps ps"
    }
    set delays [dict create]
    foreach edge {rise fall} {
        dict set delays $edge [expr {1e12 * [egwatt::measure::value $record path ${edge}_delay]}]
    }
    return $delays
}

# OpenSTA against ngspice for both edges of u1/QN.
proc egwatt::check_timed_path {corner library} {
    egwatt::corner $corner
    path::need_file "written library" $library
    set arrivals [path::sta_arrivals $corner $library]
    set delays [path::spice_delays $corner]
    set figures [dict create]
    foreach edge {rise fall} {
        dict set figures $edge [dict create \
            sta_ps [dict get $arrivals $edge arrival_ps] \
            spice_ps [dict get $delays $edge]]
    }
    set result [path::compare $figures $path::limit_pct]
    foreach edge {rise fall} {
        dict set result $edge load_ff [dict get $arrivals $edge load_ff]
    }
    dict set result corner $corner
    return $result
}
