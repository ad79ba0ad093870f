# ----------------------------------------------------------------------------
# route.tcl   Metal1 and Metal2 lattice router inside a slice
# ----------------------------------------------------------------------------

# The slice is routed on a lattice of 0.41 um in x and 0.385 um in y, where
# Metal1 wires on any two nodes keep M1.b and Metal2 wires in neighbouring
# columns keep M2.b. Vias, contacts and Metal2 in neighbouring rows keep
# each other's nodes as the table of conflicts says. Each net takes its
# cheapest path, sharing nodes only where it must, and the nets it then
# shares with are torn up and routed again.

namespace eval vusa::route {
    variable x0    0.0
    variable y0    0.0
    variable pitch_x 0.41
    variable pitch_y 0.385
    variable nx    0
    variable ny    0

    # Step costs per lattice step, and per via
    variable cost [dict create m1_x 1.0 m1_y 1.2 m2_x 1.6 m2_y 1.0 via 1.0]
    variable passes 80
    # Nets routed since the caller last cleared it
    variable count 0
    variable keep_off 4.0
}

# ----------------------------------------------------------------------------
# Lattice
# ----------------------------------------------------------------------------

proc vusa::route::reset {x0 nx y0 ny} {
    variable hard
    variable held
    variable hist
    variable reserved
    array unset reserved
    array set reserved {}
    array unset hard
    array unset held
    array unset hist
    array set hard {}
    array set held {}
    array set hist {}
    set vusa::route::x0 $x0
    set vusa::route::y0 $y0
    set vusa::route::nx $nx
    set vusa::route::ny $ny
    conflicts
}

proc vusa::route::xy {i j} {
    variable x0
    variable y0
    variable pitch_x
    variable pitch_y
    return [list [vusa::draw::snap [expr {$x0 + $i * $pitch_x}]] \
                 [vusa::draw::snap [expr {$y0 + $j * $pitch_y}]]]
}

# Lattice node of a point that must lie on it
proc vusa::route::node {layer x y} {
    variable x0
    variable y0
    variable pitch_x
    variable pitch_y
    set i [expr {round(($x - $x0) / $pitch_x)}]
    set j [expr {round(($y - $y0) / $pitch_y)}]
    lassign [xy $i $j] lx ly
    if {abs($lx - $x) > 1e-3 || abs($ly - $y) > 1e-3} {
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
# any net, a net's name, or "*" for none
proc vusa::route::obstacles {} {
    variable nx
    variable ny
    variable hard
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            lassign [xy $i $j] x y
            foreach use {m1 m2 v1 cv ch pn} {
                set boxes [use_boxes $use $x $y]
                set nets [drawn_near $boxes]
                if {[llength $nets] == 0} continue
                set hard($use,$i,$j) [expr {[llength $nets] == 1 ? [lindex $nets 0] : "*"}]
            }
        }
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
        cv { return [list m1 [list [expr {$x - $c}] [expr {$y - $e}] [expr {$x + $c}] [expr {$y + $e}]]] }
        pn { return [lrange [via_boxes $x $y] 2 end] }
        ch { return [list m1 [list [expr {$x - $e}] [expr {$y - $c}] [expr {$x + $e}] [expr {$y + $c}]]] }
    }
}

# For every use, the uses at lattice offsets that it conflicts with, found
# from the boxes and the spacing rules
proc vusa::route::conflicts {} {
    variable pitch_x
    variable pitch_y
    variable table
    array unset table
    foreach use {m1 m2 v1 cv ch pn} {
        set table($use) {}
        foreach other {m1 m2 v1 cv ch pn} {
            for {set di -2} {$di <= 2} {incr di} {
                for {set dj -2} {$dj <= 2} {incr dj} {
                    set hit 0
                    foreach {la boxa} [use_boxes $use 0 0] {
                        foreach {lb boxb} [use_boxes $other [expr {$di * $pitch_x}] [expr {$dj * $pitch_y}]] {
                            if {$la ne $lb} continue
                            if {[gap {*}$boxa {*}$boxb] < [space $la] - 1e-6} {
                                set hit 1
                            }
                        }
                    }
                    if {$hit} {
                        lappend table($use) $other $di $dj
                    }
                }
            }
        }
    }
}

# Nets other than net holding uses that conflict with this use
proc vusa::route::crowd {use i j net} {
    variable table
    variable held
    set count 0
    foreach {other di dj} $table($use) {
        set key $other,[expr {$i + $di}],[expr {$j + $dj}]
        if {![info exists held($key)]} continue
        foreach {owner n} $held($key) {
            if {$owner ne $net} {
                incr count
            }
        }
    }
    return $count
}

proc vusa::route::hold {net use i j delta} {
    variable held
    set key $use,$i,$j
    set entry [expr {[info exists held($key)] ? $held($key) : {}}]
    dict incr entry $net $delta
    if {[dict get $entry $net] <= 0} {
        dict unset entry $net
    }
    if {[dict size $entry]} {
        set held($key) $entry
    } else {
        unset -nocomplain held($key)
    }
}

