# ----------------------------------------------------------------------------
# pick.tcl   Slowest and fastest side states from the probe runs
# ----------------------------------------------------------------------------

namespace eval vusa::char {}

# Key of the greatest (mode max) or least (mode min) value of a dict of
# key and number; a tie goes to the key listed first
proc vusa::char::extreme {values mode} {
    if {![dict size $values]} {
        return -code error "char: no values to pick the $mode of"
    }
    if {$mode ni {max min}} {
        return -code error "char: unknown pick $mode"
    }
    set best ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            return -code error "char: value of $key is not a number ($value)"
        }
        if {$best eq "" || ($mode eq "max" && $value > $best_value)
                || ($mode eq "min" && $value < $best_value)} {
            set best $key
            set best_value $value
        }
    }
    return $best
}

# States that get the full grid. delays is a dict of state tag, then
# probe point, then output edge (rise or fall), then delay, all of one
# output and one sense. At each probe point and edge the slowest and the
# fastest state are kept.
proc vusa::char::chosen_states {delays} {
    set chosen {}
    set first [lindex [dict keys $delays] 0]
    foreach point [dict keys [dict get $delays $first]] {
        foreach edge [dict keys [dict get $delays $first $point]] {
            set values {}
            dict for {tag by_point} $delays {
                dict set values $tag [dict get $by_point $point $edge]
            }
            foreach mode {max min} {
                set tag [extreme $values $mode]
                if {$tag ni $chosen} {
                    lappend chosen $tag
                }
            }
        }
    }
    return $chosen
}
