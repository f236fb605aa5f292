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
    variable corner_sets [dict create]
    variable cell_sets [dict create]
    variable synopses [dict create]
}

# ----------------------------------------------------------------------
# Errors and option parsing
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

# Options are matched by exact name, and every flag is set to 0 or 1. A key
# takes the next word even when it begins with a dash (-temp -40). No
# egwatt command takes a positional word, so one fails here and the
# arguments variable is always left empty.
proc egwatt::parse_key_args {command arguments_var keys_var keys flags_var flags} {
    upvar 1 $arguments_var arguments $keys_var key_values $flags_var flag_values
    unset -nocomplain key_values flag_values
    array set key_values {}
    array set flag_values {}
    foreach flag $flags { set flag_values($flag) 0 }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![regexp {^-[A-Za-z]} $word]} {
            fail "$command: unexpected argument '$word'"
        }
        if {$word in $keys} {
            if {[llength $arguments] == 0} {
                fail "$command: $word needs a value"
            }
            if {[info exists key_values($word)]} {
                fail "$command: $word is given twice"
            }
            set arguments [lassign $arguments key_values($word)]
        } elseif {$word in $flags} {
            set flag_values($word) 1
        } else {
            fail "$command: unknown option $word"
        }
    }
}

proc egwatt::need {command keys_var names} {
    upvar 1 $keys_var key_values
    foreach name $names {
        if {![info exists key_values($name)]} {
            fail "$command: $name is required"
        }
    }
}

# ----------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------

proc egwatt::check_float {what value} {
    if {![string is double -strict $value]} {
        fail "$what '$value' is not a number"
    }
}

proc egwatt::check_positive_float {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what '$value' is not a positive number"
    }
}

# ----------------------------------------------------------------------
# Cells, corners and their sets
# ----------------------------------------------------------------------

# A named set of cells or corners (kind cell or corner), each member
# defined before the set, none twice; place is the file and line of the
# call.
proc egwatt::define_set {kind name members place} {
    variable ${kind}s
    variable ${kind}_sets
    set known [set ${kind}s]
    if {[llength $members] == 0} {
        fail "$place: $kind set $name is empty"
    }
    foreach member $members {
        if {![dict exists $known $member]} {
            fail "$place: $kind set $name names $kind '$member', which is not defined"
        }
    }
    if {[llength [lsort -unique $members]] != [llength $members]} {
        fail "$place: $kind set $name names a $kind twice"
    }
    dict set ${kind}_sets $name $members
    return $name
}

# The entry of a name in one of the tables cells, corners, cell_sets or
# corner_sets; an unknown name fails with the names defined.
proc egwatt::defined {table what name} {
    variable $table
    set entries [set $table]
    if {![dict exists $entries $name]} {
        fail "unknown $what '$name' (defined: [join [dict keys $entries] {, }])"
    }
    return [dict get $entries $name]
}

# ----------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------

# Rows of one kind of signoff/pending (KIND:PART/PART...  reason) as key
# -> reason. accept is a command prefix called with the key and its parts
# that returns what is wrong with the row, or nothing.
proc egwatt::pending_rows {path kind shape count accept} {
    if {![file readable $path]} {
        fail "pending list $path is missing"
    }
    set pattern "^($kind:[join [lrepeat $count {[^/\s]+}] /])(?:\\s+(.*))?\$"
    set rows [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {![string match $kind:* $line]} { continue }
        if {![regexp $pattern $line -> key reason]} {
            fail "$path:$number: $kind row '$line' is not '$shape'"
        }
        if {$reason eq ""} {
            fail "$path:$number: $kind row $key gives no reason"
        }
        set problem [{*}$accept $key [split [string range $key [string length $kind:] end] /]]
        if {$problem ne ""} {
            fail "$path:$number: $problem"
        }
        if {[dict exists $rows $key]} {
            fail "$path:$number: $kind row $key appears twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

# ----------------------------------------------------------------------
# Synopses and help
# ----------------------------------------------------------------------

# Records the synopsis of a user command and exports it, so that a
# script can import every user command with namespace import egwatt::*.
proc egwatt::define_cmd_args {name synopsis} {
    variable synopses
    dict set synopses $name $synopsis
    namespace export $name
}

egwatt::define_cmd_args help {?COMMAND?}
proc egwatt::help {args} {
    variable synopses
    if {[llength $args] > 1} {
        fail "help: wants at most one command name"
    }
    if {[llength $args] == 1} {
        set name [lindex $args 0]
        if {![dict exists $synopses $name]} {
            fail "help: unknown command '$name' (commands: [join [lsort [dict keys $synopses]] {, }])"
        }
        return "$name [dict get $synopses $name]"
    }
    set width [tcl::mathfunc::max {*}[lmap name [dict keys $synopses] {string length $name}]]
    set lines [lmap name [lsort [dict keys $synopses]] {
        format "%-*s  %s" $width $name [dict get $synopses $name]
    }]
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Command files
# ----------------------------------------------------------------------

# Runs a user's command file at global level with every user command
# imported. The script finds its words in argv and argc and its own path
# in argv0, as tclsh gives them. An error is raised again with the file
# and line of the failing command in front.
proc egwatt::run_script {path arguments} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: command file is missing or unreadable"
    }
    namespace eval :: { namespace import ::egwatt::* }
    set ::argv0 $path
    set ::argv $arguments
    set ::argc [llength $arguments]
    if {[catch {uplevel #0 [list source $path]} message options] == 1} {
        set place [script_place [dict get $options -errorinfo]]
        if {$place eq ""} {
            # return -code error at the top of a file leaves no line in the trace
            set message "$path: $message"
        } elseif {![placed $message $place]} {
            set message "$place: $message"
        }
        return -code error -errorcode [list EGWATT $message] \
            -errorinfo [dict get $options -errorinfo] $message
    }
}

# File and line of the failing command, from the innermost (file F line N)
# entry of an error trace. Tcl counts a line in the body of a loop from the
# loop's first line, and the loop's own line from the top of the file, so
# the two are added.
proc egwatt::script_place {trace} {
    set lines [split $trace \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {![regexp {^    \(file "(.*)" line (\d+)\)$} [lindex $lines $index] -> file line]} {
            continue
        }
        for {set above [expr {$index - 1}]} {$above >= 0} {incr above -1} {
            if {![regexp {^    \((.*)\)$} [lindex $lines $above] -> context]} {
                continue
            }
            if {![regexp {^"[^"]+" body line (\d+)$} $context -> offset]} {
                break
            }
            incr line [expr {$offset - 1}]
        }
        return "$file:$line"
    }
    return ""
}

# A message from define_corner or define_cell already begins with the
# file and line of its call, taken from info frame, and is kept as it is.
proc egwatt::placed {message place} {
    regexp {^(.*):\d+$} $place -> file
    if {![regexp {^([^:]+):\d+: } $message -> message_file]} {
        return 0
    }
    return [expr {[file normalize $message_file] eq [file normalize $file]}]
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
    charged path block cost
} {
    source [file join $egwatt::home $part.tcl]
}
unset part

package provide egwatt 0.1
