# ----------------------------------------------------------------------------
# route.tcl   Metal1 and Metal2 lattice router inside a slice
# ----------------------------------------------------------------------------

# The slice is routed on a lattice whose columns stand half a gate pitch
# apart and whose rows are the template's routing rows. Which uses of
# nearby nodes conflict is worked out once from the boxes and the spacing
# rules. Each net takes its cheapest path, sharing nodes only where it
# must, and the nets it then shares with are torn up and routed again.

namespace eval vusa::route {
    variable x0      0.0
    variable pitch_x 0.255
    variable rows    {}
    variable nx      0
    variable ny      0

    # Step costs per lattice step, and per via
    variable cost [dict create m1_x 1.0 m1_y 1.2 m2_x 1.6 m2_y 1.0 via 1.0]
    # Nets routed since the caller last cleared it, and since the slice's
    # build began, which the template's route_budget bounds
    variable count 0
    variable spent 0
    variable keep_off 4.0
    variable press_first  0.5
    variable press_growth 1.6
    variable press_growth_last 1.12
    variable history_step 1.0
    variable checkpoint_pass  6
    variable checkpoint_nodes 30
    variable uses_all {m1 m2 v1 vt cv ch pl pr st}
}

# ----------------------------------------------------------------------------
# Lattice
# ----------------------------------------------------------------------------

proc vusa::route::reset {x0 nx rows {pitch_x ""}} {
    variable hard
    variable held
    variable hist
    variable reserved
    array unset reserved
    array set reserved {}
    variable pressure
    array unset hard
    array unset held
    array unset hist
    array unset pressure
    array set hard {}
    array set held {}
    array set pressure {}
    array set hist {}
    if {$pitch_x ne ""} {
        set vusa::route::pitch_x $pitch_x
    }
    set vusa::route::x0 $x0
    set vusa::route::nx $nx
    set vusa::route::rows $rows
    set vusa::route::ny [llength $rows]
    conflicts
}

proc vusa::route::xy {i j} {
    variable x0
    variable rows
    variable pitch_x
    return [list [vusa::draw::snap [expr {$x0 + $i * $pitch_x}]] [lindex $rows $j]]
}

proc vusa::route::row_of {y} {
    variable rows
    set j 0
    foreach row $rows {
        if {abs($row - $y) < 1e-3} {
            return $j
        }
        incr j
    }
    return -1
}

# Lattice node of a point that must lie on it
proc vusa::route::node {layer x y} {
    variable x0
    variable pitch_x
    set i [expr {round(($x - $x0) / $pitch_x)}]
    set j [row_of $y]
    lassign [xy $i 0] lx
    if {abs($lx - $x) > 1e-3 || $j < 0} {
        return -code error "vusa: route: point ($x, $y) is off the routing lattice"
    }
    return [list $layer $i $j]
}

# ----------------------------------------------------------------------------
# Drawn obstacles
# ----------------------------------------------------------------------------

proc vusa::route::space {layer} {
    switch $layer {
        m1 { return [vusa::draw::r m1_space] }
        m2 { return [vusa::draw::r m2_space] }
        v1 { return [vusa::draw::r via_space] }
    }
}

