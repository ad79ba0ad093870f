# ----------------------------------------------------------------------------
# widest.tcl   Widest drive 1 adder widths that still draw
# ----------------------------------------------------------------------------

# Run once for each style as `tclsh tests/cases/extremes/widest.tcl STYLE`
# (dpl or srcpl); the dicts it writes are committed and never searched
# again in CI.
#
# Step k of the family takes the six widths {n p} of w_xor, w_andor and
# w_mux from the library dict cells/vusa_fa_STYLE_1.tcl and raises each by
# k grid steps of 0.005 um, then rounds each up to the next width that
# splits into legal fingers, so that every step is a dict the generator
# accepts. The search first finds, by placement alone, the first step that
# the build refuses, whose best placement at the first pitch of the list
# is over 72 sites; it becomes tests/cases/dicts/STYLE_past_widest. Step 0,
# the library dict, draws, and the search then bisects between step 0 and
# the refused step, drawing each middle step, until a step that draws
# stands next to one that does not. The first becomes the set
# STYLE_widest; the second, where it is not the refused step, is the
# routing cliff and becomes tests/cases/dicts/STYLE_cliff. Bisection
# assumes that no step past one that fails draws, which the search does
# not check.
#
# Each step is drawn as the Magic build draws it (tests/as_built.tcl).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]

set style [lindex $argv 0]
if {$style ni {dpl srcpl}} {
    puts stderr "usage: tclsh widest.tcl dpl|srcpl"
    exit 2
}
set cell      vusa_fa_${style}_1
set steps_max 1000

# ----------------------------------------------------------------------------
# Family
# ----------------------------------------------------------------------------

source [file join $root tcl params.tcl]
source [file join $here dict_file.tcl]
source [file join $root tests as_built.tcl]
set library [vusa::params::load [file join $root cells $cell.tcl]]
set grid    [vusa::template::get grid]

proc legal_above {side units} {
    while {![vusa::params::legal $side $units]} {
        incr units
    }
    return $units
}

proc member {step} {
    global library grid style
    set raw [dict create cell fa style $style buffered 1 drive 1]
    foreach key {w_xor w_andor w_mux} {
        set pair {}
        foreach width [dict get $library $key] side {n p} {
            set units [legal_above $side [expr {round($width / $grid) + $step}]]
            lappend pair [format %.3f [expr {$units * $grid}]]
        }
        dict set raw $key $pair
    }
    return $raw
}

proc widths {raw} {
    join [lmap key {w_xor w_andor w_mux} {list $key [dict get $raw $key]}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Whether the build refuses a step: the build places every order at the
# first pitch and refuses the step there, before any routing, so its first
# call to draw stands for a step that is not refused
proc refused {raw} {
    global cell root
    set d [vusa::params::complete $cell $raw]
    set child [interp create]
    $child eval [list set root $root]
    $child eval {
        foreach file {params.tcl draw.tcl columns.tcl order.tcl route.tcl slice.tcl layout/fa.tcl} {
            source [file join $root tcl $file]
        }
        proc ::vusa::slice::draw {name placement pins} {
            return -code error -errorcode VUSA_PLACED "placed"
        }
    }
    $child eval [list catch [list vusa::fa::layout $d] result options]
    set code [$child eval {dict get $options -errorcode}]
    set message [$child eval {set result}]
    interp delete $child
    switch $code {
        VUSA_WIDE   { return 1 }
        VUSA_PLACED { return 0 }
    }
    error "widest: $message"
}

# Refused step, by placement alone
set high 1
while {![refused [member $high]]} {
    set high [expr {2 * $high}]
    if {$high > $steps_max} {
        puts stderr "widest: no step up to $steps_max is refused"
        exit 1
    }
}
set low [expr {$high / 2}]
while {$high - $low > 1} {
    set step [expr {($low + $high) / 2}]
    if {[refused [member $step]]} {
        set high $step
    } else {
        set low $step
    }
}
set past $high
puts "step $past: [widths [member $past]]: refused, the first step placed over [vusa::template::get sites_max] sites"
flush stdout

# Widest step that draws
lassign [draw_as_built [vusa::params::complete $cell [member 0]]] drawn result
if {!$drawn} {
    puts stderr "widest: step 0, the library widths, does not draw: $result"
    exit 1
}
set low 0
set kept $result
set high $past
set cliff ""
while {$high - $low > 1} {
    set step [expr {($low + $high) / 2}]
    set raw [member $step]
    lassign [draw_as_built [vusa::params::complete $cell $raw]] drawn result
    if {$drawn} {
        puts "step $step: [widths $raw]: [dict get $result sites] sites at [dict get $result pitch] um"
        set low $step
        set kept $result
    } else {
        puts "step $step: [widths $raw]: not drawn: $result"
        set high $step
        set cliff $result
    }
    flush stdout
}

write_adder_dict [file join $here ${style}_widest $cell.tcl] widest.tcl \
    "step $low, [dict get $kept sites] sites at [dict get $kept pitch] um" [member $low]
write_adder_dict [file join $root tests cases dicts ${style}_past_widest $cell.tcl] widest.tcl \
    "step $past, refused before routing" [member $past]
if {$high < $past} {
    write_adder_dict [file join $root tests cases dicts ${style}_cliff $cell.tcl] widest.tcl \
        "step $high, not routed" [member $high]
}
puts "${style}_widest: step $low; ${style}_cliff: step $high; ${style}_past_widest: step $past"
