# ----------------------------------------------------------------------------
# test_layout.tcl   Layout generator tests in plain tclsh
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
foreach file {params.tcl draw.tcl columns.tcl order.tcl route.tcl slice.tcl layout/fa.tcl layout/latch.tcl \
              layout/tap.tcl} {
    source [file join $root tcl $file]
}
set rows [vusa::template::get rows]

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

set misses_tag layout
source [file join $root tests misses.tcl]
set misses [read_misses [file join $cases misses]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Shapes of one layer, optionally of one net only
proc on_layer {shapes layer {net *}} {
    lmap shape $shapes {
        expr {[lindex $shape 0] eq $layer && [string match $net [lindex $shape 5]] ? $shape : [continue]}
    }
}

proc boxes {shapes} {
    lmap shape $shapes {lrange $shape 1 4}
}

# Shapes of the given layers, failing where there are none to check
proc needed {shapes layers} {
    set found [lmap shape $shapes {expr {[lindex $shape 0] in $layers ? $shape : [continue]}}]
    if {![llength $found]} {
        error "no $layers shapes to check"
    }
    return $found
}

# Pairs of shapes of different nets nearer than space. Shapes are swept in
# x and only pairs whose boxes come within 0.3 um are measured. A shape
# without a net would pass as the same net as any other, so it fails.
proc too_near {shapes layer space} {
    set sorted [lsort -real -index 1 [needed $shapes $layer]]
    foreach shape $sorted {
        if {[lindex $shape 5] eq ""} {
            error "$layer shape without a net: $shape"
        }
    }
    set count  [llength $sorted]
    set found  {}
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $sorted $a] - ax1 ay1 ax2 ay2 anet
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $sorted $b] - bx1 by1 bx2 by2 bnet
            if {$bx1 > $ax2 + 0.3} break
            if {$anet eq $bnet || $by1 > $ay2 + 0.3 || $ay1 > $by2 + 0.3} continue
            if {[vusa::route::gap $ax1 $ay1 $ax2 $ay2 $bx1 $by1 $bx2 $by2] < $space - 1e-6} {
                lappend found [list [lindex $sorted $a] [lindex $sorted $b]]
            }
        }
    }
    return $found
}

# Shapes of the given layers that reach below low or above high along x
# or y
proc outside {shapes layers axis low high} {
    set index [dict get {x {1 3} y {2 4}} $axis]
    lmap shape [needed $shapes $layers] {
        set a [lindex $shape [lindex $index 0]]
        set b [lindex $shape [lindex $index 1]]
        expr {$a < $low - 1e-6 || $b > $high + 1e-6 ? $shape : [continue]}
    }
}

# Centres of the gates, poly boxes over ndiff or pdiff, left to right
proc gate_xs {shapes} {
    set diffs [boxes [needed $shapes {ndiff pdiff}]]
    set xs {}
    foreach poly [boxes [needed $shapes poly]] {
        foreach diff $diffs {
            if {[llength [overlap $poly $diff]]} {
                lappend xs [format %.3f [expr {([lindex $poly 0] + [lindex $poly 2]) / 2.0}]]
                break
            }
        }
    }
    if {![llength $xs]} {
        error "no poly crosses ndiff or pdiff"
    }
    return [lsort -real -unique $xs]
}

# Distances between neighbouring gate centres
proc gate_steps {shapes} {
    set xs [gate_xs $shapes]
    lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {format %.3f [expr {$b - $a}]}
}

# Overlap of two boxes, or {} when they share no area
proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 - $x1 < 1e-6 || $y2 - $y1 < 1e-6} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc contains {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    expr {$ix1 >= $ox1 - 1e-6 && $iy1 >= $oy1 - 1e-6 && $ix2 <= $ox2 + 1e-6 && $iy2 <= $oy2 + 1e-6}
}

# Metal2 track crossing inside a box with the given margins, or {}
proc crossing {box margin_x margin_y} {
    lassign $box x1 y1 x2 y2
    for {set k [expr {int(floor($x1 / 0.48))}]} {$k * 0.48 <= $x2} {incr k} {
        set x [expr {$k * 0.48}]
        if {$x < $x1 + $margin_x - 1e-6 || $x > $x2 - $margin_x + 1e-6} continue
        for {set m [expr {int(floor($y1 / 0.42))}]} {$m * 0.42 <= $y2} {incr m} {
            set y [expr {$m * 0.42}]
            if {$y < $y1 + $margin_y - 1e-6 || $y > $y2 - $margin_y + 1e-6} continue
            return [list [format %.2f $x] [format %.2f $y]]
        }
    }
    return {}
}

# Whether the table holds that a use on row j conflicts with another use
# di columns over on row k
proc conflicts {use j other di k} {
    foreach {name i row} $vusa::route::table($use,$j) {
        if {$name eq $other && $i == $di && $row == $k} {
            return 1
        }
    }
    return 0
}

# Gap on one layer between a use on row j and another di columns over on
# row k. Every use has at most one box a layer.
proc use_gap {use j other di k layer} {
    set rows $vusa::route::rows
    set x    [expr {$di * $vusa::route::pitch_x}]
    set mine   [lmap {la box} [vusa::route::use_boxes $use 0 [lindex $rows $j]] {
        expr {$la eq $layer ? $box : [continue]}
    }]
    set theirs [lmap {lb box} [vusa::route::use_boxes $other $x [lindex $rows $k]] {
        expr {$lb eq $layer ? $box : [continue]}
    }]
    if {[llength $mine] != 1 || [llength $theirs] != 1} {
        error "use_gap: $use and $other want one $layer box each"
    }
    return [format %.4f [vusa::route::gap {*}[lindex $mine 0] {*}[lindex $theirs 0]]]
}

# Empty lattice ready for routing, columns at the 0.51 pitch's 0.255
proc lattice {nx rows} {
    vusa::draw::reset
    vusa::route::reset 0.0 $nx $rows 0.255
    vusa::route::obstacles
}

# Terminal of one candidate, a drawn Metal1 pad on node (i, j)
proc pad {i j} {
    return [list [list [list m1 $i $j] m1]]
}

# A row-long net H across a column-bound net V on three track rows. V is
# routed first, straight up through H's row on Metal1, so the two share
# after the first pass, and in the second H hops over V on Metal2.
proc strip_problem {} {
    lattice 12 {0.84 1.26 1.68}
    set nets [dict create \
        V [list [pad 5 0] [pad 5 2]] \
        H [list [pad 0 1] [pad 11 1]]]
    vusa::route::all $nets {V {5 5}}
}

# Runs a script with the router's pass count set, and restores it
proc with_passes {count script} {
    set saved [vusa::template::get route_passes]
    set saved_last [vusa::template::get last_passes]
    dict set vusa::template::t route_passes $count
    dict set vusa::template::t last_passes $count
    try {
        uplevel 1 $script
    } finally {
        dict set vusa::template::t route_passes $saved
        dict set vusa::template::t last_passes $saved_last
    }
}

# A library slice, built once on first use. A failed build is kept as
# well, so that the other tests of that slice fail at once rather than
# rebuild.
proc built {cell} {
    global root built_slices
    if {![info exists built_slices($cell)]} {
        set d [vusa::params::load [file join $root cells $cell.tcl]]
        if {[catch {vusa::[dict get $d cell]::layout $d} result]} {
            set built_slices($cell) [dict create error $result]
        } else {
            set built_slices($cell) [dict create \
                result $result \
                shapes $vusa::draw::shapes \
                ports  $vusa::draw::ports]
        }
    }
    if {[dict exists $built_slices($cell) error]} {
        error "$cell build failed: [dict get $built_slices($cell) error]"
    }
    return $built_slices($cell)
}

proc slice_shapes {cell} {
    dict get [built $cell] shapes
}

# ----------------------------------------------------------------------------
# Grid and geometry
# ----------------------------------------------------------------------------

test layout-1.1 {0.1234 snaps up to 0.125} -body {
    vusa::draw::snap 0.1234
} -result 0.125

test layout-1.2 {-0.1234 snaps down to -0.125} -body {
    vusa::draw::snap -0.1234
} -result -0.125

test layout-1.3 {0.1224 snaps down to 0.120} -body {
    vusa::draw::snap 0.1224
} -result 0.120

test layout-1.4 {-0.001 snaps to zero without a sign} -body {
    vusa::draw::snap -0.001
} -result 0.000

test layout-1.5 {integer input keeps three decimals} -body {
    vusa::draw::snap 2
} -result 2.000

test layout-1.6 {rect snaps and orders its corners} -setup {
    vusa::draw::reset
} -body {
    vusa::draw::rect m1 1.2341 0.5 0.1 0.1234 N
} -result {m1 0.100 0.125 1.235 0.500 N}

test layout-2.1 {union of disjoint boxes is the sum} -body {
    format %.3f [vusa::slice::union_area {{0 0 1 1} {2 0 3 2}}]
} -result [format %.3f [expr {1.0 + 2.0}]]

test layout-2.2 {union of overlapping boxes counts the overlap once} -body {
    format %.3f [vusa::slice::union_area {{0 0 1 1} {0.5 0 1.5 1}}]
} -result [format %.3f [expr {1.0 + 1.0 - 0.5}]]

test layout-2.3 {box inside another adds nothing} -body {
    format %.3f [vusa::slice::union_area {{0 0 2 2} {0.5 0.5 1 1}}]
} -result 4.000

test layout-2.4 {union of no boxes} -body {
    expr {[vusa::slice::union_area {}] == 0}
} -result 1

test layout-3.1 {touching boxes have no gap} -body {
    format %.3f [vusa::route::gap 0 0 1 1 1 0 2 1]
} -result 0.000

test layout-3.2 {overlapping boxes have no gap} -body {
    format %.3f [vusa::route::gap 0 0 1 1 0.5 0.5 2 2]
} -result 0.000

test layout-3.3 {boxes apart in x only} -body {
    format %.3f [vusa::route::gap 0 0 1 1 1.3 0.2 2 0.8]
} -result 0.300

