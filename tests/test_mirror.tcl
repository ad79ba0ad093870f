# ----------------------------------------------------------------------------
# test_mirror.tcl   Mirror adder schematic against its datasheet
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases dicts]
set writer  [file join $root tcl netlist.tcl]
set tclsh   [info nameofexecutable]
source [file join $root tcl params.tcl]

set suffix  .spice
source [file join $root tests writer.tcl]

set adder   [file join $root cells vusa_fa_mirror_1.tcl]
set sheet   [file join $root doc cells vusa_fa_mirror_1.rst]
set w_xor   [file join $cases mirror_w_xor vusa_fa_mirror_1.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Device lines of the written schematic as {name type drain gate source width}
proc schematic_devices {dict_path} {
    lassign [write $dict_path mirror] code out message
    if {$code != 0} {
        error "writer failed on $dict_path: $message"
    }
    set fh [open $out r]
    set text [read $fh]
    close $fh
    set found {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        lassign $line name drain gate source bulk model
        regexp {w=([0-9.]+)u} $line -> width
        set type [expr {$model eq "sg13_lv_nmos" ? "nMOS" : "pMOS"}]
        lappend found [list $name $type $drain $gate $source [format %.2f $width]]
    }
    return $found
}

# Rows of the datasheet's device table, in the same form: the rows of the
# simple table whose first cell is a device name
proc sheet_devices {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(XM[0-9]+)\s+(nMOS|pMOS)\s+(\S+)\s+(\S+)\s+(\S+)\s+([0-9.]+)\s} $line \
                -> name type drain gate source width]} {
            lappend found [list $name $type $drain $gate $source [format %.2f $width]]
        }
    }
    return $found
}

# Summed width of one type, 2 decimals
proc total {devices type} {
    set sum 0.0
    foreach device $devices {
        if {[lindex $device 1] eq $type} {
            set sum [expr {$sum + [lindex $device 5]}]
        }
    }
    return [format %.2f $sum]
}

# ----------------------------------------------------------------------------
# Schematic against the device table
# ----------------------------------------------------------------------------

test mirror-1.1 {device count, 14 of each type, as in the table} -body {
    set written [schematic_devices $adder]
    set table [sheet_devices $sheet]
    list [llength $written] [llength $table] \
        [llength [lsearch -all -index 1 $written nMOS]] [llength [lsearch -all -index 1 $written pMOS]]
} -result {28 28 14 14}

test mirror-1.2 {nMOS width total} -body {
    list [total [schematic_devices $adder] nMOS] [total [sheet_devices $sheet] nMOS]
} -result {8.26 8.26}

test mirror-1.3 {pMOS width total} -body {
    list [total [schematic_devices $adder] pMOS] [total [sheet_devices $sheet] pMOS]
} -result {12.80 12.80}

test mirror-1.4 {every device agrees with its table row} -body {
    set written [schematic_devices $adder]
    set table [sheet_devices $sheet]
    set differ {}
    foreach device $written {
        if {$device ni $table} {
            lappend differ $device
        }
    }
    set differ
} -result {}

# ----------------------------------------------------------------------------
# Refused dict
# ----------------------------------------------------------------------------

test mirror-2.1 {mirror dict with the smallest w_xor is refused} -body {
    vusa::params::load $w_xor
} -returnCodes error -match glob -result {vusa: vusa_fa_mirror_1: key w_xor = {0.15 0.15}:*mirror*}

test mirror-2.2 {refused mirror dict leaves no schematic} -body {
    lassign [write $w_xor refused] code out message
    list [expr {$code != 0}] [file exists $out] [file exists $out.tmp] [string match {vusa: vusa_fa_mirror_1: *} $message]
} -result {1 0 0 1}

# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
