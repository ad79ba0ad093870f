# ----------------------------------------------------------------------------
# release_clocked.tcl   Lifts dont_touch from clocked Vusa cells for CTS
# ----------------------------------------------------------------------------

# CTS must move each latch's CLK pin onto a clock buffer, and OpenROAD
# refuses to disconnect any pin of a dont_touch instance. The latches
# keep their own footprint and stay in DONT_USE_CELLS, so repair can
# neither swap nor add one while the flag is off; POST_CTS_TCL sets it
# again for routing.
set clocked {}
foreach inst [get_cells -hierarchical -filter "ref_name =~ vusa_*"] {
    foreach pin [get_pins -of_objects $inst] {
        if {[get_property $pin is_clock]} {
            lappend clocked $inst
            break
        }
    }
}
if {[llength $clocked] > 0} {
    unset_dont_touch $clocked
}
puts "release_clocked: dont_touch lifted from [llength $clocked] clocked Vusa instances"