test layout-3.4 {boxes apart in y only} -body {
    format %.3f [vusa::route::gap 0 0 1 1 0.2 1.4 0.8 2]
} -result 0.400

test layout-3.5 {diagonal gap is Euclidean} -body {
    format %.3f [vusa::route::gap 0 0 1 1 1.3 1.4 2 2]
} -result [format %.3f [expr {hypot(0.3, 0.4)}]]

test layout-3.6 {gap does not depend on the order of the boxes} -body {
    format %.3f [vusa::route::gap 1.3 1.4 2 2 0 0 1 1]
} -result 0.500

# ----------------------------------------------------------------------------
# Conflict table
# ----------------------------------------------------------------------------

# Lattice columns 0.255 apart on the template rows; tracks 0.42 apart but
# 0.32 between the outer rows and their neighbours. Wires 0.16 on Metal1
# and 0.20 on Metal2; a via's Metal1 landing is 0.20 + 2 x 0.045 = 0.29
# along x, its Metal2 landing 0.29 along y.
set table_setup {vusa::route::reset 0.0 10 $rows 0.255}

test layout-4.1 {Metal1 one column over: 0.255 - 0.16 = 0.095 < 0.18, conflict} -setup $table_setup -body {
    list [use_gap m1 2 m1 1 2 m1] [conflicts m1 2 m1 1 2] [conflicts m1 2 m1 -1 2]
} -result {0.0950 1 1}

test layout-4.2 {Metal1 two columns over: 0.51 - 0.16 = 0.35, no conflict} -setup $table_setup -body {
    list [use_gap m1 2 m1 2 2 m1] [conflicts m1 2 m1 2 2]
} -result {0.3500 0}

test layout-4.3 {Metal1 one track over: 0.42 - 0.16 = 0.26, no conflict} -setup $table_setup -body {
    list [use_gap m1 2 m1 0 3 m1] [conflicts m1 2 m1 0 3] [conflicts m1 3 m1 0 2]
} -result {0.2600 0 0}

test layout-4.4 {Metal1 on rows 0.52 and 0.84: 0.32 - 0.16 = 0.16 < 0.18, conflict} -setup $table_setup -body {
    list [use_gap m1 0 m1 0 1 m1] [conflicts m1 0 m1 0 1] [conflicts m1 1 m1 0 0] \
         [use_gap m1 6 m1 0 7 m1] [conflicts m1 6 m1 0 7] [conflicts m1 7 m1 0 6]
} -result {0.1600 1 1 0.1600 1 1}

test layout-4.5 {Metal2 one track over: 0.42 - 0.20 = 0.22, no conflict} -setup $table_setup -body {
    list [use_gap m2 2 m2 0 3 m2] [conflicts m2 2 m2 0 3]
} -result {0.2200 0}

test layout-4.6 {Metal2 on rows 0.52 and 0.84: 0.32 - 0.20 = 0.12 < 0.21, conflict} -setup $table_setup -body {
    list [use_gap m2 0 m2 0 1 m2] [conflicts m2 0 m2 0 1] [conflicts m2 1 m2 0 0]
} -result {0.1200 1 1}

test layout-4.7 {Metal2 one column over: 0.255 - 0.20 = 0.055 < 0.21, conflict; two over: 0.51 - 0.20 = 0.31, none} -setup $table_setup -body {
    list [use_gap m2 2 m2 1 2 m2] [conflicts m2 2 m2 1 2] [use_gap m2 2 m2 2 2 m2] [conflicts m2 2 m2 2 2]
} -result {0.0550 1 0.3100 0}

test layout-4.8 {vias one column over: 0.29 landings 0.255 apart overlap, conflict; two over: 0.51 - 0.29 = 0.22, none} -setup $table_setup -body {
    list [use_gap v1 2 v1 1 2 m1] [conflicts v1 2 v1 1 2] [conflicts v1 2 v1 -1 2] \
         [use_gap v1 2 v1 2 2 m1] [use_gap v1 2 v1 2 2 v1] [conflicts v1 2 v1 2 2]
} -result {0.0000 1 1 0.2200 0.3100 0}

test layout-4.9 {vias one track over: Metal2 landings 0.42 - 0.29 = 0.13 < 0.21, conflict, though cuts keep 0.22} -setup $table_setup -body {
    list [use_gap v1 2 v1 0 3 m2] [use_gap v1 2 v1 0 3 v1] [conflicts v1 2 v1 0 3] [conflicts v1 2 v1 0 4]
} -result {0.1300 0.2200 1 0}

# The terminal via's Metal1 landing is 0.29 wide and 2 x (0.09 / 0.29 / 2
# + 0.005) = 0.3203 tall, the table working from the unsnapped height
test layout-4.10 {terminal via under Metal1 one track over: 0.42 - 0.16 - 0.08 = 0.18, no conflict; a via landing one track over: 0.42 - 0.16 - 0.105 = 0.155, conflict} -setup $table_setup -body {
    list [use_gap vt 2 m1 0 3 m1] [conflicts vt 2 m1 0 3] [conflicts m1 3 vt 0 2] \
        [use_gap vt 2 v1 0 3 m1] [conflicts vt 2 v1 0 3] [conflicts v1 3 vt 0 2]
} -result {0.1800 0 0 0.1550 1 1}

test layout-4.11 {contacts along y one track over: 0.42 - 2 x 0.13 = 0.16 < 0.18, conflict; against a wire: 0.42 - 0.13 - 0.08 = 0.21, none} -setup $table_setup -body {
    list [use_gap cv 2 cv 0 3 m1] [conflicts cv 2 cv 0 3] [use_gap cv 2 m1 0 3 m1] [conflicts cv 2 m1 0 3]
} -result {0.1600 1 0.2100 0}

test layout-4.12 {contacts along x two columns over: 0.51 - 2 x 0.13 = 0.25, no conflict; one over they overlap, conflict} -setup $table_setup -body {
    list [use_gap ch 2 ch 2 2 m1] [conflicts ch 2 ch 2 2] [use_gap ch 2 ch 1 2 m1] [conflicts ch 2 ch 1 2]
} -result {0.2500 0 0.0000 1}

# A pin box reaches 0.255 / 2 = 0.1275 to its side and 0.145 past both
# ends, so it spans 0.4175 along x
test layout-4.13 {pins facing each other: two columns over they overlap, conflict; three over: 0.765 - 2 x 0.2725 = 0.22, none} -setup $table_setup -body {
    list [use_gap pr 2 pl 2 2 m1] [conflicts pr 2 pl 2 2] [conflicts pl 2 pr -2 2] \
         [use_gap pr 2 pl 3 2 m1] [conflicts pr 2 pl 3 2] [conflicts pl 2 pr -3 2]
} -result {0.0000 1 1 0.2200 0 0}

test layout-4.14 {pins facing one way: two columns over: 0.51 - 0.4175 = 0.0925, conflict; three over: 0.3475, none} -setup $table_setup -body {
    list [use_gap pr 2 pr 2 2 m1] [conflicts pr 2 pr 2 2] [use_gap pr 2 pr 3 2 m1] [conflicts pr 2 pr 3 2]
} -result {0.0925 1 0.3475 0}

test layout-4.15 {every use conflicts with itself on the same node of every row} -setup $table_setup -body {
    set missing {}
    foreach use $vusa::route::uses_all {
        for {set j 0} {$j < [llength $rows]} {incr j} {
            if {![conflicts $use $j $use 0 $j]} {
                lappend missing $use,$j
            }
        }
    }
    list [llength [array names vusa::route::table]] $missing
} -result [list [expr {9 * 8}] {}]

test layout-4.16 {table is symmetric over every use and row} -setup $table_setup -body {
    set lopsided {}
    set entries 0
    foreach key [array names vusa::route::table] {
        lassign [split $key ,] use j
        foreach {other di k} $vusa::route::table($key) {
            incr entries
            if {![conflicts $other $k $use [expr {-$di}] $j]} {
                lappend lopsided [list $use $j $other $di $k]
            }
        }
    }
    list [expr {$entries > 0}] $lopsided
} -result {1 {}}

test layout-4.17 {a row that is not a number fails} -body {
    vusa::route::reset 0.0 10 {0.84 wide 1.68} 0.255
} -returnCodes error -match glob -result {*"wide"*}

test layout-4.18 {a column pitch of zero fails} -body {
    vusa::route::reset 0.0 10 $rows 0
} -returnCodes error -match glob -result {*}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

test layout-5.1 {crossing nets are both routed with nothing shared} -setup {
    lattice 12 $rows
} -body {
    set nets [dict create \
        H [list [pad 0 3] [pad 11 3]] \
        V [list [pad 5 0] [pad 5 7]]]
    set routed [vusa::route::all $nets {}]

    set used {}
    dict for {net paths} $routed {
        foreach path [lrange $paths 1 end] {
            foreach node [lrange $path 0 end-1] {
                dict lappend used $node $net
            }
        }
    }
    set shared [dict keys [dict filter $used script {node owners} {
        expr {[llength [lsort -unique $owners]] > 1}
    }]]
    list [lsort [dict keys $routed]] [vusa::route::contested] $shared
} -result {{H V} {} {}}

test layout-5.2 {drawn wires of crossing nets keep Metal1 and Metal2 space} -setup {
    lattice 12 $rows
} -body {
    set nets [dict create \
        H [list [pad 0 3] [pad 11 3]] \
        V [list [pad 5 0] [pad 5 7]]]
    vusa::route::draw [vusa::route::all $nets {}]
    set shapes $vusa::draw::shapes
    list [llength [on_layer $shapes m1 H]] [expr {[llength [on_layer $shapes m2 V]] > 0}] \
         [too_near $shapes m1 0.18] [too_near $shapes m2 0.21]
} -result {11 1 {} {}}

# ----------------------------------------------------------------------------
# Area and gap fills
# ----------------------------------------------------------------------------

