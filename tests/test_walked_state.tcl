# ----------------------------------------------------------------------------
# test_walked_state.tcl   Walked-state bench: Liberty, figures and deck
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases benches]
set small [file join $cases walked.lib]
source [file join $root benches walked_state.tcl]
source [file join $root tests bench_helpers.tcl]

set stdcell     [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_netlist [file join $stdcell spice sg13g2_stdcell.spice]
set kit_liberty [file join $stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Copy of the small Liberty with one string replaced
proc altered {name from to} {
    global small scratch
    set path [file join $scratch $name]
    write_text $path [string map [list $from $to] [slurp $small]]
    return $path
}

proc entries {path} {
    return [liberty_entries $path vusa_fa_mirror_1 S A "B&!CI"]
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# The small Liberty holds the same when under pin B and under CO, a group
# of A without a when, each with other values, and after that one a power
# group of A with the same when
test walked-1.1 {the group of S from A with its when, not B's, CO's or the default} -body {
    entries $small
} -result {cell_fall 0.311 fall_transition 0.0411}

test walked-1.2 {missing Liberty fails} -body {
    entries [file join $scratch missing.lib]
} -returnCodes error -result "walked_state: Liberty [file join $scratch missing.lib] is missing"

test walked-1.3 {missing cell fails} -body {
    liberty_entries $small vusa_nokit_1 S A "B&!CI"
} -returnCodes error -result "walked_state: $small has no cell vusa_nokit_1"

test walked-1.4 {missing group fails} -body {
    liberty_entries $small vusa_fa_mirror_1 S A "B&CI"
} -returnCodes error -result {walked_state: vusa_fa_mirror_1 has 0 timing groups of S from A when B&CI, not one}

test walked-1.5 {a second group of the same when fails} -body {
    entries [altered twice.lib {when : "!B&!CI";} {when : "B&!CI";}]
} -returnCodes error -result {walked_state: vusa_fa_mirror_1 has 2 timing groups of S from A when B&!CI, not one}

test walked-1.6 {garbled entry fails} -body {
    entries [altered garbled.lib {"0.0411, 0.04"} {"0.04x1, 0.04"}]
} -returnCodes error -result {walked_state: fall_transition of the B&!CI group of vusa_fa_mirror_1 begins with '0.04x1'}

test walked-1.7 {group without its fall_transition fails} -body {
    entries [altered no_slew.lib {"0.0411, 0.04"} {}]
} -returnCodes error -result {walked_state: no fall_transition values in the B&!CI group of vusa_fa_mirror_1}

# ----------------------------------------------------------------------------
# Share of the allowed difference
# ----------------------------------------------------------------------------

# 47.79 ps against 45.28 ps: 2.51 ps of the 2.3895 ps allowed
test walked-2.1 {hand figure: 5 % of the table governs} -body {
    format %.2f [share_of_allowed 0.04528 0.04779]
} -result 105.04

# 30 ps against 28.5 ps: 1.5 ps of the 2 ps allowed, not of 1.5 ps
test walked-2.2 {hand figure: 2 ps governs below 40 ps} -body {
    format %.2f [share_of_allowed 0.0285 0.030]
} -result 75.00

test walked-2.3 {just past the limit, faster and slower} -body {
    list [expr {[share_of_allowed 0.09499 0.1] > 100}] [expr {[share_of_allowed 0.10501 0.1] > 100}] \
        [expr {[share_of_allowed 0.09501 0.1] > 100}] [expr {[share_of_allowed 0.10499 0.1] > 100}]
} -result {1 1 0 0}

test walked-2.4 {garbled simulated value fails} -body {
    share_of_allowed 0.04x 0.05
} -returnCodes error -result {walked_state: cannot compare '0.04x' with '0.05'}

test walked-2.5 {table value of zero fails} -body {
    share_of_allowed 0.04 0
} -returnCodes error -result {walked_state: cannot compare '0.04' with '0'}

# ----------------------------------------------------------------------------
# Run log
# ----------------------------------------------------------------------------

set good "before = 1.19\ndelay = 3.1e-10\nslew = 4.5e-11\nafter = 0.001\n"

test walked-3.1 {good log: delay and slew in ns} -body {
    set values [read_log $good 1.2]
    list [format %.4f [dict get $values delay]] [format %.4f [dict get $values slew]]
} -result {0.3100 0.0450}

test walked-3.2 {log without the slew fails} -body {
    read_log [string map {"slew = 4.5e-11\n" ""} $good] 1.2
} -returnCodes error -result {walked_state: no slew in the run}

test walked-3.3 {failed measure fails} -body {
    read_log [string map {"4.5e-11" "failed"} $good] 1.2
} -returnCodes error -result {walked_state: no slew in the run}

test walked-3.4 {output not settled high before the edge fails} -body {
    read_log [string map {"before = 1.19" "before = 1.07"} $good] 1.2
} -returnCodes error -result {walked_state: output at 1.070 V before the edge and 0.001 V after it}

test walked-3.5 {output not settled low after the edge fails} -body {
    read_log [string map {"after = 0.001" "after = 0.13"} $good] 1.2
} -returnCodes error -result {walked_state: output at 1.190 V before the edge and 0.130 V after it}

# ----------------------------------------------------------------------------
# Deck against the kit's NAND2
# ----------------------------------------------------------------------------

# First entry of a table of the kit cell's first timing group of pin A
proc kit_first {cell table} {
    global kit_liberty
    set text [slurp $kit_liberty]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        set start [string first "cell ($cell)" $text]
    }
    set at [string first "$table (" $text $start]
    regexp -start $at {values \( \\\s*"([^,"]+)} $text -> first
    return $first
}

# The bench's own deck on the kit's schematic NAND2 at the typical corner,
# B walked high before A rises, against the kit's typical tables: a
# factor of 2 or a rise taken for a fall would be far outside 10 %
test walked-4.1 {delay and slew of the kit NAND2 within 10 % of its tables} -body {
    set header [model_folder nand2 tt 25]
    set arc {cell sg13g2_nand2_1 pin A output Y when {} side B held {} loaded Y}
    set log [run_folder [file dirname $header] [deck 1.2 $header $kit_netlist $arc $lead]]
    set values [read_log $log 1.2]
    set result {}
    foreach {name table} {delay cell_fall slew fall_transition} {
        set error [expr {[dict get $values $name] / [kit_first sg13g2_nand2_1 $table] - 1.0}]
        lappend result $name [expr {abs($error) <= 0.10 ? "ok" : [format "off by %+.0f %%" [expr {100 * $error}]]}]
    }
    return $result
} -result {delay ok slew ok}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test walked-5.1 {run without signoff's settings, the bench fails} -body {
    bench_command walked_state unset
} -result {1 {walked_state: SIGNOFF_CORNER is not set}}

# The Liberty is read from build/lib below the folder the bench starts in
test walked-5.2 {run for a corner without a Liberty, the bench fails} -body {
    bench_command walked_state nokit
} -result [list 1 "walked_state: Liberty [file join [file normalize $scratch] build lib vusa_nokit.lib] is missing"]

file delete -force $scratch
cleanupTests
