# ----------------------------------------------------------------------------
# draw.tcl   Layout primitives as shape lists, painted in Magic
# ----------------------------------------------------------------------------

namespace eval vusa::draw {
    variable shapes {}
    variable ports  {}

    # Rule values used by the primitives, in um
    variable rule [dict create \
        cont            0.16 \
        cont_activ      0.07 \
        cont_gate       0.14 \
        m1_endcap       0.05 \
        poly_cont       0.07 \
        via             0.20 \
        via_endcap      0.045 \
        m1_width        0.16 \
        m2_width        0.20 \
        m1_space        0.18 \
        m1_space_run    0.22 \
        m2_space        0.21 \
        via_space       0.21 \
        m1_area         0.09 \
        m2_area         0.144 \
        gate_endcap     0.18 \
        poly_activ      0.07 \
    ]
}

proc vusa::draw::r {key} {
    variable rule
    return [dict get $rule $key]
}

proc vusa::draw::reset {} {
    variable shapes {}
    variable ports {}
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

# Every shape is {layer x1 y1 x2 y2 net} in um, snapped to the 0.005 grid
proc vusa::draw::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc vusa::draw::rect {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set shape [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2] $net]
    lappend shapes $shape
    return $shape
}

# Centred box
proc vusa::draw::cbox {layer x y width height {net ""}} {
    return [rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}] $net]
}

# Diffusion contact with its Metal1 endcaps along y, or along x
proc vusa::draw::dcontact {type x y net {along y}} {
    set c [r cont]
    set long [expr {$c + 2 * [r m1_endcap]}]
    cbox [expr {$type eq "n" ? "ndc" : "pdc"}] $x $y $c $c $net
    if {$along eq "x"} {
        return [cbox m1 $x $y $long $c $net]
    }
    return [cbox m1 $x $y $c $long $net]
}

# Poly contact: poly pad, contact and a Metal1 pad with endcaps along x,
# or along y
proc vusa::draw::pcontact {x y net {along x}} {
    set c [r cont]
    set pad [expr {$c + 2 * [r poly_cont]}]
    set long [expr {$c + 2 * [r m1_endcap]}]
    cbox poly $x $y $pad $pad $net
    cbox pc $x $y $c $c $net
    if {$along eq "y"} {
        return [cbox m1 $x $y $c $long $net]
    }
    return [cbox m1 $x $y $long $c $net]
}

# Via1 with Metal1 endcaps along x and Metal2 endcaps along y; Metal1
# also encloses the cut box by 0.005 um on the other sides
proc vusa::draw::via1 {x y net} {
    set v [r via]
    set long [expr {$v + 2 * [r via_endcap]}]
    set short [expr {$v + 0.01}]
    cbox v1 $x $y $v $v $net
    cbox m1 $x $y $long $short $net
    cbox m2 $x $y $v $long $net
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# A port label on a Metal1 box, with its LEF class and use
proc vusa::draw::port {name box class use} {
    variable ports
    lappend ports [list $name $box $class $use]
}

# ----------------------------------------------------------------------------
# Painting in Magic
# ----------------------------------------------------------------------------

# Diffusions first, so that poly over them becomes a transistor, then cuts
# and metals on top.
proc vusa::draw::paint {} {
    variable shapes
    variable ports
    set order {nwell ndiff pdiff ptap ntap poly ndc pdc pc ptapc ntapc m1 v1 m2}
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape kind x1 y1 x2 y2
            if {$kind ne $layer} continue
            ::magic::box ${x1}um ${y1}um ${x2}um ${y2}um
            ::magic::paint $kind
        }
    }
    set index 0
    foreach port $ports {
        lassign $port name rect class use
        lassign $rect x1 y1 x2 y2
        ::magic::box ${x1}um ${y1}um ${x2}um ${y2}um
        ::magic::label $name c metal1
        ::magic::port make [incr index]
        ::magic::port class $class
        ::magic::port use $use
    }
}

# Fresh Magic cell holding the shapes drawn so far, its bounding box the
# slice's outline
proc vusa::draw::magic_cell {name width} {
    drc off
    load $name -silent
    select top cell
    erase *
    paint
    box 0um 0um ${width}um [vusa::template::get height]um
    property FIXED_BBOX [box values]
}

# Magic's full rule check of the top cell, as {why boxes ...}
proc vusa::draw::magic_drc {} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    return [drc listall why]
}
