# ----------------------------------------------------------------------
# liberty.tcl      Liberty writer and corner merge
# ----------------------------------------------------------------------

namespace eval egwatt::liberty {}

proc egwatt::liberty::number {value} {
    return [format %.6g $value]
}

proc egwatt::liberty::list_text {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc egwatt::liberty::table_text {indent type template index_1 index_2 rows} {
    set pad [string repeat " " $indent]
    set text "$pad$type ($template) \{\n"
    append text "$pad  index_1 ([list_text $index_1]);\n"
    if {[llength $index_2] > 0} {
        append text "$pad  index_2 ([list_text $index_2]);\n"
    }
    set lines [lmap row $rows {list_text $row}]
    append text "$pad  values ( \\\n$pad    [join $lines ", \\\n$pad    "] \\\n$pad  );\n"
    append text "$pad\}\n"
    return $text
}

# Cell area from the kit LEF: SIZE w BY h of its MACRO.
proc egwatt::liberty::lef_area {cell} {
    set lef [file join [egwatt::platform_dir] lef asap7sc7p5t_28_R_1x_220121a.lef]
    if {![file readable $lef]} {
        egwatt::fail "kit LEF $lef is missing"
    }
    set text [egwatt::read_text $lef]
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell" $text $start]
    if {$start < 0 || $end < 0 ||
        ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $start $end] -> width height]} {
        egwatt::fail "kit LEF $lef has no SIZE for $cell"
    }
    return [expr {$width * $height}]
}

# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

proc egwatt::liberty::header_text {corner library_name} {
    set header [dict get $corner header]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set text "library ($library_name) \{\n"
    append text "  comment : \"written by Egwatt from its own ngspice runs at [dict get $corner name]\";\n"
    append text "  delay_model : table_lookup;\n"
    append text "  capacitive_load_unit (1,ff);\n"
    append text "  current_unit : \"1mA\";\n"
    append text "  leakage_power_unit : \"1pW\";\n"
    append text "  time_unit : \"1ps\";\n"
    append text "  voltage_unit : \"1V\";\n"
    append text "  pulling_resistance_unit : \"1kohm\";\n"
    append text "  voltage_map (VDD, $vdd);\n"
    append text "  voltage_map (VSS, 0);\n"
    append text "  default_cell_leakage_power : 0;\n"
    append text "  default_fanout_load : 1;\n"
    append text "  default_max_transition : [number [lindex [dict get $header slews] end]];\n"
    append text "  default_output_pin_cap : 0;\n"
    foreach key {
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    } {
        append text "  $key : [number [dict get $header $key]];\n"
    }
    append text "  nom_process : 1;\n"
    append text "  nom_temperature : $temp;\n"
    append text "  nom_voltage : $vdd;\n"
    append text "  operating_conditions ([dict get $corner name]) \{\n"
    append text "    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  \}\n"
    append text "  default_operating_conditions : [dict get $corner name];\n"
    dict for {name template} [dict get $header templates] {
        if {$name ni {delay_template_7x7 power_template_7x7 passive_power_template_7x1}} {
            continue
        }
        append text "  [dict get $template type] ($name) \{\n"
        foreach key {variable_1 variable_2} {
            if {[dict exists $template $key]} {
                append text "    $key : [dict get $template $key];\n"
            }
        }
        foreach key {index_1 index_2} {
            if {[dict exists $template $key]} {
                append text "    $key ([list_text [dict get $template $key]]);\n"
            }
        }
        append text "  \}\n"
    }
    return $text
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc egwatt::liberty::pin_text {name body} {
    return "    pin ($name) \{\n$body    \}\n"
}

# Internal power groups of an input pin, one for each when. An edge
# that switches an output is written as 0, because its energy is on
# the output's arc, and so is an edge that no settled state of the when
# allows (a transparent latch's data edge from the other level). A when
# with no held edge gets no group.
proc egwatt::liberty::held_text {groups} {
    set text ""
    dict for {when edges} $groups {
        set held 0
        dict for {edge entry} $edges {
            if {$edge ni {rise fall}} {
                egwatt::fail "internal power group $when has an edge '$edge'"
            }
            if {[dict get $entry kind] eq "held"} { set held 1 }
        }
        if {!$held} { continue }
        append text "      internal_power () \{\n        when : \"$when\";\n        related_pg_pin : VDD;\n"
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                append text "        ${edge}_power (scalar) \{\n          values (\"0\");\n        \}\n"
                continue
            }
            set entry [dict get $edges $edge]
            if {[dict get $entry kind] eq "arc"} {
                append text "        ${edge}_power (scalar) \{\n          values (\"0\");\n        \}\n"
            } else {
                append text [table_text 8 ${edge}_power passive_power_template_7x1 \
                                 [dict get $entry slews] {} [list [dict get $entry energy]]]
            }
        }
        append text "      \}\n"
    }
    return $text
}

