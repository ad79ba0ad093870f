# ----------------------------------------------------------------------------
# latch.tcl   Runs and tables of the latch
# ----------------------------------------------------------------------------

namespace eval vusa::char {
    # Search range of setup, hold and pulse width (ns) and bisection steps
    variable search_low    -2.0
    variable search_high    3.0
    variable pulse_low      0.005
    variable pulse_high     3.0
    variable search_steps  14

    # Stated constraint beyond the bisected boundary: a fixed part (ns)
    # and a share of the boundary
    variable margin_ns     0.005
    variable margin_share  0.03

    # Flat clock-low phase that every constraint trial starts with, the
    # old level held (ns). The keeper's middle nodes reach their clocked
    # levels in it, which the operating point with CLK high does not give.
    variable clocked_low   5.0

    # Output load of the constraint runs (pF); QN is buffered from the
    # storage node, which the 0.3 pF setup bench confirms
    variable constraint_load 0.001

    # Edge of the data and clock moves that are not being measured (ns)
    variable quick 0.02
}

# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

# Control lines of a bisection over the variable x between low and high
# (s) in a fixed count of steps. trial holds the lines that run one
# simulation at x and set the variable ok to 1 where it passes. The search
# needs a fail at low and a pass at high; where the ends do not, found is
# 0 and the reader refuses the point. Prints low, high and found.
proc vusa::char::bisection {key low high steps trial} {
    set lines [list "let x = $low" {*}$trial "let fail_low = 1 - \$ok" \
        "let x = $high" {*}$trial "let pass_high = \$ok" \
        "let found = fail_low * pass_high" \
        "let low = $low" "let high = $high" \
        "repeat $steps" \
        "let x = (low + high) / 2" {*}$trial \
        "if \$ok > 0.5" "let high = x" "else" "let low = x" "end" \
        "end" \
        "echo vusa $key low=\$&low high=\$&high found=\$&found"]
    return $lines
}

# Sets ok from a test on the measures of the trial just run. The
# variable outlives the trial's plot, which is destroyed.
proc vusa::char::verdict {test} {
    return [list "if $test" "set ok = 1" "else" "set ok = 0" "end" "destroy all"]
}

# Last lines of a trial: the transient up to stop (ns), QN at its end,
# and the verdict of test on that level
proc vusa::char::trial_end {stop test} {
    return [list [format "tran 10p %.6gn 0 1n" $stop] \
        [format "meas tran qn_end find v(qn) at=%.6gn" [expr {$stop - 0.01}]] \
        {*}[verdict $test]]
}

# Boundary of a bisection point in ns, refused where the search did not
# bracket it
proc vusa::char::boundary {path key values} {
    if {[dict get $values $key found] < 0.5} {
        return -code error "char: $path: point [list $key] has no boundary inside the search range"
    }
    return [expr {[dict get $values $key high] * 1e9}]
}

