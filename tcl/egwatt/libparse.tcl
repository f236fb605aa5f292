# ----------------------------------------------------------------------
# libparse.tcl      Liberty reader into nested group dicts
# ----------------------------------------------------------------------

namespace eval egwatt::lib {}

# A group is a dict: type, args, attrs (name -> value, last wins),
# complex (list of {name args}), groups (list of groups), line.

proc egwatt::lib::tokenize {text file} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\[ \t]*\r?\n|[A-Za-z0-9_.+\-!*'&|^]+|[(){}:;,]|\S}
    set tokens {}
    foreach range [regexp -all -indices -inline -- $pattern $text] {
        lassign $range first last
        set token [string range $text $first $last]
        set lead [string range $token 0 1]
        if {$lead eq "/*" || [string index $token 0] eq "\\"} {
            continue
        }
        lappend tokens $token $first
    }
    return $tokens
}

# Line of an offset, by bisection over the newline offsets of the text
# being parsed.
proc egwatt::lib::line_of {text offset} {
    variable newlines
    variable newlines_of
    if {![info exists newlines_of] || $newlines_of ne [string length $text]} {
        set newlines {}
        foreach range [regexp -all -indices -inline "\n" $text] {
            lappend newlines [lindex $range 0]
        }
        set newlines_of [string length $text]
    }
    set low 0
    set high [llength $newlines]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $newlines $middle] < $offset} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return [expr {$low + 1}]
}

proc egwatt::lib::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Parse a whole text; returns the list of top-level groups.
proc egwatt::lib::parse {text {file "(text)"}} {
    variable tokens
    variable position
    variable source
    variable sourcefile
    variable newlines_of
    unset -nocomplain newlines_of
    set tokens [tokenize $text $file]
    set position 0
    set source $text
    set sourcefile $file
    set groups {}
    while {$position < [llength $tokens]} {
        set item [parse_statement]
        if {[dict get $item kind] ne "group"} {
            fail "expected a group at top level"
        }
        lappend groups [dict get $item group]
    }
    return $groups
}

proc egwatt::lib::fail {message} {
    variable tokens
    variable position
    variable source
    variable sourcefile
    set offset [string length $source]
    if {$position < [llength $tokens]} {
        set offset [lindex $tokens [expr {$position + 1}]]
    }
    error "$sourcefile:[line_of $source $offset]: $message" {} [list EGWATT LIBERTY]
}

proc egwatt::lib::peek {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} { return "" }
    return [lindex $tokens $position]
}

proc egwatt::lib::next {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        fail "unexpected end of file"
    }
    set token [lindex $tokens $position]
    incr position 2
    return $token
}

proc egwatt::lib::expect {want} {
    set token [next]
    if {$token ne $want} {
        incr egwatt::lib::position -2
        fail "expected '$want', found '$token'"
    }
}

proc egwatt::lib::parse_statement {} {
    variable tokens
    variable position
    variable source
    set offset [lindex $tokens [expr {$position + 1}]]
    set name [next]
    if {![regexp {^[A-Za-z_]} $name]} {
        incr position -2
        fail "expected a name, found '$name'"
    }
    set token [next]

    # simple attribute, ended by a semicolon or by the end of its line
    # (the kit's INVBUF library writes its areas without the semicolon)
    if {$token eq ":"} {
        set line [line_of $source $offset]
        set value {}
        while {[peek] ne ";" && [peek] ne "\}" && [peek] ne "" &&
               [line_of $source [lindex $tokens [expr {$position + 1}]]] == $line} {
            lappend value [unquote [next]]
        }
        if {[peek] eq ";"} { next }
        if {[llength $value] == 0} {
            incr position -2
            fail "attribute '$name' has no value"
        }
        return [dict create kind simple name $name value [join $value " "]]
    }

    # complex attribute or group
    if {$token ne "("} {
        incr position -2
        fail "expected ':' or '(' after '$name', found '$token'"
    }
    set args {}
    while {[peek] ne ")"} {
        set token [next]
        if {$token eq ","} { continue }
        lappend args [unquote $token]
    }
    next
    if {[peek] eq "\{"} {
        next
        set group [dict create type $name args $args attrs {} complex {} \
                       groups {} line [line_of $source $offset]]
        while {[peek] ne "\}"} {
            if {[peek] eq ""} { fail "group '$name' is not closed" }
            set item [parse_statement]
            switch -- [dict get $item kind] {
                simple  { dict set group attrs [dict get $item name] [dict get $item value] }
                complex { dict lappend group complex [list [dict get $item name] [dict get $item args]] }
                group   { dict lappend group groups [dict get $item group] }
            }
        }
        next
        return [dict create kind group group $group]
    }
    if {[peek] eq ";"} { next }
    return [dict create kind complex name $name args $args]
}

# ----------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------

proc egwatt::lib::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} { lappend found $child }
    }
    return $found
}

proc egwatt::lib::child {group type name} {
    foreach child [children $group $type] {
        if {[lindex [dict get $child args] 0] eq $name} { return $child }
    }
    return {}
}

proc egwatt::lib::first {group type} {
    return [lindex [children $group $type] 0]
}

proc egwatt::lib::attr {group name {fallback __none__}} {
    if {[dict exists $group attrs $name]} {
        return [dict get $group attrs $name]
    }
    if {$fallback ne "__none__"} { return $fallback }
    error "line [dict get $group line]: [dict get $group type] ([join [dict get $group args] ,]) has no attribute '$name'" \
        {} [list EGWATT LIBERTY]
}

proc egwatt::lib::complex_args {group name} {
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} { return [lindex $entry 1] }
    }
    return {}
}

# Numbers of a table group: index_1, index_2 and values as a list of rows.
proc egwatt::lib::table {group} {
    set result [dict create]
    foreach key {index_1 index_2} {
        set text [join [complex_args $group $key] ","]
        if {$text ne ""} {
            dict set result $key [numbers $text]
        }
    }
    set rows {}
    foreach row [complex_args $group values] {
        lappend rows [numbers $row]
    }
    if {[llength $rows] == 0} {
        error "line [dict get $group line]: table [dict get $group type] has no values" {} [list EGWATT LIBERTY]
    }
    dict set result values $rows
    return $result
}

proc egwatt::lib::numbers {text} {
    set list {}
    foreach item [split $text ","] {
        set item [string trim $item]
        if {$item eq ""} { continue }
        if {![string is double -strict $item]} {
            error "not a number: '$item'" {} [list EGWATT LIBERTY]
        }
        lappend list [expr {double($item)}]
    }
    return $list
}

# Text of one cell group, cut out by brace matching so that a large
# library need not be parsed whole.
proc egwatt::lib::cell_text {text cell} {
    set pattern "cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices -- $pattern $text range]} {
        return ""
    }
    set start [lindex $range 0]
    set depth 0
    set length [string length $text]
    for {set i [lindex $range 1]} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text $start $i]
            }
        }
    }
    return ""
}

proc egwatt::lib::read_file {path} {
    if {![file readable $path]} {
        error "$path: cannot read Liberty file" {} [list EGWATT LIBERTY]
    }
    if {[string match *.gz $path]} {
        set channel [open "|gzip -dc [list $path]" r]
    } else {
        set channel [open $path r]
    }
    set text [read $channel]
    close $channel
    return $text
}
