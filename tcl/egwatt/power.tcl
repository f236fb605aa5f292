# ----------------------------------------------------------------------
# power.tcl      internal energy convention and window rule
# ----------------------------------------------------------------------

namespace eval egwatt::power {
    # window rule
    variable open_before_ps  10.0
    variable growth          1.5
    variable extensions      4
    variable close_relative  0.002
    variable close_absolute  0.001
    # settled: mean net VDD current over an extension, share of the peak,
    # and the extension's energy, share of the event
    variable settle_share    0.001
    variable settle_energy   0.01
}

# Window lengths from the opening: the base window and its extensions,
# with one more so that the last extension can be tested.
proc egwatt::power::window_lengths {base_ps} {
    variable growth
    variable extensions
    set lengths {}
    for {set k 0} {$k <= $extensions + 1} {incr k} {
        lappend lengths [expr {$base_ps * pow($growth, $k)}]
    }
    return $lengths
}

# Base window: the input ramp, with room for the output to settle
# into its load (about 4 ps a fF for an x1 output at TT).
proc egwatt::power::base_window {slew_ps load_ff} {
    variable open_before_ps
    return [expr {$open_before_ps + $slew_ps / 0.8 + 100.0 + 24.0 * $load_ff}]
}

# Leakage energy (fJ) over a window [open, close] in ps, with the state
# before the event up to the input's 50 % point and the state after it
# from there on. Leakage in pW.
proc egwatt::power::leakage_energy {open_ps close_ps half_ps before_pw after_pw} {
    if {$half_ps < $open_ps || $half_ps > $close_ps} {
        egwatt::fail "input 50 % point $half_ps ps lies outside the window $open_ps to $close_ps ps"
    }
    # pW x ps = 1e-24 J = 1e-9 fJ
    return [expr {1e-9 * ($before_pw * ($half_ps - $open_ps) + $after_pw * ($close_ps - $half_ps))}]
}

# Applies the window rule to energies (fJ, leakage already taken off)
# at the window lengths of window_lengths. Returns the index of the
# closing window; a window that does not close is an error.
proc egwatt::power::closing_window {energies bench {settled {}}} {
    return [dict get [close_window $energies $bench $settled] index]
}

# The window closes at the first length for which the next one changes
# the energy by less than the relative or absolute bound (converged),
# or for which the next extension is flagged in settled (the supply
# current has settled into a slow tail). Returns index and reason.
proc egwatt::power::close_window {energies bench {settled {}} {arc 0}} {
    variable close_relative
    variable close_absolute
    variable extensions
    if {[llength $energies] < 2} {
        egwatt::fail "$bench: window rule needs at least two windows, got [llength $energies]"
    }
    for {set k 0} {$k <= $extensions && $k + 1 < [llength $energies]} {incr k} {
        set here [lindex $energies $k]
        set longer [lindex $energies [expr {$k + 1}]]
        foreach value [list $here $longer] {
            if {![string is double -strict $value]} {
                egwatt::fail "$bench: window energy '$value' is not a number"
            }
        }
        set bound [expr {max($close_relative * abs($here), $close_absolute)}]
        if {abs($longer - $here) < $bound} {
            if {!$arc || $close_relative * abs($here) >= $close_absolute} {
                return [dict create index $k reason converged]
            }

            # An arc that converges only under the absolute floor is read
            # at the longest window. Four more extensions under the floor
            # could leave up to 0.004 fJ beyond the closing window, and the
            # GCLK rise of ICGx1 (0.066 fJ after the load's C V^2) gains
            # about 0.0004 fJ at every one.
            set longest [expr {$extensions + 1}]
            if {[llength $energies] > $longest} {
                return [dict create index $longest reason floor]
            }
            egwatt::fail "$bench: energy window did not close after [llength $energies] windows (converged under the floor, read at the longest)"
        }
        if {[lindex $settled $k] eq "1"} {
            return [dict create index $k reason settled]
        }
    }

    # A held event whose energy grows by a nearly constant amount at each
    # extension never meets either rule when its net energy is small (the
    # ICGx1 gated CLK rise at 320 ps returns 0.13 fJ net of 0.31 fJ moved
    # and gains 0.002 fJ an extension). Its window closes at the last
    # extension once that extension moves the energy by less than the
    # halving test's bound, which is the resolution of the step itself.
    set last [expr {min($extensions, [llength $energies] - 2)}]
    if {[llength $settled] > 0 && $last == $extensions &&
        abs([lindex $energies [expr {$last + 1}]] - [lindex $energies $last]) < $egwatt::bench::step_energy_fj} {
        return [dict create index $last reason tail]
    }
    egwatt::fail "$bench: energy window did not close after $k windows"
}

