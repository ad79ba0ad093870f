# ----------------------------------------------------------------------------
# fold.tcl   Straps and fixed contacts of folded devices
# ----------------------------------------------------------------------------

# The fingers of a folded device alternate two nets. Contacts of the net
# next to the rail sit at the outer height, where a Metal1 strap over them
# touches the band's outer routing row; contacts of the other net sit one
# contact and M1.e further in, strapped the same way, and reach the inner
# routing row through a short stub that the router places. A supply takes
# the outer height and joins its rail directly. The fingers then add
# columns but no net to the channel between the bands, as in
# sg13g2_inv_4.

namespace eval vusa::fold {}

# Contact heights {outer inner} of a band. The two straps can run side by
# side for more than 1 um, so they keep the 0.22 um of M1.e and not the
# 0.18 um of M1.b.
proc vusa::fold::heights {band} {
    set keep [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    set step [expr {[vusa::draw::r cont] + [vusa::draw::r m1_space_run]}]
    if {$band eq "n"} {
        set outer [expr {[lindex [vusa::template::get ngate_y] 0] + $keep}]
        return [list [vusa::draw::snap $outer] [vusa::draw::snap [expr {$outer + $step}]]]
    }
    set outer [expr {[lindex [vusa::template::get pgate_y] 1] - $keep}]
    return [list [vusa::draw::snap $outer] [vusa::draw::snap [expr {$outer - $step}]]]
}

# Routing rows {outer stub} of a band: the row whose wire touches the
# outer contacts, and the first row past the inner contacts
proc vusa::fold::rows {band} {
    lassign [heights $band] outer inner
    set touch [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r m1_width] / 2.0}]
    set rows $vusa::columns::rows
    set outer_row ""
    set stub_row ""
    for {set j 0} {$j < [llength $rows]} {incr j} {
        set y [lindex $rows $j]
        if {abs($y - $outer) <= $touch + 1e-6 && $outer_row eq ""} {
            set outer_row $j
        }
        if {$band eq "n" && $y > $inner && $stub_row eq ""} {
            set stub_row $j
        }
        if {$band eq "p" && $y < $inner} {
            set stub_row $j
        }
    }
    if {$outer_row eq "" || $stub_row eq ""} {
        return -code error "vusa: fold: no routing row serves the $band band's straps"
    }
    return [list $outer_row $stub_row]
}

# Metal1 of a stub from a routing row to the inner strap of its band, as
# wide as a contact's Metal1, so that a wire along the row leaves no notch
# beside the contact
proc vusa::fold::stub_box {x y} {
    set band  [expr {$y < $vusa::columns::pad_y ? "n" : "p"}]
    set inner [lindex [heights $band] 1]
    set half  [expr {[vusa::draw::r m1_width] / 2.0}]
    set end   [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r m1_endcap]}]
    return [list [expr {$x - $end}] [expr {min($y - $half, $inner - $half)}] \
                 [expr {$x + $end}] [expr {max($y + $half, $inner + $half)}]]
}

# Whether a contact at height y fits inside a region's Activ
proc vusa::fold::fits {ylo yhi y} {
    set keep [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r cont_activ]}]
    return [expr {$ylo <= $y - $keep + 1e-6 && $yhi >= $y + $keep - 1e-6}]
}

# ----------------------------------------------------------------------------
# Claiming regions
# ----------------------------------------------------------------------------

# Regions of every device of two or more fingers in one band, by unit,
# each in x order
proc vusa::fold::units {regions} {
    set members [dict create]
    set index 0
    foreach region $regions {
        lassign $region - band x - - units
        foreach unit $units {
            dict lappend members $band,$unit [list $x $index]
        }
        incr index
    }
    set found [dict create]
    dict for {key list} $members {
        if {[llength $list] < 3} continue
        dict set found $key [lmap item [lsort -real -index 0 $list] {lindex $item 1}]
    }
    return $found
}

# The nets {outer inner} of a folded device from its regions, or nothing
# where the regions do not alternate two nets
proc vusa::fold::nets {regions members} {
    set even [lindex $regions [lindex $members 0] 0]
    set odd  [lindex $regions [lindex $members 1] 0]
    set k 0
    foreach index $members {
        if {[lindex $regions $index 0] ne ($k % 2 ? $odd : $even)} {
            return {}
        }
        incr k
    }
    set supplies {VDD VSS}
    if {$even in $supplies && $odd in $supplies} {
        return {}
    }
    return [expr {$odd in $supplies ? [list $odd $even] : [list $even $odd]}]
}