# Euclidean gap between two boxes, 0 when they touch or overlap
proc vusa::route::gap {ax1 ay1 ax2 ay2 bx1 by1 bx2 by2} {
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc vusa::route::wire_box {layer xa ya xb yb} {
    set half [expr {($layer eq "m1" ? [vusa::draw::r m1_width] : [vusa::draw::r m2_width]) / 2.0}]
    return [list [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
                 [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]]
}

# The boxes of a via at a point: cut, Metal1 landing with endcaps along x,
# Metal2 landing with endcaps along y
proc vusa::route::via_boxes {x y} {
    set v [expr {[vusa::draw::r via] / 2.0}]
    set s [expr {$v + 0.005}]
    set e [expr {$v + [vusa::draw::r via_endcap]}]
    return [list \
        v1 [list [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]] \
        m1 [list [expr {$x - $e}] [expr {$y - $s}] [expr {$x + $e}] [expr {$y + $s}]] \
        m2 [list [expr {$x - $v}] [expr {$y - $e}] [expr {$x + $v}] [expr {$y + $e}]]]
}

# A via on a contact or pad: the Metal1 landing is taller, so that with
# the contact's own Metal1 it alone meets M1.d
proc vusa::route::terminal_via_boxes {x y} {
    set boxes [via_boxes $x $y]
    set e [expr {[vusa::draw::r via] / 2.0 + [vusa::draw::r via_endcap]}]
    set tall [expr {ceil([vusa::draw::r m1_area] / (2.0 * $e) / 2.0 / 0.005 - 1e-6) * 0.005}]
    lset boxes 3 [list [expr {$x - $e}] [expr {$y - $tall}] [expr {$x + $e}] [expr {$y + $tall}]]
    return $boxes
}

# Nets of drawn shapes that come too near the given boxes
proc vusa::route::drawn_near {boxes} {
    set nets {}
    foreach {layer box} $boxes {
        lassign $box x1 y1 x2 y2
        set space [space $layer]
        foreach shape $vusa::draw::shapes {
            lassign $shape slayer sx1 sy1 sx2 sy2 snet
            if {$slayer ne $layer} continue
            if {[gap $x1 $y1 $x2 $y2 $sx1 $sy1 $sx2 $sy2] < $space - 1e-6} {
                lappend nets [expr {$snet eq "" ? "*" : $snet}]
            }
        }
    }
    return [lsort -unique $nets]
}

# For every node and use, which net the drawn shapes leave it to: "" for
# any net, a net's name, or "*" for none. Each drawn shape is compared
# only with the nodes near enough to meet it.
proc vusa::route::obstacles {} {
    variable nx
    variable ny
    variable x0
    variable pitch_x
    variable hard
    variable uses_all

    # Boxes of every use on every row, at x = 0
    set reach 0.0
    for {set j 0} {$j < $ny} {incr j} {
        lassign [xy 0 $j] - y
        foreach use $uses_all {
            set local($use,$j) [use_boxes $use 0.0 $y]
            foreach {layer box} $local($use,$j) {
                set reach [expr {max($reach, abs([lindex $box 0]), abs([lindex $box 2]))}]
            }
        }
    }

    array set near {}
    foreach shape $vusa::draw::shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer ni {m1 m2 v1}} continue
        set space [space $layer]
        set owner [expr {$net eq "" ? "*" : $net}]
        set ilo [expr {max(0, int(ceil(($x1 - $space - $reach - $x0) / $pitch_x - 1e-6)))}]
        set ihi [expr {min($nx - 1, int(floor(($x2 + $space + $reach - $x0) / $pitch_x + 1e-6)))}]
        for {set i $ilo} {$i <= $ihi} {incr i} {
            set x [expr {$x0 + $i * $pitch_x}]
            for {set j 0} {$j < $ny} {incr j} {
                foreach use $uses_all {
                    foreach {blayer box} $local($use,$j) {
                        if {$blayer ne $layer} continue
                        lassign $box bx1 by1 bx2 by2
                        if {[gap [expr {$bx1 + $x}] $by1 [expr {$bx2 + $x}] $by2 $x1 $y1 $x2 $y2] < $space - 1e-6} {
                            lappend near($use,$i,$j) $owner
                        }
                    }
                }
            }
        }
    }
    foreach key [array names near] {
        set nets [lsort -unique $near($key)]
        set hard($key) [expr {[llength $nets] == 1 ? [lindex $nets 0] : "*"}]
    }
}

proc vusa::route::allowed {use i j net} {
    variable hard
    variable nx
    variable ny
    variable bounds
    if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny} {
        return 0
    }
    if {[info exists bounds($net)]} {
        lassign $bounds($net) lo hi
        if {$i < $lo || $i > $hi} {
            return 0
        }
    }
    if {![info exists hard($use,$i,$j)]} {
        return 1
    }
    return [expr {$hard($use,$i,$j) eq [lindex [split $net @] 0]}]
}

# ----------------------------------------------------------------------------
# Occupancy
# ----------------------------------------------------------------------------

# Boxes of a use at the origin: a Metal1 or Metal2 wire node, or a via
proc vusa::route::use_boxes {use x y} {
    set c [expr {[vusa::draw::r cont] / 2.0}]
    set e [expr {$c + [vusa::draw::r m1_endcap]}]
    switch $use {
        m1 { return [list m1 [wire_box m1 $x $y $x $y]] }
        m2 { return [list m2 [wire_box m2 $x $y $x $y]] }
        v1 { return [via_boxes $x $y] }
        vt { return [terminal_via_boxes $x $y] }
        cv { return [list m1 [list [expr {$x - $c}] [expr {$y - $e}] [expr {$x + $c}] [expr {$y + $e}]]] }
        pl { return [pin_boxes $x $y [expr {$x - [pin_reach]}]] }
        pr { return [pin_boxes $x $y [expr {$x + [pin_reach]}]] }
        ch { return [list m1 [list [expr {$x - $e}] [expr {$y - $c}] [expr {$x + $e}] [expr {$y + $c}]]] }
        st { return [list m1 [vusa::fold::stub_box $x $y]] }
    }
}

