# ----------------------------------------------------------------------------
# test_views.tcl   Verilog model and datasheet writer tests
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases dicts]
set writer  [file join $root tcl views.tcl]
set tclsh   [info nameofexecutable]

set adder   [file join $root cells vusa_fa_dpl_1.tcl]
set tap     [file join $root cells vusa_tap_1.tcl]
set latch   [file join $root cells vusa_latch_c2mos_1.tcl]
set cells   [lsort [glob -directory [file join $root cells] vusa_*.tcl]]

# Coded test Liberty, whose entries tests/cases/lib/write_cases.tcl explains
set typical [file join $root tests cases lib vusa_typ_1p20V_25C.lib]
set slow    [file join $root tests cases lib vusa_slow_1p08V_125C.lib]

set suffix  .v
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

# Writer run with the given Liberty files into the scratch file, giving exit
# code, output path and message
proc generate {dict_path file args} {
    global tclsh writer scratch
    set out [file join $scratch $file]
    file delete $out
    if {[catch {exec $tclsh $writer $dict_path $out {*}$args} message options]} {
        return [list [lindex [dict get $options -errorcode] 2] $out $message]
    }
    return [list 0 $out ""]
}

# Text of a view that must write cleanly
proc view {dict_path file args} {
    lassign [generate $dict_path $file {*}$args] code out message
    if {$code != 0} {
        error "writer failed on $dict_path: $message"
    }
    return [slurp $out]
}

# Model text of a dict with the typical test Liberty
proc model {dict_path} {
    global typical
    view $dict_path [file rootname [file tail $dict_path]].v $typical
}

proc datasheet {dict_path} {
    global typical slow
    view $dict_path [file rootname [file tail $dict_path]].rst $typical $slow
}

# Copy of a test Liberty with one match of a pattern replaced, which must
# match exactly once so that no test runs on an unchanged file
proc edited {source file pattern replacement} {
    global scratch
    set text [slurp $source]
    set count [regsub -all -- $pattern $text $replacement changed]
    if {$count != 1} {
        error "pattern {$pattern} matches $count times in $source"
    }
    set path [file join $scratch $file]
    set fh [open $path w]
    puts -nonewline $fh $changed
    close $fh
    return $path
}

# Lines of the specify block
proc specify {text} {
    regexp {\n    specify\n(.*?)\n    endspecify\n} $text -> body
    lmap line [split $body \n] {string trim $line}
}

# Port directions as a sorted dict of port and direction
proc directions {text} {
    set found {}
    foreach {-> direction port} [regexp -all -inline -line {^\s*(input|output)\s+(\w+)\s*;} $text] {
        dict set found $port $direction
    }
    return [lsort -stride 2 $found]
}

# Compiler output of some Verilog files, warnings included
proc compile {image args} {
    catch {exec iverilog -Wall -o $image {*}$args 2>@1} output
    return $output
}

# Simulator lines of a bench starting with the given words
proc simulate {bench model pattern} {
    global scratch
    set path [file join $scratch timing.v]
    set fh [open $path w]
    puts -nonewline $fh $bench
    close $fh
    set image [file join $scratch timing.vvp]
    set output [compile $image -gspecify $path $model]
    set output [string trim [regsub -all -line {^.*: warning: Timing checks are not supported\.\s*$} $output ""]]
    if {$output ne ""} {
        return $output
    }
    catch {exec vvp -n $image 2>@1} output
    regexp -all -inline -line $pattern $output
}

# One row of a list-table, from the line of its first cell
proc table_row {text first} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $first"]
    if {$start < 0} {
        return {}
    }
    set row [list $first]
    foreach line [lrange $lines $start+1 end] {
        if {![regexp {^     - ?(.*)$} $line -> cell]} {
            break
        }
        lappend row $cell
    }
    return $row
}