# Fixed contacts and straps of folded devices. A device is folded so only
# where both heights fit inside every region between its own fingers; a
# region at its end that another device shares, and that is too narrow or
# already taken by a neighbour, stays with the router. Draws what it fixes
# and returns {regions terminals}: the regions left to the router, and
# the terminals of draw.
proc vusa::fold::claim {regions} {
    set taken [dict create]
    set fixed {}
    dict for {key members} [units $regions] {
        set band [lindex [split $key ,] 0]
        set pair [nets $regions $members]
        if {![llength $pair]} continue
        lassign $pair outer inner
        lassign [heights $band] youter yinner

        # Every region between the fingers must hold its height
        set last [expr {[llength $members] - 1}]
        set whole 1
        set k 0
        foreach index $members {
            lassign [lindex $regions $index] net - - ylo yhi
            set y [expr {$net eq $outer ? $youter : $yinner}]
            if {$k > 0 && $k < $last && ![fits $ylo $yhi $y]} {
                set whole 0
            }
            incr k
        }
        if {!$whole} continue

        set mine {}
        foreach index $members {
            lassign [lindex $regions $index] net - x ylo yhi
            set y [expr {$net eq $outer ? $youter : $yinner}]
            if {[dict exists $taken $index] || ![fits $ylo $yhi $y]} continue
            dict set taken $index $y
            lappend mine [list $net $x $y $ylo $yhi]
        }
        set fixed [concat $fixed [draw $band $mine $outer $inner]]
    }
    set rest {}
    set index 0
    foreach region $regions {
        if {![dict exists $taken $index]} {
            lappend rest $region
        }
        incr index
    }
    return [list $rest $fixed]
}

# Contacts, straps and rail joins of one folded device's claimed regions
# {net x y ylo yhi}. Returns its router terminals as {net kind band xs},
# kind outer or stub.
proc vusa::fold::draw {band claimed outer inner} {
    set half [expr {[vusa::draw::r m1_width] / 2.0}]
    set end  [expr {[vusa::draw::r cont] / 2.0 + [vusa::draw::r m1_endcap]}]
    set terminals {}
    foreach net [list $outer $inner] {
        set xs {}
        foreach item $claimed {
            lassign $item owner x y ylo yhi
            if {$owner ne $net} continue
            vusa::slice::contact $band $x $y $ylo $yhi $net x
            lappend xs $x
            set height $y
        }
        if {![llength $xs]} continue
        set xs [lsort -real $xs]

        # Supplies run straight to their rail
        if {$net in {VDD VSS}} {
            foreach x $xs {
                if {$net eq "VSS"} {
                    vusa::draw::rect m1 [expr {$x - $half}] 0 [expr {$x + $half}] $height VSS
                } else {
                    vusa::draw::rect m1 [expr {$x - $half}] $height [expr {$x + $half}] \
                        [vusa::template::get height] VDD
                }
            }
            continue
        }
        if {[llength $xs] > 1} {
            vusa::draw::rect m1 [expr {[lindex $xs 0] - $end}] [expr {$height - $half}] \
                [expr {[lindex $xs end] + $end}] [expr {$height + $half}] $net
        }

        lappend terminals [list $net [expr {$net eq $outer ? "outer" : "stub"}] $band $xs]
    }
    return $terminals
}

# Lattice nodes that reach a terminal of draw, once the lattice is set: the
# outer strap is reached along its routing row, the inner one through a
# stub from the row past it
proc vusa::fold::candidates {terminal} {
    lassign $terminal net kind band xs
    lassign [rows $band] outer_row stub_row
    set candidates {}
    if {$kind eq "outer"} {
        set y [lindex $vusa::columns::rows $outer_row]
        lassign [vusa::route::node m1 [lindex $xs 0] $y] - first
        lassign [vusa::route::node m1 [lindex $xs end] $y] - final
        for {set i $first} {$i <= $final} {incr i} {
            lappend candidates [list [list m1 $i $outer_row] m1]
        }
        return $candidates
    }
    set y [lindex $vusa::columns::rows $stub_row]
    foreach x $xs {
        lappend candidates [list [vusa::route::node m1 $x $y] st]
    }
    return $candidates
}
