# ----------------------------------------------------------------------------
# comb.tcl   Runs and tables of combinational cells
# ----------------------------------------------------------------------------

namespace eval vusa::char {}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Outputs that follow pin in a side state, as a dict of output and sense
proc vusa::char::followers {type pin state} {
    set outputs {}
    dict for {output spec} [dict get [function $type] outputs] {
        set sense [sense [dict get $spec tcl] $pin $state]
        if {$sense ne "none"} {
            dict set outputs $output $sense
        }
    }
    return $outputs
}

proc vusa::char::arc_run {cell type corner pass pin state points} {
    set name ${pin}_[state_tag $state]
    set outputs [followers $type $pin $state]
    set title "$cell $pin with [when $state], [dict get $corner name], $pass"
    return [dict create pass $pass name $name pin $pin state $state points $points \
        outputs $outputs \
        deck [arc_deck $title $corner [netlist $cell] $cell $pin $state $points $outputs]]
}

# First pass: every side state of every pin at the probe points
proc vusa::char::comb_probe_runs {cell type corner} {
    variable probes
    set runs {}
    foreach pin [dict get [function $type] inputs] {
        foreach state [side_states [dict get [function $type] inputs] $pin] {
            if {![dict size [followers $type $pin $state]]} {
                continue
            }
            lappend runs [arc_run $cell $type $corner probe $pin $state $probes]
        }
    }
    return $runs
}

# Second pass: the whole grid for the slowest and the fastest state of
# each output, sense and edge
proc vusa::char::comb_grid_runs {cell type corner} {
    variable probes
    set grid [grid_points]
    set runs {}
    set probe_runs [comb_probe_runs $cell $type $corner]
    foreach pin [dict get [function $type] inputs] {
        set probed {}
        foreach run $probe_runs {
            if {[dict get $run pin] eq $pin} {
                lappend probed $run
            }
        }
        set chosen {}
        foreach output [dict keys [dict get [function $type] outputs]] {
            foreach sense {positive negative} {
                set delays {}
                foreach run $probed {
                    if {![dict exists $run outputs $output]
                            || [dict get $run outputs $output] ne $sense} {
                        continue
                    }
                    set values [arc_results $cell $corner $run]
                    set o [string tolower $output]
                    foreach point $probes {
                        lassign [output_edges $sense] first second
                        dict set delays [dict get $run name] $point $first \
                            [dict get $values $point d1_$o]
                        dict set delays [dict get $run name] $point $second \
                            [dict get $values $point d2_$o]
                    }
                }
                if {[dict size $delays]} {
                    foreach tag [chosen_states $delays] {
                        if {$tag ni $chosen} {
                            lappend chosen $tag
                        }
                    }
                }
            }
        }
        foreach run $probed {
            if {[dict get $run name] in $chosen} {
                lappend runs [arc_run $cell $type $corner grid $pin [dict get $run state] $grid]
            }
        }
    }
    return $runs
}

# Output edges of the input's rise and fall, for a sense
proc vusa::char::output_edges {sense} {
    return [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
}

proc vusa::char::grid_points {} {
    variable slews
    variable loads
    set points {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend points [list $i $j]
        }
    }
    return $points
}

# Values of an arc run, checked for every point and output, read once
proc vusa::char::arc_results {cell corner run} {
    variable read_cache
    set path [file join [run_dir $corner $cell $run] run.log]
    if {![info exists read_cache($path)]} {
        set read_cache($path) [read_arc_run $path $corner $run]
    }
    return $read_cache($path)
}

proc vusa::char::read_arc_run {path corner run} {
    set names {q1 i1 c1 q2 i2 c2}
    foreach output [dict keys [dict get $run outputs]] {
        set o [string tolower $output]
        foreach edge {1 2} {
            lappend names d${edge}_$o s${edge}_$o v${edge}_$o
        }
    }
    set values [read_run $path [dict get $run points] $names]
    check_levels $path $corner $run $values
    return $values
}