proc vusa::char::with_margin {value} {
    variable margin_ns
    variable margin_share
    return [expr {$value + $margin_ns + $margin_share * abs($value)}]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc vusa::char::latch_netlist_lines {title corner cell} {
    variable options
    set netlist [netlist $cell]
    set lines [header $title $corner $netlist $cell [ports $netlist $cell]]
    lappend lines "vd d 0 pwl(0 0 1 0)" "vclk clk 0 pwl(0 0 1 0)" "cl_qn qn 0 0" \
        ".option $options" ".control"
    return $lines
}

# Setup or hold of D against the falling CLK, D rising (edge rise) or
# falling (fall), at every point of the constraint grid, after one of
# two clock histories. A clocked trial starts with CLK high and D at the
# old level, and CLK falls and rises once before the closing edge. A
# transparent trial starts from the operating point with CLK high, which
# is where a long CLK-high phase ends. The trial at x moves D's
# half-supply crossing to x before (setup) or after (hold) the closing
# edge's.
proc vusa::char::constraint_deck {title corner cell kind edge history} {
    variable constraint_slews
    variable constraint_load
    variable search_low
    variable search_high
    variable search_steps
    variable clocked_low
    if {$history ni {clocked transparent}} {
        return -code error "char: unknown clock history $history"
    }
    set vdd [dict get $corner vdd]
    set old [expr {$edge eq "rise" ? 0 : $vdd}]
    set new [expr {$edge eq "rise" ? $vdd : 0}]
    set lines [latch_netlist_lines $title $corner $cell]
    lappend lines "alter cl_qn = ${constraint_load}p"

    # Setup passes where QN ends at the new data's complement, hold where
    # it keeps the old one
    set stored [expr {$kind eq "setup" ? $new : $old}]
    set test [expr {$stored > 0 ? "qn_end < [expr {$vdd / 2.0}]" : "qn_end > [expr {$vdd / 2.0}]"}]

    for {set i 0} {$i < [llength $constraint_slews]} {incr i} {
        for {set k 0} {$k < [llength $constraint_slews]} {incr k} {
            set rd [ramp [lindex $constraint_slews $i]]
            set rc [ramp [lindex $constraint_slews $k]]
            set fall  0.2
            set rise  [expr {$fall + $rc + $clocked_low}]
            set high  [expr {$rise + $rc}]
            set start [expr {$history eq "clocked" ? $high : 0.0}]
            set clock [expr {$start + 0.2 + $rc + $rd + abs($search_low) + $search_high}]
            set stop  [expr {$clock + $rc + $rd + abs($search_low) + $search_high + 5.0}]
            set sign  [expr {$kind eq "setup" ? -1 : 1}]
            set cycle [expr {$history eq "clocked" ? [format "%.6gn %s %.6gn 0 %.6gn 0 %.6gn %s" \
                $fall $vdd [expr {$fall + $rc}] $rise $high $vdd] : ""}]
            set trial [list \
                "let d_mid = [format %.6g [expr {$clock * 1e-9}]] + $sign * x" \
                "let d_start = d_mid - [format %.6g [expr {$rd * 0.5e-9}]]" \
                "let d_end = d_mid + [format %.6g [expr {$rd * 0.5e-9}]]" \
                "alter @vd\[pwl\] = \[ 0 $old \$&d_start $old \$&d_end $new [format %.6gn $stop] $new \]" \
                "alter @vclk\[pwl\] = \[ 0 $vdd $cycle [format %.6gn [expr {$clock - $rc / 2.0}]] $vdd\
                    [format %.6gn [expr {$clock + $rc / 2.0}]] 0 [format %.6gn $stop] 0 \]" \
                {*}[trial_end $stop $test]]
            lappend lines {*}[bisection "$i $k" [format %.6g [expr {$search_low * 1e-9}]] \
                [format %.6g [expr {$search_high * 1e-9}]] $search_steps $trial]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Least high pulse of CLK, measured between half-supply crossings, that
# stores new data, for each clock slew and each level stored. The old
# level is held through a clock-low phase before the pulse.
proc vusa::char::pulse_deck {title corner cell} {
    variable constraint_slews
    variable constraint_load
    variable pulse_low
    variable pulse_high
    variable search_steps
    variable quick
    variable clocked_low
    set vdd [dict get $corner vdd]
    set lines [latch_netlist_lines $title $corner $cell]
    lappend lines "alter cl_qn = ${constraint_load}p"

    for {set k 0} {$k < [llength $constraint_slews]} {incr k} {
        set rc [ramp [lindex $constraint_slews $k]]
        foreach level {0 1} {
            # D first stores the complement of level, then moves to the
            # data that the pulse must store late in the clock-low phase
            set first  [expr {$level ? $vdd : 0}]
            set second [expr {$level ? 0 : $vdd}]
            set closed [expr {0.5 + $rc}]
            set rise   [expr {$closed + $clocked_low + $rc / 2.0}]
            set data   [expr {$rise - $rc / 2.0 - 0.5}]
            set stop   [expr {$rise + $pulse_high + $rc + 5.0}]
            set qn_end [expr {$level ? "qn_end > [expr {$vdd / 2.0}]" : "qn_end < [expr {$vdd / 2.0}]"}]
            set r  [format %.6g [expr {$rc * 1e-9}]]
            set t0 [format %.6g [expr {($rise - $rc / 2.0) * 1e-9}]]
            set trial [list \
                "if x < $r" "let edge = (x + $r) / 2" "else" "let edge = $r" "end" \
                "let peak = $vdd * edge / $r" \
                "let p1 = $t0 + edge" \
                "let p2 = $t0 + x + $r - edge + 1e-13" \
                "let p3 = $t0 + x + $r + 1e-13" \
                "alter @vd\[pwl\] = \[ 0 $first [format %.6gn $data] $first\
                    [format %.6gn [expr {$data + $quick}]] $second [format %.6gn $stop] $second \]" \
                "alter @vclk\[pwl\] = \[ 0 $vdd [format %.6gn 0.5] $vdd [format %.6gn $closed] 0\
                    $t0 0 \$&p1 \$&peak \$&p2 \$&peak \$&p3 0 [format %.6gn $stop] 0 \]" \
                {*}[trial_end $stop $qn_end]]
            lappend lines {*}[bisection "$k $level" [format %.6g [expr {$pulse_low * 1e-9}]] \
                [format %.6g [expr {$pulse_high * 1e-9}]] $search_steps $trial]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# CLK rising to QN at every point of the grid: QN rises on the first
# rising edge and falls on the second, D having moved while CLK was low.
# Prints what the combinational runs print, the input charge being
# CLK's over each rising edge.
proc vusa::char::clock_deck {title corner cell} {
    variable slews
    variable loads
    variable quick
    set vdd [dict get $corner vdd]
    set lines [latch_netlist_lines $title $corner $cell]
    foreach point [grid_points] {
        lassign $point i j
        set r      [ramp [lindex $slews $i]]
        set load   [lindex $loads $j]
        set close1 0.2
        set data1  [expr {$close1 + $r + 0.5}]
        set open1  [expr {$data1 + 0.5}]
        set close2 [expr {$open1 + $r + [settle $load]}]
        set data2  [expr {$close2 + $r + 0.5}]
        set open2  [expr {$data2 + 0.5}]
        set stop   [expr {$open2 + $r + [settle $load]}]
        set clock {}
        foreach close [list $close1 $close2] open [list $open1 $open2] {
            lappend clock [format %.6gn $close] $vdd [format %.6gn [expr {$close + $r}]] 0 \
                [format %.6gn $open] 0 [format %.6gn [expr {$open + $r}]] $vdd
        }
        lappend lines "alter cl_qn = ${load}p" \
            "alter @vclk\[pwl\] = \[ 0 $vdd [join $clock { }] [format %.6gn $stop] $vdd \]" \
            "alter @vd\[pwl\] = \[ 0 $vdd [format %.6gn $data1] $vdd\
                [format %.6gn [expr {$data1 + $quick}]] 0 [format %.6gn $data2] 0\
                [format %.6gn [expr {$data2 + $quick}]] $vdd [format %.6gn $stop] $vdd \]" \
            [format "tran 10p %.6gn 0 1n" $stop]
        set echo "echo vusa $i $j"
        foreach edge {1 2} start [list $open1 $open2] end [list $close2 $stop] out {rise fall} {
            lappend lines {*}[output_measures ${edge}_qn clk qn rise $out $vdd $start $end] \
                {*}[supply_measures $edge clk $start $end]
            foreach name {d s v} {
                append echo " $name${edge}_qn=\$&$name${edge}_qn"
            }
            foreach name {q i c} {
                append echo " $name$edge=\$&$name$edge"
            }
        }
        lappend lines $echo "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Energy of input moves that leave QN alone, at each input slew: CLK
# rising and falling while D matches the stored level, then D rising and
# falling while CLK is low
proc vusa::char::passive_deck {title corner cell} {
    variable slews
    set vdd [dict get $corner vdd]
    set lines [latch_netlist_lines $title $corner $cell]
    set span 3.0
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set r [ramp [lindex $slews $i]]
        set window [expr {$r + $span}]
        set times {}
        for {set k 0} {$k < 5} {incr k} {
            lappend times [expr {0.2 + $k * $window}]
        }
        lassign $times clock_fall clock_rise clock_fall2 data_rise data_fall
        set stop [expr {$data_fall + $window}]
        lappend lines "alter cl_qn = 0" \
            "alter @vclk\[pwl\] = \[ 0 $vdd [format %.6gn $clock_fall] $vdd\
                [format %.6gn [expr {$clock_fall + $r}]] 0 [format %.6gn $clock_rise] 0\
                [format %.6gn [expr {$clock_rise + $r}]] $vdd [format %.6gn $clock_fall2] $vdd\
                [format %.6gn [expr {$clock_fall2 + $r}]] 0 [format %.6gn $stop] 0 \]" \
            "alter @vd\[pwl\] = \[ 0 0 [format %.6gn $data_rise] 0\
                [format %.6gn [expr {$data_rise + $r}]] $vdd [format %.6gn $data_fall] $vdd\
                [format %.6gn [expr {$data_fall + $r}]] 0 [format %.6gn $stop] 0 \]" \
            [format "tran 10p %.6gn 0 1n" $stop]
        set echo "echo vusa $i"
        foreach name {clock_rise clock_fall2 data_rise data_fall} {
            set start [set $name]
            set source [expr {[string match clock* $name] ? "vclk" : "vd"}]
            lappend lines \
                [format "meas tran q_$name integ i(vvdd) from=%.6gn to=%.6gn" $start [expr {$start + $window}]] \
                [format "meas tran i_$name find i(vvdd) at=%.6gn" [expr {$start - 0.02}]] \
                [format "meas tran c_$name integ i($source) from=%.6gn to=%.6gn" $start [expr {$start + $window}]]
            append echo " q_$name=\$&q_$name i_$name=\$&i_$name c_$name=\$&c_$name"
        }
        lappend lines [format "meas tran qn_min min v(qn) from=0.1n to=%.6gn" $stop] \
            "$echo qn_min=\$&qn_min" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Leakage states of the latch, one copy of the cell each, solved
# together for the operating point. The stored level is set by nodesets
# on the storage node X and its complement Y; the nodes between off
# devices settle to their leakage balance, which a transient would take
# microseconds to reach. Prints the power that all sources deliver.
namespace eval vusa::char {
    variable latch_states {
        {CLK 1 D 0 QN 1}
        {CLK 1 D 1 QN 0}
        {CLK 0 D 1 QN 0}
        {CLK 0 D 0 QN 0}
        {CLK 0 D 0 QN 1}
        {CLK 0 D 1 QN 1}
    }
}

proc vusa::char::latch_leakage_deck {title corner cell} {
    variable latch_states
    variable options
    global env
    set vdd [dict get $corner vdd]
    set netlist [netlist $cell]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list "* $title" ".lib $models mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" ".include $netlist"]
    set ports [string tolower [ports $netlist $cell]]
    set index 0
    set echo {}
    foreach state $latch_states {
        set qn [expr {[dict get $state QN] * $vdd}]
        lappend lines ".subckt state$index" "xdut $ports $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
            "vclk clk 0 [expr {[dict get $state CLK] * $vdd}]" \
            "vd d 0 [expr {[dict get $state D] * $vdd}]" ".ends" "x$index state$index" \
            ".nodeset v(x$index.xdut.x)=$qn v(x$index.xdut.y)=[expr {$vdd - $qn}] v(x$index.qn)=$qn"
        set power [join [lmap source {vdd clk d} {
            string cat "v(x$index.$source)*i(v.x$index.v$source)"}] " + "]
        lappend echo "let p$index = -($power)" "let qn$index = v(x$index.qn)" \
            "echo vusa $index p=\$&p$index qn=\$&qn$index"
        incr index
    }
    lappend lines ".option $options" ".control" "op" {*}$echo "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# D to QN with CLK high has a single side state, so both passes are that
# arc: the probe points first, then the grid. The clock arc, constraints,
# passive energy and leakage each need one run.
proc vusa::char::latch_probe_runs {cell corner} {
    variable probes
    set name [dict get $corner name]
    set title "$cell leakage, $name"
    return [list \
        [latch_arc_run $cell $corner probe $probes] \
        [dict create pass probe name leakage deck [latch_leakage_deck $title $corner $cell]]]
}

proc vusa::char::latch_arc_run {cell corner pass points} {
    set state {CLK 1}
    set title "$cell D with CLK high, [dict get $corner name], $pass"
    set outputs {QN negative}
    return [dict create pass $pass name D_CLK1 pin D state $state points $points \
        outputs $outputs \
        deck [arc_deck $title $corner [netlist $cell] $cell D $state $points $outputs]]
}

proc vusa::char::latch_grid_runs {cell corner} {
    set name [dict get $corner name]
    set runs [list [latch_arc_run $cell $corner grid [grid_points]] \
        [dict create pass grid name clock pin CLK points [grid_points] outputs {QN positive} \
            deck [clock_deck "$cell CLK rising to QN, $name" $corner $cell]] \
        [dict create pass grid name passive \
            deck [passive_deck "$cell input energy with QN still, $name" $corner $cell]] \
        [dict create pass grid name pulse \
            deck [pulse_deck "$cell high pulse width of CLK, $name" $corner $cell]]]
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach history {clocked transparent} {
                lappend runs [dict create pass grid name ${kind}_${edge}_$history kind $kind \
                    edge $edge history $history \
                    deck [constraint_deck "$cell $kind of D $edge, $history, $name" \
                        $corner $cell $kind $edge $history]]
            }
        }
    }
    return $runs
}

proc vusa::char::find_run {runs name} {
    foreach run $runs {
        if {[dict get $run name] eq $name} {
            return $run
        }
    }
    return -code error "char: no run named $name"
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc vusa::char::latch_leakage {cell corner run} {
    variable latch_states
    set vdd [dict get $corner vdd]
    set keys {}
    for {set index 0} {$index < [llength $latch_states]} {incr index} {
        lappend keys $index
    }
    set path [file join [run_dir $corner $cell $run] run.log]
    set values [read_run $path $keys {p qn}]
    set pairs {}
    foreach key $keys state $latch_states {
        set qn [dict get $values $key qn]
        if {abs($qn - [dict get $state QN] * $vdd) > 0.1 * $vdd} {
            return -code error "char: $path: state $key holds QN at [format %.3f $qn] V"
        }
        set when [when $state]
        set power [expr {[dict get $values $key p] * 1e12}]
        if {$power <= 0} {
            return -code error "char: $path: state $key draws no power ($power pW)"
        }
        lappend pairs [list $when $power]
    }
    return $pairs
}

# Constraint table of a setup or hold, rows by data slew: at each point
# the greatest bisected boundary of the runs given, one a clock history,
# with the margin added
proc vusa::char::constraint_rows {cell corner runs} {
    variable constraint_slews
    if {![llength $runs]} {
        return -code error "char: no constraint runs for $cell"
    }
    set keys {}
    set count [llength $constraint_slews]
    for {set i 0} {$i < $count} {incr i} {
        for {set k 0} {$k < $count} {incr k} {
            lappend keys [list $i $k]
        }
    }
    set tables {}
    foreach run $runs {
        set path [file join [run_dir $corner $cell $run] run.log]
        set values [read_run $path $keys {low high found}]
        foreach key $keys {
            dict set tables $key [dict get $run name] [boundary $path $key $values]
        }
    }
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set k 0} {$k < $count} {incr k} {
            set boundaries [dict get $tables [list $i $k]]
            lappend row [with_margin [dict get $boundaries [extreme $boundaries max]]]
        }
        lappend rows $row
    }
    return $rows
}

# Least high pulse at each clock slew, the greater of the two levels stored
proc vusa::char::pulse_row {cell corner run} {
    variable constraint_slews
    set keys {}
    for {set k 0} {$k < [llength $constraint_slews]} {incr k} {
        lappend keys [list $k 0] [list $k 1]
    }
    set path [file join [run_dir $corner $cell $run] run.log]
    set values [read_run $path $keys {low high found}]
    set row {}
    for {set k 0} {$k < [llength $constraint_slews]} {incr k} {
        set widths [dict create 0 [boundary $path [list $k 0] $values] \
            1 [boundary $path [list $k 1] $values]]
        lappend row [with_margin [dict get $widths [extreme $widths max]]]
    }
    return $row
}

# Energy and capacitance of input moves that leave QN alone, by slew
proc vusa::char::passive {cell corner run} {
    variable slews
    set vdd [dict get $corner vdd]
    set keys {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend keys $i
    }
    set names {qn_min}
    set moves {clock_rise clock_fall2 data_rise data_fall}
    foreach move $moves {
        lappend names q_$move i_$move c_$move
    }
    set path [file join [run_dir $corner $cell $run] run.log]
    set values [read_run $path $keys $names]
    set result {}
    foreach key $keys {
        if {[dict get $values $key qn_min] < 0.9 * $vdd} {
            return -code error "char: $path: QN moved at slew point $key"
        }
        set window [expr {([ramp [lindex $slews $key]] + 3.0) * 1e-9}]
        foreach move $moves {
            set energy [expr {-$vdd * [dict get $values $key q_$move]
                + $vdd * [dict get $values $key i_$move] * $window}]
            dict lappend result energy_$move [expr {$energy * 1e12}]
            dict lappend result charge_$move [expr {[dict get $values $key c_$move] / $vdd * 1e12}]
        }
    }
    return $result
}

proc vusa::char::latch_liberty {cell corner area} {
    variable slews
    variable loads
    variable constraint_slews
    set probe_runs [latch_probe_runs $cell $corner]
    set grid_runs  [latch_grid_runs $cell $corner]
    set passive [passive $cell $corner [find_run $grid_runs passive]]
    set lines [cell_head $cell $area $cell \
        [latch_leakage $cell $corner [find_run $probe_runs leakage]]]

    # Clock: capacitance and energy from the moves that leave QN alone
    set rise [expr {-[mean [dict get $passive charge_clock_rise]]}]
    set fall [mean [dict get $passive charge_clock_fall2]]
    lappend lines {*}[input_pin CLK $rise $fall {"      clock : true;"}] \
        "      timing () \{" "        related_pin : \"CLK\";" "        timing_type : min_pulse_width;" \
        {*}[index_table 8 rise_constraint MPW_4 $constraint_slews {} \
            [list [pulse_row $cell $corner [find_run $grid_runs pulse]]]] \
        "      \}" \
        "      internal_power () \{" \
        {*}[index_table 8 rise_power PASSIVE_7 $slews {} [list [dict get $passive energy_clock_rise]]] \
        {*}[index_table 8 fall_power PASSIVE_7 $slews {} [list [dict get $passive energy_clock_fall2]]] \
        "      \}" "    \}"

    # Data: capacitance while transparent, constraints against the
    # closing edge, energy while opaque
    lassign [pin_capacitance $cell $corner [list [find_run $probe_runs D_CLK1]]] rise fall
    lappend lines {*}[input_pin D $rise $fall]
    foreach kind {setup hold} {
        lappend lines "      timing () \{" "        related_pin : \"CLK\";" \
            "        timing_type : ${kind}_falling;"
        foreach edge {rise fall} {
            lappend lines {*}[index_table 8 ${edge}_constraint CONSTRAINT_4x4 \
                $constraint_slews $constraint_slews \
                [constraint_rows $cell $corner [lmap history {clocked transparent} {
                    find_run $grid_runs ${kind}_${edge}_$history}]]]
        }
        lappend lines "      \}"
    }
    lappend lines "      internal_power () \{" "        when : \"!CLK\";" \
        {*}[index_table 8 rise_power PASSIVE_7 $slews {} [list [dict get $passive energy_data_rise]]] \
        {*}[index_table 8 fall_power PASSIVE_7 $slews {} [list [dict get $passive energy_data_fall]]] \
        "      \}" "    \}"

    # Output: D while transparent, and the opening edge of CLK
    set data  [find_run $grid_runs D_CLK1]
    set clock [find_run $grid_runs clock]
    set data_tables  [dict get [state_tables $cell $corner $data] QN]
    set clock_tables [dict get [state_tables $cell $corner $clock] QN]
    lappend lines "    pin (QN) \{" "      direction : output;" "      function : \"IQN\";" \
        "      max_capacitance : [lindex $loads end];" \
        {*}[timing_group [dict create pin D sense negative_unate when "" tables $data_tables]] \
        {*}[timing_group [dict create pin CLK sense non_unate when "" type rising_edge \
            tables $clock_tables]]
    foreach pin {D CLK} tables [list $data_tables $clock_tables] {
        lappend lines {*}[power_group $pin [dict create \
            rise [dict get $tables rise_energy] fall [dict get $tables fall_energy]]]
    }
    lappend lines "    \}" \
        "    latch (IQ,IQN) \{" "      data_in : \"D\";" "      enable : \"CLK\";" "    \}" "  \}"
    return $lines
}
