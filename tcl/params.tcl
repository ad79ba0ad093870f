# ----------------------------------------------------------------------------
# params.tcl   Slice dict loading, defaults and validation
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] template.tcl]

namespace eval vusa::params {
    variable keys   {cell style w_xor w_andor w_mux buffered drive inputs bits keeper}
    variable types  {tap fa ha xor2 maj cbuf latch c42 rca}
    variable styles {dpl srcpl mirror}

    # Widths {Wn Wp} per style and block, in um
    variable widths {
        dpl    {w_xor {0.42 0.60} w_andor {0.42 0.60} w_mux {0.50 0.70}}
        srcpl  {w_xor {0.42 0.60} w_andor {0.42 0.60} w_mux {0.50 0.70}}
        mirror {w_xor {0.42 0.60} w_andor {0.42 0.60} w_mux {0.50 0.70}}
    }
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

proc vusa::params::fail {name key value why} {
    set value [string trim [regsub -all {\s+} $value " "]]
    return -code error -errorcode VUSA_DICT "vusa: $name: key $key = {$value}: $why"
}

# ----------------------------------------------------------------------------
# Loading a dict file
# ----------------------------------------------------------------------------

# The file is evaluated in a safe interpreter, so a dict file can hold only
# data and cannot touch the build.
proc vusa::params::load {path} {
    set name [file rootname [file tail $path]]
    if {![file readable $path]} {
        return -code error -errorcode VUSA_DICT "vusa: $name: dict file $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set safe [interp create -safe]
    set failed [catch {$safe eval $text} message]
    if {!$failed && ![$safe eval {info exists slice}]} {
        set failed 1
        set message "no variable slice"
    }
    if {!$failed} {
        set raw [$safe eval {set slice}]
        if {[catch {dict size $raw}]} {
            set failed 1
            set message "slice is not a dict"
        }
    }
    interp delete $safe
    if {$failed} {
        return -code error -errorcode VUSA_DICT "vusa: $name: dict file $path is garbled: $message"
    }
    set d [complete $name $raw]

    # A width test set is drawn under a name of its own, so that sets of
    # one cell can share a library; the dict is still checked against the
    # name of its file
    if {[info exists ::env(VUSA_NAME)] && $::env(VUSA_NAME) ne ""} {
        if {![regexp {^vusa_t_[a-z0-9_]+$} $::env(VUSA_NAME)]} {
            return -code error -errorcode VUSA_DICT "vusa: $name: VUSA_NAME $::env(VUSA_NAME) is not a test cell name vusa_t_..."
        }
        dict set d name $::env(VUSA_NAME)
    }
    return $d
}

# ----------------------------------------------------------------------------
# Defaults and checks
# ----------------------------------------------------------------------------

proc vusa::params::complete {name raw} {
    variable keys
    variable types
    variable styles
    variable widths

    dict for {key value} $raw {
        if {$key ni $keys} {
            fail $name $key $value "unknown key"
        }
    }
    if {![dict exists $raw cell]} {
        fail $name cell "" "required key missing"
    }
    set type [dict get $raw cell]
    if {$type ni $types} {
        fail $name cell $type "unknown slice type, legal: $types"
    }

    if {[dict exists $raw keeper] && $type ne "latch"} {
        fail $name keeper [dict get $raw keeper] "only a latch has a keeper, not slice type $type"
    }

    set d [dict create cell $type style dpl buffered 1 drive 1 inputs single bits 8 keeper 1]
    set d [dict merge $d $raw]

    set style [dict get $d style]
    if {$style ni $styles} {
        fail $name style $style "legal: $styles"
    }
    set style_widths [dict get $widths $style]
    foreach key {w_xor w_andor w_mux} {
        if {![dict exists $raw $key]} {
            dict set d $key [dict get $style_widths $key]
        } elseif {$style eq "mirror"} {
            fail $name $key [dict get $raw $key] "a mirror adder has no XOR, AND/OR or mux block"
        }
    }

    foreach {key legal} {buffered {0 1} drive {1 2 4} inputs {single dual} keeper {0 1}} {
        if {[dict get $d $key] ni $legal} {
            fail $name $key [dict get $d $key] "legal: $legal"
        }
    }
    set bits [dict get $d bits]
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 32} {
        fail $name bits $bits "legal: 1 to 32"
    }
    if {[dict get $d drive] != 1 && ![dict get $d buffered]} {
        fail $name drive [dict get $d drive] "a drive other than 1 needs buffered = 1"
    }

    foreach key {w_xor w_andor w_mux} {
        check_pair $name $key [dict get $d $key]
    }
    check_name $name $d
    dict set d name $name
    return $d
}

# A width pair {Wn Wp}: each on the grid, each finger at least the minimum
# width and at most the band's finger, at most four equal fingers.
proc vusa::params::check_pair {name key pair} {
    if {[catch {llength $pair} count] || $count != 2} {
        fail $name $key $pair "expected a pair {Wn Wp}"
    }
    foreach width $pair side {n p} {
        if {![string is double -strict $width]} {
            fail $name $key $pair "$side width is not a number"
        }
        fingers $name $key $pair $side $width
    }
}

# Finger count and finger width of one device, in um
proc vusa::params::fingers {name key pair side width} {
    set grid  [vusa::template::get grid]
    set fmax  [vusa::template::get finger_max_$side]
    set most  [vusa::template::get fingers_max]
    set least [vusa::template::get width_min]

    if {!($width > 0)} {
        fail $name $key $pair "$side width $width is not positive"
    }
    if {$width > 1000.0} {
        fail $name $key $pair "$side width $width is over [expr {$most * $fmax}] um"
    }

    # Widths are compared in grid steps, so that one step past the widest
    # legal width is refused like any other, with its nearest legal width
    set units [expr {round($width / $grid)}]
    if {abs($units * $grid - $width) > 1e-6} {
        fail $name $key $pair "$side width $width is off the $grid um grid"
    }

    # The fewest equal fingers that stay within the band and on the grid
    set fmax_units [expr {round($fmax / $grid)}]
    set least_count [expr {($units + $fmax_units - 1) / $fmax_units}]
    if {$least_count > $most} {
        set hint [nearest $side $units]
        fail $name $key $pair "$side width $width needs $least_count fingers of at most $fmax um, legal: $most$hint"
    }
    set count 0
    for {set try $least_count} {$try <= $most} {incr try} {
        if {$units % $try == 0} {
            set count $try
            break
        }
    }
    if {!$count} {
        set hint [nearest $side $units]
        fail $name $key $pair "$side width $width does not split into $least_count to $most equal fingers on the $grid um grid$hint"
    }
    set finger [expr {($units / $count) * $grid}]
    if {$finger < $least - 1e-6} {
        fail $name $key $pair "$side finger $finger is under the $least um minimum"
    }
    return [list $count $finger]
}

# Whether a width of some grid steps is one that fingers accepts
proc vusa::params::legal {side units} {
    set grid        [vusa::template::get grid]
    set fmax_units  [expr {round([vusa::template::get finger_max_$side] / $grid)}]
    set least_units [expr {round([vusa::template::get width_min] / $grid)}]
    set most        [vusa::template::get fingers_max]

    for {set count 1} {$count <= $most} {incr count} {
        if {$units % $count == 0} {
            set finger [expr {$units / $count}]
            if {$finger >= $least_units && $finger <= $fmax_units} {
                return 1
            }
        }
    }
    return 0
}

# Message tail naming the nearest legal widths around a refused one.
# The walk is capped at 16 grid steps each way. Inside the range a legal
# width lies within 3 steps on both sides, so only a width past the
# largest comes back with the upper one missing.
proc vusa::params::nearest {side units} {
    set grid   [vusa::template::get grid]
    set reach  16
    set digits [expr {max(0, int(ceil(-log10($grid) - 1e-9)))}]

    set found {}
    foreach direction {-1 1} {
        for {set step 1} {$step <= $reach} {incr step} {
            set try [expr {$units + $direction * $step}]
            if {[legal $side $try]} {
                set width [format %.*f $digits [expr {$try * $grid}]]
                lappend found [string trimright [string trimright $width 0] .]
                break
            }
        }
    }

    if {![llength $found]} {
        return ""
    }
    return ", nearest legal [join $found " and "]"
}

# The cell name agrees with the dict: a drive suffix only on buffered
# cells, and _dr exactly where the inputs are dual.
proc vusa::params::check_name {name d} {
    set type [dict get $d cell]
    set dual [expr {[dict get $d inputs] eq "dual"}]
    set has_dr [regexp {_dr(_[0-9]+)?$} $name]
    if {$dual != $has_dr} {
        fail $name inputs [dict get $d inputs] "the name must end in _dr exactly where inputs = dual"
    }
    if {![string match vusa_* $name]} {
        fail $name cell $type "a library cell name starts with vusa_"
    }
    switch $type {
        tap {
            set stem vusa_tap
        }
        rca {
            set expected "vusa_rca[dict get $d bits]"
            if {$name ne $expected} {
                fail $name cell $type "the dict describes $expected"
            }
            return
        }
        xor2 {
            set stem "vusa_xor2_[dict get $d style]"
        }
        fa {
            set stem "vusa_fa_[dict get $d style]"
            if {[dict get $d style] eq "mirror" && ![dict get $d buffered]} {
                fail $name buffered 0 "a mirror adder is always buffered"
            }
        }
        latch {
            set stem vusa_latch_c2mos
        }
        default {
            set stem "vusa_$type"
        }
    }
    set suffix [expr {$dual ? "_dr" : ""}]
    if {[dict get $d buffered]} {
        append suffix "_[dict get $d drive]"
    }
    if {$name ne "$stem$suffix"} {
        fail $name cell $type "the dict describes $stem$suffix"
    }
}

# Finger count and finger width of one block side, for generators
proc vusa::params::split {d key side} {
    set pair [dict get $d $key]
    set width [lindex $pair [expr {$side eq "n" ? 0 : 1}]]
    return [fingers [dict get $d name] $key $pair $side $width]
}
