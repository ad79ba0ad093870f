# ----------------------------------------------------------------------------
# release.tcl   Lifts dont_touch from every Vusa instance
# ----------------------------------------------------------------------------

# global_connect skips dont_touch instances, which would leave the
# slices' VDD and VSS pins off the supply nets. The flag is lifted for
# the PDN step and the final report only, where nothing is resized.
set vusa [get_cells -hierarchical -filter "ref_name =~ vusa_*"]
if {[llength $vusa] > 0} {
    unset_dont_touch $vusa
}
puts "release: dont_touch lifted from [llength $vusa] Vusa instances"