# Every output must end each edge within 10 % of the rail its sense gives
proc vusa::char::check_levels {path corner run values} {
    set vdd [dict get $corner vdd]
    dict for {output sense} [dict get $run outputs] {
        set o [string tolower $output]
        foreach point [dict get $run points] {
            foreach edge {1 2} out [output_edges $sense] {
                set level [dict get $values $point v${edge}_$o]
                set wanted [expr {$out eq "rise" ? $vdd : 0.0}]
                if {abs($level - $wanted) > 0.1 * $vdd} {
                    return -code error "char: $path: $output ends edge $edge at [format %.3f $level] V\
                        at point $point, not at [format %.2f $wanted] V"
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Timing and energy of one state's grid run, as a dict of output, then
# table (cell_rise rise_transition cell_fall fall_transition rise_energy
# fall_energy), then point
proc vusa::char::state_tables {cell corner run} {
    variable loads
    set vdd [dict get $corner vdd]
    set values [arc_results $cell $corner $run]
    set outputs [dict get $run outputs]
    set tables {}
    foreach point [dict get $run points] {
        set load [expr {[lindex $loads [lindex $point 1]] * 1e-12}]
        set entry [dict get $values $point]
        foreach edge {1 2} {
            # Supply energy of the window less leakage and the charge put
            # on each rising output's load, shared among the outputs that
            # switch in it
            set window [window $run $point $edge]
            set energy [expr {-$vdd * [dict get $entry q$edge]
                + $vdd * [dict get $entry i$edge] * $window}]
            dict for {output sense} $outputs {
                if {[lindex [output_edges $sense] [expr {$edge - 1}]] eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
            }
            set share [expr {$energy / [dict size $outputs]}]
            dict for {output sense} $outputs {
                set o [string tolower $output]
                set out [lindex [output_edges $sense] [expr {$edge - 1}]]
                set kind [expr {$out eq "rise" ? "rise" : "fall"}]
                dict set tables $output cell_$kind $point [expr {[dict get $entry d${edge}_$o] * 1e9}]
                dict set tables $output ${kind}_transition $point [expr {[dict get $entry s${edge}_$o] * 1e9}]
                dict set tables $output ${kind}_energy $point [expr {$share * 1e12}]
            }
        }
    }
    return $tables
}

# Length of an edge's window in s, as the deck laid it out
proc vusa::char::window {run point edge} {
    variable slews
    variable loads
    lassign $point i j
    set r [ramp [lindex $slews $i]]
    return [expr {($r + [settle [lindex $loads $j]]) * 1e-9}]
}

# Input capacitance of a pin from its probe runs, as {rise fall} in pF:
# the charge drawn from the input source over each edge, over the swing
proc vusa::char::pin_capacitance {cell corner runs} {
    set vdd [dict get $corner vdd]
    set rise {}
    set fall {}
    foreach run $runs {
        set values [arc_results $cell $corner $run]
        foreach point [dict get $run points] {
            lappend rise [expr {-[dict get $values $point c1] / $vdd * 1e12}]
            lappend fall [expr {[dict get $values $point c2] / $vdd * 1e12}]
        }
    }
    return [list [mean $rise] [mean $fall]]
}

proc vusa::char::mean {values} {
    if {![llength $values]} {
        return -code error "char: no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Arcs of one output and pin: the default arc, with each table the
# slowest chosen state at each point (its slew taken from the same
# state), and one arc with its own when for every chosen state
proc vusa::char::comb_arcs {cell corner output pin grid_runs} {
    set states {}
    set senses {}
    foreach run $grid_runs {
        if {[dict get $run pin] ne $pin || ![dict exists $run outputs $output]} {
            continue
        }
        set sense [dict get $run outputs $output]
        lappend states [list $run $sense [dict get [state_tables $cell $corner $run] $output]]
        if {$sense ni $senses} {
            lappend senses $sense
        }
    }
    if {![llength $states]} {
        return {}
    }
    set default_sense [expr {[llength $senses] > 1 ? "non_unate" : "[lindex $senses 0]_unate"}]

    set default {}
    foreach kind {rise fall} {
        foreach point [grid_points] {
            set slowest {}
            for {set index 0} {$index < [llength $states]} {incr index} {
                dict set slowest $index [dict get [lindex $states $index 2] cell_$kind $point]
            }
            set index [extreme $slowest max]
            set tables [lindex $states $index 2]
            dict set default cell_$kind $point [dict get $tables cell_$kind $point]
            dict set default ${kind}_transition $point [dict get $tables ${kind}_transition $point]
        }
    }
    set arcs [list [dict create pin $pin sense $default_sense when "" tables $default]]
    foreach entry $states {
        lassign $entry run sense tables
        lappend arcs [dict create pin $pin sense ${sense}_unate \
            when [when [dict get $run state]] sdf_cond [sdf_cond [dict get $run state]] \
            tables $tables]
    }
    return $arcs
}

# Internal energy of one output and pin, each edge the mean over the
# chosen states at each point
proc vusa::char::comb_energy {cell corner output pin grid_runs} {
    set energy {}
    foreach run $grid_runs {
        if {[dict get $run pin] ne $pin || ![dict exists $run outputs $output]} {
            continue
        }
        set tables [dict get [state_tables $cell $corner $run] $output]
        foreach kind {rise fall} {
            foreach point [grid_points] {
                dict lappend energy [list $kind $point] [dict get $tables ${kind}_energy $point]
            }
        }
    }
    set result {}
    dict for {key values} $energy {
        dict set result {*}$key [mean $values]
    }
    return $result
}
