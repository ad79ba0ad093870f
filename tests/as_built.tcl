# ----------------------------------------------------------------------------
# as_built.tcl   Draws a slice dict as the Magic build does
# ----------------------------------------------------------------------------

# The plain layout tests leave out the order search; a dict drawn here gets
# the same files as tcl/layout.tcl, in a fresh interpreter each time so
# that no state of an earlier draw carries over.

set as_built_root [file dirname [file dirname [file normalize [info script]]]]

# Returns {1 RESULT} for a drawn slice, {0 MESSAGE} for a refused one
proc draw_as_built {d} {
    global as_built_root
    set type  [dict get $d cell]
    set child [interp create]
    $child eval [list set root $as_built_root]
    $child eval [list set type $type]
    $child eval {
        foreach file {params.tcl draw.tcl columns.tcl order.tcl route.tcl slice.tcl} {
            source [file join $root tcl $file]
        }
        source [file join $root tcl layout $type.tcl]
    }
    set failed [$child eval [list catch [list vusa::${type}::layout $d] result]]
    set result [$child eval {set result}]
    interp delete $child
    return [list [expr {!$failed}] $result]
}
