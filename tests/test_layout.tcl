# ----------------------------------------------------------------------------
# test_layout.tcl   Layout generator tests in plain tclsh
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
foreach file {params.tcl draw.tcl columns.tcl route.tcl slice.tcl layout/fa.tcl layout/tap.tcl} {
    source [file join $root tcl $file]
}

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

# Pairs of shapes of different nets nearer than space. Shapes are swept in
# x and only pairs whose boxes come within 0.3 um are measured.
proc too_near {shapes layer space} {
    set sorted [lsort -real -index 1 [on_layer $shapes $layer]]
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

# Conflict table lookup and the gap behind it on one layer
proc conflicts {use other di dj} {
    foreach {name i j} $vusa::route::table($use) {
        if {$name eq $other && $i == $di && $j == $dj} {
            return 1
        }
    }
    return 0
}

proc use_gap {use other di dj layer} {
    set x [expr {$di * $vusa::route::pitch_x}]
    set y [expr {$dj * $vusa::route::pitch_y}]
    set near {}
    foreach {la boxa} [vusa::route::use_boxes $use 0 0] {
        foreach {lb boxb} [vusa::route::use_boxes $other $x $y] {
            if {$la eq $layer && $lb eq $layer} {
                lappend near [vusa::route::gap {*}$boxa {*}$boxb]
            }
        }
    }
    return [format %.3f [tcl::mathfunc::min {*}$near]]
}

# Empty lattice ready for routing
proc lattice {nx ny} {
    vusa::draw::reset
    vusa::route::reset 0.0 $nx 0.52 $ny
    vusa::route::obstacles
}

# Terminal of one candidate, a drawn Metal1 pad on node (i, j)
proc pad {i j} {
    return [list [list [list m1 $i $j] m1]]
}

# A row-long net H across a column-bound net V on a three-row strip. V has
# no room to step aside, so it shares with H and H must take a reroute.
proc strip_problem {} {
    lattice 12 3
    set nets [dict create \
        H [list [pad 0 1] [pad 11 1]] \
        V [list [pad 5 0] [pad 5 2]]]
    vusa::route::all $nets {V {5 5}}
}

# The drive 1 DPL adder, built once on first use. A failed build is kept
# as well, so that the other adder tests fail at once rather than rebuild.
proc adder {} {
    global adder_built
    if {![info exists adder_built]} {
        set d [vusa::params::load [file join $::root cells vusa_fa_dpl_1.tcl]]
        if {[catch {vusa::fa::layout $d} result]} {
            set adder_built [dict create error $result]
        } else {
            set adder_built [dict create \
                width  [dict get $result width] \
                pins   [dict get $result pins] \
                shapes $vusa::draw::shapes \
                ports  $vusa::draw::ports]
        }
    }
    if {[dict exists $adder_built error]} {
        error "adder build failed: [dict get $adder_built error]"
    }
    return $adder_built
}

proc adder_shapes {} {
    dict get [adder] shapes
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

# Lattice pitch 0.41 in x and 0.385 in y; wires 0.16 on Metal1 and 0.20 on
# Metal2; a via's Metal1 landing is 0.20 + 2 x 0.045 = 0.29 along x.
set lattice_setup {vusa::route::reset 0.0 10 0.52 8}

test layout-4.1 {Metal1 one column over: 0.41 - 0.16 = 0.25, no conflict} -setup $lattice_setup -body {
    list [use_gap m1 m1 1 0 m1] [conflicts m1 m1 1 0]
} -result [list [format %.3f [expr {0.41 - 0.16}]] 0]

test layout-4.2 {Metal1 one row over: 0.385 - 0.16 = 0.225, no conflict} -setup $lattice_setup -body {
    list [use_gap m1 m1 0 1 m1] [conflicts m1 m1 0 1]
} -result [list [format %.3f [expr {0.385 - 0.16}]] 0]

test layout-4.3 {Metal2 one row over: 0.385 - 0.20 = 0.185 < 0.21, conflict} -setup $lattice_setup -body {
    list [use_gap m2 m2 0 1 m2] [conflicts m2 m2 0 1] [conflicts m2 m2 0 -1]
} -result [list [format %.3f [expr {0.385 - 0.20}]] 1 1]

test layout-4.4 {Metal2 one column over: 0.41 - 0.20 = 0.21, no conflict} -setup $lattice_setup -body {
    list [use_gap m2 m2 1 0 m2] [conflicts m2 m2 1 0]
} -result [list [format %.3f [expr {0.41 - 0.20}]] 0]

test layout-4.5 {vias one column over: landings 0.41 - 0.29 = 0.12 < 0.18, conflict} -setup $lattice_setup -body {
    list [use_gap v1 v1 1 0 m1] [use_gap v1 v1 1 0 v1] [conflicts v1 v1 1 0] [conflicts v1 v1 -1 0]
} -result [list [format %.3f [expr {0.41 - 0.29}]] [format %.3f [expr {0.41 - 0.20}]] 1 1]

test layout-4.6 {a use conflicts with itself on the same node} -setup $lattice_setup -body {
    lmap use {m1 m2 v1 cv ch pn} {conflicts $use $use 0 0}
} -result {1 1 1 1 1 1}

test layout-4.7 {table is symmetric} -setup $lattice_setup -body {
    set lopsided {}
    foreach use {m1 m2 v1 cv ch pn} {
        foreach {other di dj} $vusa::route::table($use) {
            if {![conflicts $other $use [expr {-$di}] [expr {-$dj}]]} {
                lappend lopsided [list $use $other $di $dj]
            }
        }
    }
    return $lopsided
} -result {}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

test layout-5.1 {crossing nets are both routed with nothing shared} -setup {
    lattice 12 8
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
    lattice 12 8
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
# Full adder
# ----------------------------------------------------------------------------

test layout-8.1 {adder is 48 sites wide} -body {
    format %.2f [dict get [adder] width]
} -result 23.04

test layout-8.2 {adder has its five signal pins} -body {
    lsort [lmap pin [dict get [adder] pins] {lindex $pin 0}]
} -result {A B CI CO S}

test layout-8.3 {each pin box is drawn Metal1 of its net} -body {
    set shapes [adder_shapes]
    set loose {}
    foreach pin [dict get [adder] pins] {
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

test layout-8.4 {each pin covers a track crossing by 0.08 in x and 0.05 in y} -body {
    lmap pin [dict get [adder] pins] {
        expr {[llength [crossing [lindex $pin 1] 0.08 0.05]] ? [continue] : $pin}
    }
} -result {}

test layout-8.5 {pins are ports of the right direction} -body {
    lsort -stride 2 [concat {*}[lmap port [dict get [adder] ports] {
        list [lindex $port 0] [lindex $port 2]
    }]]
} -result {A input B input CI input CO output S output VDD inout VSS inout}

test layout-8.6 {Metal1 of different nets keeps 0.18} -body {
    too_near [adder_shapes] m1 0.18
} -result {}

test layout-8.7 {Metal2 of different nets keeps 0.21} -body {
    too_near [adder_shapes] m2 0.21
} -result {}

test layout-8.8 {no Activ under a rail} -body {
    lmap shape [concat [on_layer [adder_shapes] ndiff] [on_layer [adder_shapes] pdiff]] {
        lassign $shape - x1 y1 x2 y2
        expr {$y1 < 0.22 - 1e-6 || $y2 > 3.56 + 1e-6 ? $shape : [continue]}
    }
} -result {}

test layout-8.9 {Activ stays 0.11 inside both side edges} -body {
    set width [dict get [adder] width]
    lmap shape [concat [on_layer [adder_shapes] ndiff] [on_layer [adder_shapes] pdiff]] {
        lassign $shape - x1 y1 x2 y2
        expr {$x1 < 0.11 - 1e-6 || $x2 > $width - 0.11 + 1e-6 ? $shape : [continue]}
    }
} -result {}

test layout-8.10 {gate poly over nMOS Activ starts at or below 0.30} -body {
    set shapes [adder_shapes]
    set short {}
    set gates 0
    foreach poly [on_layer $shapes poly] {
        set crosses 0
        foreach diff [boxes [on_layer $shapes ndiff]] {
            if {[llength [overlap [lrange $poly 1 4] $diff]]} {
                set crosses 1
            }
        }
        incr gates $crosses
        if {$crosses && [lindex $poly 2] > 0.30 + 1e-6} {
            lappend short $poly
        }
    }
    list $gates $short
} -result {20 {}}

test layout-8.11 {every transistor gate lies in its band} -body {
    set shapes [adder_shapes]
    set stray {}
    foreach {layer low high} {ndiff 0.48 1.44 pdiff 2.06 3.30} {
        foreach poly [boxes [on_layer $shapes poly]] {
            foreach diff [boxes [on_layer $shapes $layer]] {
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

# The strip problem needs exactly one reroute of H: one pass per net allows
# two routings in all, the default allows plenty.
test layout-10.1 {router out of passes raises an error} -setup {
    set saved_passes $vusa::route::passes
    set vusa::route::passes 1
} -body {
    strip_problem
} -cleanup {
    set vusa::route::passes $saved_passes
} -returnCodes error -result {vusa: route: nets still shared after 2 reroutes: H}

test layout-10.2 {same problem routes with the default passes} -body {
    strip_problem
    vusa::route::contested
} -result {}

test layout-10.3 {adder the router cannot finish fails without a width} -setup {
    set saved_passes $vusa::route::passes
    set vusa::route::passes 0
    unset -nocomplain built
} -body {
    set d [vusa::params::load [file join $root cells vusa_fa_dpl_1.tcl]]
    set code [catch {set built [vusa::fa::layout $d]} message]
    list $code [info exists built] $message
} -cleanup {
    set vusa::route::passes $saved_passes
} -match glob -result {1 0 {vusa: route: nets still shared after 0 reroutes: *}}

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

# Lattice rows 4 and 5 lie at y = 2.06 and 2.445, so a join wire on row 5
# starts at 2.365. A pin box on row 4 covering the track crossing at 2.10
# reaches 2.205 (0.16 short of it) and one ending at 2.185 keeps 0.18.
set gap_setup {vusa::route::reset 0.0 10 0.52 8}

test layout-12.1 {pin box 0.16 from another net's join clashes} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.98 0.69 2.205}} {{CI 0 2 4} {B_N 0 2 5}}
} -result {CI B_N}

test layout-12.2 {pin box 0.18 from another net's join is clear} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.98 0.69 2.185}} {{CI 0 2 4} {B_N 0 2 5}}
} -result {}

test layout-12.3 {pin box 0.175 from another net's join clashes} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.98 0.69 2.19}} {{CI 0 2 4} {B_N 0 2 5}}
} -result {CI B_N}

test layout-12.4 {the pin's own join on the next row is no clash} -setup $gap_setup -body {
    vusa::slice::pin_clash {CI {0.4 1.98 0.69 2.205}} {{CI 0 2 4} {CI 0 2 5}}
} -result {}

test layout-12.5 {a clash below the pin is found as well} -setup $gap_setup -body {
    vusa::slice::pin_clash {A {0.4 1.155 0.69 1.37}} {{B 0 2 1} {A 0 2 2}}
} -result {A B}

# ----------------------------------------------------------------------------
# Split gates
# ----------------------------------------------------------------------------

# The gate contacts sit on the pad rows 1.29 and 2.06, each 0.22 from the
# Activ of its band, so an nMOS finger reaches at most 0.59 (0.48 + 0.59 =
# 1.07) and a pMOS finger at most 1.02 (3.30 - 1.02 = 2.28)
test layout-13.1 {split gate fits n 0.59 and p 1.02} -body {
    vusa::columns::split_fits 0.59 1.02
} -result 1

test layout-13.2 {split gate refuses n 0.595} -body {
    vusa::columns::split_fits 0.595 1.02
} -result 0

test layout-13.3 {split gate refuses p 1.025} -body {
    vusa::columns::split_fits 0.59 1.025
} -result 0

proc split_column {n p} {
    vusa::draw::reset
    set groups [list [dict create gate B pgate XN n [list XN A $n] p [list X VDD $p]]]
    set columns [vusa::columns::expand vusa_t $groups]
    set placed [vusa::columns::place $columns]
    list [dict get $placed pads] \
        [lmap shape [on_layer $vusa::draw::shapes poly] {list [lindex $shape 2] [lindex $shape 4] [lindex $shape 5]}]
}

proc pad_rows {n p} {
    vusa::draw::reset
    set columns [vusa::columns::expand vusa_t [list [dict create gate A n [list Y VSS $n] p [list Y VDD $p]]]]
    lindex [dict get [vusa::columns::place $columns] pads] 0 2
}

test layout-13.8 {a plain column at n 0.59 and p 1.02 offers all three pad rows} -body {
    pad_rows 0.59 1.02
} -result {1.29 1.675 2.06}

test layout-13.9 {a plain column at n 0.595 and p 1.025 offers the middle row only} -body {
    pad_rows 0.595 1.025
} -result 1.675

test layout-13.4 {split column: two poly pieces apart, a pad each on its own row} -body {
    split_column 0.42 0.60
} -result {{{B 0.670 1.29} {XN 0.670 2.06}} {{0.300 1.440 B} {1.910 3.480 XN}}}

test layout-13.5 {split column with a finger too wide fails} -body {
    split_column 0.60 0.60
} -returnCodes error -match glob -result {vusa: split gate B/XN: fingers too wide*}

test layout-13.6 {split column of two fingers fails} -body {
    vusa::columns::expand vusa_t [list [dict create gate B pgate XN n {XN A 1.20} p {X VDD 0.60}]]
} -returnCodes error -result {vusa: vusa_t: split gate B/XN needs one finger of nMOS and one of pMOS}

test layout-13.7 {split column without its pMOS fails} -body {
    vusa::columns::expand vusa_t [list [dict create gate B pgate XN n {XN A 0.42}]]
} -returnCodes error -result {vusa: vusa_t: split gate B/XN needs one finger of nMOS and one of pMOS}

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

test layout-11.6 {drive 4 at the largest widths is refused in one line, nothing drawn} -setup {
    vusa::draw::reset
} -body {
    set d [vusa::params::load [file join $root tests cases dicts too_wide vusa_fa_dpl_4.tcl]]
    set code [catch {vusa::fa::layout $d} message]
    list $code [llength [split $message \n]] [llength $vusa::draw::shapes] $message
} -result {1 1 0 {vusa: vusa_fa_dpl_4: slice would be 135 sites (64.80 um), over the 72 sites between two taps; reduce w_andor}}

# ----------------------------------------------------------------------------

cleanupTests
