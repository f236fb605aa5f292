# ----------------------------------------------------------------------
# corner.tcl      corner definitions and shipped header reading
# ----------------------------------------------------------------------

namespace eval egwatt {
    # units the written numbers are scaled to
    variable expected_units {
        time_unit            1ps
        voltage_unit         1V
        current_unit         1mA
        leakage_power_unit   1pW
        capacitive_load_unit {1 ff}
    }
    variable header_keys {
        nom_voltage nom_temperature nom_process
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
}

# ----------------------------------------------------------------------
# define_corner
# ----------------------------------------------------------------------

egwatt::define_cmd_args define_corner {NAME -model MODEL -temp CELSIUS -supply VOLTS|-supply_factor FACTOR ?-header FILE?}
proc egwatt::define_corner {name args} {
    variable corners
    set place [caller_place]
    set keys_allowed {-model -temp -supply -supply_factor -header}
    if {[catch {parse_key_args define_corner args keys $keys_allowed flags {}} message]} {
        fail "$place: $message"
    }
    foreach key {-model -temp} {
        if {![info exists keys($key)]} {
            fail "$place: corner $name has no $key"
        }
    }
    if {[info exists keys(-supply)] == [info exists keys(-supply_factor)]} {
        fail "$place: corner $name needs exactly one of -supply and -supply_factor"
    }
    set model $keys(-model)
    set model_file [file join [kit_dir] models ngspice $model.pm]
    if {![file exists $model_file]} {
        fail "$place: corner $name names model '$model', which the kit does not have ($model_file)"
    }
    check_float "$place: corner $name: -temp" $keys(-temp)
    if {[info exists keys(-header)]} {
        set header_file $keys(-header)
    } else {
        set header_file [shipped_header $model $place]
    }
    if {[catch {read_header $header_file} header]} {
        fail "$place: corner $name: $header"
    }

    if {[info exists keys(-supply)]} {
        set supply $keys(-supply)
        check_positive_float "$place: corner $name: -supply" $supply
    } else {
        set factor $keys(-supply_factor)
        check_positive_float "$place: corner $name: -supply_factor" $factor
        set supply [expr {$factor * [dict get $header nom_voltage]}]
    }

    dict set corners $name [dict create \
        name $name model $model model_file $model_file \
        temp [expr {double($keys(-temp))}] \
        vdd [expr {double($supply)}] \
        header_file $header_file header $header place $place]
    return $name
}

proc egwatt::shipped_header {model place} {
    if {![regexp {^7nm_(TT|SS|FF)$} $model -> process]} {
        fail "$place: no shipped header is known for model '$model'"
    }
    set pattern [file join [platform_dir] lib NLDM asap7sc7p5t_SEQ_RVT_${process}_nldm_*.lib]
    set found [lsort [glob -nocomplain $pattern]]
    if {[llength $found] != 1} {
        fail "$place: expected one shipped header matching $pattern, found [llength $found]"
    }
    return [lindex $found 0]
}

# The kit ships a corner when its header's nominal conditions are the
# corner's own.
proc egwatt::shipped_corner {corner} {
    set header [dict get $corner header]
    return [expr {abs([dict get $header nom_voltage] - [dict get $corner vdd]) < 1e-6 &&
                  abs([dict get $header nom_temperature] - [dict get $corner temp]) < 1e-6}]
}

egwatt::define_cmd_args define_corner_set {NAME CORNERS}
# Named corner lists, such as the release and sample sets, each member
# a corner defined before the set.
proc egwatt::define_corner_set {name corner_names} {
    return [define_set corner $name $corner_names [caller_place]]
}

egwatt::define_cmd_args corner_set {NAME}
proc egwatt::corner_set {name} {
    return [defined corner_sets "corner set" $name]
}

egwatt::define_cmd_args corner {NAME}
proc egwatt::corner {name} {
    return [defined corners corner $name]
}

# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------

# Reads the library group of a shipped Liberty file up to its first
# cell: units, thresholds, nominal conditions and table templates.
proc egwatt::read_header {path} {
    variable expected_units
    variable header_keys
    if {![file readable $path]} {
        fail "$path: header file is missing or unreadable"
    }
    set text [lib::read_file $path]
    set cut [regexp -indices -- {\n\s*cell\s*\(} $text range]
    if {$cut} {
        set text "[string range $text 0 [lindex $range 0]]\n\}\n"
    }
    if {[catch {lib::parse $text $path} groups]} {
        fail $groups
    }
    set library [lindex $groups 0]
    if {[llength $groups] != 1 || [dict get $library type] ne "library"} {
        fail "$path:1: no library group"
    }
    set line [dict get $library line]

    set header [dict create file $path name [lindex [dict get $library args] 0]]
    foreach {key want} $expected_units {
        if {$key eq "capacitive_load_unit"} {
            set have [complex_unit $library]
        } else {
            set have [lib::attr $library $key ""]
        }
        if {$have eq ""} {
            fail "$path:$line: header has no $key"
        }
        if {[string tolower $have] ne [string tolower $want]} {
            fail "$path:$line: $key is '$have', expected '$want'"
        }
        dict set header units $key $have
    }
    foreach key $header_keys {
        set value [lib::attr $library $key ""]
        if {![string is double -strict $value]} {
            fail "$path:$line: header attribute $key is missing or not a number ('$value')"
        }
        dict set header $key [expr {double($value)}]
    }
    set templates [dict create]
    foreach type {lu_table_template power_lut_template} {
        foreach group [lib::children $library $type] {
            set template [dict create type $type]
            foreach key {variable_1 variable_2 index_1 index_2} {
                if {[dict exists $group attrs $key]} {
                    dict set template $key [dict get $group attrs $key]
                }
                set numbers [lib::complex_args $group $key]
                if {[llength $numbers] > 0} {
                    if {[catch {lib::numbers [join $numbers ,]} list]} {
                        fail "$path:[dict get $group line]: $key of [lindex [dict get $group args] 0]: $list"
                    }
                    dict set template $key $list
                }
            }
            dict set templates [lindex [dict get $group args] 0] $template
        }
    }
    foreach need {delay_template_7x7 constraint_template_7x7 power_template_7x7 passive_power_template_7x1} {
        if {![dict exists $templates $need index_1]} {
            fail "$path:$line: header has no template $need with index_1"
        }
    }
    dict set header templates $templates
    dict set header slews [dict get $templates delay_template_7x7 index_1]
    dict set header loads [dict get $templates delay_template_7x7 index_2]
    return $header
}

proc egwatt::complex_unit {library} {
    set args [lib::complex_args $library capacitive_load_unit]
    return [join $args " "]
}
