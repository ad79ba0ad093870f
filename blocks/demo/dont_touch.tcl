# ----------------------------------------------------------------------------
# dont_touch.tcl   Keeps repair away from every Vusa instance
# ----------------------------------------------------------------------------

set vusa [get_cells -hierarchical -filter "ref_name =~ vusa_*"]
if {[llength $vusa] == 0} {
    error "dont_touch: the netlist holds no Vusa instance"
}
set_dont_touch $vusa
puts "dont_touch: [llength $vusa] Vusa instances"