test layout-6.1 {lone Metal1 box of 0.26 x 0.16 grows to 0.09 um2} -setup {
    vusa::draw::reset
    vusa::draw::rect m1 1.0 1.0 1.26 1.16 N
} -body {
    set failed [vusa::slice::fix_area m1 0.09 0.18 5.0]
    set area [vusa::slice::union_area [boxes [on_layer $vusa::draw::shapes m1 N]]]
    list $failed [expr {$area >= 0.09 - 1e-9}] [llength [vusa::slice::pieces m1]]
} -result {{} 1 1}

test layout-6.2 {lone box hemmed in at 0.20 on four sides fails by net} -setup {
    vusa::draw::reset
    vusa::draw::rect m1 1.00 1.00 1.26 1.16 N
    vusa::draw::rect m1 0.00 0.00 0.80 2.16 R
    vusa::draw::rect m1 1.46 0.00 2.26 2.16 R
    vusa::draw::rect m1 0.00 0.00 2.26 0.80 R
    vusa::draw::rect m1 0.00 1.36 2.26 2.16 R
} -body {
    set failed [vusa::slice::fix_area m1 0.09 0.18 5.0]
    list [lmap entry $failed {lindex $entry 0}] [llength $vusa::draw::shapes]
} -result {N 5}

test layout-7.1 {boxes of one net 0.10 apart are bridged into one piece} -setup {
    vusa::draw::reset
    vusa::draw::rect m1 1.0 1.0 1.3 1.16 N
    vusa::draw::rect m1 1.4 1.0 1.7 1.16 N
} -body {
    vusa::slice::bridge m1 0.18
    list [llength $vusa::draw::shapes] [llength [vusa::slice::pieces m1]]
} -result {3 1}

test layout-7.2 {boxes of two nets 0.10 apart are left apart} -setup {
    vusa::draw::reset
    vusa::draw::rect m1 1.0 1.0 1.3 1.16 N
    vusa::draw::rect m1 1.4 1.0 1.7 1.16 P
} -body {
    vusa::slice::bridge m1 0.18
    list [llength $vusa::draw::shapes] [llength [vusa::slice::pieces m1]]
} -result {2 2}

test layout-7.3 {vias of one net in neighbouring rows are joined into one via area} -setup {
    vusa::draw::reset
    vusa::draw::cbox v1 1.0 1.675 0.20 0.20 N
    vusa::draw::cbox v1 1.0 2.060 0.20 0.20 N
} -body {
    vusa::slice::bridge v1 0.21
    list [llength $vusa::draw::shapes] [llength [vusa::slice::pieces v1]]
} -result {3 1}

test layout-7.4 {vias of two nets in neighbouring rows are not joined} -setup {
    vusa::draw::reset
    vusa::draw::cbox v1 1.0 1.675 0.20 0.20 N
    vusa::draw::cbox v1 1.0 2.060 0.20 0.20 P
} -body {
    vusa::slice::bridge v1 0.21
    llength $vusa::draw::shapes
} -result 2

# A piece at the right side must not grow into the half spacing that a
# neighbour's metal may take
test layout-6.3 {lone Metal1 box at the right side grows inwards only} -setup {
    vusa::draw::reset
    vusa::draw::rect m1 4.65 1.0 4.91 1.16 N
} -body {
    set failed [vusa::slice::fix_area m1 0.09 0.18 5.0]
    set right [tcl::mathfunc::max {*}[lmap box [boxes [on_layer $vusa::draw::shapes m1 N]] {lindex $box 2}]]
    list $failed [expr {$right <= 5.0 - 0.09 + 1e-6}]
} -result {{} 1}

test layout-6.4 {lone Metal1 box at the left side grows inwards only} -setup {
    vusa::draw::reset
    vusa::draw::rect m1 0.09 1.0 0.35 1.16 N
} -body {
    set failed [vusa::slice::fix_area m1 0.09 0.18 5.0]
    set left [tcl::mathfunc::min {*}[lmap box [boxes [on_layer $vusa::draw::shapes m1 N]] {lindex $box 0}]]
    list $failed [expr {$left >= 0.09 - 1e-6}]
} -result {{} 1}

# ----------------------------------------------------------------------------
# Checks on drawn shapes
# ----------------------------------------------------------------------------

test layout-15.1 {Metal1 of two nets 0.18 apart passes, 0.175 apart is found} -body {
    set apart [list {m1 0 0 1 0.16 A} {m1 0 0.34 1 0.5 B}]
    set close [list {m1 0 0 1 0.16 A} {m1 0 0.335 1 0.5 B}]
    list [too_near $apart m1 0.18] [llength [too_near $close m1 0.18]]
} -result {{} 1}

test layout-15.2 {Metal1 of one net 0.10 apart is no finding} -body {
    too_near [list {m1 0 0 1 0.16 A} {m1 0 0.26 1 0.42 A}] m1 0.18
} -result {}

test layout-15.3 {corners 0.12 apart both ways are 0.17 apart and found} -body {
    llength [too_near [list {m1 0 0 1 0.16 A} {m1 1.12 0.28 2 0.44 B}] m1 0.18]
} -result 1

test layout-15.4 {a long box is measured against one beyond a short box between} -body {
    set shapes [list {m1 0 0 5 0.16 A} {m1 1 2 1.2 2.16 C} {m1 4 0.30 4.5 0.46 B}]
    lmap pair [too_near $shapes m1 0.18] {list [lindex $pair 0 5] [lindex $pair 1 5]}
} -result {{A B}}

test layout-15.5 {spacing check of a layer with no shapes fails} -body {
    too_near [list {m1 0 0 1 0.16 A}] m2 0.21
} -returnCodes error -result {no m2 shapes to check}

test layout-15.6 {spacing check of a shape without a net fails} -body {
    too_near [list {m1 0 0 1 0.16 A} {m1 0 1 1 1.16 {}}] m1 0.18
} -returnCodes error -result {m1 shape without a net: m1 0 1 1 1.16 {}}

test layout-15.7 {spacing check of a garbled coordinate fails} -body {
    too_near [list {m1 0 0 1 0.16 A} {m1 0 0.2 1 high B}] m1 0.18
} -returnCodes error -match glob -result {*}

test layout-15.8 {Metal2 from 0.105 to 3.675 lies inside; from 0.100 or to 3.680 does not, in either order} -body {
    set inside [list {m2 1 0.105 1.2 3.675 N}]
    set low    {m2 1 0.100 1.2 1.000 N}
    set high   {m2 2 1.000 2.2 3.680 P}
    list [outside $inside m2 y 0.105 3.675] \
         [outside [list $low $high] m2 y 0.105 3.675] [outside [list $high $low] m2 y 0.105 3.675]
} -result {{} {{m2 1 0.100 1.2 1.000 N} {m2 2 1.000 2.2 3.680 P}} {{m2 2 1.000 2.2 3.680 P} {m2 1 0.100 1.2 1.000 N}}}

test layout-15.9 {Activ 0.11 inside both sides along x passes, 0.105 does not} -body {
    set shapes [list {ndiff 0.11 0.5 1 1 {}} {pdiff 1 2.5 1.81 3 {}} {ndiff 1.2 0.5 1.815 1 {}}]
    outside $shapes {ndiff pdiff} x 0.11 1.81
} -result {{ndiff 1.2 0.5 1.815 1 {}}}

test layout-15.10 {extent check with no shapes of its layers fails} -body {
    outside [list {m1 0 0 1 1 A}] m2 y 0.105 3.675
} -returnCodes error -result {no m2 shapes to check}

test layout-15.11 {extent check along an axis that is neither x nor y fails} -body {
    outside [list {m2 0 0 1 1 A}] m2 z 0.105 3.675
} -returnCodes error -match glob -result {*}

test layout-15.12 {a track crossing 0.08 inside in x is found, 0.075 is not} -body {
    list [crossing {0.40 1.155 0.66 1.365} 0.08 0.05] [crossing {0.405 1.155 0.66 1.365} 0.08 0.05] \
         [crossing {0.30 1.155 0.56 1.365} 0.08 0.05] [crossing {0.30 1.155 0.555 1.365} 0.08 0.05]
} -result {{0.48 1.26} {} {0.48 1.26} {}}

test layout-15.13 {a track crossing 0.05 inside in y is found, 0.045 is not} -body {
    list [crossing {0.33 1.21 0.66 1.40} 0.08 0.05] [crossing {0.33 1.215 0.66 1.40} 0.08 0.05] \
         [crossing {0.33 1.10 0.66 1.31} 0.08 0.05] [crossing {0.33 1.10 0.66 1.305} 0.08 0.05]
} -result {{0.48 1.26} {} {0.48 1.26} {}}

test layout-15.14 {track crossing of a garbled box fails} -body {
    crossing {0.33 low 0.66 1.40} 0.08 0.05
} -returnCodes error -match glob -result {*}

# Two gates over one diffusion, a third poly box a pad beside it
set two_gates {
    {ndiff 0.110 0.480 1.430 1.040 {}}
    {poly  0.450 0.300 0.580 3.480 A}
    {poly  0.960 0.300 1.090 3.480 B}
    {poly  1.385 1.110 1.685 1.410 B}
}

test layout-15.15 {gate centres and steps of two gates 0.51 apart, a pad not counted} -body {
    list [gate_xs $two_gates] [gate_steps $two_gates]
} -result {{0.515 1.025} 0.510}

test layout-15.16 {gate centres do not depend on the order of the shapes} -body {
    gate_xs [lreverse $two_gates]
} -result {0.515 1.025}

test layout-15.17 {a gate over both bands counts once} -body {
    gate_xs [concat $two_gates {{pdiff 0.110 2.460 1.430 3.300 {}}}]
} -result {0.515 1.025}

test layout-15.18 {gate centres of shapes without poly over diffusion fail} -body {
    gate_xs [lrange $two_gates 0 0]
} -returnCodes error -result {no poly shapes to check}

