# ----------------------------------------------------------------------------
# slice.tcl   Rails, contacts, routing and pins of a row slice
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] fold.tcl]

namespace eval vusa::slice {
    variable closing_attempts 4

    # Command that prints the build's progress lines, none by default
    variable progress {}
    variable gap_orders {
        {2 4 3 5 1 6 0 7} {4 2 5 3 1 6 0 7} {3 2 4 5 1 6 0 7} {2 3 4 5 1 6 0 7}
        {4 5 2 3 1 6 0 7}
    }

    # Index of the one order of gap rows to route with, or "" for the
    # first two
    variable gap_round ""
}

# ----------------------------------------------------------------------------
# Rails and wells
# ----------------------------------------------------------------------------

proc vusa::slice::frame {width} {
    lassign [vusa::template::get vss_rail] v1 v2
    lassign [vusa::template::get vdd_rail] d1 d2
    lassign [vusa::template::get nwell_y] w1 w2
    set over [vusa::template::get nwell_overhang]
    vusa::draw::rect nwell [expr {-$over}] $w1 [expr {$width + $over}] $w2
    vusa::draw::rect m1 0 $v1 $width $v2 VSS
    vusa::draw::rect m1 0 $d1 $width $d2 VDD
    vusa::draw::port VSS [list 0 $v1 $width $v2] inout ground
    vusa::draw::port VDD [list 0 $d1 $width $d2] inout power
}

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

