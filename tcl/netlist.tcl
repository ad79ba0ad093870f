# ----------------------------------------------------------------------------
# netlist.tcl   Writes a slice schematic from its dict file
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]
source [file join $here netlist common.tcl]

proc vusa::netlist::write {dict_path out_path} {
    variable ::here
    set d [vusa::params::load $dict_path]
    set type [dict get $d cell]
    set generator [file join $::here netlist $type.tcl]
    if {![file exists $generator]} {
        return -code error "vusa: [dict get $d name]: no schematic generator for slice type $type"
    }
    source $generator
    vusa::${type}::netlist $d
    set name [dict get $d name]
    set text [text $name [vusa::${type}::ports $d] tcl/netlist/$type.tcl $dict_path]
    set tmp $out_path.tmp
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $out_path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/netlist.tcl cells/NAME.tcl OUT.spice"
        exit 2
    }
    if {[catch {vusa::netlist::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