test layout-15.19 {gate centres of poly that crosses no diffusion fail} -body {
    gate_xs [list {ndiff 0.110 0.480 0.400 1.040 {}} {poly 1.385 1.110 1.685 1.410 B}]
} -returnCodes error -result {no poly crosses ndiff or pdiff}

# ----------------------------------------------------------------------------
# Library slices
# ----------------------------------------------------------------------------

# Mirror adder and latch as the product builds them, with their pins, the
# directions of their ports and their nMOS gate count
foreach {tag cell sites pins directions gates} {
    mirror vusa_fa_mirror_1   18 {A B CI CO S} {A input B input CI input CO output S output VDD inout VSS inout} 14
    latch  vusa_latch_c2mos_1 15 {CLK D QN}    {CLK input D input QN output VDD inout VSS inout}                7
} {
    test layout-8.1.$tag "$cell is $sites sites at the 0.51 pitch" -body {
        set result [dict get [built $cell] result]
        list [dict get $result sites] [format %.2f [dict get $result width]] [dict get $result pitch]
    } -result [list $sites [format %.2f [expr {$sites * 0.48}]] 0.51]

    test layout-8.2.$tag "$cell has its signal pins" -body {
        lsort [lmap pin [dict get [built $cell] result pins] {lindex $pin 0}]
    } -result $pins

    test layout-8.3.$tag "$cell: each pin box is drawn Metal1 of its net" -body {
        set shapes [slice_shapes $cell]
        set loose {}
        foreach pin [dict get [built $cell] result pins] {
            lassign $pin net box
            set drawn 0
            foreach metal [boxes [on_layer $shapes m1 $net]] {
                if {[contains $metal $box]} {
                    set drawn 1
                }
            }
            if {!$drawn} {
                lappend loose $pin
            }
        }
        return $loose
    } -result {}

    test layout-8.4.$tag "$cell: each pin covers a track crossing by 0.08 in x and 0.05 in y" -body {
        lmap pin [dict get [built $cell] result pins] {
            expr {[llength [crossing [lindex $pin 1] 0.08 0.05]] ? [continue] : $pin}
        }
    } -result {}

    test layout-8.5.$tag "$cell: pins are ports of the right direction" -body {
        lsort -stride 2 [concat {*}[lmap port [dict get [built $cell] ports] {
            list [lindex $port 0] [lindex $port 2]
        }]]
    } -result $directions

    test layout-8.6.$tag "$cell: Metal1 of different nets keeps 0.18" -body {
        too_near [slice_shapes $cell] m1 0.18
    } -result {}

    test layout-8.7.$tag "$cell: Metal2 of different nets keeps 0.21" -body {
        too_near [slice_shapes $cell] m2 0.21
    } -result {}

    test layout-8.8.$tag "$cell: no Activ under a rail" -body {
        outside [slice_shapes $cell] {ndiff pdiff} y 0.22 3.56
    } -result {}

    test layout-8.9.$tag "$cell: Activ stays 0.11 inside both side edges" -body {
        set width [dict get [built $cell] result width]
        outside [slice_shapes $cell] {ndiff pdiff} x 0.11 [expr {$width - 0.11}]
    } -result {}

    # Half the Metal2 spacing stays free at the top and bottom edges, for
    # the rows above and below
    test layout-8.12.$tag "$cell: Metal2 stays 0.105 inside the bottom (0) and top (3.78) edges" -body {
        outside [slice_shapes $cell] m2 y 0.105 [expr {3.78 - 0.105}]
    } -result {}

    test layout-8.10.$tag "$cell: gate poly over nMOS Activ starts at or below 0.30" -body {
        set shapes [slice_shapes $cell]
        set short {}
        set count 0
        foreach poly [needed $shapes poly] {
            set crosses 0
            foreach diff [boxes [needed $shapes ndiff]] {
                if {[llength [overlap [lrange $poly 1 4] $diff]]} {
                    set crosses 1
                }
            }
            incr count $crosses
            if {$crosses && [lindex $poly 2] > 0.30 + 1e-6} {
                lappend short $poly
            }
        }
        list $count $short
    } -result [list $gates {}]

    test layout-8.11.$tag "$cell: every transistor gate lies in its band" -body {
        set shapes [slice_shapes $cell]
        set stray {}
        foreach {layer low high} {ndiff 0.48 1.44 pdiff 2.06 3.30} {
            foreach poly [boxes [needed $shapes poly]] {
                foreach diff [boxes [needed $shapes $layer]] {
                    set gate [overlap $poly $diff]
                    if {![llength $gate]} continue
                    lassign $gate - y1 - y2
                    if {$y1 < $low - 1e-6 || $y2 > $high + 1e-6} {
                        lappend stray [list $layer {*}$gate]
                    }
                }
            }
        }
        return $stray
    } -result {}
}

# ----------------------------------------------------------------------------
# Tap
# ----------------------------------------------------------------------------

test layout-9.1 {tap is three sites with an ntap of at least 1.0} -body {
    set result [vusa::tap::layout [vusa::params::load [file join $root cells vusa_tap_1.tcl]]]
    set strips [on_layer $vusa::draw::shapes ntap]
    set widest [tcl::mathfunc::max {*}[lmap strip $strips {
        expr {[lindex $strip 3] - [lindex $strip 1]}
    }]]
    list [format %.2f [dict get $result width]] [expr {$widest >= 1.0 - 1e-6}]
} -result {1.44 1}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

# The strip problem clears on the eighth pass, when H has grown dear
# enough on V's column to hop over it on Metal2
test layout-10.1 {router out of passes names the passes and the nets still shared} -body {
    catch {with_passes 1 strip_problem} message
    judge layout-10.1 $message {vusa: route: nets still shared after 1 of 1 passes: H V}
} -result {vusa: route: nets still shared after 1 of 1 passes: H V}

test layout-10.2 {same problem routes with the default passes} -body {
    strip_problem
    vusa::route::contested
} -result {}

test layout-10.3 {adder the router cannot finish fails without a width} -setup {
    unset -nocomplain built
} -body {
    set d [vusa::params::load [file join $root cells vusa_fa_mirror_1.tcl]]
    set code [with_passes 1 {catch {set built [vusa::fa::layout $d]} message}]
    regexp {nets still shared after \d+ of \d+ passes} $message passes
    set got [list $code [info exists built] \
        [string match {vusa: vusa_fa_mirror_1: not routed at any pitch of the list within 72 sites *} $message] \
        [expr {[info exists passes] ? $passes : $message}]]
    judge layout-10.3 $got {1 0 1 {nets still shared after 1 of 1 passes}}
} -result {1 0 1 {nets still shared after 1 of 1 passes}}

test layout-10.7 {strip problem is still shared after 1 pass and routes in 2} -body {
    set code1 [catch {with_passes 1 strip_problem} message1]
    set code2 [catch {with_passes 2 strip_problem} message2]
    list $code1 [string match {vusa: route: nets still shared after 1 of 1 passes: H V} $message1] $code2
} -result {1 1 0}

test layout-10.8 {router given no passes fails with its own message} -body {
    set code [catch {with_passes 0 strip_problem} message]
    judge layout-10.8 [list $code [string match {vusa: route: *} $message]] {1 1}
} -result {1 1}

test layout-10.9 {a pass count that is not a number fails} -body {
    judge layout-10.9 [catch {with_passes many strip_problem}] 1
} -result 1

test layout-10.10 {a net whose first terminal is off the lattice has no free start} -body {
    lattice 12 $rows
    vusa::route::all [dict create H [list [pad 12 3] [pad 0 3]]] {}
} -returnCodes error -result {vusa: route: net H has no free start}

test layout-10.11 {a net whose other terminal is off the lattice cannot reach it} -body {
    lattice 12 $rows
    vusa::route::all [dict create H [list [pad 0 3] [pad 12 3]]] {}
} -returnCodes error -result {vusa: route: net H cannot reach {m1 12 3} m1}

test layout-10.4 {missing dict file} -body {
    vusa::params::load [file join $cases missing vusa_fa_dpl_1.tcl]
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: dict file * is missing}

test layout-10.5 {adder generator refuses an unbuffered adder it cannot draw yet} -body {
    vusa::fa::layout [vusa::params::complete vusa_fa_srcpl {cell fa style srcpl buffered 0}]
} -returnCodes error -match glob -result {vusa: vusa_fa_srcpl: only buffered single-rail adders are drawn so far}

# A one-column slice has no lattice node near a Metal2 track crossing, so no
# pin can be placed; the build must say so rather than return without pins.
test layout-10.6 {slice with no room for its pins places them or fails} -body {
    set groups {{gate A n {Y VSS 0.42} p {Y VDD 0.60}}}
    if {[catch {vusa::slice::build vusa_inv $groups {A Y}} result]} {
        return refused
    }
    lsort [lmap pin [dict get $result pins] {lindex $pin 0}]
} -match regexp -result {^(refused|A Y)$}

# ----------------------------------------------------------------------------
# Gap pins beside joins
# ----------------------------------------------------------------------------

# Lattice rows 4 and 5 lie at y = 2.10 and 2.52, so a join wire on row 5
# starts at 2.44. A pin box on row 4 reaching 2.28 comes 0.16 short of it,
# and one ending at 2.26 keeps 0.18. Below, a join on row 1 (0.84) ends at
# 0.92.
set gap_setup {vusa::route::reset 0.0 10 $rows 0.255}

test layout-12.1 {pin box 0.16 from another net's join clashes} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.995 0.69 2.28}} {{CI 0 2 4} {B_N 0 2 5}}
} -result {CI B_N}

test layout-12.2 {pin box 0.18 from another net's join is clear} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.995 0.69 2.26}} {{CI 0 2 4} {B_N 0 2 5}}
} -result {}

test layout-12.3 {pin box 0.175 from another net's join clashes} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.995 0.69 2.265}} {{CI 0 2 4} {B_N 0 2 5}}
} -result {CI B_N}