# Dogbone Activ that reaches a contact row, and the contact itself
proc vusa::slice::contact {band x y ylo yhi net along} {
    set layer [expr {$band eq "n" ? "ndiff" : "pdiff"}]
    set reach [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    vusa::draw::rect $layer [expr {$x - $reach}] [expr {min($ylo, $y - $reach)}] \
        [expr {$x + $reach}] [expr {max($yhi, $y + $reach)}]
    vusa::draw::dcontact $band $x $y $net $along
}

# Rows where a region can take its contact, nearest the band's contact
# row first. Where the pitch leaves room for Activ beside the gates, a
# dogbone may reach any row of the band but those next to the pad row,
# where the neighbouring gates may take their pads; otherwise only rows
# whose contact fits inside the region's Activ, or the contact row on a
# dogbone for a region too narrow for any.
proc vusa::slice::contact_rows {band ylo yhi} {
    set reach [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    set home [expr {$band eq "n" ? $vusa::columns::row_n : $vusa::columns::row_p}]
    lassign [vusa::columns::split_rows] ny py
    set loose [vusa::columns::dogbone_ok]
    set found {}
    lassign [vusa::template::get activ_${band}_y] low high
    foreach row $vusa::columns::rows {
        if {$row - $reach < $low - 1e-6 || $row + $reach > $high + 1e-6} continue
        set inside [expr {$row - $reach >= $ylo - 1e-6 && $row + $reach <= $yhi + 1e-6}]
        set by_pad [expr {$row == $ny || $row == $py}]
        if {$inside || ($loose && (!$by_pad || [vusa::columns::dogbone_by_pads]))} {
            lappend found [list [expr {abs($row - $home)}] $row]
        }
    }
    if {![llength $found]} {
        return [list $home]
    }
    return [lmap item [lsort -real -index 0 $found] {lindex $item 1}]
}

# Supply contacts sit on their band's contact row with a strap to the
# rail. Signal contacts are left to the router, which picks a row.
proc vusa::slice::terminals {terminals} {
    set vss_row $vusa::columns::row_n
    set vdd_row $vusa::columns::row_p
    set signals {}
    set half [expr {[vusa::draw::r m1_width] / 2.0}]
    foreach terminal $terminals {
        lassign $terminal net band x ylo yhi
        switch $net {
            VSS {
                contact $band $x $vss_row $ylo $yhi VSS x
                vusa::draw::rect m1 [expr {$x - $half}] 0 [expr {$x + $half}] $vss_row VSS
            }
            VDD {
                contact $band $x $vdd_row $ylo $yhi VDD x
                vusa::draw::rect m1 [expr {$x - $half}] $vdd_row [expr {$x + $half}] 3.78 VDD
            }
            default {
                lappend signals $terminal
            }
        }
    }
    return $signals
}

# A node met nowhere else, such as the one between two gates of a series
# stack, is joined by its diffusion alone. It gets no contact, because a
# contact would only take rows that the nets passing over it need.
proc vusa::slice::inner_off {signals pads pins} {
    set count [dict create]
    foreach item [concat $signals $pads] {
        dict incr count [lindex $item 0]
    }
    return [lmap signal $signals {
        set net [lindex $signal 0]
        expr {[dict get $count $net] == 1 && $net ni $pins ? [continue] : $signal}
    }]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The gap rows are tried in a fixed list of orders, because a crowded slice
# can route with one and not with another
proc vusa::slice::route {width signals pads fixed pins gaps} {
    variable gap_orders
    variable gap_round
    set start $vusa::draw::shapes
    # The last pitch of the list asks for one order of gap rows at a time
    set orders [lrange $gap_orders 0 [expr {![llength $gaps] ? 0 : 1}]]
    if {$gap_round ne ""} {
        set orders [list [lindex $gap_orders $gap_round]]
    }
    foreach order $orders {
        set vusa::draw::shapes $start
        if {![catch {route_rows $width $signals $pads $fixed $pins $gaps $order} result options]} {
            return $result
        }
        if {![string match "vusa: route:*" $result] || [dict get $options -errorcode] eq "VUSA_BUDGET"} {
            return -options $options $result
        }
    }
    if {$gap_round ne ""} {
        return -code error "$result, with gap rows in order [expr {$gap_round + 1}] of [llength $gap_orders]"
    }
    return -code error "$result, with both first orders of gap rows"
}

proc vusa::slice::route_rows {width signals pads fixed pins gaps gap_rows} {
    lassign [lattice $width $gaps] x0 nx ranges
    lassign [terminal_candidates $signals $pads $fixed $ranges] terminals regions
    lassign [gap_joins $terminals $ranges $gaps $gap_rows $pins] terminals joins
    set gap_pins [gap_pin_boxes $joins $pins]

    # Joins and their pins are drawn before routing, so that the parts'
    # wiring keeps its distance from them
    foreach join $joins {
        lassign $join net ca cb row
        lassign [vusa::route::xy $ca $row] xa y
        lassign [vusa::route::xy $cb $row] xb
        vusa::draw::rect m1 {*}[vusa::route::wire_box m1 $xa $y $xb $y] $net
    }
    dict for {net box} $gap_pins {
        vusa::draw::rect m1 {*}$box $net
    }
    vusa::route::obstacles

    set nodes [pin_nodes $width $x0 $nx]
    set terminals [pin_candidates $terminals $pins $gap_pins $ranges $nodes]

    # Nets with most terminals first, each kept within its part
    set order [lsort -integer -decreasing -index 1 [lmap key [lsort [dict keys $terminals]] {
        list $key [llength [dict get $terminals $key]]
    }]]
    set nets [dict create]
    set bounds [dict create]
    foreach entry $order {
        set key [lindex $entry 0]
        dict set nets $key [dict get $terminals $key]
        dict set bounds $key [lindex $ranges [lindex [split $key @] 1]]
    }
    return [route_closed $width $nets $bounds $regions $joins $gap_pins]
}

# Resets the router's lattice for a slice and returns {x0 nx ranges}, the
# parts of the slice as lattice column ranges split at the gaps
proc vusa::slice::lattice {width gaps} {
    set rows $vusa::columns::rows
    set pitch_x $vusa::columns::half
    set x0 [expr {[vusa::template::get activ_margin] + $vusa::columns::reach - $pitch_x}]
    # The last lattice column keeps the same margin to the right side as
    # the first keeps to the left, so that no wire or via comes nearer to
    # a neighbour's metal than half its spacing
    set nx [expr {int(floor(($width - 2 * $x0) / $pitch_x + 1e-6)) + 1}]
    vusa::route::reset $x0 $nx $rows $pitch_x

    set ranges {}
    set lo 0
    foreach gap $gaps {
        lassign $gap xa - xb
        set ca [lindex [vusa::route::node m1 $xa [lindex $rows 0]] 1]
        set cb [lindex [vusa::route::node m1 $xb [lindex $rows 0]] 1]
        lappend ranges [list $lo $ca]
        set lo $cb
    }
    lappend ranges [list $lo [expr {$nx - 1}]]
    return [list $x0 $nx $ranges]
}

# Candidate nodes of every contact, gate contact and folded device's strap,
# by net and part, and what each candidate node draws
proc vusa::slice::terminal_candidates {signals pads fixed ranges} {
    set terminals [dict create]
    set regions [dict create]
    foreach signal $signals {
        lassign $signal net band x ylo yhi
        set candidates {}
        foreach row [contact_rows $band $ylo $yhi] {
            set node [vusa::route::node m1 $x $row]
            lappend candidates [list $node cv]
            dict set regions $net,[lindex $node 1],[lindex $node 2] [list $band $ylo $yhi]
        }
        dict lappend terminals $net@[part_of $ranges [lindex $candidates 0 0 1]] $candidates
    }
    foreach pad $pads {
        lassign $pad net places
        set candidates {}
        foreach place $places {
            set node [vusa::route::node m1 {*}$place]
            lappend candidates [list $node cv]
            dict set regions $net,[lindex $node 1],[lindex $node 2] pad
        }
        dict lappend terminals $net@[part_of $ranges [lindex $candidates 0 0 1]] $candidates
    }
    foreach terminal $fixed {
        set net [lindex $terminal 0]
        set candidates [vusa::fold::candidates $terminal]
        dict lappend terminals $net@[part_of $ranges [lindex $candidates 0 0 1]] $candidates
    }
    return [list $terminals $regions]
}

# A net in two neighbouring parts crosses the gap between them on a row of
# its own: each part's piece ends at its side of the gap. Returns the
# terminals with the join ends added, and the joins.
proc vusa::slice::gap_joins {terminals ranges gaps gap_rows pins} {
    set joins {}
    for {set k 0} {$k < [llength $gaps]} {incr k} {
        set right [expr {$k + 1}]
        set cross [lsort [lmap key [dict keys $terminals] {
            lassign [split $key @] net part
            expr {$part == $k && [dict exists $terminals $net@$right] ? $net : [continue]}
        }]]
        set ca [lindex $ranges $k 1]
        set cb [lindex $ranges $right 0]

        # Pins first, on the rows nearest a Metal1 track. A row whose join
        # would come near a shape of another net already drawn, such as a
        # folded device's fixed contact at the edge of a part, is passed over.
        set cross [concat [lmap net $cross {expr {$net in $pins ? $net : [continue]}}] \
                          [lmap net $cross {expr {$net in $pins ? [continue] : $net}}]]
        set rows $gap_rows
        foreach net $cross {
            set taken ""
            foreach row $rows {
                lassign [vusa::route::xy $ca $row] xa y
                lassign [vusa::route::xy $cb $row] xb
                set near [vusa::route::drawn_near [list m1 [vusa::route::wire_box m1 $xa $y $xb $y]]]
                if {[llength [lsearch -all -inline -not -exact $near $net]] == 0} {
                    set taken $row
                    break
                }
            }
            if {$taken eq ""} {
                return -code error "vusa: route: [llength $cross] nets cross gap $k, no free row for $net"
            }
            set rows [lsearch -all -inline -not -exact $rows $taken]
            dict lappend terminals $net@$k [list [list [list m1 $ca $taken] m1]]
            dict lappend terminals $net@$right [list [list [list m1 $cb $taken] m1]]
            lappend joins [list $net $ca $cb $taken]
        }
    }
    return [list $terminals $joins]
}

# A pin is offered at the lattice node nearest each Metal2 track crossing,
# on the rows that lie on a Metal1 track
proc vusa::slice::pin_nodes {width x0 nx} {
    set rows $vusa::columns::rows
    set pitch_x $vusa::columns::half
    set pin_nodes {}
    set track_x [vusa::template::get m2_track_x]
    set track_y [vusa::template::get m1_track_y]
    set limit [expr {$pitch_x / 2.0 + 1e-6}]
    for {set j 1} {$j < [llength $rows] - 1} {incr j} {
        set y [lindex $rows $j]
        if {$y - [vusa::route::track_below $y] > 1e-3} continue
        for {set k 1} {$k * $track_x < $width - 0.3} {incr k} {
            set track [expr {$k * $track_x}]
            set i [expr {round(($track - $x0) / $pitch_x)}]
            if {$i < 0 || $i >= $nx} continue
            lassign [vusa::route::xy $i $j] x
            if {$x < 0.3 || $x > $width - 0.3 || abs($track - $x) > $limit} continue
            lappend pin_nodes [list [list m1 $i $j] [expr {$track >= $x ? "pr" : "pl"}] $track]
        }
    }
    return $pin_nodes
}

# A pin in the gap is a box over the track crossing nearest the middle of
# its join, large enough for a via; the pin rows keep it compact
proc vusa::slice::gap_pin_boxes {joins pins} {
    set track_x [vusa::template::get m2_track_x]
    set track_y [vusa::template::get m1_track_y]
    set gap_pins {}
    foreach join $joins {
        lassign $join net ca cb row
        if {$net ni $pins || $net in [dict keys $gap_pins]} continue
        lassign [vusa::route::xy $ca $row] xa y
        lassign [vusa::route::xy $cb $row] xb
        set middle [expr {($xa + $xb) / 2.0}]
        set px [expr {$track_x * round($middle / $track_x)}]
        set py [expr {$track_y * round($y / $track_y)}]
        set hx [expr {[vusa::draw::r via] / 2.0 + [vusa::draw::r via_endcap]}]
        set hy [expr {[vusa::draw::r via] / 2.0 + 0.005}]
        dict set gap_pins $net [list [expr {$px - $hx}] [expr {min($y - 0.08, $py - $hy)}] \
                                     [expr {$px + $hx}] [expr {max($y + 0.08, $py + $hy)}]]
    }
    set clash [pin_clash $gap_pins $joins]
    if {[llength $clash]} {
        return -code error "vusa: route: pin [lindex $clash 0] comes within M1.b of the join of [lindex $clash 1]"
    }
    return $gap_pins
}

# Each pin not in a gap takes the pin nodes of the last part that its net
# is in
proc vusa::slice::pin_candidates {terminals pins gap_pins ranges pin_nodes} {
    foreach net $pins {
        if {[dict exists $gap_pins $net]} continue
        # A pin keeps off the nodes that its own net's contacts and pads may
        # take, because reaching such a node ends both terminals and only
        # one of them is drawn
        set own [dict create]
        dict for {key list} $terminals {
            if {[lindex [split $key @] 0] ne $net} continue
            foreach terminal $list {
                foreach candidate $terminal {
                    dict set own [lindex $candidate 0] 1
                }
            }
        }
        set candidates {}
        foreach part [lsort -integer -decreasing [lmap key [dict keys $terminals] {
                expr {[lindex [split $key @] 0] eq $net ? [lindex [split $key @] 1] : [continue]}}]] {
            lassign [lindex $ranges $part] lo hi
            set candidates [lmap item $pin_nodes {
                lassign $item node use track
                expr {[lindex $node 1] >= $lo && [lindex $node 1] <= $hi
                      && ![dict exists $own $node] ? [list $node $use] : [continue]}
            }]

            if {[llength $candidates]} {
                dict lappend terminals $net@$part $candidates
                break
            }
        }
        if {![llength $candidates]} {
            return -code error "vusa: route: pin $net: no lattice node of its part lies on a Metal2 track crossing"
        }
    }
    return $terminals
}

# Routes, draws and closes the slice. A gap of one net that cannot be
# filled, or a piece that cannot grow to its minimum area, makes the nodes
# there dearer for every net, and the slice is routed again.
proc vusa::slice::route_closed {width nets bounds regions joins gap_pins} {
    variable closing_attempts
    set base $vusa::draw::shapes
    for {set attempt 1} {1} {incr attempt} {
        set vusa::draw::shapes $base
        set last [expr {$vusa::columns::pitch == [lindex [vusa::template::get pitches] end]}]
        set routed [vusa::route::all $nets $bounds [expr {!$last}]]
        set placed [draw_routing $routed $regions $joins $gap_pins]
        set failed [close_shapes $width]
        if {![llength $failed]} {
            return $placed
        }
        if {$attempt >= $closing_attempts} {
            lassign [lindex $failed 0] what net x1 y1
            return -code error "vusa: route: $what of $net at ($x1, $y1) after $attempt routings"
        }
        foreach item $failed {
            lassign $item what net x1 y1 x2 y2
            lassign [vusa::route::nearest [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] - i j
            foreach use $vusa::route::uses_all {
                set key $use,$i,$j
                set old [expr {[info exists vusa::route::hist($key)] ? $vusa::route::hist($key) : 0.0}]
                set vusa::route::hist($key) [expr {$old + 20.0}]
            }
        }
    }
}

# Fills the gaps that one net leaves under its layer's spacing and grows
# every piece to its minimum area. Returns what could not be closed as
# {what net x1 y1 x2 y2}.
proc vusa::slice::close_shapes {width} {
    # Two vias of one net in neighbouring rows of one column are too close
    # for V1.b; joined into one via area, they take a legal cut array.
    set failed [bridge v1 [vusa::draw::r via_space]]

    # Growing a piece to its minimum area can leave a new narrow gap to
    # its own net, so the gaps are filled once more afterwards
    foreach layer {m1 m2} {
        set space [vusa::draw::r ${layer}_space]
        lappend failed {*}[bridge $layer $space]
        foreach item [fix_area $layer [vusa::draw::r ${layer}_area] $space $width] {
            lappend failed [list "$layer under its minimum area" {*}$item]
        }
        lappend failed {*}[bridge $layer $space]
    }
    return $failed
}

# A pin box reaches past its join row towards the track crossing, so a
# join of another net on the next row can come too near it. Returns the
# first such {pin net} pair, or nothing.
proc vusa::slice::pin_clash {gap_pins joins} {
    set space [vusa::draw::r m1_space]
    dict for {net box} $gap_pins {
        foreach join $joins {
            lassign $join other ca cb row
            if {$other eq $net} continue
            lassign [vusa::route::xy $ca $row] xa y
            lassign [vusa::route::xy $cb $row] xb
            set wire [vusa::route::wire_box m1 $xa $y $xb $y]
            if {[vusa::route::gap {*}$box {*}$wire] < $space - 1e-6} {
                return [list $net $other]
            }
        }
    }
    return {}
}

# Draws routed wires, chosen contacts and pads, gap joins and pins, and
# returns the pins as {net box}
proc vusa::slice::draw_routing {routed regions joins gap_pins} {
    set placed {}
    foreach item [vusa::route::chosen $routed] {
        lassign $item key x y use
        set net [lindex [split $key @] 0]
        if {$use in {pl pr}} {
            set track_x [vusa::template::get m2_track_x]
            set box [vusa::route::pin_box $x $y [expr {$track_x * round($x / $track_x)}]]
            vusa::draw::rect m1 {*}$box $net
            lappend placed [list $net $box]
            continue
        }
        if {$use eq "st"} {
            vusa::draw::rect m1 {*}[vusa::fold::stub_box $x $y] $net
            continue
        }
        set node [vusa::route::node m1 $x $y]
        set region [dict get $regions $net,[lindex $node 1],[lindex $node 2]]
        set along [expr {$use eq "cv" ? "y" : "x"}]
        if {$region eq "pad"} {
            vusa::draw::pcontact $x $y $net $along
            continue
        }
        lassign $region band ylo yhi
        contact $band $x $y $ylo $yhi $net $along
    }
    vusa::route::draw $routed
    dict for {net box} $gap_pins {
        lappend placed [list $net $box]
    }
    return $placed
}

proc vusa::slice::part_of {ranges col} {
    set k 0
    foreach range $ranges {
        lassign $range lo hi
        if {$col >= $lo && $col <= $hi} {
            return $k
        }
        incr k
    }
    return -code error "vusa: route: column $col lies in no part"
}

# ----------------------------------------------------------------------------
# Minimum area
# ----------------------------------------------------------------------------

# Exact area of a union of boxes, by coordinate compression
proc vusa::slice::union_area {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set ya [lindex $ys $j]
            set yb [lindex $ys [expr {$j + 1}]]
            set cx [expr {($xa + $xb) / 2.0}]
            set cy [expr {($ya + $yb) / 2.0}]
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set area [expr {$area + ($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    return $area
}

# Drawn boxes of a layer that belong to a net, as {net x1 y1 x2 y2}
proc vusa::slice::net_boxes {layer} {
    set boxes {}
    foreach shape $vusa::draw::shapes {
        lassign $shape kind x1 y1 x2 y2 net
        if {$kind eq $layer && $net ne ""} {
            lappend boxes [list $net $x1 $y1 $x2 $y2]
        }
    }
    return $boxes
}

# Groups of touching boxes of one net on one layer
proc vusa::slice::pieces {layer} {
    set boxes [net_boxes $layer]
    set count [llength $boxes]
    for {set k 0} {$k < $count} {incr k} {
        set group($k) $k
    }
    for {set a 0} {$a < $count} {incr a} {
        set na [lindex $boxes $a 0]
        set ba [lrange [lindex $boxes $a] 1 4]
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set nb [lindex $boxes $b 0]
            set bb [lrange [lindex $boxes $b] 1 4]
            if {$na ne $nb} continue
            if {[vusa::route::gap {*}$ba {*}$bb] == 0} {
                set group([root group $a]) [root group $b]
            }
        }
    }
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend result [root group $k] [lindex $boxes $k]
    }
    return [dict values $result]
}

# Representative of a box in the caller's union-find array
proc vusa::slice::root {name k} {
    upvar 1 $name group
    while {$group($k) != $k} {
        set k $group($k)
    }
    return $k
}

# Grow every piece under the layer's minimum area by a strip along x or y
# that keeps the spacing to everything else
proc vusa::slice::fix_area {layer least space width} {
    set failed {}
    foreach piece [pieces $layer] {
        set net [lindex $piece 0 0]
        set boxes [lmap item $piece {lrange $item 1 4}]
        if {[union_area $boxes] >= $least - 1e-6} continue
        set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
        set done 0
        set trials {}
        foreach gx {0 0.05 0.10 0.15 0.20 0.25 0.30 0.40} {
            foreach gy {0 0.05 0.10 0.15 0.20 0.25 0.30} {
                foreach ax {0 0.5 1} ay {0 0.5 1} {
                    lappend trials [list [expr {$gx + $gy}] \
                        [list [expr {$x1 - $gx * $ax}] [expr {$y1 - $gy * $ay}] \
                              [expr {$x2 + $gx * (1 - $ax)}] [expr {$y2 + $gy * (1 - $ay)}]]]
                }
            }
        }
        foreach trial [lsort -real -index 0 $trials] {
            set box [lindex $trial 1]
            if {[union_area [concat $boxes [list $box]]] < $least} continue
            # Half the spacing stays free at both sides, where a neighbour's
            # metal may come as close
            if {[lindex $box 0] < $space / 2.0 - 1e-6 || [lindex $box 2] > $width - $space / 2.0 + 1e-6} continue
            set ok 1
            foreach shape $vusa::draw::shapes {
                lassign $shape kind sx1 sy1 sx2 sy2 snet
                if {$kind ne $layer || $snet eq $net} continue
                if {[vusa::route::gap {*}$box $sx1 $sy1 $sx2 $sy2] < $space - 1e-6} {
                    set ok 0
                    break
                }
            }
            if {$ok} {
                vusa::draw::rect $layer {*}$box $net
                set done 1
                break
            }
        }
        if {!$done} {
            lappend failed [list $net $x1 $y1 $x2 $y2]
        }
    }
    return $failed
}

proc vusa::slice::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) - max($ax1, $bx1) > 1e-6 && min($ay2, $by2) - max($ay1, $by1) > 1e-6}]
}

proc vusa::slice::clear_of_others {layer box net space} {
    foreach shape $vusa::draw::shapes {
        lassign $shape kind x1 y1 x2 y2 owner
        if {$kind eq $layer && $owner ne $net
                && [vusa::route::gap {*}$box $x1 $y1 $x2 $y2] < $space - 1e-6} {
            return 0
        }
    }
    return 1
}

# Whether boxes of a net cover the whole of a box
proc vusa::slice::covered {boxes net box} {
    lassign $box x1 y1 x2 y2
    set clipped {}
    foreach item $boxes {
        lassign $item owner bx1 by1 bx2 by2
        if {$owner ne $net} continue
        set cx1 [expr {max($x1, $bx1)}]
        set cy1 [expr {max($y1, $by1)}]
        set cx2 [expr {min($x2, $bx2)}]
        set cy2 [expr {min($y2, $by2)}]
        if {$cx1 < $cx2 && $cy1 < $cy2} {
            lappend clipped [list $cx1 $cy1 $cx2 $cy2]
        }
    }
    return [expr {[union_area $clipped] >= ($x2 - $x1) * ($y2 - $y1) - 1e-6}]
}

# Fill the gap between two pieces of one net that come nearer than the
# layer's space without touching
proc vusa::slice::bridge {layer space} {
    set failed {}
    set boxes [net_boxes $layer]
    set count [llength $boxes]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $boxes $a] na ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $boxes $b] nb bx1 by1 bx2 by2
            if {$na ne $nb} continue
            set gap [vusa::route::gap $ax1 $ay1 $ax2 $ay2 $bx1 $by1 $bx2 $by2]
            if {$gap == 0 || $gap >= $space - 1e-6} continue
            # The gap itself where the boxes face each other, else their
            # common bounding box, whichever keeps clear of other nets
            set fx1 [expr {min($ax2, $bx2)}]
            set fx2 [expr {max($ax1, $bx1)}]
            set fy1 [expr {min($ay2, $by2)}]
            set fy2 [expr {max($ay1, $by1)}]
            if {$fx1 >= $fx2} {
                set fx1 [expr {max($ax1, $bx1)}]
                set fx2 [expr {min($ax2, $bx2)}]
            }
            if {$fy1 >= $fy2} {
                set fy1 [expr {max($ay1, $by1)}]
                set fy2 [expr {min($ay2, $by2)}]
            }
            # Boxes joined through a third that already fills the space
            # between them leave no gap
            if {$fx1 < $fx2 && $fy1 < $fy2 && [covered $boxes $na [list $fx1 $fy1 $fx2 $fy2]]} continue

            set w [expr {($layer eq "m1" ? [vusa::draw::r m1_width] : [vusa::draw::r m2_width]) / 2.0}]
            set fillers {}
            if {$fx2 - $fx1 >= 2 * $w - 1e-6 || $fy2 - $fy1 >= 2 * $w - 1e-6} {
                lappend fillers [list $fx1 $fy1 $fx2 $fy2]
            }
            # Strips of minimum width that overlap both boxes
            foreach xc [list [expr {$ax1 + $w}] [expr {$ax2 - $w}] [expr {$bx1 + $w}] [expr {$bx2 - $w}] $ax1 $ax2 $bx1 $bx2] {
                set strip [list [expr {$xc - $w}] [expr {min($ay1, $by1)}] [expr {$xc + $w}] [expr {max($ay2, $by2)}]]
                if {[overlaps $strip [list $ax1 $ay1 $ax2 $ay2]] && [overlaps $strip [list $bx1 $by1 $bx2 $by2]]} {
                    lappend fillers $strip
                }
            }
            foreach yc [list [expr {$ay1 + $w}] [expr {$ay2 - $w}] [expr {$by1 + $w}] [expr {$by2 - $w}] $ay1 $ay2 $by1 $by2] {
                set strip [list [expr {min($ax1, $bx1)}] [expr {$yc - $w}] [expr {max($ax2, $bx2)}] [expr {$yc + $w}]]
                if {[overlaps $strip [list $ax1 $ay1 $ax2 $ay2]] && [overlaps $strip [list $bx1 $by1 $bx2 $by2]]} {
                    lappend fillers $strip
                }
            }
            lappend fillers [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                                  [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
            set placed 0
            foreach filler $fillers {
                if {[clear_of_others $layer $filler $na $space]} {
                    vusa::draw::rect $layer {*}$filler $na
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend failed [list "$layer gap" $na $ax2 $ay2 $ax2 $ay2]
            }
        }
    }
    return $failed
}