# Uses of a path: each node on its layer, and a via where the layer changes
proc vusa::route::uses {path} {
    set uses {}
    set previous ""
    foreach node $path {
        lassign $node layer i j
        if {$previous ne "" && [lindex $previous 0] ne $layer} {
            lappend uses [list v1 $i $j]
        } else {
            lappend uses [list $layer $i $j]
        }
        set previous $node
    }
    return [lsort -unique $uses]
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

# Cheapest path from any node of the tree to any target node
proc vusa::route::search {net tree targets press} {
    variable cost
    variable tnodes
    set best [dict create]
    set from [dict create]
    set queue {}
    foreach node $tree {
        dict set best $node 0.0
        dict set from $node ""
        lappend queue [list 0.0 $node]
    }
    set goal $targets
    set m1x [dict get $cost m1_x]
    set m1y [dict get $cost m1_y]
    set m2x [dict get $cost m2_x]
    set m2y [dict get $cost m2_y]
    set via [dict get $cost via]

    while {[llength $queue]} {
        set queue [lassign $queue head]
        lassign $head spent node
        if {$spent > [dict get $best $node] + 1e-9} continue
        if {[dict exists $goal $node]} {
            set path {}
            while {$node ne ""} {
                set path [linsert $path 0 $node]
                set node [dict get $from $node]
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
        foreach {nlayer ni nj step} $moves {
            set next [list $nlayer $ni $nj]
            set use $nlayer
            if {[dict exists $goal $next]} {
                set use [dict get $goal $next]
            }
            set unit [price $use $ni $nj $net $press]
            if {$unit < 0} continue
            set total [expr {$spent + $step * $unit}]
            if {[dict exists $best $next] && [dict get $best $next] <= $total + 1e-9} continue
            dict set best $next $total
            dict set from $next $node
            set at [lsearch -bisect -real -index 0 $queue $total]
            set queue [linsert $queue [expr {$at + 1}] [list $total $next]]
        }
        # No via lands on a terminal, whose Metal1 would stay under M1.d
        set unit [expr {[dict exists $tnodes($net) [list m1 $i $j]] ? -1 : [price v1 $i $j $net $press]}]
        if {$unit >= 0} {
            set next [list [expr {$layer eq "m1" ? "m2" : "m1"}] $i $j]
            set total [expr {$spent + $via * $unit}]
            if {![dict exists $best $next] || [dict get $best $next] > $total + 1e-9} {
                dict set best $next $total
                dict set from $next $node
                set at [lsearch -bisect -real -index 0 $queue $total]
                set queue [linsert $queue [expr {$at + 1}] [list $total $next]]
            }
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
        foreach item [uses $path] {
            hold $net {*}$item 1
        }
        hold $net $use {*}[lrange $reached 1 2] 1
        lappend paths [concat $path [list [list $use]]]
        set tree [concat $tree $path]
    }
    return $paths
}

proc vusa::route::release {net paths} {
    foreach item [held_by $paths] {
        hold $net {*}$item -1
    }
}

# Every use held by a net's paths: the starting candidate, the nodes and
# vias of each path, and the terminal use where each path ends
proc vusa::route::held_by {paths} {
    set items {}
    foreach start [lindex $paths 0] {
        lassign $start node use
        lappend items [list $use {*}[lrange $node 1 2]]
    }
    foreach path [lrange $paths 1 end] {
        set marker [lindex $path end 0]
        set nodes [lrange $path 0 end-1]
        set items [concat $items [uses $nodes]]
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
    foreach {other di dj} $table($use) {
        set key $other,[expr {$i + $di}],[expr {$j + $dj}]
        if {![info exists held($key)]} continue
        foreach owner [dict keys $held($key)] {
            if {$owner ne $net} {
                lappend found $owner
            }
        }
    }
    return $found
}

# Route every net of the dict NET -> terminals by rip-up and reroute: a
# net takes its cheapest path, sharing only where it must, and every net
# it then shares with is torn up and queued again. Shared nodes grow dearer
# each time. Returns the dict NET -> paths.
proc vusa::route::all {nets bounds_given} {
    variable passes
    variable hist
    variable held
    variable reserved
    variable bounds
    variable nx
    array unset held
    array set held {}
    dict for {net terminals} $nets {
        foreach terminal $terminals {
            foreach candidate $terminal {
                lassign $candidate node use
                if {$use in {cv ch}} {
                    set reserved([lindex $node 1],[lindex $node 2]) $net
                }
            }
        }
    }
    array unset bounds
    array set bounds $bounds_given
    set routed [dict create]

    set queue [dict keys $nets]
    set limit [expr {$passes * [dict size $nets]}]
    set steps 0
    while {[llength $queue]} {
        incr vusa::route::count
        if {[incr steps] > $limit} {
            return -code error "vusa: route: nets still shared after $limit reroutes: $queue"
        }
        set queue [lassign $queue net]
        if {[dict exists $routed $net]} {
            release $net [dict get $routed $net]
        }
        set paths [one $net [dict get $nets $net] 1e6]
        dict set routed $net $paths

        set victims {}
        foreach item [held_by $paths] {
            set found [rivals {*}$item $net]
            if {[llength $found]} {
                set key [join $item ,]
                set old [expr {[info exists hist($key)] ? $hist($key) : 0.0}]
                set hist($key) [expr {$old + 1.0}]
                set victims [concat $victims $found]
            }
        }
        foreach victim [lsort -unique $victims] {
            release $victim [dict get $routed $victim]
            dict unset routed $victim
            if {$victim ni $queue} {
                lappend queue $victim
            }
        }
    }
    return $routed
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
                        foreach {vlayer box} [via_boxes $x $y] {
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
        foreach item [held_by $paths] {
            lassign $item use i j
            if {$use ni {cv ch pn}} continue
            lappend found [list $net {*}[xy $i $j] $use]
        }
    }
    return [lsort -unique $found]
}

# Lattice node nearest a point
proc vusa::route::nearest {x y} {
    variable x0
    variable y0
    variable pitch_x
    variable pitch_y
    return [list m1 [expr {round(($x - $x0) / $pitch_x)}] [expr {round(($y - $y0) / $pitch_y)}]]
}