test layout-12.4 {the pin's own join on the next row is no clash} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.995 0.69 2.28}} {{CI 0 2 4} {CI 0 2 5}}
} -result {}

test layout-12.5 {a clash 0.16 below the pin is found as well} -setup $gap_setup -body {
    vusa::slice::pin_clash {A {0.4 1.08 0.69 1.365}} {{B 0 2 1} {A 0 2 2}}
} -result {A B}

test layout-12.6 {a join 0.18 below the pin is clear} -setup $gap_setup -body {
    vusa::slice::pin_clash {A {0.4 1.10 0.69 1.365}} {{B 0 2 1} {A 0 2 2}}
} -result {}

# ----------------------------------------------------------------------------
# Split gates
# ----------------------------------------------------------------------------

# The gate contacts sit on the rows next to the pad row, 1.26 and 2.10,
# each 0.08 + 0.14 = 0.22 from the Activ of its band. An nMOS finger over
# 0.51 runs up from 0.48, so it reaches at most 1.04 - 0.48 = 0.56; a pMOS
# finger over 0.51 runs down from 3.30, so at most 3.30 - 2.32 = 0.98.
set split_setup {vusa::columns::configure 0.51}

test layout-13.1 {split gate fits n 0.56 and p 0.98} -setup $split_setup -body {
    vusa::columns::split_fits 0.56 0.98
} -result 1

test layout-13.2 {split gate refuses n 0.565} -setup $split_setup -body {
    vusa::columns::split_fits 0.565 0.98
} -result 0

test layout-13.3 {split gate refuses p 0.985} -setup $split_setup -body {
    vusa::columns::split_fits 0.56 0.985
} -result 0

proc split_column {n p} {
    vusa::columns::configure 0.51
    vusa::draw::reset
    set groups [list [dict create gate B pgate XN n [list XN A $n] p [list X VDD $p]]]
    set columns [vusa::columns::expand vusa_t $groups]
    set placed [vusa::columns::place $columns]
    list [dict get $placed pads] \
        [lmap shape [on_layer $vusa::draw::shapes poly] {list [lindex $shape 2] [lindex $shape 4] [lindex $shape 5]}]
}

# Rows of the pads that a plain column offers its gate
proc pad_rows {n p} {
    vusa::columns::configure 0.51
    vusa::draw::reset
    set columns [vusa::columns::expand vusa_t [list [dict create gate A n [list Y VSS $n] p [list Y VDD $p]]]]
    lmap place [lindex [dict get [vusa::columns::place $columns] pads] 0 1] {lindex $place 1}
}

test layout-13.8 {a plain column at n 0.56 and p 0.98 offers all three pad rows} -body {
    pad_rows 0.56 0.98
} -result {1.26 1.68 2.10}

test layout-13.9 {a plain column at n 0.565 and p 0.985 offers the middle row only} -body {
    pad_rows 0.565 0.985
} -result 1.68

test layout-13.10 {a plain column at n 0.565 and p 0.98 loses the row below} -body {
    pad_rows 0.565 0.98
} -result {1.68 2.10}

test layout-13.11 {a plain column at n 0.56 and p 0.985 loses the row above} -body {
    pad_rows 0.56 0.985
} -result {1.26 1.68}

# The column stands at 0.11 + 0.405 = 0.515. The nMOS gate runs from
# 0.48 - 0.18 = 0.30 to the top of its pad, 1.26 + 0.15 = 1.41, and the
# pMOS gate from 2.10 - 0.15 = 1.95 to 3.30 + 0.18 = 3.48.
test layout-13.4 {split column: two poly pieces apart, a pad each on the row next to its band} -body {
    split_column 0.42 0.60
} -result {{{B {{0.515 1.26}}} {XN {{0.515 2.10}}}} {{0.300 1.410 B} {1.950 3.480 XN}}}

test layout-13.5 {split column with a finger too wide fails} -body {
    split_column 0.60 0.60
} -returnCodes error -match glob -result {vusa: split gate B/XN: fingers too wide*}

test layout-13.6 {split column of two nMOS fingers and one pMOS finger fails} -body {
    vusa::columns::expand vusa_t [list [dict create gate B pgate XN n {XN A 1.20} p {X VDD 0.60}]]
} -returnCodes error -result {vusa: vusa_t: split gate B/XN needs as many fingers of nMOS as of pMOS}

test layout-13.7 {split column without its pMOS fails} -body {
    vusa::columns::expand vusa_t [list [dict create gate B pgate XN n {XN A 0.42}]]
} -returnCodes error -result {vusa: vusa_t: split gate B/XN needs as many fingers of nMOS as of pMOS}

test layout-13.12 {split column of two fingers each folds as a mirrored pair} -body {
    set columns [vusa::columns::expand vusa_t [list [dict create gate B pgate XN n {XN A 1.04} p {X VDD 1.80}]]]
    lmap column $columns {list [dict get $column gate] [dict get $column pgate] [dict get $column n] [dict get $column p]}
} -result {{B XN {XN A 0.52} {X VDD 0.9}} {B XN {A XN 0.52} {VDD X 0.9}}}

# ----------------------------------------------------------------------------
# Gate spacing
# ----------------------------------------------------------------------------

# Placement of a group list at one pitch, its shapes left drawn
proc placed {groups {pins {}} {pitch 0.51}} {
    vusa::columns::configure $pitch
    vusa::draw::reset
    return [vusa::columns::place [vusa::columns::expand vusa_t $groups] $pins]
}

# Poly boxes wider than tall: the bars that join gates of one net
proc bars {} {
    lmap shape [on_layer $vusa::draw::shapes poly] {
        lassign $shape - x1 y1 x2 y2
        expr {$x2 - $x1 > $y2 - $y1 ? $shape : [continue]}
    }
}

# Gate x and the x of its left contact, for one nMOS finger of a width
proc contact_offset {width} {
    set placement [placed [list [dict create gate A n [list VSS Y $width]]]]
    set gate [lindex [dict get $placement xs] 0]
    set contact [lindex [dict get $placement terminals] 0 2]
    format %.3f [expr {$gate - $contact}]
}

set inverters {
    {gate A n {VSS Y 0.56} p {VDD Y 0.84}}
    {gate B n {Y VSS 0.56} p {Y VDD 0.84}}
}

# Contacts stand half a pitch from their gates, so two gates around one
# contact are a pitch apart
test layout-16.1 {gates sharing a contact stand 0.51 apart, the contact halfway} -body {
    set placement [placed $inverters {A B Y}]
    set shared [lsearch -inline -index 0 [dict get $placement terminals] Y]
    list [gate_steps $vusa::draw::shapes] [lindex $shared 2]
} -result {0.510 0.770}

test layout-16.2 {gates in series with no contact between stand 0.51 apart} -body {
    set groups {{gate A n {Y N1 0.56}} {gate B n {N1 VSS 0.56}}}
    set placement [placed $groups {A B Y}]
    list [gate_steps $vusa::draw::shapes] [vusa::columns::inner_nets [vusa::columns::expand vusa_t $groups] {A B Y}]
} -result {0.510 N1}

# Each side reaches 0.255 + 0.08 + 0.07 = 0.405 past its gate, and the two
# keep 0.21 of Activ space: 1.02, four half pitches
test layout-16.3 {gates across a diffusion break stand 1.02 apart, their Activ 0.21} -body {
    placed {{gate A n {VSS Y 0.56}} {gate B n {Z VSS 0.56}}}
    list [gate_steps $vusa::draw::shapes] [lmap box [boxes [on_layer $vusa::draw::shapes ndiff]] {list [lindex $box 0] [lindex $box 2]}]
} -result {1.020 {{0.110 0.920} {1.130 1.940}}}

test layout-16.4 {across a break at 0.61: 0.455 + 0.21 + 0.455 = 1.12 rounds up to four half pitches, 1.22} -body {
    placed {{gate A n {VSS Y 0.56}} {gate B n {Z VSS 0.56}}} {} 0.61
    gate_steps $vusa::draw::shapes
} -result 1.220

test layout-16.5 {fingers of 0.30 sharing a contact stand 0.51 apart, of 0.295 two pitches} -body {
    set steps {}
    foreach width {0.30 0.295} {
        placed [list [dict create gate A n [list VSS Y $width]] [dict create gate B n [list Y VSS $width]]] {A B Y}
        lappend steps [gate_steps $vusa::draw::shapes]
    }
    return $steps
} -result {0.510 1.020}

test layout-16.6 {fingers of 0.15 in series stand 0.51 apart, taking no contact between} -body {
    placed {{gate A n {Y N1 0.15}} {gate B n {N1 VSS 0.15}}} {A B Y}
    gate_steps $vusa::draw::shapes
} -result 0.510

test layout-16.7 {a 0.30 finger takes its contact half a pitch out, a 0.295 finger a whole pitch} -body {
    list [contact_offset 0.30] [contact_offset 0.295]
} -result {0.255 0.510}

# A dogbone's Activ keeps Gat.d beside the gate: 0.065 + 0.07 + 0.08 +
# 0.07 = 0.285 from the gate centre to the contact
test layout-16.8 {a dogbone fits half of a 0.57 pitch, not of 0.56 or 0.51} -body {
    set fits {}
    foreach pitch {0.51 0.56 0.57} {
        vusa::columns::configure $pitch
        lappend fits [vusa::columns::dogbone_ok]
    }
    return $fits
} -cleanup {
    vusa::columns::configure 0.51
} -result {0 0 1}

test layout-16.9 {a neighbouring pair of one gate net: one poly bar on the pad row, one pad entry} -body {
    set placement [placed [lmap group $inverters {dict replace $group gate A}] {A Y}]
    set pads [dict get $placement pads]
    list [lmap pad $pads {lindex $pad 0}] [llength [lindex $pads 0 1]] [bars]
} -result {A 6 {{poly 0.515 1.615 1.025 1.745 A}}}