# ----------------------------------------------------------------------------
# Whole slice
# ----------------------------------------------------------------------------

# A row slice wider than the free span between two taps has no legal
# site, so it is refused before routing, and nothing is painted. The
# message names the dict key whose transistors take the most columns.
proc vusa::slice::check_width {name width columns} {
    set site [vusa::template::get site_width]
    set most [vusa::template::get sites_max]
    set sites [expr {int(round($width / $site))}]
    if {$sites <= $most} {
        return $sites
    }
    set count [dict create]
    foreach column $columns {
        set key [expr {[dict exists $column key] ? [dict get $column key] : ""}]
        if {$key ne ""} {
            dict incr count $key
        }
    }
    set widest ""
    set most_columns 0
    foreach key [lsort [dict keys $count]] {
        if {[dict get $count $key] > $most_columns} {
            set most_columns [dict get $count $key]
            set widest $key
        }
    }
    set advice [expr {$widest eq "" ? "" : "; reduce $widest"}]
    return -code error -errorcode VUSA_WIDE \
        "vusa: $name: slice would be $sites sites ([format %.2f $width] um), over the $most sites between two taps$advice"
}

# Candidate column orders, best first: those of the order search, then
# the order written in the layout procedure where the search did not find
# it
proc vusa::slice::candidates {columns} {
    variable scored
    set scored 0
    set orders {}
    if {[info commands ::vusa::order::search] ne ""} {
        set orders [vusa::order::search $columns]
        set scored $vusa::order::scored
    }
    if {$columns ni $orders} {
        lappend orders $columns
    }
    return $orders
}

