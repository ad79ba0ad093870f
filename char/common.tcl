# ----------------------------------------------------------------------------
# common.tcl   Corners, cell functions and side states
# ----------------------------------------------------------------------------

namespace eval vusa::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $vusa::char::root tcl params.tcl]

namespace eval vusa::char {

    # Kit thresholds and index grids, ns and pF
    variable slews  {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads  {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable constraint_slews {0.0186 0.51636 1.263 2.5074}
    variable slew_low   0.2
    variable slew_high  0.8

    # Probe points of the first pass, as {slew index, load index}
    variable probes {{0 0} {6 6}}

    # Functions by slice type: inputs, and each output as a Tcl expression
    # over the inputs and as a Liberty function
    variable types {
        tap   {inputs {} outputs {}}
        fa    {inputs {A B CI}
               outputs {S  {tcl {$A ^ $B ^ $CI}
                            liberty "(A^B^CI)"}
                        CO {tcl {($A & $B) | ($CI & ($A | $B))}
                            liberty "((A&B)|(CI&(A|B)))"}}}
        latch {inputs {D CLK} outputs {QN {liberty "IQN"}}}
    }
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The [[corner]] tables of a limits file, as a list of dicts with name,
# process, vdd and temp
proc vusa::char::corners {path} {
    if {![file readable $path]} {
        return -code error "char: corner file $path is missing"
    }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh

    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners [check_corner $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            return -code error "char: $path: unreadable corner line '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        lappend corners [check_corner $current]
    }
    if {![llength $corners]} {
        return -code error "char: $path holds no corner"
    }
    return $corners
}

proc vusa::char::check_corner {corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            return -code error "char: a corner has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        return -code error "char: corner [dict get $corner name]: unknown process [dict get $corner process]"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            return -code error "char: corner [dict get $corner name]: $key is not a number"
        }
    }
    return $corner
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Slice type of a library cell, from its dict file
proc vusa::char::cell_type {name} {
    variable root
    set d [vusa::params::load [file join $root cells $name.tcl]]
    return [dict get $d cell]
}

proc vusa::char::function {type} {
    variable types
    if {![dict exists $types $type]} {
        return -code error "char: no function known for slice type $type"
    }
    return [dict get $types $type]
}

# Width and height of a cell from its LEF SIZE line, in um
proc vusa::char::lef_size {path} {
    if {![file readable $path]} {
        return -code error "char: LEF $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        return -code error "char: $path has no SIZE line"
    }
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

# Every assignment of the inputs other than pin, as a list of dicts
proc vusa::char::side_states {inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set states {}
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set state {}
        foreach input $others bit [lrange [split [format %0*b [llength $others] $code] ""] 0 end] {
            if {$input ne ""} {
                dict set state $input $bit
            }
        }
        lappend states $state
    }
    return $states
}

# Output value for an input assignment
proc vusa::char::evaluate {expression assignment} {
    dict with assignment {}
    return [expr $expression]
}

# Sense of output against pin in one side state: positive, negative or
# none where the output does not follow the pin
proc vusa::char::sense {expression pin state} {
    set low  [evaluate $expression [dict replace $state $pin 0]]
    set high [evaluate $expression [dict replace $state $pin 1]]
    if {$low == $high} {
        return none
    }
    return [expr {$high ? "positive" : "negative"}]
}

# Short tag of a state for run names, such as B0_CI1
proc vusa::char::state_tag {state} {
    set parts {}
    dict for {input value} $state {
        lappend parts $input$value
    }
    return [join $parts _]
}

# Liberty when and sdf_cond strings of a state
proc vusa::char::when {state} {
    set terms {}
    dict for {input value} $state {
        lappend terms [expr {$value ? $input : "!$input"}]
    }
    return [join $terms &]
}

proc vusa::char::sdf_cond {state} {
    set terms {}
    dict for {input value} $state {
        lappend terms "$input == 1'b$value"
    }
    return [join $terms " && "]
}
