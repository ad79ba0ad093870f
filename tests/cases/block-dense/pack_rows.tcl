# ----------------------------------------------------------------------------
# pack_rows.tcl   Abuts every Vusa slice in rows from the core's middle
# ----------------------------------------------------------------------------

# Slices stand side by side with no fill between them, so the only ties
# near each one are the taps that tapcell placed; they are fixed before
# global placement, which places the rest around them.

set block [ord::get_db_block]

# Rows by height, and the taps in each
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]

set slices {}
set taps {}
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {$master eq "vusa_tap_1"} {
        lappend taps $inst
    } elseif {[string match vusa_* $master]} {
        lappend slices [list [$inst getName] $inst]
    }
}
if {[llength $slices] == 0 || [llength $taps] == 0} {
    error "pack_rows: [llength $slices] slices and [llength $taps] taps"
}
set slices [lsort -index 0 $slices]

proc taps_in_row {taps row} {
    set y [lindex [$row getOrigin] 1]
    set spans {}
    foreach tap $taps {
        set box [$tap getBBox]
        if {[$box yMin] == $y} {
            lappend spans [list [$box xMin] [$box xMax]]
        }
    }
    return [lsort -integer -index 0 $spans]
}

# Next free x at or after x for a width, clear of the row's taps
proc next_free {x width spans} {
    foreach span $spans {
        lassign $span left right
        if {$x < $right && $x + $width > $left} {
            set x $right
        }
    }
    return $x
}

# Fill rows from the middle of the core upwards
set index [expr {[llength $rows] / 2}]
set placed 0
while {$placed < [llength $slices] && $index < [llength $rows]} {
    set row   [lindex $rows $index]
    set box   [$row getBBox]
    set x     [$box xMin]
    set spans [taps_in_row $taps $row]
    while {$placed < [llength $slices]} {
        set inst  [lindex $slices $placed 1]
        set width [[$inst getMaster] getWidth]
        set x [next_free $x $width $spans]
        if {$x + $width > [$box xMax]} {
            break
        }
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$box yMin]
        $inst setPlacementStatus FIRM
        set x [expr {$x + $width}]
        incr placed
    }
    incr index
}
if {$placed < [llength $slices]} {
    error "pack_rows: only $placed of [llength $slices] slices fit"
}
puts "pack_rows: $placed slices abutted in [expr {$index - [llength $rows] / 2}] rows"