# Routing attempts at one pitch among count orders that fit, as {order
# rows}: rows the index of the one order of gap rows to route with, or ""
# for the first two in turn. Before the last pitch the best orders route
# with the first two. The last pitch has nothing to fall back on. Its best
# order takes the first two orders of gap rows, then the written order,
# where it is not the best, takes each in turn, because it keeps
# each block of the circuit together where the narrower orders crowd the
# channel. The best order then takes the other orders of gap rows, and
# every other order takes each in turn.
proc vusa::slice::attempts {count written last} {
    variable gap_orders
    if {!$last} {
        set most [expr {min($count, [vusa::template::get route_orders])}]
        set list {}
        for {set order 0} {$order < $most} {incr order} {
            lappend list [list $order ""]
        }
        return $list
    }
    if {!$count} {
        return {}
    }
    set rows [llength $gap_orders]
    set list {{0 0} {0 1}}
    if {$written > 0} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend list [list $written $row]
        }
    }
    for {set row 2} {$row < $rows} {incr row} {
        lappend list [list 0 $row]
    }
    for {set order 1} {$order < $count} {incr order} {
        for {set row 0} {$row < $rows} {incr row} {
            if {[list $order $row] ni $list} {
                lappend list [list $order $row]
            }
        }
    }
    return $list
}

