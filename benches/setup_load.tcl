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

# Rise and fall constraint tables of D's setup_falling group, each a list
# of rows by data slew
proc setup_tables {path cell} {
    set text [bench_cell_text setup_load $path $cell]
    set group [string first "timing_type : setup_falling;" $text]
    if {$group < 0} {
        error "setup_load: $cell has no setup_falling group in $path"
    }
    set text [string range $text $group end]
    set size [llength $vusa::char::constraint_slews]
    set tables {}
    foreach edge {rise fall} {
        set table [string first "${edge}_constraint (" $text]
        set values [string first "values (" $text $table]
        set close [string first ");" $text $values]
        if {$table < 0 || $values < 0 || $close < 0} {
            error "setup_load: no ${edge}_constraint values in the setup_falling group of $cell"
        }
        set rows [lmap {-> row} [regexp -all -inline {"([^"]*)"} \
            [string range $text $values $close]] {split [string map {" " ""} $row] ,}]
        if {[llength $rows] != $size} {
            error "setup_load: ${edge}_constraint of $cell has [llength $rows] rows, not $size"
        }
        foreach row $rows {
            if {[llength $row] != $size} {
                error "setup_load: ${edge}_constraint of $cell has a row of [llength $row] values, not $size"
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "setup_load: ${edge}_constraint of $cell holds '$value'"
                }
            }
        }
        dict set tables $edge $rows
    }
    return $tables
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# CLK starts high with D at the old level, so the operating point holds
# it, and closes once before the edge that the new data must meet. D
# crosses half supply the stated setup time before CLK does.
proc deck {vdd header netlist cell setup edge data_slew clock_slew load} {
    global clock_low clock_high
    set rd    [vusa::char::ramp $data_slew]
    set rc    [vusa::char::ramp $clock_slew]
    set old   [expr {$edge eq "rise" ? 0 : $vdd}]
    set new   [expr {$edge eq "rise" ? $vdd : 0}]
    set fall  0.2
    set rise  [expr {$fall + $rc + $clock_low}]
    set close [expr {$rise + $rc + $clock_high}]
    set clock [expr {$close + $rc / 2.0}]
    set data  [expr {$clock - $setup}]
    set stop  [expr {$clock + $rc + 8.0}]
    set ports [string tolower [vusa::char::ports $netlist $cell]]
    return [join [list \
        "* $cell storing D $edge at its setup time after one clock cycle" \
        ".include $header" ".include $netlist" \
        "xdut $ports $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        [format "vd d 0 pwl(0 %s %.6gn %s %.6gn %s %.6gn %s)" $old \
            [expr {$data - $rd / 2.0}] $old [expr {$data + $rd / 2.0}] $new $stop $new] \
        [format "vclk clk 0 pwl(0 %s %.6gn %s %.6gn 0 %.6gn 0 %.6gn %s %.6gn %s %.6gn 0 %.6gn 0)" \
            $vdd $fall $vdd [expr {$fall + $rc}] $rise [expr {$rise + $rc}] $vdd \
            $close $vdd [expr {$close + $rc}] $stop] \
        "cl_qn qn 0 ${load}p" \
        ".option $vusa::char::options" \
        [format ".tran 10p %.6gn 0 1n" $stop] \
        [format ".meas tran qn_end find v(qn) at=%.6gn" [expr {$stop - 0.01}]] \
        ".end"] \n]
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
                set log [bench_run $path [deck $vdd $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                    $cell $setup $edge [lindex $vusa::char::constraint_slews $i] \
                    [lindex $vusa::char::constraint_slews $k] $load]]
                if {![regexp -line {^qn_end\s*=\s*(\S+)} $log -> level]
                        || ![string is double -strict $level]} {
                    error "setup_load: no QN level in the run of $path"
                }
                lappend levels $level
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
