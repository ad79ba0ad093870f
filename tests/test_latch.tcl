# ----------------------------------------------------------------------------
# test_latch.tcl   Latch schematic, validation, model and retention tests
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set tclsh    [info nameofexecutable]
set library  [file join $root cells vusa_latch_c2mos_1.tcl]
set dynamic  [file join $cases extremes latch_dynamic vusa_latch_c2mos_1.tcl]
set datasheet [file join $root doc cells vusa_latch_c2mos_1.rst]
set bench    [file join $root benches retention.sp]
source [file join $root tcl params.tcl]

set writer [file join $root tcl netlist.tcl]
set suffix .spice
source [file join $root tests writer.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Devices as {type drain gate source width}, from schematic lines or from
# the datasheet's device table
proc schematic_devices {dict_path name} {
    lassign [write $dict_path $name] code out message
    if {$code != 0} {
        error "writer failed on $dict_path: $message"
    }
    set found {}
    foreach line [split [slurp $out] \n] {
        if {![regexp {^XM\d+ (\S+) (\S+) (\S+) \S+ sg13_lv_(n|p)mos w=([0-9.]+)u} $line -> drain gate source type width]} {
            continue
        }
        lappend found [list ${type}MOS $drain $gate $source [format %.3f $width]]
    }
    return $found
}

proc datasheet_devices {} {
    set found {}
    foreach line [split [slurp $::datasheet] \n] {
        if {[regexp {^XM\d+\s+(nMOS|pMOS)\s+(\S+)\s+(\S+)\s+(\S+)\s+([0-9.]+)\s} $line -> type drain gate source width]} {
            lappend found [list $type $drain $gate $source [format %.3f $width]]
        }
    }
    return $found
}

# Device count and summed width per type, 3 decimals
proc summary {devices} {
    set result {}
    foreach type {nMOS pMOS} {
        set count 0
        set sum 0.0
        foreach device $devices {
            if {[lindex $device 0] eq $type} {
                incr count
                set sum [expr {$sum + [lindex $device 4]}]
            }
        }
        lappend result $type $count [format %.3f $sum]
    }
    return $result
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# The retention deck run in plain ngspice around a stand-in cell. Returns
# the figures printed as a dict, and the whole output in the variable log.
proc retention {standin {log_name ""}} {
    global bench scratch
    if {$log_name ne ""} {
        upvar 1 $log_name log
    }
    set lines [split [slurp $bench] \n]
    set deck [join [concat [lrange $lines 0 0] [list ".include [file join $::cases retention $standin]"] \
        [lrange $lines 1 end]] \n]
    set path [file join $scratch [file rootname $standin].sp]
    set fh [open $path w]
    puts -nonewline $fh $deck
    close $fh
    catch {exec env OMP_NUM_THREADS=1 ngspice -b $path 2>@1} log
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(qn_\w+_pct)\s*=\s*(\S+)} $log] {
        dict set figures $name $value
    }
    return $figures
}

# Hand figures of a stand-in with equal resistors R to both rails and C on
# QN. QN starts at a rail when the switch opens at the middle of the CLK
# fall (5.05 ns, 10.01025 us) and relaxes towards half the supply with
# tau = C R / 2 until the end of the window (10.0051 us, 20.0103 us).
proc relaxed {resistance capacitance} {
    set tau  [expr {$capacitance * $resistance / 2.0}]
    set hold [expr {10.0051e-6 - 5.05e-9}]
    set left [expr {50.0 * exp(-$hold / $tau)}]
    return [list [expr {50.0 + $left}] [expr {50.0 - $left}]]
}

# ----------------------------------------------------------------------------
# Schematic against the datasheet
# ----------------------------------------------------------------------------

test latch-1.1 {datasheet device table: 14 devices, 3.16 um nMOS, 4.62 um pMOS} -body {
    summary [datasheet_devices]
} -result {nMOS 7 3.160 pMOS 7 4.620}

test latch-1.2 {library schematic: count and summed widths agree with the datasheet} -body {
    expr {[summary [schematic_devices $library library]] eq [summary [datasheet_devices]]}
} -result 1

test latch-1.3 {library schematic: every device as in the datasheet, in order} -body {
    set differ {}
    foreach written [schematic_devices $library library] listed [datasheet_devices] {
        if {$written ne $listed} {
            lappend differ [list $written $listed]
        }
    }
    return $differ
} -result {}

test latch-1.4 {keeper = 0: the first six devices, QN in place of X} -body {
    set listed [lmap device [lrange [datasheet_devices] 0 5] {string map {" X " " QN "} $device}]
    list [summary [schematic_devices $dynamic dynamic]] [expr {[schematic_devices $dynamic dynamic] eq $listed}]
} -result {{nMOS 3 1.700 pMOS 3 2.560} 1}

test latch-1.5 {schematic ports} -body {
    lassign [write $library ports] code out
    regexp -inline -line {^\.subckt .*$} [slurp $out]
} -result {{.subckt vusa_latch_c2mos_1 D CLK QN VDD VSS}}

# ----------------------------------------------------------------------------
# Keeper validation
# ----------------------------------------------------------------------------

test latch-2.1 {latch keeps keeper 0 and 1} -body {
    list [dict get [vusa::params::complete vusa_latch_c2mos_1 {cell latch keeper 0}] keeper] \
         [dict get [vusa::params::complete vusa_latch_c2mos_1 {cell latch keeper 1}] keeper]
} -result {0 1}

