# ----------------------------------------------------------------------------
# hold_transparent.tcl   Latch held transparent, then D at its hold time
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell vusa_latch_c2mos_1
set load 0.001

# Corners of the constraint grid, as {data slew index, clock slew index}
set grid_corners {{0 0} {3 0} {0 3} {3 3}}

# Clock history before the closing edge (ns): the flat low phase that
# stores the old level, and a CLK-high phase of 1 ms, long enough for
# the keeper's middle nodes to leak to their operating-point levels
set clock_low  4.0
set clock_high 1.0e6

# Largest time step (ns). The PWL corners set the steps at every edge,
# so the flat phases need no finer step; 10 ns and 1 us steps put the
# boundary within 0.1 ps of this one.
set step_max 100

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# D crosses half supply the stated hold time after CLK does
proc deck {vdd header netlist cell hold edge data_slew clock_slew load} {
    global clock_low clock_high step_max
    return [bench_latch_deck "$cell holding through D $edge at its hold time after a long CLK-high phase" \
        $vdd $header $netlist $cell $hold $edge $data_slew $clock_slew $load \
        $clock_low $clock_high $step_max]
}

# Level furthest from the old one that QN must keep: the highest where
# D falls (QN held low), the lowest where it rises
proc worst_level {edge levels} {
    if {![llength $levels]} {
        error "hold_transparent: no QN level to judge"
    }
    set sorted [lsort -real $levels]
    return [expr {$edge eq "fall" ? [lindex $sorted end] : [lindex $sorted 0]}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {![bench_main [info script]]} {
    return
}

if {[catch {
    set liberty [bench_start hold_transparent]
    set vdd     $env(SIGNOFF_VDD)
    set tables  [bench_constraint_tables hold_transparent $liberty $cell hold_falling]
    foreach edge {rise fall} {
        set levels {}
        foreach point $grid_corners {
            lassign $point i k
            set hold [lindex [dict get $tables $edge] $i $k]
            set path hold_${edge}_${i}_${k}.sp
            lappend levels [bench_level hold_transparent $path [deck $vdd $env(SIGNOFF_HEADER) \
                $env(SIGNOFF_NETLIST) $cell $hold $edge [lindex $vusa::char::constraint_slews $i] \
                [lindex $vusa::char::constraint_slews $k] $load]]
        }
        set figure [expr {$edge eq "fall" ? "qn_kept_low" : "qn_kept_high"}]
        puts [format "%s_pct = %.4f" $figure [expr {100.0 * [worst_level $edge $levels] / $vdd}]]
    }
    foreach edge {rise fall} {
        puts [format "hold_%s_ns = %.5f" $edge [lindex [dict get $tables $edge] 0 0]]
    }
} message]} {
    puts stderr $message
    exit 1
}
