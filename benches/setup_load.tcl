# ----------------------------------------------------------------------------
# setup_load.tcl   Clocked latch storing at its stated setup time
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell vusa_latch_c2mos_1

# Least and largest load of the tables (pF), with the suffix each gives
# its figures' names
set bench_loads {0.001 _1ff 0.3 ""}

# Corners of the constraint grid, as {data slew index, clock slew index}
set grid_corners {{0 0} {3 0} {0 3} {3 3}}

# Clock history before the closing edge: the flat low phase, in which
# the old level is held, and the flat high phase (ns)
set clock_low  4.0
set clock_high 6.0

# ----------------------------------------------------------------------------
# Setup times from the corner's Liberty
# ----------------------------------------------------------------------------

# Rise and fall constraint tables of D's setup_falling group
proc setup_tables {path cell} {
    return [bench_constraint_tables setup_load $path $cell setup_falling]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# D crosses half supply the stated setup time before CLK does
proc deck {vdd header netlist cell setup edge data_slew clock_slew load} {
    global clock_low clock_high
    return [bench_latch_deck "$cell storing D $edge at its setup time after one clock cycle" \
        $vdd $header $netlist $cell [expr {-$setup}] $edge $data_slew $clock_slew $load \
        $clock_low $clock_high 1]
}

# Level furthest from the one that storing the data of edge must leave
# on QN: the highest after D rises, the lowest after it falls
proc worst_level {edge levels} {
    if {![llength $levels]} {
        error "setup_load: no QN level to judge"
    }
    set sorted [lsort -real $levels]
    return [expr {$edge eq "rise" ? [lindex $sorted end] : [lindex $sorted 0]}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {![bench_main [info script]]} {
    return
}

if {[catch {
    set liberty [bench_start setup_load]
    set vdd     $env(SIGNOFF_VDD)
    set tables  [setup_tables $liberty $cell]
    foreach {load suffix} $bench_loads {
        foreach edge {rise fall} {
            set levels {}
            foreach point $grid_corners {
                lassign $point i k
                set setup [lindex [dict get $tables $edge] $i $k]
                set path  setup_${edge}_${i}_${k}_[string map {. p} $load].sp
                lappend levels [bench_level setup_load $path [deck $vdd $env(SIGNOFF_HEADER) \
                    $env(SIGNOFF_NETLIST) $cell $setup $edge [lindex $vusa::char::constraint_slews $i] \
                    [lindex $vusa::char::constraint_slews $k] $load]]
            }
            set figure [expr {$edge eq "rise" ? "qn_stored_low" : "qn_stored_high"}]
            puts [format "%s%s_pct = %.4f" $figure $suffix \
                [expr {100.0 * [worst_level $edge $levels] / $vdd}]]
        }
    }
    foreach edge {rise fall} {
        puts [format "setup_%s_ns = %.5f" $edge [lindex [dict get $tables $edge] 0 0]]
    }
} message]} {
    puts stderr $message
    exit 1
}
