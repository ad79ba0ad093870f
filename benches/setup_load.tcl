# ----------------------------------------------------------------------------
# setup_load.tcl   Latch storing just past its setup time into 0.3 pF
# ----------------------------------------------------------------------------

# Run by signoff once per corner. For each data edge, QN first holds the
# opposite level, then D moves a picosecond earlier than the setup time
# that the corner's Liberty states at its smallest transitions, with QN
# loaded by the largest load of the tables. Prints QN at the end of the
# run in percent of VDD: the complement of the new data must be held.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char common.tcl]
source [file join [file dirname $here] char deck.tcl]

set cell  vusa_latch_c2mos_1
set load  0.3
set early 0.001

# ----------------------------------------------------------------------------
# Setup time from the corner's Liberty
# ----------------------------------------------------------------------------

# First value of the rise and fall constraint of D's setup_falling group
proc setup_times {path cell} {
    if {![file readable $path]} {
        error "setup_load: Liberty $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "setup_load: $path has no cell $cell"
    }
    set text [string range $text $start end]
    set group [string first "timing_type : setup_falling;" $text]
    if {$group < 0} {
        error "setup_load: $cell has no setup_falling group in $path"
    }
    set text [string range $text $group end]
    set times {}
    foreach edge {rise fall} {
        set table [string first "${edge}_constraint (" $text]
        set values [string first "values (" $text $table]
        if {$table < 0 || $values < 0
                || ![regexp -start $values {\A[^"]*"([^,"]+)} $text -> first]} {
            error "setup_load: no ${edge}_constraint values in the setup_falling group of $cell"
        }
        if {![string is double -strict [string trim $first]]} {
            error "setup_load: ${edge}_constraint of $cell begins with '$first'"
        }
        dict set times $edge [string trim $first]
    }
    return $times
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc deck {vdd header netlist cell setup edge} {
    global load early
    set r     [vusa::char::ramp [lindex $vusa::char::constraint_slews 0]]
    set old   [expr {$edge eq "rise" ? 0 : $vdd}]
    set new   [expr {$edge eq "rise" ? $vdd : 0}]
    set clock 3.0
    set data  [expr {$clock - $setup - $early}]
    set stop  [expr {$clock + 8.0}]
    set ports [string tolower [vusa::char::ports $netlist $cell]]
    return [join [list \
        "* $cell storing D $edge just past its setup time" \
        ".include $header" ".include $netlist" \
        "xdut $ports $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        [format "vd d 0 pwl(0 %s %.6gn %s %.6gn %s %.6gn %s)" $old \
            [expr {$data - $r / 2.0}] $old [expr {$data + $r / 2.0}] $new $stop $new] \
        [format "vclk clk 0 pwl(0 %s %.6gn %s %.6gn 0 %.6gn 0)" $vdd \
            [expr {$clock - $r / 2.0}] $vdd [expr {$clock + $r / 2.0}] $stop] \
        "cl_qn qn 0 ${load}p" \
        ".option $vusa::char::options" \
        [format ".tran 10p %.6gn 0 1n" $stop] \
        [format ".meas tran qn_end find v(qn) at=%.6gn" [expr {$stop - 0.01}]] \
        ".end"] \n]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "setup_load: $name is not set"
        exit 1
    }
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set vdd $env(SIGNOFF_VDD)
set liberty [file join build lib vusa_$env(SIGNOFF_CORNER).lib]

if {[catch {
    set times [setup_times $liberty $cell]
    cd $env(SIGNOFF_DIR)
    if {![file exists .spiceinit]} {
        set fh [open .spiceinit w]
        puts -nonewline $fh [vusa::char::spiceinit]
        close $fh
    }
    foreach edge {rise fall} {
        set path setup_$edge.sp
        set fh [open $path w]
        puts $fh [deck $vdd $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cell \
            [dict get $times $edge] $edge]
        close $fh
        set log [exec ngspice -b $path 2>@1]
        if {![regexp -line {^qn_end\s*=\s*(\S+)} $log -> level]
                || ![string is double -strict $level]} {
            error "setup_load: no QN level in the run of $path"
        }
        set figure [expr {$edge eq "rise" ? "qn_stored_low_pct" : "qn_stored_high_pct"}]
        puts [format "%s = %.4f" $figure [expr {100.0 * $level / $vdd}]]
        puts [format "setup_%s_ns = %.5f" $edge [dict get $times $edge]]
    }
} message]} {
    puts stderr $message
    exit 1
}
