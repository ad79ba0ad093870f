# ----------------------------------------------------------------------------
# tap.tcl   Layout of the well and substrate tie
# ----------------------------------------------------------------------------

namespace eval vusa::tap {}

# Tap strips run the full width, as the kit's own strips do, so that they
# merge with a neighbour's strip. The width is the fewest sites that keep
# the ntap at its least width.
proc vusa::tap::layout {d} {
    vusa::draw::reset
    set site  [vusa::template::get site_width]
    set sites [expr {int(ceil([vusa::template::get tap_ntap_width] / $site + 1e-9))}]
    set width [expr {$sites * $site}]
    vusa::slice::frame $width
    vusa::draw::rect ptap 0 -0.15 $width 0.15 VSS
    vusa::draw::rect ntap 0 3.63 $width 3.93 VDD
    set c [vusa::draw::r cont]
    for {set x 0.24} {$x < $width} {set x [expr {$x + 0.48}]} {
        vusa::draw::cbox ptapc $x 0 $c $c VSS
        vusa::draw::cbox ntapc $x 3.78 $c $c VDD
    }
    return [dict create width $width pins {}]
}
