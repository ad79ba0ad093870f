# ----------------------------------------------------------------------------
# draw.tcl   Draws the fixed list of adder width test dicts
# ----------------------------------------------------------------------------

# Run once for each style as `tclsh tests/cases/extremes/draw.tcl STYLE`
# (dpl draws four sets, srcpl two, both from the same seed); the dicts it
# writes are committed and never drawn again in CI. A draw is kept only when every
# width is legal and the placed slice fits a row (72 sites), so that each
# kept dict is one the generator must draw.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach file {params.tcl draw.tcl columns.tcl route.tcl slice.tcl layout/fa.tcl} {
    source [file join $root tcl $file]
}
source [file join [file dirname [file normalize [info script]]] dict_file.tcl]

set style  [expr {[llength $argv] ? [lindex $argv 0] : "dpl"}]
set wanted [dict get {dpl 4 srcpl 2} $style]
set prefix [dict get {dpl draw srcpl srcpl_draw} $style]
set cell   vusa_fa_${style}_1
set seed   4021
set tries  4000
set state  $seed

proc next_int {limit} {
    global state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {($state >> 8) % $limit}]
}

# Uniform over the legal widths of one side: those on the 0.005 um grid
# that split into at most four equal fingers of legal width
proc legal_widths {side} {
    set most  [expr {int(round([vusa::template::get fingers_max] * [vusa::template::get finger_max_$side] / 0.005))}]
    set least [expr {int(round([vusa::template::get width_min] / 0.005))}]
    set found {}
    for {set units $least} {$units <= $most} {incr units} {
        if {[vusa::params::legal $side $units]} {
            lappend found [format %.3f [expr {$units * 0.005}]]
        }
    }
    return $found
}

set legal(n) [legal_widths n]
set legal(p) [legal_widths p]

proc draw_width {side} {
    global legal
    return [lindex $legal($side) [next_int [llength $legal($side)]]]
}

# Placement only: the slice width that the generator would route
proc ::vusa::slice::build {name groups pins} {
    set columns [vusa::columns::expand $name $groups]
    set width [dict get [vusa::columns::place $columns] width]
    return [dict create width $width sites [expr {int(round($width / 0.48))}]]
}

set kept 0
for {set try 0} {$try < $tries && $kept < $wanted} {incr try} {
    set raw [dict create cell fa style $style buffered 1 drive 1]
    foreach key {w_xor w_andor w_mux} {
        dict set raw $key [list [draw_width n] [draw_width p]]
    }
    if {[catch {vusa::params::complete $cell $raw} d]} continue
    set sites [dict get [vusa::fa::layout $d] sites]
    if {$sites > [vusa::template::get sites_max]} continue
    incr kept
    set folder [file join [file dirname [info script]] $prefix$kept]
    write_adder_dict [file join $folder $cell.tcl] draw.tcl "seed $seed, draw $try" $raw
    puts "$prefix$kept: draw $try, $sites sites: [dict filter $raw key w_*]"
}
if {$kept < $wanted} {
    puts stderr "draw: only $kept of $wanted dicts in $tries draws"
    exit 1
}