# Checks every input vector against A + B + CI worked out in integers
set bench {`timescale 1ns/1ps

module bench;
    reg     A, B, CI;
    wire    S, CO;
    integer vector, sum, mismatches;

    vusa_fa_dpl_1 adder (.S(S), .CO(CO), .A(A), .B(B), .CI(CI));

    initial begin
        mismatches = 0;
        for (vector = 0; vector < 8; vector = vector + 1) begin
            {A, B, CI} = vector;
            #1;
            sum = A + B + CI;
            if (S !== sum % 2 || CO !== sum / 2) begin
                mismatches = mismatches + 1;
                $display("mismatch A=%b B=%b CI=%b: S=%b CO=%b", A, B, CI, S, CO);
            end
        end
        $display("vectors %0d mismatches %0d", vector, mismatches);
        $finish;
    end
endmodule
}

set fh [open [file join $scratch bench.v] w]
puts -nonewline $fh $bench
close $fh

# ----------------------------------------------------------------------------
# Adder model
# ----------------------------------------------------------------------------

test views-1.1 {first line names the generator, the dict and the Liberty} -body {
    lindex [split [model $adder] \n] 0
} -match glob -result {// vusa_fa_dpl_1.v: generated by tcl/views.tcl from *cells/vusa_fa_dpl_1.tcl and *lib/vusa_typ_1p20V_25C.lib, do not edit}

test views-1.2 {module ports} -body {
    regexp -inline -line {^module .*$} [model $adder]
} -result {{module vusa_fa_dpl_1 (S, CO, A, B, CI);}}

test views-1.3 {port directions} -body {
    directions [model $adder]
} -result {A input B input CI input CO output S output}

test views-1.4 {model and bench compile without warnings} -body {
    model $adder
    compile [file join $scratch compile.vvp] \
        [file join $scratch bench.v] [file join $scratch vusa_fa_dpl_1.v]
} -result {}

test views-1.5 {all eight input vectors give A + B + CI} -body {
    model $adder
    set image [file join $scratch bench.vvp]
    set output [compile $image [file join $scratch bench.v] [file join $scratch vusa_fa_dpl_1.v]]
    if {$output ne ""} {
        return $output
    }
    catch {exec vvp -n $image 2>@1} output
    regexp -all -inline -line {^(?:vectors|mismatch) .*$} $output
} -result {{vectors 8 mismatches 0}}

test views-1.6 {without a Liberty the model has no specify block} -body {
    lassign [write $adder vusa_fa_dpl_1] code out message
    set text [slurp $out]
    list $code [regexp {specify} $text] \
        [string match {// vusa_fa_dpl_1.v: generated by tcl/views.tcl from *vusa_fa_dpl_1.tcl, do not edit} \
            [lindex [split $text \n] 0]]
} -result {0 0 1}

# ----------------------------------------------------------------------------
# Tap model
# ----------------------------------------------------------------------------

test views-2.1 {tap module has no ports} -body {
    set text [model $tap]
    list [regexp -inline -line {^module .*$} $text] [directions $text]
} -result {{{module vusa_tap_1 ();}} {}}

test views-2.2 {tap model compiles without warnings} -body {
    model $tap
    compile [file join $scratch tap.vvp] [file join $scratch vusa_tap_1.v]
} -result {}

test views-2.3 {tap model stays empty with a Liberty} -body {
    lrange [split [model $tap] \n] 1 end
} -result {{`timescale 1ns/1ps} {} {module vusa_tap_1 ();} endmodule {}}

# ----------------------------------------------------------------------------
# Failed writes
# ----------------------------------------------------------------------------

test views-3.1 {slice type without a model leaves no output} -body {
    lassign [write [file join $cases no_model vusa_ha_1.tcl] no_model] code out message
    list $code [file exists $out] [file exists $out.tmp] $message
} -result {1 0 0 {vusa: vusa_ha_1: no Verilog model for slice type ha}}

