# ----------------------------------------------------------------------------
# common.tcl   Shared start and runs of the command benches
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char common.tcl]
source [file join [file dirname $here] char deck.tcl]

# True where the bench file was run as a command, not sourced by a test
proc bench_main {script} {
    global argv0
    return [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize $script]}]
}

# Checks what signoff sets for a command bench, moves to its run folder
# with the kit's .spiceinit, and returns the corner's Liberty path
proc bench_start {bench} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$bench: $name is not set"
        }
    }
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set liberty [file normalize [file join build lib vusa_$env(SIGNOFF_CORNER).lib]]
    cd $env(SIGNOFF_DIR)
    if {![file exists .spiceinit]} {
        set fh [open .spiceinit w]
        puts -nonewline $fh [vusa::char::spiceinit]
        close $fh
    }
    return $liberty
}

# Text of a Liberty from the cell's group on, read for a bench
proc bench_cell_text {bench path cell} {
    if {![file readable $path]} {
        error "$bench: Liberty $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "$bench: $path has no cell $cell"
    }
    return [string range $text $start end]
}

# Writes a deck and runs it, returning what ngspice printed
proc bench_run {path deck} {
    set fh [open $path w]
    puts $fh $deck
    close $fh
    return [exec ngspice -b $path 2>@1]
}

# Rise and fall constraint tables of the cell's D group of a timing
# type, each a list of rows by data slew
proc bench_constraint_tables {bench path cell type} {
    set text [bench_cell_text $bench $path $cell]
    set group [string first "timing_type : $type;" $text]
    if {$group < 0} {
        error "$bench: $cell has no $type group in $path"
    }
    set text [string range $text $group end]
    set size [llength $vusa::char::constraint_slews]
    set tables {}
    foreach edge {rise fall} {
        set table [string first "${edge}_constraint (" $text]
        set values [string first "values (" $text $table]
        set close [string first ");" $text $values]
        if {$table < 0 || $values < 0 || $close < 0} {
            error "$bench: no ${edge}_constraint values in the $type group of $cell"
        }
        set rows [lmap {-> row} [regexp -all -inline {"([^"]*)"} \
            [string range $text $values $close]] {split [string map {" " ""} $row] ,}]
        if {[llength $rows] != $size} {
            error "$bench: ${edge}_constraint of $cell has [llength $rows] rows, not $size"
        }
        foreach row $rows {
            if {[llength $row] != $size} {
                error "$bench: ${edge}_constraint of $cell has a row of [llength $row] values, not $size"
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "$bench: ${edge}_constraint of $cell holds '$value'"
                }
            }
        }
        dict set tables $edge $rows
    }
    return $tables
}

# Deck of the latch clocked once before the closing edge. CLK starts high
# with D at the old level, so the operating point holds it, falls for
# the low phase and rises for the high phase (ns). D crosses half supply
# offset ns after CLK's closing crossing; the transient takes steps of
# at most step ns.
proc bench_latch_deck {title vdd header netlist cell offset edge data_slew clock_slew load \
        low high step} {
    set rd    [vusa::char::ramp $data_slew]
    set rc    [vusa::char::ramp $clock_slew]
    set old   [expr {$edge eq "rise" ? 0 : $vdd}]
    set new   [expr {$edge eq "rise" ? $vdd : 0}]
    set fall  0.2
    set rise  [expr {$fall + $rc + $low}]
    set close [expr {$rise + $rc + $high}]
    set clock [expr {$close + $rc / 2.0}]
    set data  [expr {$clock + $offset}]
    set stop  [expr {$clock + $rc + 8.0}]
    set ports [string tolower [vusa::char::ports $netlist $cell]]
    return [join [list "* $title" ".include $header" ".include $netlist" \
        "xdut $ports $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        [format "vd d 0 pwl(0 %s %.6fn %s %.6fn %s %.6fn %s)" $old \
            [expr {$data - $rd / 2.0}] $old [expr {$data + $rd / 2.0}] $new $stop $new] \
        [format "vclk clk 0 pwl(0 %s %.6fn %s %.6fn 0 %.6fn 0 %.6fn %s %.6fn %s %.6fn 0 %.6fn 0)" \
            $vdd $fall $vdd [expr {$fall + $rc}] $rise [expr {$rise + $rc}] $vdd \
            $close $vdd [expr {$close + $rc}] $stop] \
        "cl_qn qn 0 ${load}p" \
        ".option $vusa::char::options" \
        [format ".tran 10p %.6fn 0 %gn" $stop $step] \
        [format ".meas tran qn_end find v(qn) at=%.6fn" [expr {$stop - 0.01}]] \
        ".end"] \n]
}

# QN at the end of a latch deck's run
proc bench_level {bench path deck} {
    set log [bench_run $path $deck]
    if {![regexp -line {^qn_end\s*=\s*(\S+)} $log -> level] || ![string is double -strict $level]} {
        error "$bench: no QN level in the run of $path"
    }
    return $level
}
