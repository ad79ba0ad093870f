# ----------------------------------------------------------------------------
# test_hold_transparent.tcl   Hold bench: Liberty reading, deck and runs
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set typical [file join $root views lib vusa_typ_1p20V_25C.lib]
set cell    vusa_latch_c2mos_1
source [file join $root benches hold_transparent.tcl]
source [file join $root tests bench_helpers.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# Copy of the typical Liberty with the first row of the hold group's
# table of an edge replaced
proc marked {name edge row} {
    global typical scratch cell
    set text [slurp $typical]
    set group [string first "timing_type : hold_falling;" $text [string first "cell ($cell)" $text]]
    set values [string first "values (" $text [string first "${edge}_constraint (" $text $group]]
    set quote [string first "\"" $text $values]
    set end [string first "\"" $text [expr {$quote + 1}]]
    set path [file join $scratch $name]
    write_text $path [string replace $text [expr {$quote + 1}] [expr {$end - 1}] $row]
    return $path
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

test hold-1.1 {tables hold the hold group's rows, not the setup group's} -body {
    set tables [bench_constraint_tables hold_transparent $typical $cell hold_falling]
    list [expr {[dict get $tables rise] eq [rows_of $typical hold_falling rise]}] \
        [expr {[dict get $tables fall] eq [rows_of $typical hold_falling fall]}] \
        [expr {[dict get $tables fall] ne [rows_of $typical setup_falling fall]}]
} -result {1 1 1}

test hold-1.2 {rise and fall are not swapped, both orders} -body {
    set one [marked one.lib fall "-0.222,0.2,0.2,0.2"]
    set two [marked two.lib rise "-0.333,0.1,0.1,0.1"]
    list [lindex [dict get [bench_constraint_tables hold_transparent $one $cell hold_falling] fall] 0 0] \
        [lindex [dict get [bench_constraint_tables hold_transparent $two $cell hold_falling] rise] 0 0] \
        [expr {[lindex [dict get [bench_constraint_tables hold_transparent $one $cell hold_falling] rise] 0 0]
            eq [lindex [rows_of $typical hold_falling rise] 0 0]}]
} -result {-0.222 -0.333 1}

test hold-1.3 {garbled value fails} -body {
    bench_constraint_tables hold_transparent [marked garbled.lib fall "-0.1,0.1,0.2,nokit"] $cell hold_falling
} -returnCodes error -result "hold_transparent: fall_constraint of $cell holds 'nokit'"

test hold-1.4 {a cell without hold_falling fails} -body {
    set path [file join $scratch rising.lib]
    write_text $path [string map {"hold_falling" "hold_rising"} [slurp $typical]]
    bench_constraint_tables hold_transparent $path $cell hold_falling
} -returnCodes error -result "hold_transparent: $cell has no hold_falling group in [file join $scratch rising.lib]"

test hold-1.5 {missing Liberty fails} -body {
    bench_constraint_tables hold_transparent [file join $scratch missing.lib] $cell hold_falling
} -returnCodes error -result "hold_transparent: Liberty [file join $scratch missing.lib] is missing"

# ----------------------------------------------------------------------------
# Worst level
# ----------------------------------------------------------------------------

test hold-2.1 {D falling, QN held low: the highest level, both orders} -body {
    list [worst_level fall {0.01 0.6 0.02}] [worst_level fall {0.6 0.01 0.02}]
} -result {0.6 0.6}

test hold-2.2 {D rising, QN held high: the lowest level, both orders} -body {
    list [worst_level rise {1.08 0.3 1.07}] [worst_level rise {0.3 1.08 1.07}]
} -result {0.3 0.3}

test hold-2.3 {no level fails} -body {
    worst_level rise {}
} -returnCodes error -result {hold_transparent: no QN level to judge}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The first falling crossing opens the clock-low phase, the second is
# the closing edge; a negative hold puts D's crossing before it
test hold-3.1 {one clock cycle, a long CLK-high phase, then D at the hold time} -body {
    set text   [deck 1.08 header.lib [stand_in_netlist] $cell -0.09 fall 0.0186 2.5074 0.001]
    set clock  [pwl_points $text vclk]
    set data   [pwl_points $text vd]
    set ramp   [vusa::char::ramp 2.5074]
    lassign [crossings $clock 1.08 fall] first closing
    set rise   [crossings $clock 1.08 rise]
    set moved  [crossings $data 1.08 fall]
    list [llength [crossings $clock 1.08 fall]] [lindex $clock 1] [lindex $data 1] \
        [format %.3f [expr {$rise - $first - $ramp}]] [format %.3f [expr {$closing - $rise - $ramp}]] \
        [format %.4f [expr {$moved - $closing}]] [regexp {cl_qn qn 0 0.001p} $text]
} -result [list 2 1.08 1.08 [format %.3f $clock_low] [format %.3f $clock_high] -0.0900 1]

test hold-3.2 {D rising starts low and the transient steps no coarser than the stated step} -body {
    set text [deck 1.2 header.lib [stand_in_netlist] $cell 0.05 rise 0.0186 0.0186 0.001]
    set data [pwl_points $text vd]
    regexp -line {^\.tran 10p (\S+)n 0 (\S+)n$} $text -> stop step
    list [lindex $data 1] [lindex $data end] [expr {$step == $step_max}] \
        [expr {$stop > [lindex [crossings [pwl_points $text vclk] 1.2 fall] end] + 8.0}]
} -result {0 1.2 1 1}

# ----------------------------------------------------------------------------
# Runs on the schematic
# ----------------------------------------------------------------------------

# The library schematic at the typical corner through the whole 1 ms
# phase: D half a nanosecond before the closing edge stores the new
# level, half a nanosecond after it leaves the old one
test hold-4.1 {D falling early stores QN high, late keeps it low} -body {
    list [schematic_level fall_early -0.5 fall] [schematic_level fall_late 0.5 fall]
} -result {high low}

test hold-4.2 {D rising early stores QN low, late keeps it high} -body {
    list [schematic_level rise_early -0.5 rise] [schematic_level rise_late 0.5 rise]
} -result {low high}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test hold-5.1 {run without signoff's settings, the bench fails} -body {
    bench_command hold_transparent unset
} -result {1 {hold_transparent: SIGNOFF_CORNER is not set}}

test hold-5.2 {run for a corner without a Liberty, the bench fails} -body {
    bench_command hold_transparent nokit
} -result [list 1 "hold_transparent: Liberty [file join [file normalize $scratch] build lib vusa_nokit.lib] is missing"]

file delete -force $scratch
cleanupTests