# A pin is a Metal1 box from its lattice node to the Metal2 track
# crossing nearest it, below and to one side, so that the block router's
# via lands inside it
proc vusa::route::pin_reach {} {
    variable pitch_x
    return [expr {$pitch_x / 2.0}]
}

proc vusa::route::pin_box {x y track} {
    set hx [expr {[vusa::draw::r via] / 2.0 + [vusa::draw::r via_endcap]}]
    set hy [expr {[vusa::draw::r via] / 2.0 + 0.005}]
    set ty [track_below $y]
    return [list [expr {min($x, $track) - $hx}] [expr {min($y, $ty) - $hy}] \
                 [expr {max($x, $track) + $hx}] [expr {max($y, $ty) + $hy}]]
}

# A pin's Metal1 box, and the Via1 cut and Metal2 landing of the block
# router's via anywhere between the node and the track, which the slice
# must leave free
proc vusa::route::pin_boxes {x y track} {
    set v [expr {[vusa::draw::r via] / 2.0}]
    set e [expr {$v + [vusa::draw::r via_endcap]}]
    set lo [expr {min($x, $track)}]
    set hi [expr {max($x, $track)}]
    return [list \
        m1 [pin_box $x $y $track] \
        v1 [list [expr {$lo - $v}] [expr {$y - $v}] [expr {$hi + $v}] [expr {$y + $v}]] \
        m2 [list [expr {$lo - $v}] [expr {$y - $e}] [expr {$hi + $v}] [expr {$y + $e}]]]
}

# The Metal1 track at or just below a row
proc vusa::route::track_below {y} {
    set pitch [vusa::template::get m1_track_y]
    return [vusa::draw::snap [expr {$pitch * floor($y / $pitch + 1e-6)}]]
}

# For every use on every row, the uses of nearby nodes that it conflicts
# with, found from the boxes and the spacing rules. The rows need not be
# evenly spaced.
proc vusa::route::conflicts {} {
    variable pitch_x
    variable table
    variable rows
    variable uses_all
    variable tables
    set lattice [list $pitch_x $rows]
    if {[info exists tables($lattice)]} {
        array unset table
        array set table $tables($lattice)
        return
    }
    array unset table
    set reach [expr {int(ceil(0.8 / $pitch_x))}]
    set ny [llength $rows]
    for {set j 0} {$j < $ny} {incr j} {
        set y [lindex $rows $j]
        foreach use $uses_all {
            set table($use,$j) {}
            set mine [use_boxes $use 0 $y]
            foreach other $uses_all {
                for {set di -$reach} {$di <= $reach} {incr di} {
                    for {set k [expr {max(0, $j - 2)}]} {$k < min($ny, $j + 3)} {incr k} {
                        set theirs [use_boxes $other [expr {$di * $pitch_x}] [lindex $rows $k]]
                        if {[clash $mine $theirs]} {
                            lappend table($use,$j) $other $di $k
                        }
                    }
                }
            }
        }
    }
    set tables($lattice) [array get table]
}

proc vusa::route::clash {mine theirs} {
    foreach {la boxa} $mine {
        foreach {lb boxb} $theirs {
            if {$la eq $lb && [gap {*}$boxa {*}$boxb] < [space $la] - 1e-6} {
                return 1
            }
        }
    }
    return 0
}

# Holdings of nets other than net that conflict with this use
proc vusa::route::crowd {use i j net} {
    variable pressure
    if {![info exists pressure($use,$i,$j)]} {
        return 0
    }
    set count 0
    dict for {owner number} $pressure($use,$i,$j) {
        if {$owner ne $net} {
            incr count $number
        }
    }
    return $count
}

# Holding a use also presses on every use of a nearby node that it
# conflicts with, so that the crowd at a node is read in one step
proc vusa::route::hold {net use i j delta} {
    variable table
    tally held $use,$i,$j $net $delta
    foreach {other di k} $table($use,$j) {
        tally pressure $other,[expr {$i + $di}],$k $net $delta
    }
}