test layout-16.10 {neighbours of two gate nets: no bar, a pad entry each} -body {
    set placement [placed $inverters {A B Y}]
    list [lmap pad [dict get $placement pads] {lindex $pad 0}] [bars]
} -result {{A B} {}}

test layout-16.11 {one gate net broken by another: no bar, three pad entries} -body {
    set placement [placed [concat $inverters [lrange $inverters 0 0]] {A B Y}]
    list [lmap pad [dict get $placement pads] {lindex $pad 0}] [bars]
} -result {{A B A} {}}

test layout-16.12 {a finger width that is not a number fails} -body {
    placed {{gate A n {VSS Y narrow}}}
} -returnCodes error -match glob -result {vusa: vusa_t: *narrow*}

test layout-16.13 {placing no columns fails} -body {
    vusa::columns::place {}
} -returnCodes error -match glob -result {*}

# ----------------------------------------------------------------------------
# Three-gate stack in Magic
# ----------------------------------------------------------------------------

set nand3 [file join $cases nand3.tcl]

# Scratch folder for Magic's run, removed at the end of the file
set fh [file tempfile scratch vusa-layout]
close $fh
file delete $scratch
file mkdir $scratch

# Name, groups and pins of a case file
proc read_case {path} {
    source $path
    return [list $name $groups $pins]
}

# Magic run of tests/drc_slice.tcl on a case, giving exit code and output
proc magic_drc {case} {
    global env root scratch
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on the PATH"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rcfile]} {
        error "no Magic rc file at $rcfile"
    }
    set env(VUSA_CASE) $case
    set here [pwd]
    cd $scratch
    try {
        set code [catch {exec {*}$magic -dnull -noconsole -rcfile $rcfile \
            [file join $root tests drc_slice.tcl] </dev/null 2>@1} output]
    } finally {
        cd $here
        unset env(VUSA_CASE)
    }
    return [list $code $output]
}

# Width, pitch and rule names of the run's "drc_slice:" lines. Each rule
# group names its rules in the parentheses that end its text. A run that
# failed, a line of the driver's that does not parse, or a missing or
# disagreeing group count fails.
proc drc_report {output} {
    set report [dict create rules {}]
    set whys 0
    foreach line [split $output \n] {
        if {![string match drc_slice:* $line]} continue
        if {[regexp {^drc_slice: failed (.*)$} $line -> message]} {
            error "drc_slice run failed: $message"
        } elseif {[regexp {^drc_slice: width ([0-9.]+) pitch ([0-9.]+)$} $line -> width pitch]} {
            dict set report width $width
            dict set report pitch $pitch
        } elseif {[regexp {^drc_slice: why \d+ (.*)$} $line -> why]} {
            if {![regexp {\(([^()]+)\)\s*$} $why -> names]} {
                error "drc_slice rule group without a rule name: $why"
            }
            foreach rule [split $names ,] {
                dict lappend report rules [string trim $rule]
            }
            incr whys
        } elseif {[regexp {^drc_slice: groups (\d+)$} $line -> groups] && ![dict exists $report groups]} {
            dict set report groups $groups
        } else {
            error "drc_slice line not understood: $line"
        }
    }
    if {![dict exists $report groups] || ![dict exists $report pitch]} {
        error "drc_slice output without its width or group count"
    }
    if {[dict get $report groups] != $whys} {
        error "drc_slice counted [dict get $report groups] rule groups but listed $whys"
    }
    dict set report rules [lsort -unique [dict get $report rules]]
    return $report
}

# Rules other than the two that a lone slice without taps always breaks
proc extra_rules {report} {
    lmap rule [dict get $report rules] {expr {$rule in {LU.a LU.b} ? [continue] : $rule}}
}

set lu_lines {
drc_slice: width 2.40 pitch 0.51
drc_slice: why 4 P-diff distance to N-tap must be < 20.0um (LU.a)
drc_slice: why 4 N-diff distance to P-tap must be < 20.0um (LU.b)
}
set m1_line {drc_slice: why 1 Metal1 spacing < 0.18um (M1.b)}

test layout-17.1 {report of LU.a and LU.b alone has no other rule} -body {
    set report [drc_report "$lu_lines\ndrc_slice: groups 2"]
    list [dict get $report rules] [extra_rules $report] [dict get $report pitch]
} -result {{LU.a LU.b} {} 0.51}

test layout-17.2 {a third rule is found, listed first or last} -body {
    list [extra_rules [drc_report "$m1_line\n$lu_lines\ndrc_slice: groups 3"]] \
         [extra_rules [drc_report "$lu_lines\n$m1_line\ndrc_slice: groups 3"]]
} -result {M1.b M1.b}

test layout-17.3 {a group naming two rules gives both} -body {
    set line {drc_slice: why 1 Extension of tie beyond diffusion contact < 6.0um (LU.c, LU.c1)}
    extra_rules [drc_report "$lu_lines\n$line\ndrc_slice: groups 3"]
} -result {LU.c LU.c1}

test layout-17.4 {report without its group count fails} -body {
    drc_report $lu_lines
} -returnCodes error -result {drc_slice output without its width or group count}

test layout-17.5 {report whose group count disagrees with its groups fails} -body {
    drc_report "$lu_lines\ndrc_slice: groups 3"
} -returnCodes error -result {drc_slice counted 3 rule groups but listed 2}

test layout-17.6 {report with a garbled line of the driver fails} -body {
    drc_report "$lu_lines\ndrc_slice: gropus 2\ndrc_slice: groups 2"
} -returnCodes error -result {drc_slice line not understood: drc_slice: gropus 2}

test layout-17.7 {report of a failed run fails with its message} -body {
    drc_report "drc_slice: failed vusa: route: net A has no free start"
} -returnCodes error -result {drc_slice run failed: vusa: route: net A has no free start}

test layout-17.8 {rule group without a rule name fails} -body {
    drc_report "$lu_lines\ndrc_slice: why 1 Metal1 spacing < 0.18um\ndrc_slice: groups 3"
} -returnCodes error -result {drc_slice rule group without a rule name: Metal1 spacing < 0.18um}

test layout-17.9 {output without any driver line fails} -body {
    drc_report "couldn't execute \"magic\": no such file or directory"
} -returnCodes error -result {drc_slice output without its width or group count}

test layout-17.10 {three-gate stack built, painted and checked in Magic breaks no rule but LU.a and LU.b} -body {
    lassign [magic_drc $nand3] code output
    set report [drc_report $output]
    list $code [dict get $report pitch] [extra_rules $report]
} -result {0 0.51 {}}

test layout-17.11 {three-gate stack: gates 0.51 apart, all at the 0.51 pitch} -body {
    lassign [read_case $nand3] name groups pins
    set result [vusa::slice::build $name $groups $pins]
    list [dict get $result pitch] [dict get $result transistors] [gate_steps $vusa::draw::shapes]
} -result {0.51 6 {0.510 0.510}}

# ----------------------------------------------------------------------------
# Folded devices
# ----------------------------------------------------------------------------

# Regions of a group list placed at one pitch, then claimed; returns the
# claimed regions as {net x y} read back from the contacts drawn, and the
# terminals for the router
proc folded {groups {pitch 0.51}} {
    set placement [placed $groups {} $pitch]
    vusa::slice::lattice [dict get $placement width] [dict get $placement gaps]
    set start [llength $vusa::draw::shapes]
    lassign [vusa::fold::claim [dict get $placement terminals]] rest fixed
    set contacts {}
    foreach shape [lrange $vusa::draw::shapes $start end] {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer in {ndc pdc}} {
            lappend contacts [list $net [format %.3f [expr {($x1 + $x2) / 2}]] [format %.3f [expr {($y1 + $y2) / 2}]]]
        }
    }
    return [list [lsort -index 1 -real $contacts] $fixed [llength $rest]]
}

# Metal1 boxes of a net that reach across every x given, on one height
proc strap_over {net y xs} {
    set found 0
    foreach shape [on_layer $vusa::draw::shapes m1 $net] {
        lassign $shape - x1 y1 x2 y2
        if {$y1 > $y + 1e-6 || $y2 < $y - 1e-6} continue
        set all 1
        foreach x $xs {
            if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} {
                set all 0
            }
        }
        incr found $all
    }
    return $found
}

set inv2   {{gate A n {VSS Y 1.48} p {VDD Y 2.24}}}
set inv3   {{gate A n {VSS Y 2.22} p {VDD Y 3.36}}}
set pass2n {{gate A n {B Y 1.48}}}

test layout-18.1 {contact heights: 0.48 + 0.15 and 0.16 + 0.22 above it, 3.30 - 0.15 and 0.38 below it} -body {
    list [vusa::fold::heights n] [vusa::fold::heights p]
} -result {{0.630 1.010} {3.150 2.770}}

test layout-18.2 {straps of the n band touch row 0.52 and stub to 1.26, of the p band 3.26 and 2.52} -body {
    vusa::columns::configure 0.51
    lmap band {n p} {lmap j [vusa::fold::rows $band] {lindex $rows $j}}
} -result {{0.52 1.26} {3.26 2.52}}

test layout-18.3 {a stub is a contact's Metal1 wide and runs from its row to the inner strap} -body {
    vusa::columns::configure 0.51
    list [vusa::fold::stub_box 1.0 1.26] [vusa::fold::stub_box 1.0 2.52]
} -result {{0.87 0.93 1.13 1.34} {0.87 2.44 1.13 2.85}}

test layout-18.4 {two-finger inverter: fingers one pitch apart, supplies outer, the output inner} -body {
    lassign [folded $inv2] contacts fixed rest
    list [gate_steps $vusa::draw::shapes] $contacts $rest [lmap terminal $fixed {lrange $terminal 0 2}]
} -result {0.510 {{VSS 0.260 0.630} {VDD 0.260 3.150} {Y 0.770 1.010} {Y 0.770 2.770} {VSS 1.280 0.630} {VDD 1.280 3.150}} 0 {{Y stub n} {Y stub p}}}