test latch-2.2 {keeper 2 is refused} -body {
    vusa::params::complete vusa_latch_c2mos_1 {cell latch keeper 2}
} -returnCodes error -result {vusa: vusa_latch_c2mos_1: key keeper = {2}: legal: 0 1}

test latch-2.3 {keeper on an adder is refused} -body {
    vusa::params::complete vusa_fa_dpl_1 {cell fa style dpl keeper 1}
} -returnCodes error -result {vusa: vusa_fa_dpl_1: key keeper = {1}: only a latch has a keeper, not slice type fa}

test latch-2.4 {keeper 0 on a tap is refused} -body {
    message {vusa::params::complete vusa_tap_1 {cell tap keeper 0}}
} -match glob -result {*key keeper = {0}: only a latch has a keeper*}

test latch-2.5 {adder without the key still loads} -body {
    dict get [vusa::params::load [file join $root cells vusa_fa_dpl_1.tcl]] name
} -result vusa_fa_dpl_1

test latch-2.6 {dynamic test dict loads} -body {
    dict get [vusa::params::load $dynamic] keeper
} -result 0

# ----------------------------------------------------------------------------
# Verilog model
# ----------------------------------------------------------------------------

set model_text {`timescale 1ns/1ps

module vusa_latch_c2mos_1 (QN, D, CLK);
    output QN;
    input  D;
    input  CLK;

    reg QN;

    always @(CLK or D)
        if (CLK)
            QN = !D;
endmodule
}

set model_bench {`timescale 1ns/1ps

module bench;
    reg  D, CLK;
    wire QN;

    vusa_latch_c2mos_1 latch (.QN(QN), .D(D), .CLK(CLK));

    initial begin
        CLK = 1; D = 0; #1 $display("open D=0 QN=%b", QN);
        D = 1;          #1 $display("open D=1 QN=%b", QN);
        CLK = 0;        #1 D = 0; #1 $display("held D=0 QN=%b", QN);
        CLK = 1;        #1 $display("open D=0 QN=%b", QN);
        $finish;
    end
endmodule
}

test latch-3.1 {model text} -body {
    set out [file join $scratch vusa_latch_c2mos_1.v]
    exec $tclsh [file join $root tcl views.tcl] $library $out
    set lines [split [slurp $out] \n]
    list [string match {// vusa_latch_c2mos_1.v: generated by tcl/views.tcl from *, do not edit} [lindex $lines 0]] \
         [expr {[join [lrange $lines 1 end] \n] eq $model_text}]
} -result {1 1}

test latch-3.2 {model opens with CLK high and holds with CLK low} -body {
    set out [file join $scratch vusa_latch_c2mos_1.v]
    exec $tclsh [file join $root tcl views.tcl] $library $out
    set path [file join $scratch bench.v]
    set fh [open $path w]
    puts -nonewline $fh $model_bench
    close $fh
    set image [file join $scratch bench.vvp]
    catch {exec iverilog -Wall -o $image $path $out 2>@1} warnings
    catch {exec vvp -n $image 2>@1} output
    list $warnings [regexp -all -inline -line {^(?:open|held) .*$} $output]
} -result {{} {{open D=0 QN=1} {open D=1 QN=0} {held D=0 QN=0} {open D=0 QN=1}}}

# ----------------------------------------------------------------------------
# Retention measurement on stand-in cells
# ----------------------------------------------------------------------------

test latch-4.1 {leaky stand-in gives the hand figures (95.24 % and 4.76 %)} -body {
    set figures [retention leaky.sp]
    lassign [relaxed 200e6 1e-12] high low
    list [expr {abs([dict get $figures qn_high_pct] - $high) < 0.01}] \
         [expr {abs([dict get $figures qn_low_pct] - $low) < 0.01}]
} -result {1 1}

test latch-4.2 {hand figures of the leaky stand-in} -body {
    lmap figure [relaxed 200e6 1e-12] {format %.2f $figure}
} -result {95.24 4.76}

test latch-4.3 {stand-in just past both limits fails both} -body {
    set figures [retention past_limits.sp]
    list [format %.2f [dict get $figures qn_high_pct]] [expr {[dict get $figures qn_high_pct] >= 90}] \
         [format %.2f [dict get $figures qn_low_pct]]  [expr {[dict get $figures qn_low_pct] <= 10}]
} -result {89.84 0 10.16 0}

test latch-4.4 {stand-in just inside both limits meets both} -body {
    set figures [retention inside_limits.sp]
    list [format %.2f [dict get $figures qn_high_pct]] [expr {[dict get $figures qn_high_pct] >= 90}] \
         [format %.2f [dict get $figures qn_low_pct]]  [expr {[dict get $figures qn_low_pct] <= 10}]
} -result {90.51 1 9.49 1}

test latch-4.5 {stand-in without a QN port gives no figure} -body {
    set figures [retention no_qn.sp log]
    list $figures [regexp -nocase {error} $log]
} -result {{} 1}

test latch-4.6 {stand-in whose QN breaks down gives no figure} -body {
    set figures [retention garbled_qn.sp log]
    list $figures [regexp {Timestep too small} $log]
} -result {{} 1}

test latch-4.7 {missing stand-in file gives no figure} -body {
    set figures [retention missing.sp log]
    list $figures [regexp {Could not find include file} $log]
} -result {{} 1}

# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
