# ----------------------------------------------------------------------------
# columns.tcl   Transistor columns of a slice, placed left to right
# ----------------------------------------------------------------------------

namespace eval vusa::columns {
    variable pitch  0.51
    variable half   0.255
    variable reach  0.405
    variable rows   {}
    variable row_n  0.90
    variable row_p  3.00
    variable pad_y  1.74
}

# Gate pitch and the numbers that follow from it. Contacts stand half a
# pitch from their gates, and every gate and contact lies on a lattice
# column half a pitch apart.
proc vusa::columns::configure {value} {
    variable pitch
    variable half
    variable reach
    variable rows
    variable row_n
    variable row_p
    variable pad_y
    set pitch [vusa::draw::snap $value]
    set half  [vusa::draw::snap [expr {$value / 2.0}]]
    set reach [expr {$half + [vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    set rows  [vusa::template::get rows]
    set row_n [lindex $rows [vusa::template::get row_n]]
    set row_p [lindex $rows [vusa::template::get row_p]]
    set pad_y [lindex $rows [vusa::template::get pad_row]]
}

# ----------------------------------------------------------------------------
# Groups to columns
# ----------------------------------------------------------------------------

# A group is {gate NET n {LEFT RIGHT WIDTH} p {LEFT RIGHT WIDTH}}, either side
# optional, WIDTH the total of the transistor. Wide transistors become equal
# fingers in neighbouring columns, alternating source and drain, and the
# columns of one group carry its index as their unit.
proc vusa::columns::expand {name groups} {
    set columns {}
    set unit -1
    foreach group $groups {
        incr unit
        set gate [dict get $group gate]
        set count 1
        set split {}
        foreach side {n p} {
            if {![dict exists $group $side]} continue
            lassign [dict get $group $side] left right width
            lassign [vusa::params::fingers $name $gate {} $side $width] fingers finger
            dict set split $side [list $left $right $fingers $finger]
            set count [expr {max($count, $fingers)}]
        }
        set part [expr {[dict exists $group part] ? [dict get $group part] : 0}]
        set key [expr {[dict exists $group key] ? [dict get $group key] : ""}]
        # A split column folds as mirrored pairs, so both sides need the
        # same finger count
        set pgate $gate
        if {[dict exists $group pgate]} {
            set pgate [dict get $group pgate]
            if {[dict size $split] != 2 || [lindex [dict get $split n] 2] != [lindex [dict get $split p] 2]} {
                return -code error "vusa: $name: split gate $gate/$pgate needs as many fingers of nMOS as of pMOS"
            }
        }
        for {set k 0} {$k < $count} {incr k} {
            set column [dict create gate $gate pgate $pgate part $part finger $k fingers $count key $key unit $unit]
            dict for {side entry} $split {
                lassign $entry left right fingers finger
                if {$k >= $fingers} continue
                if {$k % 2} {
                    dict set column $side [list $right $left $finger]
                } else {
                    dict set column $side [list $left $right $finger]
                }
            }
            lappend columns $column
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# Channel y range of a finger: as near its rail as it can stand while a
# contact on the band's contact row still fits inside it, which leaves the
# most room for gate pads beside the pad row. A finger too narrow for a
# contact is centred on that row.
proc vusa::columns::span {side finger} {
    variable row_n
    variable row_p
    set keep [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    if {$side eq "n"} {
        set y1 [expr {max([lindex [vusa::template::get ngate_y] 0], \
            min($row_n - $finger / 2.0, $row_n + $keep - $finger))}]
        return [list [vusa::draw::snap $y1] [vusa::draw::snap [expr {$y1 + $finger}]]]
    }
    set y2 [expr {min([lindex [vusa::template::get pgate_y] 1], \
        max($row_p + $finger / 2.0, $row_p - $keep + $finger))}]
    return [list [vusa::draw::snap [expr {$y2 - $finger}]] [vusa::draw::snap $y2]]
}

# Whether a contact half a pitch from a gate may sit on a dogbone, whose
# Activ beside the gate must keep Gat.d
proc vusa::columns::dogbone_ok {} {
    variable half
    set least [expr {[vusa::template::get gate_length] / 2.0 + [vusa::draw::r poly_activ] \
        + [vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    return [expr {$half >= $least - 1e-6}]
}

# Whether a dogbone may also reach the rows next to the pad row, where a
# neighbouring gate's pad keeps Gat.d and Cnt.e to it
proc vusa::columns::dogbone_by_pads {} {
    variable half
    set pad [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r poly_cont]}]
    set dog [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    set cut [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_gate]}]
    return [expr {$half >= max($pad + $dog + [vusa::draw::r poly_activ], $cut + $dog) - 1e-6}]
}

# A finger narrower than a contact with its Activ enclosure takes its
# contact on a dogbone, which at a tight pitch must stand a whole pitch
# from the gate
proc vusa::columns::narrow {finger} {
    return [expr {$finger < [vusa::template::get contact_width] - 1e-6 && ![dogbone_ok]}]
}

# Gate centre to the Activ end beyond the contact at one end of a device
proc vusa::columns::extent {finger} {
    variable pitch
    variable reach
    if {[narrow $finger]} {
        return [expr {$pitch + [vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    }
    return $reach
}

# Nets that may end as the uncontacted node inside a series stack: met
# twice in one band's diffusion, never on a gate, pin or supply
proc vusa::columns::inner_nets {columns pins} {
    set count [dict create]
    foreach column $columns {
        foreach side {n p} {
            if {![dict exists $column $side]} continue
            lassign [dict get $column $side] left right
            dict incr count $left,$side
            dict incr count $right,$side
        }
        dict set used [dict get $column gate] 1
        dict set used [dict get $column pgate] 1
    }
    foreach net [concat $pins VDD VSS] {
        dict set used $net 1
    }
    set inner {}
    dict for {key number} $count {
        lassign [split $key ,] net side
        if {$number != 2 || [dict exists $used $net]} continue
        if {[dict exists $count $net,[expr {$side eq "n" ? "p" : "n"}]]} continue
        lappend inner $net
    }
    return $inner
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Gate x of every column, and the gaps between parts
proc vusa::columns::positions {columns inner} {
    variable pitch
    variable half
    set margin [vusa::template::get activ_margin]
    set space  [vusa::template::get activ_space]
    set xs {}
    set gaps {}
    set last [dict create]
    set previous ""
    set part [dict get [lindex $columns 0] part]
    foreach column $columns {
        set x [expr {$previous eq "" ? 0.0 : $previous + $pitch}]
        set across 0
        if {[dict get $column part] != $part} {
            set x [expr {$previous + 6 * $half}]
            lappend gaps [list [expr {$previous + 2 * $half}] [expr {$previous + 3 * $half}] \
                               [expr {$previous + 4 * $half}]]
            set part [dict get $column part]
            set across 1
        }
        foreach side {n p} {
            if {![dict exists $column $side]} continue
            lassign [dict get $column $side] left right finger
            if {![dict exists $last $side]} {
                set x [expr {max($x, $margin + [extent $finger])}]
                continue
            }
            lassign [dict get $last $side] lx lright lfinger
            if {!$across && $lx == $previous && $lright eq $left} {
                set need $pitch
                if {$left ni $inner && [narrow [expr {min($finger, $lfinger)}]]} {
                    set need [expr {2 * $pitch}]
                }
            } else {
                set room [expr {[extent $lfinger] + $space + [extent $finger]}]
                set need [expr {$half * ceil($room / $half - 1e-6)}]
            }
            set x [expr {max($x, $lx + $need)}]
        }
        set x [vusa::draw::snap $x]
        foreach side {n p} {
            if {[dict exists $column $side]} {
                lassign [dict get $column $side] - right finger
                dict set last $side [list $x $right $finger]
            }
        }
        lappend xs $x
        set previous $x
    }

    set right_edge 0.0
    dict for {side entry} $last {
        lassign $entry lx - lfinger
        set right_edge [expr {max($right_edge, $lx + [extent $lfinger] + $margin)}]
    }
    return [list $xs $gaps $right_edge]
}

# Places columns, draws diffusion, gates and poly bars, and returns
# {width W terminals {{net band x ybottom ytop} ...} pads {{net {{x y} ...}} ...}}.
# Neighbouring gates of one net share a poly bar along the pad row and
# one contact anywhere on it.
proc vusa::columns::place {columns {pins {}}} {
    variable pad_y
    set inner [inner_nets $columns $pins]
    lassign [positions $columns $inner] xs gaps right_edge
    set site [vusa::template::get site_width]
    set width [expr {ceil($right_edge / $site - 1e-6) * $site}]

    # Diffusion chains and their contact regions
    set terminals {}
    foreach side {n p} {
        set chain {}
        set part [dict get [lindex $columns 0] part]
        set index -1
        foreach column $columns x $xs {
            incr index
            if {[dict get $column part] != $part} {
                set terminals [concat $terminals [chain $side $chain $inner]]
                set chain {}
                set part [dict get $column part]
            }
            if {![dict exists $column $side]} {
                set terminals [concat $terminals [chain $side $chain $inner]]
                set chain {}
                continue
            }
            lassign [dict get $column $side] left right finger
            if {[llength $chain] && [lindex $chain end 2] ne $left} {
                set terminals [concat $terminals [chain $side $chain $inner]]
                set chain {}
            }
            # Columns made without expand stand each as a unit of its own
            set unit [expr {[dict exists $column unit] ? [dict get $column unit] : "c$index"}]
            lappend chain [list $x $left $right $finger $unit]
        }
        set terminals [concat $terminals [chain $side $chain $inner]]
    }

    # Gates, with runs of one net joined by a bar
    set pads {}
    set gl [vusa::template::get gate_length]
    set endcap [vusa::draw::r gate_endcap]
    set pad_half [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r poly_cont]}]
    set run {}
    set run_net ""
    set run_part ""
    set index -1
    foreach column $columns x $xs {
        incr index
        set net [dict get $column gate]
        set split [expr {[dict get $column pgate] ne $net}]
        if {$split || $net ne $run_net || [dict get $column part] ne $run_part} {
            if {[llength $run]} {
                lappend pads [list $run_net $run]
            }
            set run {}
            set run_net ""
        }
        if {$split} {
            set pads [concat $pads [split_gate $columns $index $x]]
            continue
        }
        set rows [pad_rows $columns $index]
        set bottom [expr {[lindex $rows 0] - $pad_half}]
        set top    [expr {[lindex $rows end] + $pad_half}]
        if {[dict exists $column n]} {
            set bottom [expr {[lindex [vusa::template::get ngate_y] 0] - $endcap}]
        }
        if {[dict exists $column p]} {
            set top [expr {[lindex [vusa::template::get pgate_y] 1] + $endcap}]
        }
        vusa::draw::rect poly [expr {$x - $gl / 2}] $bottom [expr {$x + $gl / 2}] $top $net
        if {[llength $run]} {
            vusa::draw::rect poly [lindex $run end 0] [expr {$pad_y - $gl / 2}] $x [expr {$pad_y + $gl / 2}] $net
        }
        foreach y $rows {
            lappend run [list $x $y]
        }
        set run_net $net
        set run_part [dict get $column part]
    }
    if {[llength $run]} {
        lappend pads [list $run_net $run]
    }

    return [dict create width $width terminals $terminals pads $pads xs $xs gaps $gaps]
}

# Whether an nMOS and a pMOS finger leave room for the split pads, which
# stand on the rows next to the pad row
proc vusa::columns::split_fits {nwidth pwidth} {
    lassign [split_rows] ny py
    set keep [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_gate]}]
    lassign [span n $nwidth] - ntop
    lassign [span p $pwidth] pbottom
    return [expr {$ny - $keep >= $ntop - 1e-6 && $py + $keep <= $pbottom + 1e-6}]
}

proc vusa::columns::split_rows {} {
    variable rows
    set k [vusa::template::get pad_row]
    return [list [lindex $rows [expr {$k - 1}]] [lindex $rows [expr {$k + 1}]]]
}

# Widest nMOS and pMOS finger of a column and its neighbours in the same
# part, whose Activ reaches under the column's gate pads
proc vusa::columns::widest {columns index} {
    set column [lindex $columns $index]
    set widths {n 0.0 p 0.0}
    foreach k [list [expr {$index - 1}] $index [expr {$index + 1}]] {
        if {$k < 0} continue
        set other [lindex $columns $k]
        if {$other eq "" || [dict get $other part] != [dict get $column part]} continue
        foreach side {n p} {
            if {[dict exists $other $side]} {
                dict set widths $side [expr {max([dict get $widths $side], [lindex [dict get $other $side] 2])}]
            }
        }
    }
    return [list [dict get $widths n] [dict get $widths p]]
}

# Rows where a gate can take its contact: the pad row, and the rows next
# to it where the fingers around leave room
proc vusa::columns::pad_rows {columns index} {
    variable pad_y
    lassign [split_rows] ny py
    lassign [widest $columns $index] nwidth pwidth
    set keep [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_gate]}]
    set rows {}
    if {$nwidth == 0 || $ny - $keep >= [lindex [span n $nwidth] 1] - 1e-6} {
        lappend rows $ny
    }
    lappend rows $pad_y
    if {$pwidth == 0 || $py + $keep <= [lindex [span p $pwidth] 0] + 1e-6} {
        lappend rows $py
    }
    return $rows
}

# A column whose nMOS and pMOS take different gate nets: the poly is cut
# between the bands, and each gate takes its contact on the row next to
# its own band. The neighbours' Activ reaches under those pads too, so
# their fingers must fit as well. Returns the two pads.
proc vusa::columns::split_gate {columns index x} {
    set column [lindex $columns $index]
    set gl     [vusa::template::get gate_length]
    set endcap [vusa::draw::r gate_endcap]
    set pad    [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r poly_cont]}]
    lassign [split_rows] ny py

    lassign [widest $columns $index] nwidth pwidth
    if {![split_fits $nwidth $pwidth]} {
        return -code error -errorcode VUSA_PLACE "vusa: split gate [dict get $column gate]/[dict get $column pgate]:\
            fingers too wide for the pad rows $ny and $py"
    }

    set bottom [expr {[lindex [vusa::template::get ngate_y] 0] - $endcap}]
    set top    [expr {[lindex [vusa::template::get pgate_y] 1] + $endcap}]
    vusa::draw::rect poly [expr {$x - $gl / 2}] $bottom [expr {$x + $gl / 2}] [expr {$ny + $pad}] \
        [dict get $column gate]
    vusa::draw::rect poly [expr {$x - $gl / 2}] [expr {$py - $pad}] [expr {$x + $gl / 2}] $top \
        [dict get $column pgate]
    return [list [list [dict get $column gate] [list [list $x $ny]]] \
                 [list [dict get $column pgate] [list [list $x $py]]]]
}

# Diffusion of one chain of abutting transistors. Returns its contact
# regions as {net band x ybottom ytop units}, the y range being the Activ
# already drawn there and units those of the devices on either side.
proc vusa::columns::chain {side chain inner} {
    variable half
    variable pitch
    variable reach
    if {![llength $chain]} {
        return {}
    }
    set layer [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set regions {}

    # Inside a chain a device's own Activ stops short of its neighbour's
    # gate by Gat.d, because the neighbour may be narrower
    set inside [expr {min($reach, $pitch - [vusa::template::get gate_length] / 2.0 - [vusa::draw::r poly_activ])}]
    set last [expr {[llength $chain] - 1}]
    set k 0
    foreach device $chain {
        lassign $device x left right finger
        lassign [span $side $finger] y1 y2
        set outer [expr {[narrow $finger] ? $pitch : $reach}]
        set west [expr {$k == 0 ? $outer : $inside}]
        set east [expr {$k == $last ? $outer : $inside}]
        vusa::draw::rect $layer [expr {$x - $west}] $y1 [expr {$x + $east}] $y2
        incr k
    }

    # Left end, shared regions between gates, right end
    lassign [lindex $chain 0] x left right finger unit
    set offset [expr {[narrow $finger] ? $pitch : $half}]
    lappend regions [list $left $side [vusa::draw::snap [expr {$x - $offset}]] {*}[span $side $finger] [list $unit]]
    for {set k 1} {$k < [llength $chain]} {incr k} {
        lassign [lindex $chain [expr {$k - 1}]] xa - net fa ua
        lassign [lindex $chain $k] xb - - fb ub
        lassign [span $side [expr {min($fa, $fb)}]] y1 y2
        vusa::draw::rect $layer $xa $y1 $xb $y2

        # Gates held apart by the other band share a contact half a pitch
        # from the wider finger, so that its dogbone meets that finger's
        # Activ end with no notch; narrow fingers keep it a pitch from both
        set x [expr {($xa + $xb) / 2.0}]
        if {$xb - $xa > $pitch + 1e-6 && ![narrow [expr {min($fa, $fb)}]]} {
            set x [expr {$fa >= $fb ? $xa + $half : $xb - $half}]
        }
        lappend regions [list $net $side [vusa::draw::snap $x] $y1 $y2 [lsort -unique [list $ua $ub]]]
    }
    lassign [lindex $chain end] x left right finger unit
    set offset [expr {[narrow $finger] ? $pitch : $half}]
    lappend regions [list $right $side [vusa::draw::snap [expr {$x + $offset}]] {*}[span $side $finger] [list $unit]]
    return $regions
}

vusa::columns::configure [lindex [vusa::template::get pitches] 0]
