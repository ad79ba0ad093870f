# ----------------------------------------------------------------------------
# test_char.tcl   Characteriser readers, pickers, decks and Liberty
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases char]
set runs    [file join $cases runs]
set times   [file join $cases times]
set corners [file join $cases corners]
set limits  [file join $root signoff vusa.limits.toml]
source [file join $root char char.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set stdcell     [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_netlist [file join $stdcell spice sg13g2_stdcell.spice]
set kit_liberty [file join $stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# Scratch build folder, removed at the end of the file
set fh [file tempfile scratch vusa-char]
close $fh
file delete $scratch
file mkdir $scratch
set vusa::char::build $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# "ok" where measured is within share of reference, else how far off
proc near {measured reference share} {
    set error [expr {double($measured) / $reference - 1.0}]
    if {abs($error) <= $share} {
        return ok
    }
    return [format "off by %+.0f %%" [expr {100.0 * $error}]]
}

proc typical {} {
    return [lindex [vusa::char::corners $::limits] 0]
}

# One deck run in its own folder as the make file runs it, with the
# kit's .spiceinit where init is set. Returns the path of run.log.
proc run_deck {folder deck {init 1}} {
    file mkdir $folder
    write_text [file join $folder deck.sp] $deck
    if {$init} {
        write_text [file join $folder .spiceinit] [vusa::char::spiceinit]
    }
    set here [pwd]
    cd $folder
    try {
        catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp >& run.log}
    } finally {
        cd $here
    }
    return [file join $folder run.log]
}

# ----------------------------------------------------------------------------
# Reader of run logs and run times
# ----------------------------------------------------------------------------

set names {d1_y s1_y q1 d2_y s2_y q2}

test char-1.1 {good run log: both points with their values} -body {
    set values [vusa::char::read_run [file join $runs good.out] {{0 6} {3 3}} $names]
    list [dict keys $values] [dict get $values {0 6} d2_y] [dict get $values {3 3} q2]
} -result {{{0 6} {3 3}} 8.50553E-10 -8.12791E-14}

test char-1.2 {missing run log fails} -body {
    vusa::char::read_run [file join $runs missing.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: run output [file join $runs missing.out] is missing"

test char-1.3 {run stopped after the first point fails} -body {
    vusa::char::read_run [file join $runs no_key.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: [file join $runs no_key.out]: no values for {3 3}"

test char-1.4 {point without one of its names fails} -body {
    vusa::char::read_run [file join $runs no_name.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: [file join $runs no_name.out]: {3 3} has no s2_y"

test char-1.5 {empty value of a failed measure fails} -body {
    vusa::char::read_run [file join $runs empty_value.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: [file join $runs empty_value.out]: d1_y of {3 3} is not a number ()"

test char-1.6 {word for a value fails} -body {
    vusa::char::read_run [file join $runs text_value.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: [file join $runs text_value.out]: d1_y of {3 3} is not a number (abc)"

test char-1.7 {nan for a value fails} -body {
    vusa::char::read_run [file join $runs nan_value.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: [file join $runs nan_value.out]: d1_y of {3 3} is not a number (nan)"

test char-1.8 {inf for a value fails} -body {
    vusa::char::read_run [file join $runs inf_value.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: [file join $runs inf_value.out]: d1_y of {3 3} is not a number (inf)"

test char-1.9 {point printed twice fails} -body {
    vusa::char::read_run [file join $runs twice.out] {{0 6} {3 3}} $names
} -returnCodes error -result "char: [file join $runs twice.out]: {0 6} printed twice"

test char-1.10 {word among the values fails} -body {
    vusa::char::read_run [file join $runs garbled_line.out] {{0 6} {3 3}} $names
} -returnCodes error -match glob -result "char: [file join $runs garbled_line.out]: garbled line 'vusa 3 3 *'"

test char-1.11 {run time: user and system seconds added} -body {
    format %.2f [vusa::char::run_seconds [file join $times good.txt]]
} -result 0.55

test char-1.12 {run time of a failed run: the last line is read} -body {
    format %.2f [vusa::char::run_seconds [file join $times failed_run.txt]]
} -result 0.42

test char-1.13 {missing time file fails} -body {
    vusa::char::run_seconds [file join $times missing.txt]
} -returnCodes error -result "char: run time [file join $times missing.txt] is missing"

test char-1.14 {time file with one field fails} -body {
    vusa::char::run_seconds [file join $times one_field.txt]
} -returnCodes error -result "char: [file join $times one_field.txt]: unreadable run time '0.52'"

test char-1.15 {time file with a word fails} -body {
    vusa::char::run_seconds [file join $times text_field.txt]
} -returnCodes error -result "char: [file join $times text_field.txt]: unreadable run time '0.52 abc'"

test char-1.16 {empty time file fails} -body {
    vusa::char::run_seconds [file join $times empty.txt]
} -returnCodes error -result "char: [file join $times empty.txt]: unreadable run time ''"

# ----------------------------------------------------------------------------
# Picker
# ----------------------------------------------------------------------------

test char-2.1 {max of rising values is the last key} -body {
    vusa::char::extreme {B0_CI0 1.1e-10 B0_CI1 1.4e-10 B1_CI0 2.3e-10} max
} -result B1_CI0

test char-2.2 {max of falling values is the first key} -body {
    vusa::char::extreme {B0_CI0 2.3e-10 B0_CI1 1.4e-10 B1_CI0 1.1e-10} max
} -result B0_CI0

test char-2.3 {min of rising values is the first key} -body {
    vusa::char::extreme {B0_CI0 1.1e-10 B0_CI1 1.4e-10 B1_CI0 2.3e-10} min
} -result B0_CI0

test char-2.4 {min of falling values is the last key} -body {
    vusa::char::extreme {B0_CI0 2.3e-10 B0_CI1 1.4e-10 B1_CI0 1.1e-10} min
} -result B1_CI0

test char-2.5 {max and min in the middle of the list} -body {
    list [vusa::char::extreme {a 2 b 5 c 1 d 3} max] [vusa::char::extreme {a 2 b 0.5 c 1 d 3} min]
} -result {b b}

test char-2.6 {tie goes to the key listed first} -body {
    list [vusa::char::extreme {a 1 b 3 c 3} max] [vusa::char::extreme {a 2 b 1 c 1} min]
} -result {b b}

test char-2.7 {value that is not a number fails} -body {
    vusa::char::extreme {a 1 b fast c 2} max
} -returnCodes error -result {char: value of b is not a number (fast)}

test char-2.8 {empty dict fails} -body {
    vusa::char::extreme {} min
} -returnCodes error -result {char: no values to pick the min of}

test char-2.9 {unknown mode fails} -body {
    vusa::char::extreme {a 1} mid
} -returnCodes error -result {char: unknown pick mid}

# Delays by state, probe point and output edge. B1_CI1 is never the
# slowest or the fastest, and B1_CI0 is the fastest only at the far
# point's fall.
set probe_delays {
    B0_CI0 {{0 0} {rise 10 fall 11} {6 6} {rise 90  fall 80}}
    B0_CI1 {{0 0} {rise 20 fall 13} {6 6} {rise 110 fall 85}}
    B1_CI0 {{0 0} {rise 15 fall 12} {6 6} {rise 95  fall 70}}
    B1_CI1 {{0 0} {rise 12 fall 12} {6 6} {rise 100 fall 82}}
}

test char-2.10 {chosen states: slowest and fastest of every point and edge} -body {
    lsort [vusa::char::chosen_states $probe_delays]
} -result {B0_CI0 B0_CI1 B1_CI0}

test char-2.11 {chosen states: a lone state is kept} -body {
    vusa::char::chosen_states {A_ {{0 0} {rise 10 fall 11} {6 6} {rise 90 fall 80}}}
} -result A_

# ----------------------------------------------------------------------------
# Corner reader
# ----------------------------------------------------------------------------

test char-3.1 {project limits: both corners with process, supply and temperature} -body {
    lmap corner [vusa::char::corners $limits] {
        dict with corner {}
        list $name $process $vdd $temp
    }
} -result {{typ_1p20V_25C tt 1.20 25} {slow_1p08V_125C ss 1.08 125}}

test char-3.2 {missing limits file fails} -body {
    vusa::char::corners [file join $corners missing.toml]
} -returnCodes error -result "char: corner file [file join $corners missing.toml] is missing"

test char-3.3 {limits file without a corner fails} -body {
    vusa::char::corners [file join $corners no_corner.toml]
} -returnCodes error -result "char: [file join $corners no_corner.toml] holds no corner"

test char-3.4 {corner without vdd fails} -body {
    vusa::char::corners [file join $corners no_vdd.toml]
} -returnCodes error -result {char: a corner has no vdd}

test char-3.5 {unknown process xx fails} -body {
    vusa::char::corners [file join $corners process_xx.toml]
} -returnCodes error -result {char: corner typ_1p20V_25C: unknown process xx}

test char-3.6 {supply given as a word fails} -body {
    vusa::char::corners [file join $corners vdd_text.toml]
} -returnCodes error -result {char: corner typ_1p20V_25C: vdd is not a number}

# ----------------------------------------------------------------------------
# Bisection on a stand-in deck
# ----------------------------------------------------------------------------

# Width of the last bracket of the latch's search, ns
set resolution [expr {($vusa::char::search_high - $vusa::char::search_low)
    / double(1 << $vusa::char::search_steps)}]

proc seconds {ns} {
    return [format %.6g [expr {$ns * 1e-9}]]
}

# One point searched over the latch's range on the stand-in circuit.
# Returns the log's path and its values.
proc bisect {name trial} {
    set lines [list "* bisection stand-in, $name" \
        ".include [file join $::cases step.sp]" ".control" \
        {*}[vusa::char::bisection "0 0" [seconds $vusa::char::search_low] \
            [seconds $vusa::char::search_high] $vusa::char::search_steps $trial] \
        "quit" ".endc" ".end"]
    set path [run_deck [file join $::scratch bisection $name] "[join $lines \n]\n" 0]
    return [list $path [vusa::char::read_run $path {{0 0}} {low high found}]]
}

# Trial that passes where x lies past the boundary, in ns
proc threshold {boundary} {
    return [list "if x > [seconds $boundary]" "set ok = 1" "else" "set ok = 0" "end"]
}

test char-4.1 {boundary inside the range: found, within one bracket above it} -body {
    lassign [bisect inside [threshold 1.234]] path values
    set boundary [vusa::char::boundary $path {0 0} $values]
    set width [expr {([dict get $values {0 0} high] - [dict get $values {0 0} low]) * 1e9}]
    list [dict get $values {0 0} found] \
        [expr {$boundary >= 1.234 && $boundary - 1.234 <= $resolution}] \
        [expr {abs($width - $resolution) < 1e-5}]
} -result {1 1 1}

test char-4.2 {boundary just past the high end: not found, refused} -body {
    lassign [bisect past_high [threshold [expr {$vusa::char::search_high + 0.001}]]] path values
    list [dict get $values {0 0} found] [message {vusa::char::boundary $path {0 0} $values}]
} -result [list 0 "char: [file join $scratch bisection past_high run.log]: point {0 0} has no boundary inside the search range"]

test char-4.3 {boundary just below the low end: not found, refused} -body {
    lassign [bisect below_low [threshold [expr {$vusa::char::search_low - 0.001}]]] path values
    list [dict get $values {0 0} found] [message {vusa::char::boundary $path {0 0} $values}]
} -result [list 0 "char: [file join $scratch bisection below_low run.log]: point {0 0} has no boundary inside the search range"]

# The trial moves the source's step to 2.5 ns + x and passes where the
# step has not reached half way by 3.734 ns, which puts the boundary at
# 1.234 ns. Each trial runs a transient and destroys its plot, as the
# constraint decks do.
test char-4.4 {transient trial with verdict: boundary within one bracket} -body {
    set trial [list \
        "let d_start = 2.5e-9 + x - 0.5e-12" \
        "let d_end = 2.5e-9 + x + 0.5e-12" \
        "alter @vd\[pwl\] = \[ 0 0 \$&d_start 0 \$&d_end 1 8n 1 \]" \
        "tran 10p 8n 0 1n" \
        "meas tran level find v(d) at=3.734n" \
        {*}[vusa::char::verdict "level < 0.5"]]
    lassign [bisect transient $trial] path values
    set boundary [vusa::char::boundary $path {0 0} $values]
    list [dict get $values {0 0} found] [expr {abs($boundary - 1.234) <= $resolution}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Kit inverter against hand figures and the kit's Liberty
# ----------------------------------------------------------------------------

set inverter     sg13g2_inv_1
set inverter_run {pass grid name A pin A state {} points {{0 6} {6 0}} outputs {Y negative}}
set heavy_load   0.3e-12

# Arc run at the corners of the grid with the heaviest load and the
# slowest input, run once and read as the characteriser reads it
proc inverter_values {} {
    global inverter inverter_run kit_netlist
    set corner [typical]
    set folder [vusa::char::run_dir $corner $inverter $inverter_run]
    if {![file exists [file join $folder run.log]]} {
        run_deck $folder [vusa::char::arc_deck "$inverter A, [dict get $corner name], grid" \
            $corner $kit_netlist $inverter A {} \
            [dict get $inverter_run points] [dict get $inverter_run outputs]]
    }
    return [vusa::char::arc_results $inverter $corner $inverter_run]
}

# Text of one cell group of a Liberty file
proc liberty_cell {path cell} {
    set text  [slurp $path]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "no cell $cell in $path"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end end
    }
    return [string range $text $start $end]
}

proc kit_leakage {block when} {
    foreach {-> body} [regexp -all -inline {leakage_power \(\) \{([^\}]*)\}} $block] {
        if {[regexp {when : "([^"]*)"} $body -> found] && $found eq $when
                && [regexp {value : ([-0-9.eE+]+);} $body -> value]} {
            return $value
        }
    }
    error "no leakage_power when $when"
}

# First table of a group: index_1, index_2 and the rows, as lists of numbers
proc kit_table {block group} {
    set start [string first "$group (" $block]
    if {$start < 0} {
        error "no $group table"
    }
    set body [string range $block $start [string first "\}" $block $start]]
    set lists [lmap {-> item} [regexp -all -inline {"([^"]*)"} $body] {
        split [string map {" " ""} $item] ,
    }]
    return [dict create index_1 [lindex $lists 0] index_2 [lindex $lists 1] \
        rows [lrange $lists 2 end]]
}

test char-5.1 {supply charge: C VDD and a small internal part on the output rise, little on the fall} -body {
    set values [dict get [inverter_values] {0 6}]
    set vdd    [dict get [typical] vdd]
    set load_charge [expr {$heavy_load * $vdd}]
    set rise_drawn  [expr {-[dict get $values q2]}]
    set fall_drawn  [expr {-[dict get $values q1]}]
    list [near $rise_drawn $load_charge 0.10] [expr {$rise_drawn > $load_charge}] \
        [expr {abs($fall_drawn) < 0.05 * $load_charge}]
} -result {ok 1 1}

# Internal energy by hand: supply energy of the edge's window less the
# leakage over the window and less C VDD^2 on the output rise. The window
# is the input ramp (slew / 0.6) plus 3 ns and 50 ns per pF of load.
test char-5.2 {internal energy of the tables against the hand figure} -body {
    set values [dict get [inverter_values] {0 6}]
    set vdd    [dict get [typical] vdd]
    set window [expr {(0.0186 / 0.6 + 3.0 + 50.0 * 0.3) * 1e-9}]
    set hand_rise [expr {(-$vdd * [dict get $values q2] + $vdd * [dict get $values i2] * $window
        - $heavy_load * $vdd * $vdd) * 1e12}]
    set load_energy [expr {$heavy_load * $vdd * $vdd * 1e12}]
    set tables [dict get [vusa::char::state_tables $inverter [typical] $inverter_run] Y]
    set rise [dict get $tables rise_energy {0 6}]
    set fall [dict get $tables fall_energy {0 6}]
    list [near $rise $hand_rise 0.01] [expr {$rise > 0 && $rise < 0.1 * $load_energy}] \
        [expr {abs($fall) < 0.1 * $load_energy}]
} -result {ok 1 1}

test char-5.3 {leakage of A = 1 and A = 0 against the kit's A&!Y and !A&Y} -body {
    set corner [typical]
    set run [dict create pass probe name leakage states {{A 1} {A 0}}]
    run_deck [vusa::char::run_dir $corner $inverter $run] \
        [vusa::char::leakage_deck "$inverter leakage, [dict get $corner name]" $corner \
            $kit_netlist $inverter A [dict get $run states]]
    set block [liberty_cell $kit_liberty $inverter]
    set result {}
    foreach pair [vusa::char::leakage $inverter $corner $run] kit_when {A&!Y !A&Y} {
        lassign $pair when power
        lappend result $when [near $power [kit_leakage $block $kit_when] 0.25]
    }
    return $result
} -result {A ok !A ok}

# The inverter's output falls on the input's rise, which the deck measures
# as d1 and the tables must give as cell_fall
test char-5.4 {delay and slew at points 0 6 and 6 0 against the kit's tables} -body {
    set block  [liberty_cell $kit_liberty $inverter]
    set tables [dict get [vusa::char::state_tables $inverter [typical] $inverter_run] Y]
    set result {}
    foreach group {cell_fall cell_rise fall_transition rise_transition} {
        set kit [kit_table $block $group]
        if {[dict get $kit index_1] ne $vusa::char::slews
                || [dict get $kit index_2] ne $vusa::char::loads} {
            lappend result $group "index differs"
            continue
        }
        set verdicts {}
        foreach point {{0 6} {6 0}} {
            set reference [lindex [dict get $kit rows] {*}$point]
            lappend verdicts [near [dict get $tables $group $point] $reference 0.15]
        }
        lappend result $group $verdicts
    }
    return $result
} -result {cell_fall {ok ok} cell_rise {ok ok} fall_transition {ok ok} rise_transition {ok ok}}

# ----------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------

# Value 10 i + j at every point {i j} of the grid
proc point_table {{skip {}}} {
    set table {}
    foreach point [vusa::char::grid_points] {
        if {$point ne $skip} {
            lassign $point i j
            dict set table $point [expr {10 * $i + $j}]
        }
    }
    return $table
}

test char-6.1 {grid table with a point missing is refused} -body {
    vusa::char::grid_table 8 cell_rise TIMING_DELAY_7x7 [point_table {3 4}]
} -returnCodes error -result {char: cell_rise table has no value at point 3 4}

test char-6.2 {grid table: rows by slew, columns by load} -body {
    set lines [vusa::char::grid_table 8 cell_rise TIMING_DELAY_7x7 [point_table]]
    lrange [lmap {-> row} [regexp -all -inline {"([^"]*)"} [join $lines \n]] {set row}] 2 end
} -result {{0, 1, 2, 3, 4, 5, 6} {10, 11, 12, 13, 14, 15, 16} {20, 21, 22, 23, 24, 25, 26} {30, 31, 32, 33, 34, 35, 36} {40, 41, 42, 43, 44, 45, 46} {50, 51, 52, 53, 54, 55, 56} {60, 61, 62, 63, 64, 65, 66}}

# Made-up two-input cell Y = A ^ B with a default arc and one arc for
# each level of the other input, written by the characteriser's parts
proc made_up_liberty {corner} {
    set delay {}
    set slew  {}
    set energy {}
    foreach point [vusa::char::grid_points] {
        lassign $point i j
        dict set delay  $point [expr {0.02 + 0.1 * $i + 2.5 * [lindex $vusa::char::loads $j]}]
        dict set slew   $point [expr {0.01 + 0.2 * $i + 4.0 * [lindex $vusa::char::loads $j]}]
        dict set energy $point [expr {0.002 + 0.0005 * $i}]
    }
    set tables [dict create cell_rise $delay rise_transition $slew \
        cell_fall $delay fall_transition $slew]
    set leakage [lmap state [vusa::char::all_states {A B}] {
        list [vusa::char::when $state] [expr {40.0 + 10.0 * [llength [lsearch -all $state 1]]}]
    }]

    set lines [vusa::char::library_header $corner tests/test_char.tcl]
    lappend lines {*}[vusa::char::cell_head vusa_made_xor 7.2576 vusa_made_xor $leakage]
    foreach pin {A B} {
        lappend lines {*}[vusa::char::input_pin $pin 0.0021 0.0020] "    \}"
    }
    lappend lines "    pin (Y) \{" "      direction : output;" "      function : \"(A^B)\";" \
        "      max_capacitance : [lindex $vusa::char::loads end];"
    foreach {pin other} {A B B A} {
        lappend lines {*}[vusa::char::timing_group \
            [dict create pin $pin sense non_unate when "" tables $tables]]
        foreach level {0 1} sense {positive_unate negative_unate} {
            set state [dict create $other $level]
            lappend lines {*}[vusa::char::timing_group [dict create pin $pin sense $sense \
                when [vusa::char::when $state] sdf_cond [vusa::char::sdf_cond $state] \
                tables $tables]]
        }
    }
    foreach pin {A B} {
        lappend lines {*}[vusa::char::power_group $pin [dict create rise $energy fall $energy]]
    }
    lappend lines "    \}" "  \}" "\}"
    return "[join $lines \n]\n"
}

test char-6.3 {Liberty of a made-up cell reads into sta without a warning} -body {
    set corner [typical]
    set path   [file join $scratch lib vusa_[dict get $corner name].lib]
    set script [file join $scratch lib read.tcl]
    file mkdir [file dirname $path]
    write_text $path [made_up_liberty $corner]
    write_text $script "read_liberty $path\nreport_lib_cell vusa_[dict get $corner name]/vusa_made_xor\n"
    catch {exec sta -no_init -no_splash -exit $script 2>@1} output
    list [regexp -all -inline -line {^.*(?:Warning|Error).*$} $output] \
        [lmap line [regexp -all -inline -line {^ *(?:[AB] -> Y|when .*)$} $output] {string trim $line}]
} -result {{} {{A -> Y} {A -> Y} {when !B} {A -> Y} {when B} {B -> Y} {B -> Y} {when !A} {B -> Y} {when A}}}

# The library's committed Liberty must read into both tools cleanly, and
# OpenSTA must find every cell of the library in it
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    set committed [file join [file dirname [file dirname [file normalize [info script]]]] \
        views lib vusa_$corner.lib]

    test char-6.4.$corner "committed $corner Liberty reads into sta without a warning" -body {
        set script [file join $scratch read_$corner.tcl]
        write_text $script "read_liberty $committed\nreport_lib_cell vusa_$corner/vusa_latch_c2mos_1\n"
        catch {exec sta -no_init -no_splash -exit $script 2>@1} output
        list [regexp -all -inline -line {^.*(?:Warning|Error).*$} $output] \
            [regexp -line {^Cell vusa_latch_c2mos_1$} $output]
    } -result {{} 1}

    test char-6.6.$corner "every output of the committed $corner Liberty takes the largest load index as max_capacitance" -body {
        set fh [open $committed r]
        set text [read $fh]
        close $fh
        list [lsort -unique [regexp -all -inline {max_capacitance : [^;]+;} $text]] \
            [llength [regexp -all -inline {direction : output;} $text]] \
            [llength [regexp -all -inline {\n\s+max_capacitance : } $text]] \
            [lindex $vusa::char::loads end]
    } -result {{{max_capacitance : 0.3;}} 7 7 0.3}

    test char-6.5.$corner "committed $corner Liberty reads into yosys without a warning" -body {
        catch {exec yosys -p "read_liberty -lib $committed" 2>@1} output
        list [regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $output] \
            [regexp -inline -line {Imported \d+ cell types} $output]
    } -result {{} {{Imported 5 cell types}}}
}

# ----------------------------------------------------------------------------
# Histories of the decks
# ----------------------------------------------------------------------------

# Times (ns) and levels of the first PWL of a source in a deck, up to the
# first vector; plain numbers are seconds
proc pwl_of {deck source} {
    regexp -line "^alter @$source\\\[pwl\\\] = \\\[ (.*) \\\]" $deck -> body
    set points {}
    foreach {time level} $body {
        if {[string match {$*} $time] || [string match {$*} $level]} {
            break
        }
        set time [expr {[string match *n $time] ? [string trimright $time n] : $time * 1e9}]
        lappend points $time [expr {double($level)}]
    }
    return $points
}

# Half-supply crossings of a PWL list, as {time way} pairs
proc crossings {points vdd} {
    set half [expr {$vdd / 2.0}]
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {($v0 - $half) * ($v1 - $half) < 0 || ($v1 == $half && $v0 != $half)} {
            lappend found [format %.4f [expr {$t0 + ($half - $v0) * ($t1 - $t0) / ($v1 - $v0)}]] \
                [expr {$v1 > $v0 ? "rise" : "fall"}]
        }
    }
    return $found
}

# The latch's netlist where the characteriser looks for it, as a stand-in
proc stand_in_latch {} {
    set path [vusa::char::netlist vusa_latch_c2mos_1]
    file mkdir [file dirname $path]
    write_text $path ".subckt vusa_latch_c2mos_1 D CLK QN VDD VSS\n.ends\n"
    return vusa_latch_c2mos_1
}

# The measured rise starts its window at t0 and the fall at t1, for the
# input's crossing too; the pin's first fall lies before both
test char-7.1 {arc deck: the pin starts high and falls once before the measured edges} -body {
    set corner [typical]
    set deck [vusa::char::arc_deck title $corner $kit_netlist $inverter A {} {{0 0}} {Y negative}]
    set r    [vusa::char::ramp [lindex $vusa::char::slews 0]]
    set step [expr {$r + [vusa::char::settle [lindex $vusa::char::loads 0]]}]
    set trig {trig v\(a\) val=\S+ td=([0-9.e+-]+)n}
    regexp -line "^meas tran d1_y $trig rise=1 targ .* td=(\\S+)n fall=1" $deck -> td1 target1
    regexp -line "^meas tran d2_y $trig fall=1 targ .* td=(\\S+)n rise=1" $deck -> td2 target2
    set points [pwl_of $deck va]
    list [format %.2f [lindex $points 1]] [lmap {time way} [crossings $points 1.2] {set way}] \
        [expr {abs($td1 - 0.1 - $step) < 1e-4}] [expr {abs($td2 - $td1 - $step) < 1e-4}] \
        [expr {[lindex [crossings $points 1.2] 0] < $td1}] [expr {$target1 == $td1 && $target2 == $td2}]
} -result {1.20 {fall rise fall} 1 1 1 1}

test char-7.2 {constraint deck: CLK falls and rises once, D at the old level, before the closing edge} -body {
    set corner [typical]
    set deck [vusa::char::constraint_deck title $corner [stand_in_latch] setup fall clocked]
    set clock [pwl_of $deck vclk]
    set rc [vusa::char::ramp [lindex $vusa::char::constraint_slews 0]]
    lassign [crossings $clock 1.2] first - rise - closing
    regexp -line {^let d_mid = ([0-9.e+-]+) \+ -1 \* x} $deck -> mid
    regexp -line {^alter @vd\[pwl\] = \[ 0 (\S+) \$&d_start (\S+) } $deck -> start_level old_level
    list [format %.2f [lindex $clock 1]] [lmap {time way} [crossings $clock 1.2] {set way}] \
        [format %.4f [expr {$rise - $first - $rc}]] [format %.4f [expr {$mid * 1e9 - $closing}]] \
        [format %.2f $start_level] [format %.2f $old_level]
} -result [list 1.20 {fall rise fall} [format %.4f $vusa::char::clocked_low] 0.0000 1.20 1.20]

# The closing edge comes as long after the start as in a clocked trial
# after its cycle, less that cycle
test char-7.4 {constraint deck, transparent: CLK high from the operating point until the closing edge} -body {
    set corner [typical]
    set latch [stand_in_latch]
    set deck [vusa::char::constraint_deck title $corner $latch hold rise transparent]
    set clocked [vusa::char::constraint_deck title $corner $latch hold rise clocked]
    set clock [pwl_of $deck vclk]
    set rc [vusa::char::ramp [lindex $vusa::char::constraint_slews 0]]
    lassign [crossings $clock 1.2] closing
    lassign [crossings [pwl_of $clocked vclk] 1.2] - - - - clocked_closing
    regexp -line {^let d_mid = ([0-9.e+-]+) \+ 1 \* x} $deck -> mid
    regexp -line {^alter @vd\[pwl\] = \[ 0 (\S+) \$&d_start (\S+) } $deck -> start_level old_level
    list [format %.2f [lindex $clock 1]] [lmap {time way} [crossings $clock 1.2] {set way}] \
        [expr {abs($clocked_closing - $closing - 0.2 - 2 * $rc - $vusa::char::clocked_low) < 1e-4}] \
        [expr {abs($mid * 1e9 - $closing) < 1e-4}] [format %.2f $start_level] [format %.2f $old_level]
} -result {1.20 fall 1 1 0.00 0.00}

test char-7.5 {constraint deck: an unknown clock history fails} -body {
    vusa::char::constraint_deck title [typical] [stand_in_latch] hold rise stopped
} -returnCodes error -result {char: unknown clock history stopped}

# The first pulse stores QN low: D holds its old level 0 until half a
# nanosecond before the pulse starts
test char-7.3 {pulse deck: the clock-low phase holds the old level before D moves} -body {
    set corner [typical]
    set deck [vusa::char::pulse_deck title $corner [stand_in_latch]]
    set clock [pwl_of $deck vclk]
    set data  [pwl_of $deck vd]
    set closed [lindex $clock 4]
    set start  [lindex $clock 6]
    list [lmap {time level} $clock {format %.2f $level}] [format %.4f [expr {$start - $closed}]] \
        [format %.2f [lindex $data 1]] [format %.2f [lindex $data 3]] \
        [format %.4f [expr {$start - [lindex $data 2]}]]
} -result [list {1.20 1.20 0.00 0.00} [format %.4f $vusa::char::clocked_low] 0.00 0.00 0.5000]

# ----------------------------------------------------------------------------
# Constraint tables from two clock histories
# ----------------------------------------------------------------------------

# A constraint run's log under the scratch build: every grid point's
# boundary is base ns, and the points of edits theirs instead
proc constraint_log {name base edits} {
    set run [dict create pass grid name $name]
    set folder [vusa::char::run_dir [typical] vusa_latch_c2mos_1 $run]
    file mkdir $folder
    set count [llength $vusa::char::constraint_slews]
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        for {set k 0} {$k < $count} {incr k} {
            set value $base
            if {[dict exists $edits "$i $k"]} {
                set value [dict get $edits "$i $k"]
            }
            if {$value eq "none"} {
                lappend lines "vusa $i $k low=0 high=0 found=0"
            } else {
                lappend lines [format "vusa %d %d low=%.6g high=%.6g found=1" $i $k \
                    [expr {($value - 0.0003) * 1e-9}] [expr {$value * 1e-9}]]
            }
        }
    }
    write_text [file join $folder run.log] "[join $lines \n]\n"
    return $run
}

proc constraint_table {runs} {
    return [lmap row [vusa::char::constraint_rows vusa_latch_c2mos_1 [typical] $runs] {
        lmap value $row {format %.5f $value}}]
}

# -0.0833 ns with the margin is 0.97 * -0.0833 + 0.005
test char-8.1 {each point takes the greater boundary, both orders, with the margin} -body {
    set clocked [constraint_log hold_fall_clocked -0.0927 {{0 0} -0.0927 {3 3} 0.020}]
    set transparent [constraint_log hold_fall_transparent -0.0927 {{0 0} -0.0833 {3 3} 0.010}]
    set one [constraint_table [list $clocked $transparent]]
    set two [constraint_table [list $transparent $clocked]]
    list [lindex $one 0 0] [lindex $one 3 3] [lindex $one 1 2] [expr {$one eq $two}]
} -result {-0.07580 0.02560 -0.08492 1}

test char-8.2 {a single run gives its own boundaries with the margin} -body {
    set clocked [constraint_log setup_rise_clocked 0.0600 {{2 1} 0.0700}]
    set table [constraint_table [list $clocked]]
    list [lindex $table 0 0] [lindex $table 2 1]
} -result {0.06680 0.07710}

test char-8.3 {a point without a boundary in either run fails} -body {
    set clocked [constraint_log setup_fall_clocked 0.0600 {}]
    set transparent [constraint_log setup_fall_transparent 0.0500 {{1 3} none}]
    message {constraint_table [list $clocked $transparent]}
} -match glob -result {char: *setup_fall_transparent*run.log: point {1 3} has no boundary inside the search range}

test char-8.4 {a missing run log fails} -body {
    set clocked [constraint_log hold_rise_clocked 0.0600 {}]
    message {constraint_table [list $clocked [dict create pass grid name hold_rise_missing]]}
} -match glob -result {char: run output *hold_rise_missing*run.log is missing}

test char-8.5 {no run fails} -body {
    constraint_table {}
} -returnCodes error -result {char: no constraint runs for vusa_latch_c2mos_1}

# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