# Adds delta to a net's count under one key of a namespace array of
# NET -> count dicts, dropping counts and keys that reach zero
proc vusa::route::tally {name key net delta} {
    variable $name
    upvar 0 $name counts
    set entry [expr {[info exists counts($key)] ? $counts($key) : {}}]
    dict incr entry $net $delta
    if {[dict get $entry $net] <= 0} {
        dict unset entry $net
    }
    if {[dict size $entry]} {
        set counts($key) $entry
    } else {
        unset -nocomplain counts($key)
    }
}

# Uses of a path: each node on its layer, and a via where the layer
# changes, taking the larger landing where it stands on one of the net's
# own contacts or pads
proc vusa::route::uses {path net} {
    variable tnodes
    set uses {}
    set previous ""
    foreach node $path {
        lassign $node layer i j
        if {$previous ne "" && [lindex $previous 0] ne $layer} {
            lappend uses [list [via_use $net $i $j] $i $j]
        } else {
            lappend uses [list $layer $i $j]
        }
        set previous $node
    }
    return [lsort -unique $uses]
}

proc vusa::route::via_use {net i j} {
    variable tnodes
    if {[info exists tnodes($net)] && [dict exists $tnodes($net) [list m1 $i $j]]} {
        return vt
    }
    return v1
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

proc vusa::route::price {use i j net press} {
    variable hist
    variable reserved
    if {![allowed $use $i $j $net]} {
        return -1
    }
    set penalty [expr {[info exists hist($use,$i,$j)] ? $hist($use,$i,$j) : 0.0}]

    # Metal1 on another net's contact rows costs more, so that every
    # contact keeps a row to land on
    if {$use ne "m2" && [info exists reserved($i,$j)] && $reserved($i,$j) ne $net} {
        set penalty [expr {$penalty + $vusa::route::keep_off}]
    }
    return [expr {(1.0 + $penalty) * (1.0 + $press * [crowd $use $i $j $net])}]
}

# Cheapest path from any node of the tree to any target node. The queue
# is ordered by cost so far plus the lattice steps to the targets' box,
# which no path can undercut, since every step costs at least one.
proc vusa::route::search {net tree targets press} {
    variable cost
    set m1x [dict get $cost m1_x]
    set m1y [dict get $cost m1_y]
    set m2x [dict get $cost m2_x]
    set m2y [dict get $cost m2_y]
    set via [dict get $cost via]

    set ilo 1e9
    set ihi -1e9
    set jlo 1e9
    set jhi -1e9
    dict for {node use} $targets {
        lassign $node - i j
        set ilo [expr {min($ilo, $i)}]
        set ihi [expr {max($ihi, $i)}]
        set jlo [expr {min($jlo, $j)}]
        set jhi [expr {max($jhi, $j)}]
    }

    array set best {}
    array set from {}
    array set priced {}
    set queue {}
    foreach node $tree {
        set best($node) 0.0
        set from($node) ""
        lassign $node - i j
        set guess [expr {max(0, $ilo - $i, $i - $ihi) + max(0, $jlo - $j, $j - $jhi)}]
        lappend queue [list $guess 0.0 $node]
    }
    set queue [lsort -real -index 0 $queue]

    while {[llength $queue]} {
        set queue [lassign $queue head]
        lassign $head - spent node
        if {$spent > $best($node) + 1e-9} continue
        if {[dict exists $targets $node]} {
            set path {}
            while {$node ne ""} {
                set path [linsert $path 0 $node]
                set node $from($node)
            }
            return $path
        }
        lassign $node layer i j
        if {$layer eq "m1"} {
            set moves [list m1 [expr {$i + 1}] $j $m1x m1 [expr {$i - 1}] $j $m1x \
                            m1 $i [expr {$j + 1}] $m1y m1 $i [expr {$j - 1}] $m1y]
        } else {
            set moves [list m2 [expr {$i + 1}] $j $m2x m2 [expr {$i - 1}] $j $m2x \
                            m2 $i [expr {$j + 1}] $m2y m2 $i [expr {$j - 1}] $m2y]
        }
        lappend moves [expr {$layer eq "m1" ? "m2" : "m1"}] $i $j $via
        foreach {nlayer ni nj step} $moves {
            set next [list $nlayer $ni $nj]
            if {$ni == $i && $nj == $j} {
                set use [via_use $net $i $j]
            } elseif {[dict exists $targets $next]} {
                set use [dict get $targets $next]
            } else {
                set use $nlayer
            }
            # Prices stand still while one net searches, so each use of a
            # node is priced once
            set key $use,$ni,$nj
            if {[info exists priced($key)]} {
                set unit $priced($key)
            } else {
                set unit [price $use $ni $nj $net $press]
                set priced($key) $unit
            }
            if {$unit < 0} continue
            set total [expr {$spent + $step * $unit}]
            if {[info exists best($next)] && $best($next) <= $total + 1e-9} continue
            set best($next) $total
            set from($next) $node
            set guess [expr {$total + max(0, $ilo - $ni, $ni - $ihi) + max(0, $jlo - $nj, $nj - $jhi)}]
            set at [lsearch -bisect -real -index 0 $queue $guess]
            set queue [linsert $queue [expr {$at + 1}] [list $guess $total $next]]
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# Route one net. Each terminal is a list of candidates {node use}, the use
# being m1 for a drawn pad or cv or ch for a contact still to be drawn.
# Returns the paths, the first being the starting candidate.
proc vusa::route::one {net terminals press} {
    variable tnodes
    set tnodes($net) [dict create]
    foreach terminal $terminals {
        foreach candidate $terminal {
            dict set tnodes($net) [lindex $candidate 0] 1
        }
    }

    # Start from a terminal with one candidate where there is one, else
    # from the cheapest candidate of the first terminal
    set start 0
    foreach terminal $terminals {
        if {[llength $terminal] == 1} break
        incr start
    }
    if {$start == [llength $terminals]} {
        set start 0
    }
    set first ""
    set least 1e99
    foreach candidate [lindex $terminals $start] {
        lassign $candidate node use
        set unit [price $use {*}[lrange $node 1 2] $net $press]
        if {$unit >= 0 && $unit < $least} {
            set first $candidate
            set least $unit
        }
    }
    if {$first eq ""} {
        return -code error "vusa: route: net $net has no free start"
    }
    set starts [list $first]
    set rest [lreplace $terminals $start $start]
    set tree {}
    foreach start $starts {
        lassign $start node use
        hold $net $use {*}[lrange $node 1 2] 1
        lappend tree $node
    }
    set paths [list $starts]

    # Grow the tree towards whichever terminal is cheapest to reach
    while {[llength $rest]} {
        set targets [dict create]
        foreach terminal $rest {
            foreach candidate $terminal {
                dict set targets {*}$candidate
            }
        }
        set path [search $net $tree $targets $press]
        if {![llength $path]} {
            return -code error "vusa: route: net $net cannot reach [lindex $rest 0 0]"
        }
        set reached [lindex $path end]
        set use [dict get $targets $reached]
        set rest [lmap terminal $rest {
            expr {[lsearch -exact -index 0 $terminal $reached] >= 0 ? [continue] : $terminal}
        }]
        foreach item [uses $path $net] {
            hold $net {*}$item 1
        }
        hold $net $use {*}[lrange $reached 1 2] 1
        lappend paths [concat $path [list [list $use]]]
        set tree [concat $tree $path]
    }
    return $paths
}

proc vusa::route::release {net paths} {
    foreach item [held_by $paths $net] {
        hold $net {*}$item -1
    }
}

# Every use held by a net's paths: the starting candidate, the nodes and
# vias of each path, and the terminal use where each path ends
proc vusa::route::held_by {paths net} {
    set items {}
    foreach start [lindex $paths 0] {
        lassign $start node use
        lappend items [list $use {*}[lrange $node 1 2]]
    }
    foreach path [lrange $paths 1 end] {
        set marker [lindex $path end 0]
        set nodes [lrange $path 0 end-1]
        set items [concat $items [uses $nodes $net]]
        lappend items [list $marker {*}[lrange [lindex $nodes end] 1 2]]
    }
    return $items
}

# Held uses that conflict with another net's
proc vusa::route::contested {} {
    variable held
    set cells {}
    foreach key [array names held] {
        lassign [split $key ,] use i j
        foreach net [dict keys $held($key)] {
            if {[crowd $use $i $j $net]} {
                lappend cells $key
                break
            }
        }
    }
    return $cells
}

# Nets other than net that hold uses conflicting with this use
proc vusa::route::rivals {use i j net} {
    variable table
    variable held
    set found {}
    foreach {other di k} $table($use,$j) {
        set key $other,[expr {$i + $di}],$k
        if {![info exists held($key)]} continue
        foreach owner [dict keys $held($key)] {
            if {$owner ne $net} {
                lappend found $owner
            }
        }
    }
    return $found
}

# Route every net of the dict NET -> terminals by negotiated congestion.
# Each pass routes every net again on its cheapest path, where a node that
# other nets hold costs more as the passes go on, and every node still
# shared after a pass keeps a higher price for good. The pass count is the
# template's. Returns the dict NET -> paths.
proc vusa::route::all {nets bounds_given {checkpoint 1}} {
    variable hist
    variable held
    variable reserved
    variable bounds
    variable press_first
    variable press_growth
    variable press_growth_last
    variable history_step
    variable checkpoint_pass
    variable checkpoint_nodes
    variable pressure
    array unset held
    array set held {}
    array unset pressure
    array set pressure {}
    dict for {net terminals} $nets {
        foreach terminal $terminals {
            foreach candidate $terminal {
                lassign $candidate node use
                if {$use in {cv ch st}} {
                    set reserved([lindex $node 1],[lindex $node 2]) $net
                }
            }
        }
    }
    array unset bounds
    array set bounds $bounds_given
    set routed [dict create]

    # The last pitch of the list has nothing to fall back on, so it takes
    # more passes with a gentler rise in price
    set press $press_first
    set growth $press_growth
    set passes [vusa::template::get route_passes]
    if {!$checkpoint} {
        set growth $press_growth_last
        set passes [vusa::template::get last_passes]
    }
    if {![string is integer -strict $passes] || $passes < 1} {
        return -code error "vusa: route: pass count $passes is not a positive whole number"
    }
    set names [dict keys $nets]
    set shared {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        # Each pass starts one net further on, so that no net always
        # takes the contested nodes first
        set shift [expr {($pass - 1) % [llength $names]}]
        foreach net [concat [lrange $names $shift end] [lrange $names 0 [expr {$shift - 1}]]] {
            set terminals [dict get $nets $net]
            incr vusa::route::count
            if {[incr vusa::route::spent] > [vusa::template::get route_budget]} {
                return -code error -errorcode VUSA_BUDGET \
                    "vusa: route: the slice's [vusa::template::get route_budget] net routings are spent"
            }
            if {[dict exists $routed $net]} {
                release $net [dict get $routed $net]
            }
            dict set routed $net [one $net $terminals $press]
        }
        set shared [contested]
        if {![llength $shared]} {
            return $routed
        }
        # A lattice still crowded at the checkpoint rarely clears, so the
        # attempt ends there and the next placement is tried; the last
        # pitch of the list runs every pass
        if {$checkpoint && $pass == $checkpoint_pass && [llength $shared] > $checkpoint_nodes} break
        foreach key $shared {
            set hist($key) [expr {([info exists hist($key)] ? $hist($key) : 0.0) + $history_step}]
        }
        set press [expr {$press * $growth}]
    }
    set losers {}
    foreach key $shared {
        set losers [concat $losers [dict keys $held($key)]]
    }
    return -code error "vusa: route: nets still shared after [expr {min($pass, $passes)}] of $passes passes: [lsort -unique $losers]"
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Shapes of the routed paths
proc vusa::route::draw {routed} {
    dict for {key paths} $routed {
        set net [lindex [split $key @] 0]
        foreach path [lrange $paths 1 end] {
            set previous ""
            foreach node [lrange $path 0 end-1] {
                lassign $node layer i j
                lassign [xy $i $j] x y
                if {$previous ne ""} {
                    lassign $previous player pi pj
                    lassign [xy $pi $pj] px py
                    if {$player ne $layer} {
                        set boxes [expr {[via_use $key $i $j] eq "vt" ? [terminal_via_boxes $x $y] : [via_boxes $x $y]}]
                        foreach {vlayer box} $boxes {
                            vusa::draw::rect $vlayer {*}$box $net
                        }
                    } else {
                        vusa::draw::rect $layer {*}[wire_box $layer $px $py $x $y] $net
                    }
                }
                set previous $node
            }
        }
    }
}

# Contacts the routing chose: {net x y use} for every cv or ch use held
proc vusa::route::chosen {routed} {
    set found {}
    dict for {net paths} $routed {
        foreach item [held_by $paths $net] {
            lassign $item use i j
            if {$use ni {cv ch pl pr st}} continue
            lappend found [list $net {*}[xy $i $j] $use]
        }
    }
    return [lsort -unique $found]
}

# Lattice node nearest a point
proc vusa::route::nearest {x y} {
    variable x0
    variable pitch_x
    variable rows
    set best 0
    set j 0
    foreach row $rows {
        if {abs($row - $y) < abs([lindex $rows $best] - $y)} {
            set best $j
        }
        incr j
    }
    return [list m1 [expr {round(($x - $x0) / $pitch_x)}] $best]
}
