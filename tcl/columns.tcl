# ----------------------------------------------------------------------------
# columns.tcl   Transistor columns of a slice, placed left to right
# ----------------------------------------------------------------------------

namespace eval vusa::columns {
    # Gate to contact centre, the pitch of two gates that share a contact,
    # and of two gates across a diffusion break (Act.b needs 1.33 um), all
    # on the routing lattice
    variable half   0.41
    variable shared 0.82
    variable broken 1.64
    # Gate centre to the Activ end beyond its outer contact
    variable reach  0.56
    variable pad_y  1.675
    variable pad_rows {1.29 1.675 2.06}
}

# ----------------------------------------------------------------------------
# Groups to columns
# ----------------------------------------------------------------------------

# A group is {gate NET n {LEFT RIGHT WIDTH} p {LEFT RIGHT WIDTH}}, either side
# optional, WIDTH the total of the transistor. Wide transistors become equal
# fingers in neighbouring columns, alternating source and drain.
proc vusa::columns::expand {name groups} {
    set columns {}
    foreach group $groups {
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
        set pgate $gate
        if {[dict exists $group pgate]} {
            set pgate [dict get $group pgate]
            if {$count > 1 || [dict size $split] != 2} {
                return -code error "vusa: $name: split gate $gate/$pgate needs one finger of nMOS and one of pMOS"
            }
        }
        for {set k 0} {$k < $count} {incr k} {
            set column [dict create gate $gate pgate $pgate part $part finger $k fingers $count key $key]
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
# Placement
# ----------------------------------------------------------------------------

# Places columns, draws diffusion, gates and gate pads, and returns
# {width W terminals {{net band x ybottom ytop} ...} pads {{net x y} ...}}.
proc vusa::columns::place {columns} {
    variable half
    variable shared
    variable broken
    variable reach
    variable pad_y
    variable pad_rows

    set margin  [vusa::template::get activ_margin]
    set first   [expr {$margin + $reach}]
    set xs {}
    set last [dict create]
    set previous ""

    # Gate positions
    set part [dict get [lindex $columns 0] part]
    set gaps {}
    foreach column $columns {
        set x $first
        if {$previous ne ""} {
            set x [expr {$previous + $shared}]
        }

        # Three empty lattice columns between parts carry the nets that the
        # parts share, and their pins
        if {[dict get $column part] != $part} {
            set x [expr {$previous + 6 * $half}]
            lappend gaps [list [expr {$previous + 2 * $half}] [expr {$previous + 3 * $half}] \
                               [expr {$previous + 4 * $half}]]
            set last [dict create]
            set part [dict get $column part]
        }
        foreach side {n p} {
            if {![dict exists $column $side] || ![dict exists $last $side]} continue
            lassign [dict get $last $side] lx lright
            set left [lindex [dict get $column $side] 0]
            set need [expr {($lx == $previous && $lright eq $left) ? $shared : $broken}]
            set x [expr {max($x, $lx + $need)}]
        }
        set x [vusa::draw::snap $x]
        foreach side {n p} {
            if {[dict exists $column $side]} {
                dict set last $side [list $x [lindex [dict get $column $side] 1]]
            }
        }
        lappend xs $x
        set previous $x
    }
    set right_edge [expr {[lindex $xs end] + $reach + $margin}]
    set site [vusa::template::get site_width]
    set width [expr {ceil($right_edge / $site - 1e-6) * $site}]

    # Diffusion chains and their contact regions
    set terminals {}
    foreach side {n p} {
        set chain {}
        set part [dict get [lindex $columns 0] part]
        foreach column $columns x $xs {
            if {[dict get $column part] != $part} {
                set terminals [concat $terminals [chain $side $chain]]
                set chain {}
                set part [dict get $column part]
            }
            if {![dict exists $column $side]} {
                set terminals [concat $terminals [chain $side $chain]]
                set chain {}
                continue
            }
            lassign [dict get $column $side] left right finger
            if {[llength $chain] && [lindex $chain end 2] ne $left} {
                set terminals [concat $terminals [chain $side $chain]]
                set chain {}
            }
            lappend chain [list $x $left $right $finger]
        }
        set terminals [concat $terminals [chain $side $chain]]
    }

    # Gates, and the rows where each gate can take its contact: between
    # its own nMOS and pMOS with Cnt.e kept, the middle row always
    set pads {}
    set gl [vusa::template::get gate_length]
    set endcap [vusa::draw::r gate_endcap]
    set keep [expr {[vusa::draw::r cont] / 2.0 + 0.14}]
    foreach column $columns x $xs {
        set net [dict get $column gate]
        if {[dict get $column pgate] ne $net} {
            set pads [concat $pads [split_gate $column $x]]
            set previous_x $x
            continue
        }
        set rows {}
        foreach y $pad_rows {
            set fits 1
            if {[dict exists $column n] && $y < $pad_y} {
                lassign [span n [lindex [dict get $column n] 2]] - ntop
                set fits [expr {$y - $keep >= $ntop - 1e-6}]
            }
            if {[dict exists $column p] && $y > $pad_y} {
                lassign [span p [lindex [dict get $column p] 2]] pbottom
                set fits [expr {$y + $keep <= $pbottom + 1e-6}]
            }
            if {$fits} {
                lappend rows $y
            }
        }
        set bottom [expr {[lindex $rows 0] - 0.15}]
        set top    [expr {[lindex $rows end] + 0.15}]
        if {[dict exists $column n]} {
            set bottom [expr {[lindex [vusa::template::get ngate_y] 0] - $endcap}]
        }
        if {[dict exists $column p]} {
            set top [expr {[lindex [vusa::template::get pgate_y] 1] + $endcap}]
        }
        vusa::draw::rect poly [expr {$x - $gl / 2}] $bottom [expr {$x + $gl / 2}] $top $net

        # Fingers of one transistor share the first finger's contact on
        # the middle row, joined by a poly bar along that row
        if {[dict get $column finger] > 0} {
            vusa::draw::rect poly $previous_x [expr {$pad_y - $gl / 2}] $x [expr {$pad_y + $gl / 2}] $net
        } elseif {[dict get $column fingers] > 1} {
            lappend pads [list $net $x [list $pad_y]]
        } else {
            lappend pads [list $net $x $rows]
        }
        set previous_x $x
    }

    return [dict create width $width terminals $terminals pads $pads xs $xs gaps $gaps]
}

# Whether one nMOS and one pMOS finger leave room for a gate contact on
# each of the outer pad rows
proc vusa::columns::split_fits {nwidth pwidth} {
    variable pad_rows
    set keep [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_gate]}]
    lassign [span n $nwidth] - ntop
    lassign [span p $pwidth] pbottom
    return [expr {[lindex $pad_rows 0] - $keep >= $ntop - 1e-6
               && [lindex $pad_rows end] + $keep <= $pbottom + 1e-6}]
}

# A column whose nMOS and pMOS take different gate nets: the poly is cut
# between the bands, and each gate takes its contact on the pad row next
# to its own band. Returns the two pads.
proc vusa::columns::split_gate {column x} {
    variable pad_rows
    set gl     [vusa::template::get gate_length]
    set endcap [vusa::draw::r gate_endcap]
    set pad    [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r poly_cont]}]
    set ny [lindex $pad_rows 0]
    set py [lindex $pad_rows end]

    if {![split_fits [lindex [dict get $column n] 2] [lindex [dict get $column p] 2]]} {
        return -code error "vusa: split gate [dict get $column gate]/[dict get $column pgate]:\
            fingers too wide for the pad rows $ny and $py"
    }

    set bottom [expr {[lindex [vusa::template::get ngate_y] 0] - $endcap}]
    set top    [expr {[lindex [vusa::template::get pgate_y] 1] + $endcap}]
    vusa::draw::rect poly [expr {$x - $gl / 2}] $bottom [expr {$x + $gl / 2}] [expr {$ny + $pad}] \
        [dict get $column gate]
    vusa::draw::rect poly [expr {$x - $gl / 2}] [expr {$py - $pad}] [expr {$x + $gl / 2}] $top \
        [dict get $column pgate]
    return [list [list [dict get $column gate] $x [list $ny]] [list [dict get $column pgate] $x [list $py]]]
}

