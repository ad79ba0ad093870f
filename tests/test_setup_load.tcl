# ----------------------------------------------------------------------------
# test_setup_load.tcl   Setup bench: Liberty reading and deck
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set typical [file join $root views lib vusa_typ_1p20V_25C.lib]
set cell    vusa_latch_c2mos_1
source [file join $root benches setup_load.tcl]

set fh [file tempfile scratch vusa-setup-load]
close $fh
file delete $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Copy of a Liberty (the typical one by default) with the first value of
# the setup group's rise or fall constraint replaced
proc marked {name edge value {from ""}} {
    global typical scratch cell
    if {$from eq ""} {
        set from $typical
    }
    set text [slurp $from]
    set start [string first "cell ($cell)" $text]
    set group [string first "timing_type : setup_falling;" $text $start]
    set table [string first "${edge}_constraint (" $text $group]
    set quote [string first "\"" $text [string first "values (" $text $table]]
    set comma [string first "," $text $quote]
    set text [string replace $text [expr {$quote + 1}] [expr {$comma - 1}] $value]
    set path [file join $scratch $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# First value of a constraint read straight from the table's first row
proc first_value {path edge} {
    global cell
    set text [slurp $path]
    set group [string first "timing_type : setup_falling;" $text [string first "cell ($cell)" $text]]
    set row [string range $text [string first "values (" $text [string first "${edge}_constraint (" $text $group]] end]
    regexp {"([^,"]+),} $row -> value
    return $value
}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

test setup-1.1 {setup times are the first values of the latch's setup group} -body {
    set times [setup_times $typical $cell]
    list [expr {[dict get $times rise] == [first_value $typical rise]}] \
        [expr {[dict get $times fall] == [first_value $typical fall]}]
} -result {1 1}

test setup-1.2 {rise and fall are not swapped, both orders} -body {
    set one [marked rise_low.lib fall 0.222 [marked rise_low.lib rise 0.111]]
    set two [marked rise_high.lib fall 0.044 [marked rise_high.lib rise 0.333]]
    list [setup_times $one $cell] [setup_times $two $cell]
} -result {{rise 0.111 fall 0.222} {rise 0.333 fall 0.044}}

test setup-1.3 {missing Liberty fails} -body {
    setup_times [file join $scratch missing.lib] $cell
} -returnCodes error -result "setup_load: Liberty [file join $scratch missing.lib] is missing"

test setup-1.4 {missing cell fails} -body {
    setup_times $typical vusa_nokit_1
} -returnCodes error -result "setup_load: $typical has no cell vusa_nokit_1"

test setup-1.5 {garbled value fails} -body {
    setup_times [marked garbled.lib rise 0.1x1] $cell
} -returnCodes error -result "setup_load: rise_constraint of $cell begins with '0.1x1'"

test setup-1.6 {a cell without setup_falling fails} -body {
    set text [string map {"setup_falling" "setup_rising"} [slurp $typical]]
    set path [file join $scratch rising.lib]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    setup_times $path $cell
} -returnCodes error -result "setup_load: $cell has no setup_falling group in [file join $scratch rising.lib]"

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# D must cross half supply the setup time and one picosecond before CLK
test setup-2.1 {data edge lies just past the setup time before the clock} -body {
    set netlist [file join $scratch latch.spice]
    set fh [open $netlist w]
    puts $fh ".subckt $cell D CLK QN VDD VSS\n.ends"
    close $fh
    set text [deck 1.2 header.lib $netlist $cell 0.1 rise]
    regexp {vd d 0 pwl\(0 0 ([0-9.e-]+)n 0 ([0-9.e-]+)n 1.2} $text -> start end
    regexp {vclk clk 0 pwl\(0 1.2 ([0-9.e-]+)n 1.2 ([0-9.e-]+)n 0} $text -> clock_start clock_end
    set data_mid  [expr {($start + $end) / 2.0}]
    set clock_mid [expr {($clock_start + $clock_end) / 2.0}]
    list [format %.4f [expr {$clock_mid - $data_mid}]] [regexp {cl_qn qn 0 0.3p} $text]
} -result {0.1010 1}

file delete -force $scratch
cleanupTests