test views-3.2 {missing dict leaves no output} -body {
    lassign [write [file join $cases missing vusa_fa_dpl_1.tcl] missing] code out message
    list $code [file exists $out] [file exists $out.tmp] [string match {vusa: vusa_fa_dpl_1: *} $message]
} -result {1 0 0 1}

test views-3.3 {wrong argument count} -body {
    set failed [catch {exec $tclsh $writer $adder} message options]
    list $failed [lindex [dict get $options -errorcode] 2] [string match usage:* $message]
} -result {1 2 1}

test views-3.4 {a datasheet needs both Liberty files} -body {
    lassign [generate $adder vusa_fa_dpl_1.rst $typical] code out message
    list $code [file exists $out] [string match usage:* $message]
} -result {2 0 1}

test views-3.5 {a model takes one Liberty at most} -body {
    lassign [generate $adder vusa_fa_dpl_1.v $typical $slow] code out message
    list $code [file exists $out] [string match usage:* $message]
} -result {2 0 1}

# ----------------------------------------------------------------------------
# Specify delays and checks
# ----------------------------------------------------------------------------

# Each delay is (cell_rise, cell_fall) of the arc's group without when, at
# row 2 (0.0966 ns) and column 2 (0.0234 pF): arc N of cell 1 gives 10N.111
# and 10N.311
test views-4.1 {adder delays are the second row and column of each default arc} -body {
    specify [model $adder]
} -result {{(A => S)   = (101.111, 101.311);} {(B => S)   = (102.111, 102.311);} {(CI => S)  = (103.111, 103.311);} {(A => CO)  = (104.111, 104.311);} {(B => CO)  = (105.111, 105.311);} {(CI => CO) = (106.111, 106.311);}}

test views-4.2 {a when group before the default group is not taken} -body {
    set text [slurp $typical]
    set cell [string first "cell (vusa_fa_dpl_1)" $text]
    set when_group [string first "\"107.110" $text $cell]
    set default_group [string first "\"101.110" $text $cell]
    list [expr {$when_group < $default_group}] [lindex [specify [model $adder]] 0]
} -result {1 {(A => S)   = (101.111, 101.311);}}

test views-4.3 {each adder reads its own cell} -body {
    lmap name {vusa_fa_srcpl_1 vusa_fa_mirror_1} {
        lindex [specify [model [file join $root cells $name.tcl]]] end
    }
} -result {{(CI => CO) = (206.111, 206.311);} {(CI => CO) = (306.111, 306.311);}}

# Setup 411.2 (fall) over 411.1 (rise), hold 412.1 (rise) over -412.2 (fall)
test views-4.4 {latch arcs and checks} -body {
    specify [model $latch]
} -result {{(D => QN)                 = (401.111, 401.311);} {(posedge CLK => (QN : D)) = (402.111, 402.311);} {$setuphold(negedge CLK, D, 411.200, 412.100);} {$width(posedge CLK, 413.100);}}

test views-4.5 {setup and hold take the larger constraint the other way round} -body {
    set library [edited $typical swapped.lib {"411\.200, } {"411.050, }]
    set library [edited $library swapped.lib {"412\.100, } {"-412.300, }]
    lindex [specify [view $latch vusa_latch_c2mos_1.v $library]] 2
} -result {$setuphold(negedge CLK, D, 411.100, -412.200);}

test views-4.6 {the point is found by its value in the table's own index} -body {
    set library [edited $typical moved.lib \
        {index_1 \("[^"]*"\);(\s*index_2 \("[^"]*"\);\s*values \( \\\s*"101\.100, )} \
        {index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 2.5074");\1}]
    lindex [specify [view $adder vusa_fa_dpl_1.v $library]] 0
} -result {(A => S)   = (101.121, 101.311);}

