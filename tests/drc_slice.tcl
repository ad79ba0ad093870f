# ----------------------------------------------------------------------------
# drc_slice.tcl   Magic batch run painting one case slice for DRC
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {params.tcl draw.tcl columns.tcl order.tcl route.tcl slice.tcl} {
    source [file join $root tcl $file]
}

# The case file sets name, groups and pins
proc drc_slice {case} {
    source $case
    set result [vusa::slice::build $name $groups $pins]
    set width  [dict get $result width]
    puts "drc_slice: width [format %.2f $width] pitch [dict get $result pitch]"

    # Fresh cell, painted, bounded and checked as the product's cells are
    vusa::draw::magic_cell $name $width
    set errors [vusa::draw::magic_drc]
    foreach {why boxes} $errors {
        puts "drc_slice: why [llength $boxes] $why"
    }
    puts "drc_slice: groups [expr {[llength $errors] / 2}]"
}

# Magic's quit always exits 0, so a failed run leaves by Tcl's exit
if {[catch {drc_slice $env(VUSA_CASE)} message]} {
    puts "drc_slice: failed $message"
    exit 1
}
quit -noprompt