# Diffusion of one chain of abutting transistors. Returns its contact
# regions as {net band x ybottom ytop}, the y range being the Activ already
# drawn there.
proc vusa::columns::chain {side chain} {
    variable half
    variable reach
    if {![llength $chain]} {
        return {}
    }
    set layer [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set regions {}

    foreach device $chain {
        lassign $device x left right finger
        lassign [span $side $finger] y1 y2
        vusa::draw::rect $layer [expr {$x - $reach}] $y1 [expr {$x + $reach}] $y2
    }

    # Left end, shared regions between gates, right end
    lassign [lindex $chain 0] x left right finger
    lappend regions [list $left $side [expr {$x - $half}] {*}[span $side $finger]]
    for {set k 1} {$k < [llength $chain]} {incr k} {
        lassign [lindex $chain [expr {$k - 1}]] xa - net fa
        lassign [lindex $chain $k] xb - - fb
        lassign [span $side [expr {min($fa, $fb)}]] y1 y2
        vusa::draw::rect $layer $xa $y1 $xb $y2
        lappend regions [list $net $side [expr {$xa + $half}] $y1 $y2]
    }
    lassign [lindex $chain end] x left right finger
    lappend regions [list $right $side [expr {$x + $half}] {*}[span $side $finger]]
    return $regions
}

# Channel y range of a finger: nMOS from the bottom of its band, pMOS from
# the top of its band
proc vusa::columns::span {side finger} {
    if {$side eq "n"} {
        set y1 [lindex [vusa::template::get ngate_y] 0]
        return [list $y1 [expr {$y1 + $finger}]]
    }
    set y2 [lindex [vusa::template::get pgate_y] 1]
    return [list [expr {$y2 - $finger}] $y2]
}
