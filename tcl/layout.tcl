# ----------------------------------------------------------------------------
# layout.tcl   Paints one slice in Magic and writes mag, GDS, LEF
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach file {params.tcl draw.tcl columns.tcl order.tcl route.tcl slice.tcl} {
    if {![file exists [file join $here $file]]} continue
    source [file join $here $file]
}

proc vusa::layout_main {dict_path build} {
    set vusa::slice::progress puts
    set d [vusa::params::load $dict_path]
    set name [dict get $d name]
    set type [dict get $d cell]
    source [file join $::here layout $type.tcl]
    set result [vusa::${type}::layout $d]
    set width [dict get $result width]

    # Fresh cell
    file mkdir [file join $build mag] [file join $build gds raw] [file join $build lef]
    cd [file join $build mag]
    file delete -force $name.mag
    vusa::draw::magic_cell $name $width
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    # Quick rule check in Magic; the sign-off deck stays the judge
    set errors [vusa::draw::magic_drc]
    puts "vusa: $name: width [format %.2f $width] um, Magic DRC [expr {[llength $errors] / 2}] rule groups"
    if {[dict exists $result sites]} {
        puts "vusa: $name: [dict get $result sites] sites, [dict get $result transistors] transistors,\
            pitch [dict get $result pitch] um, Metal2 [dict get $result m2_um2] um2,\
            [dict get $result orders] orders scored, [dict get $result passes] net routings,\
            [dict get $result tried] placements not routed"
    }
    foreach {why boxes} $errors {
        puts "vusa: $name: drc: $why at [lrange [lindex $boxes 0] 0 3] ([llength $boxes] boxes)"
    }

    save $name
    gds write [file join .. gds raw $name.gds]
    lef write [file join .. lef $name.lef]
}

# Magic's quit always exits 0, so a failed build leaves by Tcl's exit
if {[catch {vusa::layout_main $env(VUSA_DICT) $env(VUSA_BUILD)} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