test views-4.7 {rise and fall delays act on the rising and falling output} -body {
    model $adder
    simulate {`timescale 1ns/1ps

module bench;
    reg  A, B, CI;
    wire S, CO;

    vusa_fa_dpl_1 adder (.S(S), .CO(CO), .A(A), .B(B), .CI(CI));

    initial begin
        {A, B, CI} = 0;
        #1000     A = 1;
        #101.110  $display("rise before S=%b", S);
        #0.002    $display("rise after S=%b", S);
        #898.888  A = 0;
        #101.310  $display("fall before S=%b", S);
        #0.002    $display("fall after S=%b", S);
        $finish;
    end
endmodule
} [file join $scratch vusa_fa_dpl_1.v] {^(?:rise|fall) .*$}
} -result {{rise before S=0} {rise after S=1} {fall before S=1} {fall after S=0}}

test views-4.8 {latch data path and clock edge path under specify} -body {
    model $latch
    simulate {`timescale 1ns/1ps

module bench;
    reg  D, CLK;
    wire QN;

    vusa_latch_c2mos_1 latch (.QN(QN), .D(D), .CLK(CLK));

    initial begin
        CLK = 1; D = 0;
        #1000     D = 1;
        #401.310  $display("data before QN=%b", QN);
        #0.002    $display("data after QN=%b", QN);
        #598.688  CLK = 0;
        #1000     D = 0;
        #1000     CLK = 1;
        #402.110  $display("clock before QN=%b", QN);
        #0.002    $display("clock after QN=%b", QN);
        $finish;
    end
endmodule
} [file join $scratch vusa_latch_c2mos_1.v] {^(?:data|clock) .*$}
} -result {{data before QN=1} {data after QN=0} {clock before QN=0} {clock after QN=1}}

# Icarus does not model timing checks and says so once for each, which
# is the only warning a model may give
test views-4.9 {every model compiles with -gspecify, warning only of timing checks} -body {
    lmap path $cells {
        set name [file rootname [file tail $path]]
        view $path $name.v $typical
        set output [compile [file join $scratch $name.vvp] -gspecify [file join $scratch $name.v]]
        list $name [regsub -all -line {^.*: warning: Timing checks are not supported\.\s*$} $output "check"]
    }
} -result {{vusa_fa_dpl_1 {}} {vusa_fa_mirror_1 {}} {vusa_fa_srcpl_1 {}} {vusa_latch_c2mos_1 {check
check}} {vusa_tap_1 {}}}

# ----------------------------------------------------------------------------
# Faulty Liberty
# ----------------------------------------------------------------------------

test views-5.1 {missing Liberty file} -body {
    set library [file join $scratch missing.lib]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [file exists $out] [file exists $out.tmp] \
        [expr {$message eq "vusa: vusa_fa_dpl_1: Liberty $library: file is missing"}]
} -result {1 0 0 1}

test views-5.2 {missing cell} -body {
    set library [edited $typical renamed.lib {cell \(vusa_fa_dpl_1\)} {cell (vusa_fa_other_1)}]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [file exists $out] [string map [list $library LIB] $message]
} -result {1 0 {vusa: vusa_fa_dpl_1: Liberty LIB: no cell group for vusa_fa_dpl_1}}

