# ----------------------------------------------------------------------------
# test_params.tcl   Slice dict loading and validation tests
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dicts]
source [file join $root tcl params.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Completed dict of the drive 1 DPL adder with some keys overridden
proc adder {args} {
    return [vusa::params::complete vusa_fa_dpl_1 [dict merge {cell fa} $args]]
}

# Finger count and finger width (3 decimals) of one block side
proc fingers {d key side} {
    lassign [vusa::params::split $d $key $side] count width
    return [list $count [format %.3f $width]]
}

# Error message of a script that must fail, or a note that it passed
proc message {script} {
    if {[catch {uplevel 1 $script} text]} {
        return $text
    }
    return "no error"
}

# Scratch folder, removed at the end
set fh [file tempfile scratch vusa-params]
close $fh
file delete $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Widths and fingers
# ----------------------------------------------------------------------------

test params-1.1 {n finger of 0.145 is under the minimum width} -body {
    adder w_xor {0.145 0.60}
} -returnCodes error -match glob -result {*key w_xor = {0.145 0.60}:*0.15 um minimum}

test params-1.2 {n finger of 0.15 is the minimum width} -body {
    fingers [adder w_xor {0.15 0.60}] w_xor n
} -result {1 0.150}

test params-1.3 {n width 3.84 is four fingers of 0.96} -body {
    fingers [adder w_xor {3.84 0.60}] w_xor n
} -result {4 0.960}

test params-1.4 {n width 3.86 is past four fingers of 0.96} -body {
    adder w_xor {3.86 0.60}
} -returnCodes error -match glob -result {*key w_xor = {3.86 0.60}:*5 fingers*}

test params-1.5 {p width 4.96 is four fingers of 1.24} -body {
    fingers [adder w_mux {0.50 4.96}] w_mux p
} -result {4 1.240}

test params-1.6 {p width 4.98 is past four fingers of 1.24} -body {
    adder w_mux {0.50 4.98}
} -returnCodes error -match glob -result {*key w_mux = {0.50 4.98}:*5 fingers*}

test params-1.7 {n width off the 0.005 grid} -body {
    adder w_andor {0.423 0.60}
} -returnCodes error -match glob -result {*key w_andor = {0.423 0.60}:*off the 0.005 um grid}

test params-1.8 {p width off the 0.005 grid} -body {
    adder w_andor {0.42 0.602}
} -returnCodes error -match glob -result {*key w_andor = {0.42 0.602}:*off the 0.005 um grid}

test params-1.9 {n width 3.00 is four fingers of 0.75} -body {
    fingers [adder w_andor {3.00 0.60}] w_andor n
} -result {4 0.750}

test params-1.10 {n width 3.85 needs five fingers} -body {
    adder w_andor {3.85 0.60}
} -returnCodes error -match glob -result {*key w_andor = {3.85 0.60}:*needs 5 fingers*legal: 4, nearest legal 3.84}

test params-1.11 {n width 0.965 splits into no equal on-grid fingers} -body {
    adder w_mux {0.965 0.70}
} -returnCodes error -match glob -result {*key w_mux = {0.965 0.70}:*does not split*}

# 1.94 is 388 grid steps: three fingers do not divide it, four of 0.485 do
test params-1.12 {n width 1.94 is four fingers of 0.485} -body {
    fingers [adder w_mux {1.94 0.70}] w_mux n
} -result {4 0.485}

test params-1.13 {zero width} -body {
    adder w_xor {0 0.60}
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: key w_xor = {0 0.60}:*}

test params-1.14 {negative width} -body {
    adder w_xor {-1.0 0.60}
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: key w_xor = {-1.0 0.60}:*}

test params-1.15 {infinite width} -body {
    adder w_xor {0.42 Inf}
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: key w_xor = {0.42 Inf}:*}

test params-1.16 {width that is not a number} -body {
    adder w_xor {0.42 wide}
} -returnCodes error -match glob -result {*key w_xor = {0.42 wide}:*not a number}

test params-1.17 {single width instead of a pair} -body {
    adder w_xor 0.42
} -returnCodes error -match glob -result {*key w_xor = {0.42}:*pair*}

test params-1.18 {n width 1.045 names its nearest legal widths} -body {
    adder w_xor {1.045 0.60}
} -returnCodes error -match glob -result {*key w_xor = {1.045 0.60}: n width 1.045 does not split into 2 to 4 equal fingers on the 0.005 um grid, nearest legal 1.04 and 1.05}

test params-1.19 {p width 1.925 names its nearest legal widths} -body {
    adder w_xor {0.42 1.925}
} -returnCodes error -match glob -result {*key w_xor = {0.42 1.925}: p width 1.925 does not split into 2 to 4 equal fingers on the 0.005 um grid, nearest legal 1.92 and 1.93}

test params-1.20 {p width 1.745 names its nearest legal widths} -body {
    adder w_andor {0.42 1.745}
} -returnCodes error -match glob -result {*key w_andor = {0.42 1.745}: p width 1.745 does not split into 2 to 4 equal fingers on the 0.005 um grid, nearest legal 1.74 and 1.75}

test params-1.21 {n width 1.50 is two fingers of 0.75} -body {
    fingers [adder w_andor {1.50 0.60}] w_andor n
} -result {2 0.750}

test params-1.22 {n width 1.505 is one step past two fingers of 0.75} -body {
    adder w_andor {1.505 0.60}
} -returnCodes error -match glob -result {*key w_andor = {1.505 0.60}:*does not split*, nearest legal 1.5 and 1.51}

test params-1.23 {n width 1.495 is one step short of two fingers of 0.75} -body {
    adder w_andor {1.495 0.60}
} -returnCodes error -match glob -result {*key w_andor = {1.495 0.60}:*does not split*, nearest legal 1.49 and 1.5}

test params-1.24 {p width 4.955 has the largest p width above it} -body {
    adder w_mux {0.50 4.955}
} -returnCodes error -match glob -result {*key w_mux = {0.50 4.955}:*does not split into 4 to 4 *, nearest legal 4.94 and 4.96}

# 4.965 is one grid step past 4.96, the largest p width, so nothing legal
# lies above it
test params-1.25 {p width 4.965 names only the legal width below} -body {
    adder w_mux {0.50 4.965}
} -returnCodes error -match glob -result {*key w_mux = {0.50 4.965}:*needs 5 fingers*, nearest legal 4.96}

# 3.845 is one grid step past 3.84, the largest n width; it once slipped
# past the range check as a float and lost its hint
test params-1.25a {n width 3.845 names only the legal width below} -body {
    adder w_andor {3.845 0.60}
} -returnCodes error -match glob -result {*key w_andor = {3.845 0.60}:*needs 5 fingers*, nearest legal 3.84}

test params-1.25b {p width 4.97 names only the legal width below} -body {
    adder w_mux {0.50 4.97}
} -returnCodes error -match glob -result {*key w_mux = {0.50 4.97}:*needs 5 fingers*, nearest legal 4.96}

test params-1.26 {p width 1.92 is two fingers of 0.96} -body {
    fingers [adder w_mux {0.50 1.92}] w_mux p
} -result {2 0.960}

# ----------------------------------------------------------------------------
# Keys and values
# ----------------------------------------------------------------------------

test params-2.1 {defaults fill a dict holding only the cell} -body {
    set d [adder]
    lmap key {style buffered drive inputs bits keeper w_xor w_andor w_mux name} {
        dict get $d $key
    }
} -result {dpl 1 1 single 8 1 {0.42 0.60} {0.42 0.60} {0.50 0.70} vusa_fa_dpl_1}

test params-2.2 {unknown key} -body {
    adder width 0.42
} -returnCodes error -match glob -result {*key width = {0.42}: unknown key}

test params-2.3 {unknown style} -body {
    vusa::params::complete vusa_fa_cmos_1 {cell fa style cmos}
} -returnCodes error -match glob -result {*key style = {cmos}:*}

test params-2.4 {unknown cell type} -body {
    vusa::params::complete vusa_adder_1 {cell adder}
} -returnCodes error -match glob -result {*key cell = {adder}: unknown slice type*}

test params-2.5 {missing cell key} -body {
    vusa::params::complete vusa_fa_dpl_1 {style dpl}
} -returnCodes error -match glob -result {*key cell = {}: required key missing}

test params-2.6 {drive 3} -body {
    vusa::params::complete vusa_fa_dpl_3 {cell fa drive 3}
} -returnCodes error -match glob -result {*key drive = {3}: legal: 1 2 4}

test params-2.7 {drive 2 without output inverters} -body {
    vusa::params::complete vusa_fa_dpl {cell fa buffered 0 drive 2}
} -returnCodes error -match glob -result {*key drive = {2}:*buffered = 1}

test params-2.8 {bits 0} -body {
    vusa::params::complete vusa_rca0 {cell rca bits 0}
} -returnCodes error -match glob -result {*key bits = {0}: legal: 1 to 32}

test params-2.9 {bits 33} -body {
    vusa::params::complete vusa_rca33 {cell rca bits 33}
} -returnCodes error -match glob -result {*key bits = {33}: legal: 1 to 32}

test params-2.10 {bits 1} -body {
    dict get [vusa::params::complete vusa_rca1 {cell rca bits 1}] bits
} -result 1

test params-2.11 {bits 32} -body {
    dict get [vusa::params::complete vusa_rca32 {cell rca bits 32}] bits
} -result 32

test params-2.12 {mirror adder given a block width} -body {
    vusa::params::complete vusa_fa_mirror_1 {cell fa style mirror w_mux {0.50 0.70}}
} -returnCodes error -match glob -result {*key w_mux = {0.50 0.70}:*mirror*}

# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------

test params-3.1 {drive 1 adder dict in vusa_fa_dpl_2.tcl} -body {
    vusa::params::load [file join $cases wrong_drive vusa_fa_dpl_2.tcl]
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_2: key cell = {fa}:*describes vusa_fa_dpl_1}

test params-3.2 {dual inputs without _dr} -body {
    adder inputs dual
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: key inputs = {dual}:*_dr*}

test params-3.3 {single inputs with _dr} -body {
    vusa::params::complete vusa_fa_dpl_dr_1 {cell fa}
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_dr_1: key inputs = {single}:*_dr*}

test params-3.4 {unbuffered adder named with a drive suffix} -body {
    adder buffered 0
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: key cell = {fa}:*describes vusa_fa_dpl}

test params-3.5 {dual-input buffered adder} -body {
    dict get [vusa::params::complete vusa_fa_dpl_dr_1 {cell fa inputs dual}] name
} -result vusa_fa_dpl_dr_1

test params-3.6 {library cell names agree with their dicts} -body {
    set refused {}
    foreach {name raw} {
        vusa_tap_1          {cell tap}
        vusa_fa_dpl_1       {cell fa style dpl}
        vusa_fa_srcpl_1     {cell fa style srcpl}
        vusa_fa_mirror_1    {cell fa style mirror}
        vusa_fa_dpl         {cell fa style dpl buffered 0}
        vusa_fa_srcpl       {cell fa style srcpl buffered 0}
        vusa_latch_c2mos_1  {cell latch}
        vusa_ha_1           {cell ha}
        vusa_maj_1          {cell maj}
        vusa_cbuf_1         {cell cbuf}
        vusa_c42_1          {cell c42}
        vusa_rca8           {cell rca bits 8}
    } {
        if {[catch {vusa::params::complete $name $raw} text]} {
            lappend refused $text
        }
    }
    return $refused
} -result {}

# The XOR2 slice carries its style in the name, like the adders
test params-3.7 {vusa_xor2_dpl_1 with its dict} -body {
    dict get [vusa::params::complete vusa_xor2_dpl_1 {cell xor2 style dpl}] name
} -result vusa_xor2_dpl_1

test params-3.8 {tap dict under an adder name} -body {
    vusa::params::complete vusa_fa_dpl_1 {cell tap}
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: key cell = {tap}:*}

test params-3.9 {16-bit column dict under vusa_rca8} -body {
    vusa::params::complete vusa_rca8 {cell rca bits 16}
} -returnCodes error -match glob -result {vusa: vusa_rca8: key *}

# ----------------------------------------------------------------------------
# Dict files
# ----------------------------------------------------------------------------

test params-4.1 {library adder dict loads} -body {
    set d [vusa::params::load [file join $root cells vusa_fa_dpl_1.tcl]]
    list [dict get $d name] [dict get $d cell] [dict get $d w_mux]
} -result {vusa_fa_dpl_1 fa {0.50 0.70}}

test params-4.2 {missing dict file} -body {
    vusa::params::load [file join $cases missing vusa_fa_dpl_1.tcl]
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: dict file * is missing}

test params-4.3 {dict file with a syntax error} -body {
    vusa::params::load [file join $cases syntax_error vusa_fa_dpl_1.tcl]
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: dict file * is garbled: *brace*}

test params-4.4 {dict file without a slice variable} -body {
    vusa::params::load [file join $cases no_slice vusa_fa_dpl_1.tcl]
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: dict file * is garbled: *slice*}

test params-4.5 {slice that is not a dict} -body {
    vusa::params::load [file join $cases not_dict vusa_fa_dpl_1.tcl]
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_1: dict file * is garbled: *not a dict}

# The exec and open files are written at run time so that the file they
# would create lies in the scratch folder, where its absence is checked.
test params-4.6 {dict file running exec} -setup {
    set folder [file join $scratch exec]
    set marker [file join $folder marker]
    file mkdir $folder
    set path [file join $folder vusa_fa_dpl_1.tcl]
    set fh [open $path w]
    puts $fh [list exec touch $marker]
    puts $fh {set slice {cell fa}}
    close $fh
} -body {
    list [message {vusa::params::load $path}] [file exists $marker]
} -match glob -result {{vusa: vusa_fa_dpl_1: dict file * is garbled: *exec*} 0}

test params-4.7 {dict file running open} -setup {
    set folder [file join $scratch open]
    set marker [file join $folder marker]
    file mkdir $folder
    set path [file join $folder vusa_fa_dpl_1.tcl]
    set fh [open $path w]
    puts $fh "close \[open [list $marker] w\]"
    puts $fh {set slice {cell fa}}
    close $fh
} -body {
    list [message {vusa::params::load $path}] [file exists $marker]
} -match glob -result {{vusa: vusa_fa_dpl_1: dict file * is garbled: *open*} 0}

# A width test set takes its test name from VUSA_NAME
proc load_as {name path} {
    global env
    set env(VUSA_NAME) $name
    try {
        return [vusa::params::load $path]
    } finally {
        unset env(VUSA_NAME)
    }
}

test params-4.8 {VUSA_NAME gives a set its test name} -body {
    set d [load_as vusa_t_draw1 [file join $root tests cases extremes draw1 vusa_fa_dpl_1.tcl]]
    list [dict get $d name] [dict get $d w_xor]
} -result {vusa_t_draw1 {0.485 1.820}}

test params-4.9 {a test name without the vusa_t_ prefix fails} -body {
    load_as vusa_fa_dpl_2 [file join $root cells vusa_fa_dpl_1.tcl]
} -returnCodes error -result {vusa: vusa_fa_dpl_1: VUSA_NAME vusa_fa_dpl_2 is not a test cell name vusa_t_...}

test params-4.10 {a dict is still checked against the name of its file} -body {
    load_as vusa_t_wrong [file join $cases wrong_drive vusa_fa_dpl_2.tcl]
} -returnCodes error -match glob -result {vusa: vusa_fa_dpl_2: key *}

test params-4.11 {an empty VUSA_NAME leaves the name of the file} -body {
    dict get [load_as "" [file join $root cells vusa_fa_dpl_1.tcl]] name
} -result vusa_fa_dpl_1

# ----------------------------------------------------------------------------
# Error messages
# ----------------------------------------------------------------------------

test params-5.1 {validation errors are one line naming key and value} -body {
    set faults {}
    foreach {key value} {
        drive    3
        style    cmos
        inputs   triple
        buffered 2
        keeper   on
        bits     33
        w_xor    {0.145 0.60}
        w_mux    {0.50 4.98}
    } {
        set text [message {adder $key $value}]
        if {[string first \n $text] >= 0
                || [string first "key $key" $text] < 0
                || [string first "{$value}" $text] < 0} {
            lappend faults $text
        }
    }
    return $faults
} -result {}

# A designer may lay a width pair out over several lines in the dict file
test params-5.2 {error on a value written over several lines is one line} -body {
    set text [message {adder w_mux "\n        0.50\n        0.70\n        0.90\n    "}]
    list [string match *w_mux* $text] [string first \n $text]
} -result {1 -1}

# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
