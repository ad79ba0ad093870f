# ----------------------------------------------------------------------------
# walked_state.tcl   Mirror adder arc from a switched side state
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A rising moves S falling in the state B&!CI, which B reaches by rising
# from all inputs low. The arc is taken at the first point of the grid.
set arc {
    cell   vusa_fa_mirror_1
    pin    A
    output S
    when   "B&!CI"
    side   B
    held   {CI 0}
    loaded {S CO}
}

# Time from the side input's edge to the measured edge (ns)
set lead 0.5

# Allowed difference from the Liberty: the larger of a share of the
# table's value and a fixed part (ns)
set allowed_share 0.05
set allowed_ns    0.002

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# First entry of the cell_fall and fall_transition tables of the timing
# group of output and pin with the given when, as a dict (ns)
proc liberty_entries {path cell output pin when} {
    set text [bench_cell_text walked_state $path $cell]
    set end  [string first "\n  cell (" $text 1]
    set text [string range $text 0 [expr {$end < 0 ? "end" : $end}]]
    set pin_start [string first "pin ($output)" $text]
    if {$pin_start < 0} {
        error "walked_state: $cell has no pin $output"
    }
    set pin_end [string first "pin (" $text [expr {$pin_start + 1}]]
    set text [string range $text $pin_start [expr {$pin_end < 0 ? "end" : $pin_end}]]
    set found {}
    foreach chunk [split [string map {"timing ()" \x01T "internal_power ()" \x01P} $text] \x01] {
        if {[string index $chunk 0] eq "T"
                && [regexp {related_pin : "([^"]*)";} $chunk -> related] && $related eq $pin
                && [regexp {when : "([^"]*)";} $chunk -> condition] && $condition eq $when} {
            lappend found $chunk
        }
    }
    if {[llength $found] != 1} {
        error "walked_state: $cell has [llength $found] timing groups of $output from $pin when $when, not one"
    }
    set text [lindex $found 0]
    set entries {}
    foreach table {cell_fall fall_transition} {
        set at [string first "$table (" $text]
        if {$at < 0 || ![regexp -start $at {values \( \\\s*"([^,"]+)} $text -> first]} {
            error "walked_state: no $table values in the $when group of $cell"
        }
        set first [string trim $first]
        if {![string is double -strict $first] || $first <= 0} {
            error "walked_state: $table of the $when group of $cell begins with '$first'"
        }
        dict set entries $table $first
    }
    return $entries
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Difference of the simulated value from the table's, in percent of the
# allowed difference
proc share_of_allowed {simulated table} {
    global allowed_share allowed_ns
    if {![string is double -strict $simulated] || ![string is double -strict $table] || $table <= 0} {
        error "walked_state: cannot compare '$simulated' with '$table'"
    }
    set allowed [expr {max($allowed_share * $table, $allowed_ns)}]
    return [expr {100.0 * abs($simulated - $table) / $allowed}]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Every input starts low. The side input rises lead before the pin, at
# the grid's fastest transition, and the output must have settled at
# the side state's level before the pin moves.
proc deck {vdd header netlist arc lead} {
    set cell  [dict get $arc cell]
    set pin   [string tolower [dict get $arc pin]]
    set side  [string tolower [dict get $arc side]]
    set out   [string tolower [dict get $arc output]]
    set slew  [lindex $vusa::char::slews 0]
    set load  [lindex $vusa::char::loads 0]
    set r     [vusa::char::ramp $slew]
    set walk  0.5
    set edge  [expr {$walk + $r + $lead}]
    set stop  [expr {$edge + $r + [vusa::char::settle $load]}]
    set half  [expr {$vdd / 2.0}]
    set ports [string tolower [vusa::char::ports $netlist $cell]]
    set lines [list "* $cell [dict get $arc pin] to [dict get $arc output]\
            from [dict get $arc when] reached by switching" \
        ".include $header" ".include $netlist" \
        "xdut $ports $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        [format "v$side $side 0 pwl(0 0 %.6gn 0 %.6gn %s)" $walk [expr {$walk + $r}] $vdd] \
        [format "v$pin $pin 0 pwl(0 0 %.6gn 0 %.6gn %s)" $edge [expr {$edge + $r}] $vdd]]
    dict for {input level} [dict get $arc held] {
        set node [string tolower $input]
        lappend lines "v$node $node 0 [expr {$level ? $vdd : 0}]"
    }
    foreach output [dict get $arc loaded] {
        set node [string tolower $output]
        lappend lines "cl_$node $node 0 ${load}p"
    }
    lappend lines ".option $vusa::char::options" \
        [format ".tran 1p %.6gn 0 5p" $stop] \
        [format ".meas tran before find v($out) at=%.6gn" $edge] \
        [format ".meas tran delay trig v($pin) val=%s rise=1 td=%.6gn targ v($out) val=%s fall=1 td=%.6gn" \
            $half $edge $half $edge] \
        [format ".meas tran slew trig v($out) val=%s fall=1 td=%.6gn targ v($out) val=%s fall=1 td=%.6gn" \
            [expr {$vdd * $vusa::char::slew_high}] $edge [expr {$vdd * $vusa::char::slew_low}] $edge] \
        [format ".meas tran after find v($out) at=%.6gn" [expr {$stop - 0.01}]] \
        ".end"
    return [join $lines \n]
}

# Values of a run's log, in ns for delay and slew; a log without one of
# them, or whose output has not settled before or after the edge, fails
proc read_log {log vdd} {
    set values {}
    foreach name {before delay slew after} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "walked_state: no $name in the run"
        }
        dict set values $name $value
    }
    if {[dict get $values before] < 0.9 * $vdd || [dict get $values after] > 0.1 * $vdd} {
        error [format "walked_state: output at %.3f V before the edge and %.3f V after it" \
            [dict get $values before] [dict get $values after]]
    }
    return [dict create delay [expr {[dict get $values delay] * 1e9}] \
        slew [expr {[dict get $values slew] * 1e9}]]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {![bench_main [info script]]} {
    return
}

if {[catch {
    set liberty [bench_start walked_state]
    set vdd     $env(SIGNOFF_VDD)
    set table   [liberty_entries $liberty [dict get $arc cell] [dict get $arc output] \
        [dict get $arc pin] [dict get $arc when]]
    set log [bench_run walked.sp [deck $vdd $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $arc $lead]]
    set simulated [read_log $log $vdd]
    set o [string tolower [dict get $arc output]]
    puts [format "${o}_fall_delay_pct = %.2f" \
        [share_of_allowed [dict get $simulated delay] [dict get $table cell_fall]]]
    puts [format "${o}_fall_slew_pct = %.2f" \
        [share_of_allowed [dict get $simulated slew] [dict get $table fall_transition]]]
    puts [format "${o}_fall_slew_ns = %.5f" [dict get $simulated slew]]
} message]} {
    puts stderr $message
    exit 1
}
