# ----------------------------------------------------------------------------
# deck.tcl   ngspice decks of the characterisation runs
# ----------------------------------------------------------------------------

namespace eval vusa::char {
    # Simulator options, as the sign-off's own decks set them
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=3.6e-10"

    # Settling time after an input edge: fixed part (ns) and per pF of load
    variable settle_ns     3.0
    variable settle_ns_pf  50.0
}

# ----------------------------------------------------------------------------
# Common parts
# ----------------------------------------------------------------------------

# Port order of a cell from the .subckt line of its netlist
proc vusa::char::ports {netlist cell} {
    if {![file readable $netlist]} {
        return -code error "char: netlist $netlist is missing"
    }
    set fh [open $netlist r]
    set text [read $fh]
    close $fh
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.+)\$" $text -> ports]} {
        return -code error "char: $netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# The .spiceinit of a run folder: the kit's compiled device models and
# one thread a run
proc vusa::char::spiceinit {} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi [file join $osdi $model.osdi]"
    }
    return "[join $lines \n]\n"
}

# Title, models, supply and the cell itself
proc vusa::char::header {title corner netlist cell ports} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set vdd [dict get $corner vdd]
    set lines [list "* $title" \
        ".lib $models mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".include $netlist" \
        "xdut [string tolower $ports] $cell" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0"]
    return $lines
}

# Full ramp time of an input whose 20 % to 80 % time is slew
proc vusa::char::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

proc vusa::char::settle {load} {
    variable settle_ns
    variable settle_ns_pf
    return [expr {$settle_ns + $settle_ns_pf * $load}]
}

# PWL list of an input that starts high, falls at start, rises at t0
# and falls again at t1, ns
proc vusa::char::pulse_pwl {vdd ramp start t0 t1 stop} {
    return [format "0 %s %.6gn %s %.6gn 0 %.6gn 0 %.6gn %s %.6gn %s %.6gn 0 %.6gn 0" \
        $vdd $start $vdd [expr {$start + $ramp}] \
        $t0 [expr {$t0 + $ramp}] $vdd $t1 $vdd [expr {$t1 + $ramp}] $stop]
}

# ----------------------------------------------------------------------------
# Combinational arcs
# ----------------------------------------------------------------------------

# One session: pin rises and falls at every point of the list, with the
# other inputs held in state. Every output in outputs (a dict of output
# and sense) carries the point's load. Each point prints, per edge, the
# delay, slew and end level of each output, and the supply charge, the
# supply current just before the edge and the input charge.
#
# The pin starts high and falls once before the measured edges, so that
# each of them starts from a state reached by switching. An inner node
# between devices that are off keeps the charge that switching left on
# it, which the operating point does not give.
proc vusa::char::arc_deck {title corner netlist cell pin state points outputs} {
    variable slews
    variable loads
    variable options
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]

    set lines [header $title $corner $netlist $cell $ports]
    dict for {input value} $state {
        lappend lines "v[string tolower $input] [string tolower $input] 0 [expr {$value ? $vdd : 0}]"
    }
    set p [string tolower $pin]
    lappend lines "v$p $p 0 pwl(0 0 1 0)"
    foreach output [dict keys $outputs] {
        lappend lines "cl_[string tolower $output] [string tolower $output] 0 0"
    }
    lappend lines ".option $options" ".control"

    foreach point $points {
        lassign $point i j
        set slew [lindex $slews $i]
        set load [lindex $loads $j]
        set r    [ramp $slew]
        set step [expr {$r + [settle $load]}]
        set t0   [expr {0.1 + $step}]
        set t1   [expr {$t0 + $step}]
        set stop [expr {$t1 + $step}]
        foreach output [dict keys $outputs] {
            lappend lines "alter cl_[string tolower $output] = ${load}p"
        }
        lappend lines "alter @v$p\[pwl\] = \[ [pulse_pwl $vdd $r 0.1 $t0 $t1 $stop] \]"
        lappend lines [format "tran 10p %.6gn 0 1n" $stop]
        set echo "echo vusa $i $j"
        foreach edge {1 2} start [list $t0 $t1] end [list $t1 $stop] {
            set in [expr {$edge == 1 ? "rise" : "fall"}]
            dict for {output sense} $outputs {
                set out [expr {($edge == 1) == ($sense eq "positive") ? "rise" : "fall"}]
                set o [string tolower $output]
                lappend lines {*}[output_measures ${edge}_$o $p $o $in $out $vdd $start $end]
                foreach name {d s v} {
                    append echo " $name${edge}_$o=\$&$name${edge}_$o"
                }
            }
            lappend lines {*}[supply_measures $edge $p $start $end]
            foreach name {q i c} {
                append echo " $name$edge=\$&$name$edge"
            }
        }
        lappend lines $echo "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Measures of one output edge in the window from start to end: input
# crossing to output crossing at half supply, output slew between the
# kit's thresholds, and the output level just before the window ends
proc vusa::char::output_measures {tag pin output in out vdd start end} {
    variable slew_low
    variable slew_high
    set half [expr {$vdd * 0.5}]
    set low  [expr {$vdd * $slew_low}]
    set high [expr {$vdd * $slew_high}]
    if {$out eq "rise"} {
        lassign [list $low $high] first second
    } else {
        lassign [list $high $low] first second
    }
    set td [format %.6gn $start]
    set at [format %.6gn [expr {$end - 0.01}]]
    return [list \
        "meas tran d$tag trig v($pin) val=$half td=$td $in=1 targ v($output) val=$half td=$td $out=1" \
        "meas tran s$tag trig v($output) val=$first td=$td $out=1 targ v($output) val=$second td=$td $out=1" \
        "meas tran v$tag find v($output) at=$at"]
}

# Supply and input charge over an edge's window, and the supply current
# just before it
proc vusa::char::supply_measures {edge pin start end} {
    set from  [format %.6gn $start]
    set to    [format %.6gn $end]
    set quiet [format %.6gn [expr {$start - 0.02}]]
    return [list \
        "meas tran q$edge integ i(vvdd) from=$from to=$to" \
        "meas tran i$edge find i(vvdd) at=$quiet" \
        "meas tran c$edge integ i(v$pin) from=$from to=$to"]
}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# One session through input states, a dict of input and level (0 or 1)
# each, solved for the operating point. Each prints the power that all
# sources deliver.
proc vusa::char::leakage_deck {title corner netlist cell inputs states} {
    variable options
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    set lines [header $title $corner $netlist $cell $ports]
    foreach input $inputs {
        set node [string tolower $input]
        lappend lines "v$node $node 0 0"
    }
    lappend lines ".option $options" ".control"

    set sources [concat vdd [lmap input $inputs {string tolower $input}]]
    set power [join [lmap node $sources {string cat "v($node)*i(v$node)"}] " + "]
    set index 0
    foreach state $states {
        foreach input $inputs {
            lappend lines "alter v[string tolower $input] dc=[expr {[dict get $state $input] * $vdd}]"
        }
        lappend lines "op" "let p$index = -($power)" "echo vusa $index p=\$&p$index" "destroy all"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}