proc egwatt::liberty::cell_text {model} {
    set cell [egwatt::cell [dict get $model cell]]
    set name [dict get $cell name]
    lassign [dict get $cell state] stored stored_inverse
    set text "  cell ($name) \{\n"
    append text "    area : [number [lef_area $name]];\n"
    append text "    pg_pin (VDD) \{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    \}\n"
    append text "    pg_pin (VSS) \{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    \}\n"

    # leakage per when-state
    set leakage [dict get $model leakage]
    set total 0.0
    dict for {when state} $leakage {
        set total [expr {$total + [dict get $state total_pw]}]
    }
    append text "    cell_leakage_power : [number [expr {$total / [dict size $leakage]}]];\n"
    dict for {when state} $leakage {
        append text "    leakage_power () \{\n      when : \"$when\";\n"
        append text "      value : [number [dict get $state total_pw]];\n      related_pg_pin : VDD;\n    \}\n"
    }

    # storage
    set attributes [dict get $cell attributes]
    set kind [dict get $cell kind]
    set flags [dict create]
    switch -- $kind {
        ff {
            append text "    ff ($stored,$stored_inverse) \{\n"
            append text "      clocked_on : \"[dict get $attributes clocked_on]\";\n"
            append text "      next_state : \"[dict get $attributes next_state]\";\n    \}\n"
            set clock [dict get $attributes clocked_on]
            set timing_type [expr {[string index $clock 0] eq "!" ? "falling_edge" : "rising_edge"}]
            set timing_sense non_unate
        }
        clock_gate {
            # A latch group rather than the kit's statetable: OpenSTA 3.1
            # and Yosys 0.69 read both alike, and the latch group is the
            # form that the project's own logic and signoff's logic
            # check evaluate.
            set text [string map [list "    area :" "    clock_gating_integrated_cell : [dict get $attributes category];\n    area :"] $text]
            append text "    latch ($stored,$stored_inverse) \{\n"
            append text "      enable : \"[dict get $attributes enable]\";\n"
            append text "      data_in : \"[dict get $attributes data_in]\";\n    \}\n"
            set clock [dict get $attributes clock_pin]
            foreach role {enable_pin test_pin clock_pin out_pin} {
                dict set flags [dict get $attributes $role] clock_gate_$role
            }
            set timing_type combinational
            set timing_sense positive_unate
        }
        default {
            egwatt::fail "liberty: $name is a $kind cell, which the writer does not build"
        }
    }

    # inputs with their held-event power
    foreach pin [dict get $cell inputs] {
        set cap [dict get $model capacitance $pin]
        set rise [dict get $cap rise]
        set fall [dict get $cap fall]
        set body "      direction : input;\n"
        if {$pin eq $clock} { append body "      clock : true;\n" }
        if {[dict exists $flags $pin]} { append body "      [dict get $flags $pin] : true;\n" }
        append body "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append body "      capacitance : [number [expr {max($rise, $fall)}]];\n"
        append body "      rise_capacitance : [number $rise];\n"
        append body "      fall_capacitance : [number $fall];\n"
        if {[dict exists $model held $pin]} {
            append body [held_text [dict get $model held $pin]]
        }
        append text [pin_text $pin $body]
    }

    # output with its arc and internal power
    set arcs [dict get $model arcs]
    set related [dict get $arcs related]
    foreach {output expression} [dict get $cell function] {
        set slews [dict get $arcs slews]
        set loads [dict get $arcs loads]
        set body "      direction : output;\n      function : \"$expression\";\n"
        if {[dict exists $flags $output]} { append body "      [dict get $flags $output] : true;\n" }
        append body "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append body "      max_capacitance : [number [lindex $loads end]];\n"
        append body "      timing () \{\n        related_pin : \"$related\";\n"
        append body "        timing_sense : $timing_sense;\n        timing_type : $timing_type;\n"
        foreach {group edge field} {
            cell_rise rise delay  rise_transition rise slew
            cell_fall fall delay  fall_transition fall slew
        } {
            append body [table_text 8 $group delay_template_7x7 $slews $loads \
                             [dict get $arcs $edge $field]]
        }
        append body "      \}\n"
        append body "      internal_power () \{\n        related_pin : \"$related\";\n        related_pg_pin : VDD;\n"
        foreach {group edge} {rise_power rise fall_power fall} {
            append body [table_text 8 $group power_template_7x7 $slews $loads \
                             [dict get $arcs $edge energy]]
        }
        append body "      \}\n"
        append text [pin_text $output $body]
    }
    append text "  \}\n"
    return $text
}

# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

egwatt::define_cmd_args write_liberty {-cell CELL -corner CORNER -output FILE}
proc egwatt::write_liberty {args} {
    parse_key_args write_liberty args keys {-corner -cell -output} flags {}
    need write_liberty keys {-corner -cell -output}
    set corner [corner $keys(-corner)]
    set model [read_model $keys(-corner) $keys(-cell)]
    set text [liberty::header_text $corner "egwatt_[dict get $corner name]"]
    append text [liberty::cell_text $model]
    append text "\}\n"
    write_atomic $keys(-output) $text
    return $keys(-output)
}

egwatt::define_cmd_args merge_liberty {-corner CORNER -files FILES -output FILE}
# Merges the cell files of a corner under one header, cells by name.
proc egwatt::merge_liberty {args} {
    parse_key_args merge_liberty args keys {-corner -output -files} flags {}
    need merge_liberty keys {-corner -output -files}
    set corner [corner $keys(-corner)]
    set files [lsort $keys(-files)]
    if {[llength $files] == 0} {
        fail "merge_liberty: no cell files for [dict get $corner name]"
    }
    set text [liberty::header_text $corner "egwatt_[dict get $corner name]"]
    foreach file $files {
        set cell [file rootname [file tail $file]]
        set body [lib::cell_text [read_text $file] $cell]
        if {$body eq ""} {
            fail "merge_liberty: $file holds no cell $cell"
        }
        append text "  $body\n"
    }
    append text "\}\n"
    write_atomic $keys(-output) $text
    return $keys(-output)
}
