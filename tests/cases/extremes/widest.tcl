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
# accepts. Step 0, the library dict, draws. The first step whose placement
# at the first pitch of the list is already over 72 sites is refused. The
# search bisects between the two, drawing each middle step, until a step
# that draws stands next to one that is refused; the first becomes the set
# STYLE_widest and the second tests/cases/dicts/STYLE_past_widest.
# Bisection assumes that no step past a refused one draws, which the
# search does not check.
#
# Each step is drawn as the Magic build draws it (tests/as_built.tcl). A
# drawn step takes about a minute, one not routed at any pitch up to four.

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

# Placement width in sites at the first pitch, without routing
proc placed_sites {raw} {
    global cell root
    set d [vusa::params::complete $cell $raw]
    set child [interp create]
    $child eval [list set root $root]
    $child eval {
        foreach file {params.tcl draw.tcl columns.tcl order.tcl route.tcl slice.tcl layout/fa.tcl} {
            source [file join $root tcl $file]
        }
        proc ::vusa::slice::build {name groups pins} {
            vusa::columns::configure [lindex [vusa::template::get pitches] 0]
            set columns [vusa::columns::expand $name $groups]
            set width [dict get [vusa::columns::place $columns $pins] width]
            return [dict create sites [expr {int(round($width / [vusa::template::get site_width]))}]]
        }
    }
    # An order that crowds a split gate places nothing; such a step counts
    # as inside the row, since a later pitch or order may still draw it
    if {[$child eval [list catch [list vusa::fa::layout $d] result options]]} {
        set code [$child eval {dict get $options -errorcode}]
        set message [$child eval {set result}]
        interp delete $child
        if {$code ne "VUSA_PLACE"} {
            error $message
        }
        return 0
    }
    set sites [dict get [$child eval {set result}] sites]
    interp delete $child
    return $sites
}

set high 1
while {[placed_sites [member $high]] <= [vusa::template::get sites_max]} {
    set high [expr {2 * $high}]
    if {$high > $steps_max} {
        puts stderr "widest: no step up to $steps_max is placed over the row"
        exit 1
    }
}
puts "step $high: placed over [vusa::template::get sites_max] sites at the first pitch"

lassign [draw_as_built [vusa::params::complete $cell [member 0]]] drawn result
if {!$drawn} {
    puts stderr "widest: step 0, the library widths, does not draw: $result"
    exit 1
}
set low 0
set kept $result
while {$high - $low > 1} {
    set step [expr {($low + $high) / 2}]
    set raw [member $step]
    lassign [draw_as_built [vusa::params::complete $cell $raw]] drawn result
    if {$drawn} {
        puts "step $step: [widths $raw]: [dict get $result sites] sites at [dict get $result pitch] um"
        set low $step
        set kept $result
    } else {
        puts "step $step: [widths $raw]: refused: $result"
        set high $step
    }
    flush stdout
}

write_adder_dict [file join $here ${style}_widest $cell.tcl] widest.tcl \
    "step $low, [dict get $kept sites] sites at [dict get $kept pitch] um" [member $low]
write_adder_dict [file join $root tests cases dicts ${style}_past_widest $cell.tcl] widest.tcl \
    "step $high, refused" [member $high]
puts "${style}_widest: step $low; ${style}_past_widest: step $high"
