# ----------------------------------------------------------------------------
# measure.tcl   Reader of the values a run printed
# ----------------------------------------------------------------------------

namespace eval vusa::char {}

# A finite decimal number; Tcl's own test also takes nan and inf
proc vusa::char::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Values of one run's log: every line "vusa KEY... name=value ..." becomes
# an entry of a dict keyed by the words before the first name=value pair.
# Each key in expected must be present with every name of names, each a
# number, or the reader fails naming the run.
proc vusa::char::read_run {path expected names} {
    if {![file readable $path]} {
        return -code error "char: run output $path is missing"
    }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh

    set found {}
    foreach line $lines {
        if {![string match "vusa *" $line]} {
            continue
        }
        set words [lrange $line 1 end]
        set key {}
        set values {}
        foreach word $words {
            if {[regexp {^(\w+)=(.*)$} $word -> name value]} {
                if {![is_number $value]} {
                    return -code error "char: $path: $name of [list $key] is not a number ($value)"
                }
                dict set values $name $value
            } elseif {[dict size $values]} {
                return -code error "char: $path: garbled line '$line'"
            } else {
                lappend key $word
            }
        }
        if {[dict exists $found $key]} {
            return -code error "char: $path: [list $key] printed twice"
        }
        dict set found $key $values
    }

    foreach key $expected {
        if {![dict exists $found $key]} {
            return -code error "char: $path: no values for [list $key]"
        }
        foreach name $names {
            if {![dict exists $found $key $name]} {
                return -code error "char: $path: [list $key] has no $name"
            }
        }
    }
    return $found
}

# CPU seconds of a run from the file /usr/bin/time wrote ("user system")
proc vusa::char::run_seconds {path} {
    if {![file readable $path]} {
        return -code error "char: run time $path is missing"
    }
    set fh [open $path r]
    set text [string trim [read $fh]]
    close $fh
    set last [lindex [split $text \n] end]
    if {[llength $last] != 2 || ![string is double -strict [lindex $last 0]]
            || ![string is double -strict [lindex $last 1]]} {
        return -code error "char: $path: unreadable run time '$last'"
    }
    return [expr {[lindex $last 0] + [lindex $last 1]}]
}