test layout-18.5 {three-finger inverter: the output's two contacts of each band share one strap} -body {
    lassign [folded $inv3] contacts fixed
    set ys {}
    foreach item $contacts {
        if {[lindex $item 0] eq "Y"} {
            lappend ys [lindex $item 1]
        }
    }
    list [gate_steps $vusa::draw::shapes] [lsort -unique $ys] \
        [strap_over Y 1.01 [lsort -unique $ys]] [strap_over Y 2.77 [lsort -unique $ys]]
} -result {{0.510 0.510} {0.770 1.790} 1 1}

test layout-18.6 {folded pass device: the end net strapped on the outer height, reached along row 0.52} -body {
    lassign [folded $pass2n] contacts fixed
    set outer [lindex $fixed 0]
    set candidates [vusa::fold::candidates $outer]
    list $contacts [lrange $outer 0 2] [lsort -unique [lmap c $candidates {lindex $c 0 2}]] \
        [lsort -unique [lmap c $candidates {lindex $c 1}]] [llength $candidates] [strap_over B 0.63 {0.26 1.28}]
} -result {{{B 0.260 0.630} {Y 0.770 1.010} {B 1.280 0.630}} {B outer n} 0 m1 5 1}

test layout-18.7 {fingers of 0.68 take both heights, of 0.675 they are left to the router} -body {
    list [lindex [folded {{gate A n {B Y 1.36}}}] 2] [lindex [folded {{gate A n {B Y 1.35}}}] 2]
} -result {0 3}

test layout-18.8 {a shared end too narrow for its height stays with the router, the rest is folded} -body {
    # The neighbour's 0.42 finger leaves the shared region at 0.57 to 0.99,
    # under the outer height's 0.63 - 0.15
    lassign [folded {{gate C n {X B 0.42}} {gate A n {B Y 1.48}}}] contacts fixed rest
    list [lmap item $contacts {lindex $item 0}] $rest
} -result {{Y B} 2}

test layout-18.9 {a single-finger device folds nothing} -body {
    lassign [folded {{gate A n {B Y 0.96}}}] contacts fixed rest
    list $contacts $fixed $rest
} -result {{} {} 2}

test layout-18.10 {regions whose nets do not alternate are left to the router} -body {
    set regions {{A n 0.26 0.48 1.22 0} {B n 0.77 0.48 1.22 0} {C n 1.28 0.48 1.22 0}}
    vusa::columns::configure 0.51
    vusa::draw::reset
    lindex [vusa::fold::claim $regions] 1
} -result {}

# Gap joins beside a shape already drawn: two parts with a gap from
# lattice column 4 to 8, and one net crossing it
proc gap_rows_taken {drawn} {
    vusa::columns::configure 0.51
    vusa::draw::reset
    vusa::route::reset 0.26 13 [vusa::template::get rows] 0.255
    foreach shape $drawn {
        vusa::draw::rect {*}$shape
    }
    set terminals [dict create A@0 {{{{m1 1 3} m1}}} A@1 {{{{m1 10 3} m1}}}]
    lassign [vusa::slice::gap_joins $terminals {{0 4} {8 12}} {{1.28 1.535 1.79}} {1 2 3} {}] - joins
    lmap join $joins {lindex $join 3}
}

test layout-18.13 {a gap join takes the first row of its order when nothing is drawn there} -body {
    gap_rows_taken {}
} -result 1

test layout-18.14 {a gap join passes over a row beside a fixed contact of another net} -body {
    # A contact's Metal1 at the outer height, its edge 0.145 from the join's end
    gap_rows_taken {{m1 1.15 0.55 1.41 0.71 X}}
} -result 2

test layout-18.15 {a join beside a shape of its own net keeps its row} -body {
    gap_rows_taken {{m1 1.15 0.55 1.41 0.71 A}}
} -result 1

test layout-18.16 {more crossing nets than free rows fail at once} -body {
    vusa::columns::configure 0.51
    vusa::draw::reset
    vusa::route::reset 0.26 13 [vusa::template::get rows] 0.255
    vusa::draw::rect m1 1.15 0.55 1.41 0.71 X
    set terminals [dict create A@0 {{{{m1 1 3} m1}}} A@1 {{{{m1 10 3} m1}}} B@0 {{{{m1 2 3} m1}}} B@1 {{{{m1 11 3} m1}}}]
    vusa::slice::gap_joins $terminals {{0 4} {8 12}} {{1.28 1.535 1.79}} {1 0} {}
} -returnCodes error -result {vusa: route: 2 nets cross gap 0, no free row for A}

# Pairs of Metal1 shapes of different nets nearer than 0.22 um along a
# parallel run of more than 1 um (M1.e of the kit's deck, which Magic's
# rules apply only to lines over 0.3 um)
proc long_runs {shapes} {
    set metal [needed $shapes m1]
    set found {}
    foreach a $metal {
        lassign $a - ax1 ay1 ax2 ay2 anet
        foreach b $metal {
            lassign $b - bx1 by1 bx2 by2 bnet
            if {[string compare $anet $bnet] >= 0} continue
            set run_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set run_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
            set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            if {($run_x > 1.0 + 1e-6 && $gap_y > 1e-6 && $gap_y < 0.22 - 1e-6)
                    || ($run_y > 1.0 + 1e-6 && $gap_x > 1e-6 && $gap_x < 0.22 - 1e-6)} {
                lappend found [list $a $b]
            }
        }
    }
    return $found
}

test layout-18.17 {long-run check: straps 0.18 apart over 1.02 um are found, 0.22 apart or 0.98 um long are not} -body {
    list [llength [long_runs {{m1 0 0 1.02 0.16 A} {m1 0 0.34 1.02 0.50 B}}]] \
         [llength [long_runs {{m1 0 0.34 1.02 0.50 B} {m1 0 0 1.02 0.16 A}}]] \
         [llength [long_runs {{m1 0 0 1.02 0.16 A} {m1 0 0.38 1.02 0.54 B}}]] \
         [llength [long_runs {{m1 0 0 0.98 0.16 A} {m1 0 0.34 0.98 0.50 B}}]]
} -result {1 1 0 0}

test layout-18.18 {folded pass devices of three fingers at 0.82 um keep M1.e between their straps} -setup {
    set saved [vusa::template::get pitches]
    dict set vusa::template::t pitches 0.82
} -body {
    set result [vusa::slice::build vusa_t_pass3 {{gate A n {B Y 2.22} p {B Y 3.36}} {gate Y n {VSS C 0.50} p {VDD C 0.74}}} {A B C}]
    list [dict get $result pitch] [long_runs $vusa::draw::shapes]
} -cleanup {
    dict set vusa::template::t pitches $saved
} -result {0.82 {}}

# Magic's full rules on folded slices: inverters of two and three fingers,
# a NAND with two-finger pMOS, folded pass devices between signal nets and
# a two-finger split-gate pair
foreach case {inv2 inv3 nand2_p2 pass2 split2} {
    test layout-18.11.$case "$case built, painted and checked in Magic breaks no rule but LU.a and LU.b" -body {
        lassign [magic_drc [file join $cases $case.tcl]] code output
        set report [drc_report $output]
        list $code [extra_rules $report]
    } -result {0 {}}
}

test layout-18.12 {two- and three-finger inverters and the NAND draw at the 0.51 pitch with adjacent fingers} -body {
    lmap case {inv2 inv3 nand2_p2} {
        lassign [read_case [file join $cases $case.tcl]] name groups pins
        set result [vusa::slice::build $name $groups $pins]
        list [dict get $result pitch] [lsort -unique [gate_steps $vusa::draw::shapes]]
    }
} -result {{0.51 0.510} {0.51 0.510} {0.51 {0.510 1.020}}}

# ----------------------------------------------------------------------------
# Routing budget
# ----------------------------------------------------------------------------

proc with_budget {count script} {
    set saved [vusa::template::get route_budget]
    dict set vusa::template::t route_budget $count
    try {
        uplevel 1 $script
    } finally {
        dict set vusa::template::t route_budget $saved
    }
}

test layout-19.1 {a slice that needs more net routings than its budget is a routing failure, nothing drawn} -body {
    lassign [read_case [file join $cases nand3.tcl]] name groups pins
    set code [with_budget 3 {catch {vusa::slice::build $name $groups $pins} message options}]
    list $code [dict get $options -errorcode] [llength $vusa::draw::shapes] $message
} -result {1 VUSA_ROUTE 0 {vusa: vusa_t_nand3: not routed within the 3 net routings of a slice, spent at 0.51 um}}

test layout-19.2 {the same slice routes within a budget of its own count, and not one less} -body {
    lassign [read_case [file join $cases nand3.tcl]] name groups pins
    set used [dict get [vusa::slice::build $name $groups $pins] passes]
    list [with_budget $used {catch {vusa::slice::build $name $groups $pins}}] \
         [with_budget [expr {$used - 1}] {catch {vusa::slice::build $name $groups $pins}}]
} -result {0 1}

# Routing attempts of a build whose every routing fails, as {pitch order
# rows}: the order numbered by first appearance at its pitch, rows the
# index of the order of gap rows routed with
proc attempts {path settings} {
    set saved $vusa::template::t
    dict for {key value} $settings {
        dict set vusa::template::t $key $value
    }
    rename ::vusa::slice::route_rows ::vusa::slice::route_rows_real
    set ::attempts {}
    set ::seen [dict create]
    proc ::vusa::slice::route_rows {width signals pads fixed pins gaps gap_rows} {
        set pitch [format %.2f $vusa::columns::pitch]
        if {![dict exists $::seen $pitch $signals]} {
            set count [expr {[dict exists $::seen $pitch] ? [dict size [dict get $::seen $pitch]] : 0}]
            dict set ::seen $pitch $signals $count
        }
        set rows [lsearch -exact $vusa::slice::gap_orders $gap_rows]
        lappend ::attempts [list $pitch [dict get $::seen $pitch $signals] $rows]
        return -code error "vusa: route: stand-in"
    }
    try {
        set d [vusa::params::load $path]
        catch {vusa::[dict get $d cell]::layout $d} message
    } finally {
        rename ::vusa::slice::route_rows {}
        rename ::vusa::slice::route_rows_real ::vusa::slice::route_rows
        set vusa::template::t $saved
    }
    return [list $::attempts $message]
}