test views-5.3 {missing table} -body {
    set library [edited $typical cut.lib \
        {\n *cell_fall \(TIMING_DELAY_7x7\) \{[^\}]*"101\.300, [^\}]*\}} {}]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [file exists $out] [string map [list $library LIB] $message]
} -result {1 0 {vusa: vusa_fa_dpl_1: Liberty LIB, cell vusa_fa_dpl_1, pin S, timing of related_pin A without when, cell_fall: no table}}

test views-5.4 {garbled value} -body {
    set library [edited $typical garbled.lib { 101\.311,} { 101.3l1,}]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [file exists $out] [string map [list $library LIB] $message]
} -result {1 0 {vusa: vusa_fa_dpl_1: Liberty LIB, cell vusa_fa_dpl_1, pin S, timing of related_pin A without when, cell_fall: garbled value "101.3l1" in row 2 of values}}

test views-5.5 {garbled value in a constraint table} -body {
    set library [edited $typical garbled.lib {"411\.200, } {"411.2.0, }]
    lassign [generate $latch vusa_latch_c2mos_1.v $library] code out message
    list $code [string map [list $library LIB] $message]
} -result {1 {vusa: vusa_latch_c2mos_1: Liberty LIB, cell vusa_latch_c2mos_1, pin D, timing setup_falling of related_pin CLK, fall_constraint: garbled value "411.2.0" in row 1 of values}}

test views-5.6 {row short of an entry} -body {
    set library [edited $typical short.lib {, 101\.316"} {"}]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [string map [list $library LIB] $message]
} -result {1 {vusa: vusa_fa_dpl_1: Liberty LIB, cell vusa_fa_dpl_1, pin S, timing of related_pin A without when, cell_fall: row 2 of values has 6 entries, the index 7}}

test views-5.7 {arc with only when groups} -body {
    set library [edited $typical only_when.lib \
        {(related_pin : "B";\s*timing_sense : non_unate;\s*timing_type : combinational;)(\s*cell_rise \(TIMING_DELAY_7x7\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*values \( \\\s*"102\.100, )} \
        "\\1\n        when : \"A\";\\2"]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [string map [list $library LIB] $message]
} -result {1 {vusa: vusa_fa_dpl_1: Liberty LIB, cell vusa_fa_dpl_1, pin S: no timing group without when of related_pin B and timing_type combinational}}

test views-5.8 {index without the stated point} -body {
    set library [edited $typical off_point.lib \
        {index_2 \("0\.001, 0\.0234, ([^"]*)"\);(\s*values \( \\\s*"101\.100, )} \
        {index_2 ("0.001, 0.0235, \1");\2}]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [string map [list $library LIB] $message]
} -result {1 {vusa: vusa_fa_dpl_1: Liberty LIB, cell vusa_fa_dpl_1, pin S, timing of related_pin A without when, cell_rise: index_2 (total_output_net_capacitance) has no point 0.0234}}

test views-5.9 {time unit other than 1 ns} -body {
    set library [edited $typical unit.lib {time_unit : "1ns";} {time_unit : "1ps";}]
    lassign [generate $adder vusa_fa_dpl_1.v $library] code out message
    list $code [string map [list $library LIB] $message]
} -result {1 {vusa: vusa_fa_dpl_1: Liberty LIB, library (vusa_typ_1p20V_25C): time_unit is "1ps", expected "1ns"}}

test views-5.10 {garbled group structure names the line and the groups} -body {
    set library [edited $typical broken.lib {timing_type : hold_falling;} {timing_type hold_falling;}]
    lassign [generate $latch vusa_latch_c2mos_1.v $library] code out message
    list $code [regexp {^vusa: vusa_latch_c2mos_1: Liberty .*: garbled at line (\d+) in library \(vusa_typ_1p20V_25C\) cell \(vusa_latch_c2mos_1\) pin \(D\) timing \(\): expected : or \( after timing_type$} $message]
} -result {1 1}

test views-5.11 {datasheet fails on a cell missing from the slow Liberty} -body {
    set library [edited $slow renamed.lib {cell \(vusa_latch_c2mos_1\)} {cell (vusa_latch_other_1)}]
    lassign [generate $latch vusa_latch_c2mos_1.rst $typical $library] code out message
    list $code [file exists $out] [string map [list $library LIB] $message]
} -result {1 0 {vusa: vusa_latch_c2mos_1: Liberty LIB: no cell group for vusa_latch_c2mos_1}}

# ----------------------------------------------------------------------------
# Datasheets
# ----------------------------------------------------------------------------

test views-6.1 {first line is a comment naming the generator and its sources} -body {
    lindex [split [datasheet $adder] \n] 0
} -match glob -result {.. vusa_fa_dpl_1.rst: generated by tcl/views.tcl from *cells/vusa_fa_dpl_1.tcl, *lib/vusa_typ_1p20V_25C.lib and *lib/vusa_slow_1p08V_125C.lib, do not edit}

test views-6.2 {width in sites is the area over 0.48 x 3.78 um} -body {
    lmap path $cells {
        regexp -inline {\d+ sites of 0\.48 x 3\.78 um \([0-9.]+ um wide\)} [regsub -all {\s+} [datasheet $path] " "]
    }
} -result {{{48 sites of 0.48 x 3.78 um (23.04 um wide)}} {{27 sites of 0.48 x 3.78 um (12.96 um wide)}} {{43 sites of 0.48 x 3.78 um (20.64 um wide)}} {{17 sites of 0.48 x 3.78 um (8.16 um wide)}} {{3 sites of 0.48 x 3.78 um (1.44 um wide)}}}

test views-6.3 {delay of A to S at both corners, in ps} -body {
    table_row [datasheet $adder] "A to S"
} -result {{A to S} 101111.0 101311.0 1101111.0 1101311.0}

test views-6.4 {stated point is written} -body {
    set text [regsub -all {\s+} [datasheet $latch] " "]
    list [regexp {input transition of 0\.0966 ns and a load of 0\.0234 pF} $text] \
         [regexp {transition of 0\.0186 ns on both pins} $text]
} -result {1 1}

# At the slow corner both hold constraints are negative, and the larger is
# rise (-1412.100 ns)
test views-6.5 {latch timing checks at both corners} -body {
    set text [datasheet $latch]
    list [table_row $text "setup, D before CLK falling"] [table_row $text "hold, D after CLK falling"] \
         [table_row $text "pulse width, CLK high"] [table_row $text "CLK rising to QN"]
} -result {{{setup, D before CLK falling} 411200.0 1411200.0} {{hold, D after CLK falling} 412100.0 -1412100.0} {{pulse width, CLK high} 413100.0 1413100.0} {{CLK rising to QN} 402111.0 402311.0 1402111.0 1402311.0}}

test views-6.6 {pin capacitance and leakage at both corners} -body {
    set text [datasheet $adder]
    set pins [string range $text [string first "2. Pins" $text] end]
    list [table_row $pins A] [table_row $pins CO] [table_row $text "typ (pW)"] \
         [lrange [split $text \n] end-2 end-1]
} -result {{A input 0.00111 0.00211} {CO output {} {}} {{typ (pW)} {slow (pW)}} {{   * - 100.5} {     - 1100.5}}}

test views-6.7 {numbered sections} -body {
    lmap path [list $adder $latch $tap] {
        regexp -all -inline -line {^\d+\. .*$} [datasheet $path]
    }
} -result {{{1. Function} {2. Pins} {3. Area} {4. Delays} {5. Leakage}} {{1. Function} {2. Pins} {3. Area} {4. Delays} {5. Timing Checks} {6. Leakage}} {{1. Function} {2. Pins} {3. Area} {4. Leakage}}}

test views-6.8 {area off the site grid fails} -body {
    set typical_area [edited $typical area.lib {area : 87\.0912;} {area : 87.5;}]
    set slow_area [edited $slow slow_area.lib {area : 87\.0912;} {area : 87.5;}]
    lassign [generate $adder vusa_fa_dpl_1.rst $typical_area $slow_area] code out message
    list $code [string map [list $typical_area LIB] $message]
} -result {1 {vusa: vusa_fa_dpl_1: Liberty LIB, cell vusa_fa_dpl_1: area 87.5 um2 is 48.225 sites, not a whole number}}

test views-6.9 {areas that differ between the corners fail} -body {
    set slow_area [edited $slow slow_area.lib {area : 87\.0912;} {area : 88.9056;}]
    lassign [generate $adder vusa_fa_dpl_1.rst $typical $slow_area] code out message
    list $code [string match "*: area 88.9056 differs from the 87.0912 of *" $message]
} -result {1 1}

# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