# Draws a slice from its column groups at the least pitch of the
# template's list that routes, and returns {width W pins {...}}. Every
# order is placed before any is routed: a slice whose best placement at
# the first pitch is over the sites between two taps is refused there,
# and one whose every order puts wide fingers beside a split gate stops
# with VUSA_PLACE, since the pads do not depend on the pitch.
proc vusa::slice::build {name groups pins} {
    variable scored
    set columns [vusa::columns::expand $name $groups]
    set orders [candidates $columns]
    set passes 0
    set tried {}
    set vusa::route::spent 0
    set first [lindex [vusa::template::get pitches] 0]
    foreach pitch [vusa::template::get pitches] {
        vusa::columns::configure $pitch
        set placed {}
        set least ""
        foreach order $orders {
            vusa::draw::reset
            if {[catch {vusa::columns::place $order $pins} placement options]} {
                if {[dict get $options -errorcode] ne "VUSA_PLACE"} {
                    return -options $options $placement
                }
                lappend tried [list $pitch $placement]
                continue
            }
            set width [dict get $placement width]
            if {$least eq "" || $width < [lindex $least 0]} {
                set least [list $width $order]
            }
            lappend placed [list $order $width]
        }
        if {$pitch == $first && ![llength $placed]} {
            vusa::draw::reset
            return -code error -errorcode VUSA_PLACE "vusa: $name: [lindex $tried end 1] in every order"
        }
        if {$pitch == $first && [catch {check_width $name {*}$least} message]} {
            vusa::draw::reset
            return -code error -errorcode VUSA_WIDE $message
        }

        # Orders within the sites between two taps, best first
        set last [expr {$pitch == [lindex [vusa::template::get pitches] end]}]
        set fits {}
        foreach item $placed {
            if {![catch {check_width $name [lindex $item 1] [lindex $item 0]}]} {
                lappend fits $item
            }
        }
        set written [lsearch -exact [lmap item $fits {lindex $item 0}] $columns]
        foreach attempt [attempts [llength $fits] $written $last] {
            lassign $attempt fit rows
            set item [lindex $fits $fit]
            lassign $item order width
            vusa::draw::reset
            set placement [vusa::columns::place $order $pins]
            if {$rows ne "" && $rows > 0 && ![llength [dict get $placement gaps]]} continue
            progress "vusa: $name: routing [expr {int(round($width / [vusa::template::get site_width]))}] sites at $pitch um"
            set vusa::route::count 0
            set vusa::slice::gap_round $rows
            set failed [catch {draw $name $placement $pins} result options]
            set vusa::slice::gap_round ""
            incr passes $vusa::route::count
            if {!$failed} {
                return [dict merge $result [dict create pitch $pitch orders $scored \
                    passes $passes tried [llength $tried] transistors [transistors $groups]]]
            }
            if {[dict get $options -errorcode] eq "VUSA_BUDGET"} {
                vusa::draw::reset
                set before [expr {[llength $tried] ? "; before that at [lindex $tried end 0] um: [lindex $tried end 1]" : ""}]
                return -code error -errorcode VUSA_ROUTE "vusa: $name: not routed within the\
                    [vusa::template::get route_budget] net routings of a slice, spent at $pitch um$before"
            }
            if {![string match "vusa: route:*" $result] && ![string match "vusa: *under the minimum area*" $result]} {
                return -options $options $result
            }
            lappend tried [list $pitch $result]
        }
    }
    vusa::draw::reset
    set last [lindex $tried end]
    return -code error -errorcode VUSA_ROUTE "vusa: $name: not routed at any pitch of the list within\
        [vusa::template::get sites_max] sites after $passes net routings; last at [lindex $last 0] um: [lindex $last 1]"
}

proc vusa::slice::progress {line} {
    variable progress
    if {[llength $progress]} {
        {*}$progress $line
    }
}

proc vusa::slice::transistors {groups} {
    set count 0
    foreach group $groups {
        foreach side {n p} {
            if {[dict exists $group $side]} {
                incr count
            }
        }
    }
    return $count
}

# Rails, contacts, routing and pins of one placement
proc vusa::slice::draw {name placement pins} {
    set width [dict get $placement width]
    frame $width
    lassign [vusa::fold::claim [dict get $placement terminals]] regions fixed
    set signals [inner_off [terminals $regions] [concat [dict get $placement pads] $fixed] $pins]
    set placed [route $width $signals [dict get $placement pads] $fixed $pins [dict get $placement gaps]]
    foreach pin $placed {
        lassign $pin net box
        vusa::draw::port $net $box [expr {$net in {S CO QN Y} ? "output" : "input"}] signal
    }
    set m2 [union_area [lmap item [net_boxes m2] {lrange $item 1 4}]]
    return [dict create width $width pins $placed \
        sites [expr {int(round($width / [vusa::template::get site_width]))}] \
        m2_um2 [format %.3f $m2]]
}