set dpl_dict [file join $root cells vusa_fa_dpl_1.tcl]

test layout-19.3 {before the last pitch, the first two orders each route with both first orders of gap rows} -body {
    lassign [attempts $dpl_dict {pitches {0.71 0.82}}] tries
    lmap try $tries {expr {[lindex $try 0] == 0.71 ? $try : [continue]}}
} -result {{0.71 0 0} {0.71 0 1} {0.71 1 0} {0.71 1 1}}

test layout-19.4 {the last pitch routes the best order with two orders of gap rows, then the written order with each} -body {
    set list [vusa::slice::attempts 4 3 1]
    list [lrange $list 0 9] [llength $list] [llength [lsort -unique $list]]
} -result {{{0 0} {0 1} {3 0} {3 1} {3 2} {3 3} {3 4} {0 2} {0 3} {0 4}} 20 20}

test layout-19.5 {a written order that is the best order, or is not among them, or a single order, takes no attempts of its own} -body {
    list [vusa::slice::attempts 2 0 1] [vusa::slice::attempts 2 -1 1] [vusa::slice::attempts 1 -1 1] \
         [vusa::slice::attempts 0 -1 1]
} -result {{{0 0} {0 1} {0 2} {0 3} {0 4} {1 0} {1 1} {1 2} {1 3} {1 4}} {{0 0} {0 1} {0 2} {0 3} {0 4} {1 0} {1 1} {1 2} {1 3} {1 4}} {{0 0} {0 1} {0 2} {0 3} {0 4}} {}}

test layout-19.6 {before the last pitch no more orders route than route_orders, whichever is written} -body {
    list [vusa::slice::attempts 3 2 0] [vusa::slice::attempts 2 1 0] [vusa::slice::attempts 1 -1 0]
} -result {{{0 {}} {1 {}}} {{0 {}} {1 {}}} {{0 {}}}}

test layout-19.7 {the DPL adder at its last pitch takes its third attempt with another order, and names the gap rows tried last} -body {
    lassign [attempts $dpl_dict {pitches 0.82}] tries message
    list [lrange [lmap try $tries {lrange $try 1 2}] 0 7] [llength $tries] $message
} -result {{{0 0} {0 1} {1 0} {1 1} {1 2} {1 3} {1 4} {0 2}} 20 {vusa: vusa_fa_dpl_1: not routed at any pitch of the list within 72 sites after 0 net routings; last at 0.82 um: vusa: route: stand-in, with gap rows in order 5 of 5}}

# ----------------------------------------------------------------------------
# Contacts left off
# ----------------------------------------------------------------------------

# Signal terminals are {net band x ylo yhi}, pads {net x rows}
set stack_signals {{N1 n 1.08 0.48 1.04} {Y n 0.26 0.48 1.04} {Y n 1.90 0.48 1.04} {A n 2.72 0.48 1.04}}

test layout-14.1 {a node met once and in no pad or pin gets no contact} -body {
    lmap signal [vusa::slice::inner_off $stack_signals {{A 0.67 1.675}} {Y}] {lindex $signal 0}
} -result {Y Y A}

test layout-14.2 {a node met once that is a pin keeps its contact} -body {
    lmap signal [vusa::slice::inner_off $stack_signals {} {N1 Y}] {lindex $signal 0}
} -result {N1 Y Y}

test layout-14.3 {a node met once in diffusion and once as a gate keeps its contact} -body {
    lmap signal [vusa::slice::inner_off $stack_signals {{N1 2.31 1.675}} {}] {lindex $signal 0}
} -result {N1 Y Y}

# ----------------------------------------------------------------------------
# Widest row slice
# ----------------------------------------------------------------------------

# Columns tagged with dict keys, for the refusal message
proc keyed {args} {
    set columns {}
    foreach {key count} $args {
        for {set k 0} {$k < $count} {incr k} {
            lappend columns [dict create gate G key $key]
        }
    }
    return $columns
}

test layout-11.1 {72 sites (34.56 um) is a legal row slice} -body {
    vusa::slice::check_width vusa_t 34.56 [keyed w_xor 3]
} -result 72

test layout-11.2 {73 sites (35.04 um) is refused with the width reached} -body {
    vusa::slice::check_width vusa_t 35.04 [keyed w_xor 3 w_mux 2]
} -returnCodes error -result {vusa: vusa_t: slice would be 73 sites (35.04 um), over the 72 sites between two taps; reduce w_xor}

test layout-11.3 {the key with the most columns is named, whichever comes first} -body {
    catch {vusa::slice::check_width vusa_t 35.04 [keyed w_xor 2 w_mux 3]} message
    return $message
} -match glob -result {*; reduce w_mux}

test layout-11.4 {columns without keys are refused without advice} -body {
    vusa::slice::check_width vusa_t 35.04 [keyed "" 4]
} -returnCodes error -result {vusa: vusa_t: slice would be 73 sites (35.04 um), over the 72 sites between two taps}

test layout-11.5 {a width that is not a number fails} -body {
    vusa::slice::check_width vusa_t wide [keyed w_xor 3]
} -returnCodes error -match glob -result {*}

# The narrowest candidate order places this dict in 82 sites at 0.51;
# the written order alone takes 84
test layout-11.6 {drive 4 at the largest widths is refused in one line, nothing drawn} -setup {
    vusa::draw::reset
} -body {
    set d [vusa::params::load [file join $root tests cases dicts too_wide vusa_fa_dpl_4.tcl]]
    set code [catch {vusa::fa::layout $d} message options]
    list $code [dict get $options -errorcode] [llength [split $message \n]] [llength $vusa::draw::shapes] $message
} -result {1 VUSA_WIDE 1 0 {vusa: vusa_fa_dpl_4: slice would be 82 sites (39.36 um), over the 72 sites between two taps; reduce w_andor}}

# Each refusal case of the widest-width search is refused at the first
# pitch before the router is ever called
proc refused_unrouted {path} {
    rename ::vusa::route::all ::vusa::route::all_counted
    set ::routings 0
    proc ::vusa::route::all {args} {
        incr ::routings
        uplevel 1 [list ::vusa::route::all_counted {*}$args]
    }
    try {
        set d [vusa::params::load $path]
        set code [catch {vusa::[dict get $d cell]::layout $d} message options]
    } finally {
        rename ::vusa::route::all {}
        rename ::vusa::route::all_counted ::vusa::route::all
    }
    set errorcode [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
    list $code $errorcode $::routings $message
}

test layout-11.12 {the DPL refusal case is refused for its width before any routing} -body {
    refused_unrouted [file join $root tests cases dicts dpl_past_widest vusa_fa_dpl_1.tcl]
} -result {1 VUSA_WIDE 0 {vusa: vusa_fa_dpl_1: slice would be 74 sites (35.52 um), over the 72 sites between two taps; reduce w_andor}}

test layout-11.13 {the SR-CPL refusal case is refused for its width before any routing} -body {
    refused_unrouted [file join $root tests cases dicts srcpl_past_widest vusa_fa_srcpl_1.tcl]
} -result {1 VUSA_WIDE 0 {vusa: vusa_fa_srcpl_1: slice would be 78 sites (37.44 um), over the 72 sites between two taps; reduce w_xor}}

test layout-11.14 {the counting stand-in sees the router called for a dict that draws} -body {
    lassign [refused_unrouted [file join $root tests cases dicts latch_drawn vusa_latch_c2mos_1.tcl]] code - routings
    list $code [expr {$routings > 0}]
} -result {0 1}

# Gates that share no net, each a diffusion break (1.02) from the last.
# The outer gates keep 0.11 + 0.405 = 0.515 to the sides, so n gates take
# 1.03 + (n - 1) x 1.02: 33 take 33.67 um (71 sites), 34 take 34.69 um
# (73 sites). A 0.15 finger among 33 takes its contacts a whole pitch out,
# 0.255 further on each side: 34.18 um, 72 sites.
proc unshared {count {narrow -1}} {
    set groups {}
    for {set k 0} {$k < $count} {incr k} {
        set width [expr {$k == $narrow ? 0.15 : 0.56}]
        lappend groups [dict create gate G$k key w_test n [list L$k R$k $width]]
    }
    return $groups
}

proc placed_sites {groups} {
    vusa::columns::configure 0.51
    vusa::draw::reset
    set placed [vusa::columns::place [vusa::columns::expand vusa_t $groups]]
    vusa::slice::check_width vusa_t [dict get $placed width] {}
}

test layout-11.7 {33 gates that share no net place in 71 sites at 0.51} -body {
    placed_sites [unshared 33]
} -result 71

test layout-11.8 {a 0.15 finger among them places in 72 sites, still legal} -body {
    placed_sites [unshared 33 16]
} -result 72

test layout-11.9 {34 such gates are refused by the build with VUSA_WIDE, nothing drawn} -body {
    set code [catch {vusa::slice::build vusa_t [unshared 34] {}} message options]
    list $code [dict get $options -errorcode] [llength $vusa::draw::shapes] [llength $vusa::draw::ports] $message
} -result {1 VUSA_WIDE 0 0 {vusa: vusa_t: slice would be 73 sites (35.04 um), over the 72 sites between two taps; reduce w_test}}

test layout-11.10 {a build without groups fails} -body {
    vusa::slice::build vusa_t {} {}
} -returnCodes error -result {vusa: order: no columns}

test layout-11.11 {a build of a group without a gate fails} -body {
    vusa::slice::build vusa_t {{n {Y VSS 0.56}}} {Y}
} -returnCodes error -match glob -result {*gate*}

# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
