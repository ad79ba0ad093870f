# ----------------------------------------------------------------------------
# test_setup_load.tcl   Setup bench: Liberty reading, deck and runs
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set typical [file join $root views lib vusa_typ_1p20V_25C.lib]
set cell    vusa_latch_c2mos_1
source [file join $root benches setup_load.tcl]
source [file join $root tests bench_helpers.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# Copy of a Liberty (the typical one by default) with the row of the
# setup group's rise or fall constraint replaced
proc marked {name edge index row {from ""}} {
    global typical scratch cell
    if {$from eq ""} {
        set from $typical
    }
    set text [slurp $from]
    set start [string first "cell ($cell)" $text]
    set group [string first "timing_type : setup_falling;" $text $start]
    set table [string first "${edge}_constraint (" $text $group]
    set quote [string first "\"" $text [string first "values (" $text $table]]
    for {set skip 0} {$skip < $index} {incr skip} {
        set quote [string first "\"" $text [expr {[string first "\"" $text [expr {$quote + 1}]] + 1}]]
    }
    set end [string first "\"" $text [expr {$quote + 1}]]
    set text [string replace $text [expr {$quote + 1}] [expr {$end - 1}] $row]
    set path [file join $scratch $name]
    write_text $path $text
    return $path
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

test setup-1.1 {tables hold the setup group's rows, rise and fall} -body {
    set tables [setup_tables $typical $cell]
    list [expr {[dict get $tables rise] eq [rows_of $typical setup_falling rise]}] \
        [expr {[dict get $tables fall] eq [rows_of $typical setup_falling fall]}] \
        [llength [dict get $tables rise]] [llength [lindex [dict get $tables fall] 3]]
} -result {1 1 4 4}

test setup-1.2 {rise and fall are not swapped, both orders} -body {
    set one [marked one.lib fall 0 "0.222,0.2,0.2,0.2" [marked one.lib rise 0 "0.111,0.1,0.1,0.1"]]
    set two [marked two.lib fall 0 "0.044,0.2,0.2,0.2" [marked two.lib rise 0 "0.333,0.1,0.1,0.1"]]
    list [lindex [dict get [setup_tables $one $cell] rise] 0 0] [lindex [dict get [setup_tables $one $cell] fall] 0 0] \
        [lindex [dict get [setup_tables $two $cell] rise] 0 0] [lindex [dict get [setup_tables $two $cell] fall] 0 0]
} -result {0.111 0.222 0.333 0.044}

# Rows run by data slew: entry {3 0} is the last row's first value
test setup-1.3 {rows by data slew, columns by clock slew, unequal in both orders} -body {
    set one [marked corner_one.lib fall 0 "0.5,0.6,0.7,0.8" [marked corner_one.lib fall 3 "0.9,0.1,0.1,0.1"]]
    set two [marked corner_two.lib fall 0 "0.5,0.6,0.7,0.1" [marked corner_two.lib fall 3 "0.05,0.1,0.1,0.1"]]
    set a [dict get [setup_tables $one $cell] fall]
    set b [dict get [setup_tables $two $cell] fall]
    list [lindex $a 0 3] [lindex $a 3 0] [lindex $b 0 3] [lindex $b 3 0]
} -result {0.8 0.9 0.1 0.05}

test setup-1.4 {missing Liberty fails} -body {
    setup_tables [file join $scratch missing.lib] $cell
} -returnCodes error -result "setup_load: Liberty [file join $scratch missing.lib] is missing"

test setup-1.5 {missing cell fails} -body {
    setup_tables $typical vusa_nokit_1
} -returnCodes error -result "setup_load: $typical has no cell vusa_nokit_1"

test setup-1.6 {garbled value fails} -body {
    setup_tables [marked garbled.lib rise 2 "0.1,0.1x1,0.2,0.3"] $cell
} -returnCodes error -result "setup_load: rise_constraint of $cell holds '0.1x1'"

test setup-1.7 {a cell without setup_falling fails} -body {
    set path [file join $scratch rising.lib]
    write_text $path [string map {"setup_falling" "setup_rising"} [slurp $typical]]
    setup_tables $path $cell
} -returnCodes error -result "setup_load: $cell has no setup_falling group in [file join $scratch rising.lib]"

test setup-1.8 {a row of three values fails} -body {
    setup_tables [marked short.lib fall 1 "0.1,0.2,0.3"] $cell
} -returnCodes error -result "setup_load: fall_constraint of $cell has a row of 3 values, not 4"

# ----------------------------------------------------------------------------
# Worst level
# ----------------------------------------------------------------------------

test setup-2.1 {D rising: the highest QN level, both orders} -body {
    list [worst_level rise {0.01 0.6 0.02}] [worst_level rise {0.6 0.01 0.02}]
} -result {0.6 0.6}

test setup-2.2 {D falling: the lowest QN level, both orders} -body {
    list [worst_level fall {1.08 0.3 1.07}] [worst_level fall {0.3 1.08 1.07}]
} -result {0.3 0.3}

test setup-2.3 {no level fails} -body {
    worst_level fall {}
} -returnCodes error -result {setup_load: no QN level to judge}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test setup-3.1 {D crosses half supply the setup time before the closing edge} -body {
    set text  [deck 1.2 header.lib [stand_in_netlist] $cell 0.1 rise 0.0186 0.0186 0.3]
    set clock [lindex [crossings [pwl_points $text vclk] 1.2 fall] end]
    set data  [crossings [pwl_points $text vd] 1.2 rise]
    list [format %.4f [expr {$clock - $data}]] [regexp {cl_qn qn 0 0.3p} $text]
} -result {0.1000 1}

# The first falling crossing opens the clock-low phase, through which D
# still holds the old level; the second is the closing edge
test setup-3.2 {one clock cycle with D at the old level comes before the trial} -body {
    set text   [deck 1.08 header.lib [stand_in_netlist] $cell 0.4 fall 2.5074 2.5074 0.001]
    set clock  [pwl_points $text vclk]
    set data   [pwl_points $text vd]
    set ramp   [vusa::char::ramp 2.5074]
    lassign [crossings $clock 1.08 fall] first closing
    set rise   [crossings $clock 1.08 rise]
    set moved  [crossings $data 1.08 fall]
    list [llength [crossings $clock 1.08 fall]] [lindex $clock 1] [lindex $data 1] \
        [format %.3f [expr {$rise - $first - $ramp}]] [format %.3f [expr {$closing - $rise - $ramp}]] \
        [expr {$moved - $ramp / 2.0 > $rise + $ramp / 2.0}] [format %.4f [expr {$closing - $moved}]]
} -result [list 2 1.08 1.08 [format %.3f $clock_low] [format %.3f $clock_high] 1 0.4000]

# ----------------------------------------------------------------------------
# Runs on the schematic
# ----------------------------------------------------------------------------

# The library schematic at the typical corner, in the bench's own deck:
# D a nanosecond early stores the new level, D half a nanosecond after
# the closing edge leaves the old one
test setup-4.1 {D rising early stores QN low, late leaves it high} -body {
    list [schematic_level rise_early 1.0 rise] [schematic_level rise_late -0.5 rise]
} -result {low high}

test setup-4.2 {D falling early stores QN high, late leaves it low} -body {
    list [schematic_level fall_early 1.0 fall] [schematic_level fall_late -0.5 fall]
} -result {high low}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test setup-5.1 {run without signoff's settings, the bench fails} -body {
    bench_command setup_load unset
} -result {1 {setup_load: SIGNOFF_CORNER is not set}}

# The Liberty is read from build/lib below the folder the bench starts in
test setup-5.2 {run for a corner without a Liberty, the bench fails} -body {
    bench_command setup_load nokit
} -result [list 1 "setup_load: Liberty [file join [file normalize $scratch] build lib vusa_nokit.lib] is missing"]

file delete -force $scratch
cleanupTests
