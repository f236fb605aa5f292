# ----------------------------------------------------------------------
# egwatt.tcl      package egwatt, loads its parts
# ----------------------------------------------------------------------

package require Tcl 8.6
package require json
package require json::write
package require sha256

namespace eval egwatt {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable build [file join $root build]
    variable corners [dict create]
    variable cells [dict create]
}

# ----------------------------------------------------------------------
# Errors and argument parsing
# ----------------------------------------------------------------------

proc egwatt::fail {message} {
    return -code error -errorcode [list EGWATT $message] $message
}

# File and line of the innermost caller that was read from a file,
# for errors about a command in the corner file or cell list.
proc egwatt::caller_place {} {
    for {set level [info frame]} {$level > 0} {incr level -1} {
        set frame [info frame $level]
        if {[dict exists $frame file] && [dict exists $frame line] &&
            ![string match "[set egwatt::home]/*" [dict get $frame file]]} {
            return "[dict get $frame file]:[dict get $frame line]"
        }
    }
    return "(command line)"
}

# Keys take a value, flags do not; returns a dict of both.
proc egwatt::parse_args {command arguments keys flags} {
    set result [dict create]
    foreach flag $flags { dict set result $flag 0 }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        set name [string range $word 1 end]
        if {[string index $word 0] ne "-"} {
            fail "$command: unexpected argument '$word'"
        }
        if {$name in $keys} {
            if {[llength $arguments] == 0} {
                fail "$command: $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set result $name $value
        } elseif {$name in $flags} {
            dict set result $name 1
        } else {
            fail "$command: unknown option $word"
        }
    }
    return $result
}

proc egwatt::need {command options names} {
    foreach name $names {
        if {![dict exists $options $name]} {
            fail "$command: -$name is required"
        }
    }
}

proc egwatt::check_number {command name value} {
    if {![string is double -strict $value]} {
        fail "$command: -$name '$value' is not a number"
    }
}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

proc egwatt::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary name so that a killed run leaves no partial file.
proc egwatt::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.[pid].tmp"
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc egwatt::kit_dir {} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) asap7]
}

proc egwatt::platform_dir {} {
    if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
    return [file join $::env(FLOW_HOME) platforms asap7]
}

foreach part {
    libparse logic corner cell netlist interp deck session measure
    power bench leakage characterize liberty check kit
    charged path block
} {
    source [file join $egwatt::home $part.tcl]
}
unset part

package provide egwatt 0.1