# Settled flags of the extensions: the mean net VDD current over each
# extension (energy change over supply and extension length) lies under
# settle_share of the peak VDD current, and the extension changes the
# energy by less than settle_energy of it. Energies in fJ, lengths in
# ps, peak in mA.
proc egwatt::power::settled_extensions {energies lengths vdd peak_ma} {
    variable settle_share
    variable settle_energy
    set flags {}
    for {set k 0} {$k + 1 < [llength $energies]} {incr k} {
        set here [lindex $energies $k]
        set change [expr {[lindex $energies [expr {$k + 1}]] - $here}]
        set span [expr {[lindex $lengths [expr {$k + 1}]] - [lindex $lengths $k]}]
        # fJ / (V ps) = mA
        set current [expr {abs($change) / ($vdd * $span)}]
        lappend flags [expr {$current < $settle_share * abs($peak_ma) && abs($change) < $settle_energy * abs($here)}]
    }
    return $flags
}

# Internal energy of one event (fJ): VDD energy less leakage less the
# load's C V^2 when the output rises.
proc egwatt::power::internal_energy {vdd_energy leakage_energy load_ff vdd output_rises} {
    set energy [expr {$vdd_energy - $leakage_energy}]
    if {$output_rises} {
        set energy [expr {$energy - $load_ff * $vdd * $vdd}]
    }
    return $energy
}

# The window rule on a current trace: times in ps and VDD currents in
# mA (drawn from the supply is positive), with leakage in pW before and
# after the input's 50 % point. Used on synthetic traces by the tests.
proc egwatt::power::trace_energy {times currents vdd open_ps half_ps base_ps before_pw after_pw} {
    set energies {}
    set lengths [window_lengths $base_ps]
    foreach length $lengths {
        set close [expr {$open_ps + $length}]
        set charge [integrate $times $currents $open_ps $close]
        # mA x ps = 1e-15 C, times V = fJ
        set energy [expr {$vdd * $charge - [leakage_energy $open_ps $close $half_ps $before_pw $after_pw]}]
        lappend energies $energy
    }
    set peak 0.0
    foreach current $currents { set peak [expr {max($peak, abs($current))}] }
    set close [close_window $energies "trace" [settled_extensions $energies $lengths $vdd $peak]]
    set k [dict get $close index]
    return [dict create energy [lindex $energies $k] window [lindex $lengths $k] index $k \
                reason [dict get $close reason] energies $energies]
}

# Trapezoidal integral of a piecewise linear trace between two times.
proc egwatt::power::integrate {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        egwatt::fail "trace needs equal lists of at least two points"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        egwatt::fail "integral from $from to $to lies outside the trace"
    }
    set total 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} { continue }
        set y0 [lindex $values [expr {$i - 1}]]
        set y1 [lindex $values $i]
        set ya [expr {$y0 + ($y1 - $y0) * ($a - $t0) / ($t1 - $t0)}]
        set yb [expr {$y0 + ($y1 - $y0) * ($b - $t0) / ($t1 - $t0)}]
        set total [expr {$total + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return $total
}
