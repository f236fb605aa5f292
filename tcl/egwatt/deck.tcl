# ----------------------------------------------------------------------
# deck.tcl      SPICE deck template rendering
# ----------------------------------------------------------------------

namespace eval egwatt {
    # solver settings shared by benches, direct runs and signoff
    variable spice_options "klu method=gear"
    variable default_step_ps 1.0
}

proc egwatt::osdi_file {} {
    return [file join [kit_dir] models osdi bsimcmg.osdi]
}

# Substitutes @KEY@ fields; a field left over is an error.
proc egwatt::render_deck {template values} {
    variable root
    set path [file join $root decks $template]
    if {![file readable $path]} {
        fail "deck template $path is missing"
    }
    set text [read_text $path]
    set map {}
    dict for {key value} $values {
        lappend map "@$key@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text field]} {
        fail "deck template $template: field $field has no value"
    }
    return $text
}

# Fields every bench shares for a cell at a corner.
proc egwatt::deck_fields {corner cell netlist} {
    variable spice_options
    return [dict create \
        CELL      [dict get $cell name] \
        CORNER    [dict get $corner name] \
        MODEL     [dict get $corner model_file] \
        NETLIST   $netlist \
        OSDI      [osdi_file] \
        OPTIONS   $spice_options \
        TEMP      [dict get $corner temp] \
        VDD       [dict get $corner vdd] \
        PORTS     [dict get $cell pins]]
}
