# ----------------------------------------------------------------------------
# test_adder_map.tcl   Adder map through the synthesis steps, checked in Icarus
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases adder_map]
set map     [file join $root blocks demo adder_map.v]
set model   [file join $root views verilog vusa_fa_mirror_1.v]
set library [file join $root views lib vusa_typ_1p20V_25C.lib]

foreach {name value} {PDK_ROOT /opt/pdk FLOW_HOME /opt/orfs/flow} {
    if {![info exists env($name)]} {
        set env($name) $value
    }
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set scripts  [file join $env(FLOW_HOME) scripts]
set kit_lib  [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_v    [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

# Kit cells that the platform keeps out of synthesis
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

# Operation arguments of synth, as the flow passes them when
# SYNTH_OPERATIONS_ARGS is unset, and as the demo block sets them
set operations [dict create \
    default [list -extra-map [file join $env(FLOW_HOME) platforms common lcu_kogge_stone.v]] \
    block   [list -extra-map [file join $root blocks demo lcu_ripple.v]]]

# Port widths of each case, inputs in the order they fill the test vector
set designs {
    add4   {inputs {a 4 b 4 ci 1}  outputs {s 4 co 1}}
    add8   {inputs {a 8 b 8 ci 1}  outputs {s 8 co 1}}
    sub8   {inputs {a 8 b 8}       outputs {d 9}}
    add5x3 {inputs {a 5 b 3}       outputs {s 6}}
    add6t  {inputs {a 6 b 6}       outputs {s 6}}
}

# Scratch folder, removed at the end of the file
set fh [file tempfile scratch vusa-adder-map]
close $fh
file delete $scratch
file mkdir $scratch

# Driver and load of the platform's abc constraints
set fh [open [file join $scratch abc.constr] w]
puts $fh "set_driving_cell sg13g2_buf_4\nset_load 6.0"
close $fh

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

set misses_tag adder_map
source [file join $root tests misses.tcl]
set misses [read_misses [file join $cases misses]]

# Yosys run alone, giving exit code and log. It runs on one thread, so that
# the order in which abc's jobs finish cannot change the netlist.
proc run_yosys {script log} {
    set code [catch {exec env YOSYS_MAX_THREADS=1 yosys -q -l $log -s $script 2>@1} output]
    set text ""
    if {[file exists $log]} {
        set text [slurp $log]
    }
    return [list $code "$output\n$text"]
}

# Synthesis of one case by the flow's steps, with the Vusa Liberty read
# beside the kit's and kept from abc. The flow's renames -wire is left out,
# because this Yosys has no such command and it changes names only.
proc synthesise {run design top adders {setting default}} {
    global scratch kit_lib library platform scripts dont_use operations
    set folder [file join $scratch $run]
    file mkdir $folder
    set netlist [file join $folder netlist.v]
    set arguments [dict get $operations $setting]
    set excluded [concat $dont_use vusa_*]

    set script [join [list \
        "read_liberty -overwrite -setattr liberty_cell -lib $kit_lib $library" \
        "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $kit_lib $library" \
        "read_verilog -defer -sv $design" \
        "hierarchy -check -top $top" \
        "opt_clean -purge" \
        "" \
        "hierarchy -check -top $top" \
        "synth -flatten -top $top -run :fine $arguments" \
        "synth -top $top -run fine: $arguments" \
        "chformal -remove" \
        "delete t:\$print" \
        "opt -purge" \
        "" \
        "extract_fa" \
        "techmap -map $adders" \
        "techmap" \
        "opt -fast -purge" \
        "" \
        "techmap -map [file join $platform cells_latch.v]" \
        "dfflibmap -liberty $kit_lib [join [lmap cell $dont_use {list -dont_use $cell}]]" \
        "opt" \
        "setundef -zero" \
        "abc -script [file join $scripts abc_speed.script] -liberty $kit_lib -liberty $library\
            [join [lmap cell $excluded {list -dont_use $cell}]] -constr [file join $scratch abc.constr]" \
        "splitnets" \
        "opt_clean -purge" \
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
        "insbuf -buf sg13g2_buf_1 A X" \
        "check -assert -mapped" \
        "" \
        "rename $top ${top}_mapped" \
        "write_verilog -noattr -nohex -nodec $netlist"] \n]

    lassign [run_yosys [spill [file join $folder flow.ys] $script] [file join $folder yosys.log]] code log
    return [dict create code $code log $log netlist $netlist]
}

# Instance count of every cell type in a written netlist
proc cells {netlist} {
    set counts {}
    foreach {-> cell} [regexp -all -inline -line {^[ \t]*((?:sg13g2|vusa)_\w+)[ \t]+\S+[ \t]*\($} [slurp $netlist]] {
        dict incr counts $cell
    }
    return $counts
}

proc count {counts pattern} {
    set total 0
    dict for {cell number} $counts {
        if {[string match $pattern $cell]} {
            incr total $number
        }
    }
    return $total
}

# Testbench driving the RTL and the mapped netlist with every input vector
# and comparing every output, ending with one count line
proc bench {top ports} {
    set width 0
    set connections {}
    foreach {name bits} [dict get $ports inputs] {
        lappend connections ".$name\(vector\[[expr {$width + $bits - 1}]:$width\])"
        incr width $bits
    }
    set declarations ""
    set expected {}
    set mapped {}
    foreach {name bits} [dict get $ports outputs] {
        append declarations "    wire \[[expr {$bits - 1}]:0\] expected_$name, mapped_$name;\n"
        lappend expected expected_$name
        lappend mapped mapped_$name
    }
    set golden [concat $connections [lmap {name bits} [dict get $ports outputs] {string cat ".$name\(expected_$name)"}]]
    set gates  [concat $connections [lmap {name bits} [dict get $ports outputs] {string cat ".$name\(mapped_$name)"}]]

    return [string map [list \
        @WIDTH@ $width @TOP_BIT@ [expr {$width - 1}] @DECLARATIONS@ $declarations @TOP@ $top \
        @GOLDEN@ [join $golden ", "] @GATES@ [join $gates ", "] \
        @EXPECTED@ [join $expected ", "] @MAPPED@ [join $mapped ", "]] {`timescale 1ns/1ps
module bench;
    reg  [@TOP_BIT@:0] vector;
    integer trial, mismatches;
@DECLARATIONS@
    @TOP@        golden (@GOLDEN@);
    @TOP@_mapped gates  (@GATES@);

    initial begin
        mismatches = 0;
        for (trial = 0; trial < (1 << @WIDTH@); trial = trial + 1) begin
            vector = trial;
            #10;
            if ({@MAPPED@} !== {@EXPECTED@}) begin
                if (mismatches < 4)
                    $display("mismatch at %h: got %b, expected %b", vector, {@MAPPED@}, {@EXPECTED@});
                mismatches = mismatches + 1;
            end
        end
        $display("checked %0d vectors, %0d mismatches", trial, mismatches);
        $finish;
    end
endmodule
}]
}

# Exhaustive Icarus comparison of a mapped netlist against its RTL, giving
# the vector and mismatch counts
proc compare {run design top netlist} {
    global scratch designs model kit_v
    set folder [file join $scratch $run]
    set path [spill [file join $folder bench.v] [bench $top [dict get $designs $top]]]
    set image [file join $folder bench.vvp]
    if {[catch {exec iverilog -o $image $path $design $netlist $model \
            [file join $kit_v sg13g2_udp.v] [file join $kit_v sg13g2_stdcell.v] 2>@1} output]} {
        error "adder_map: $run does not compile: $output"
    }
    catch {exec vvp -n $image 2>@1} output
    if {![regexp -line {^checked (\d+) vectors, (\d+) mismatches$} $output -> checked mismatches]} {
        error "adder_map: $run printed no final count: $output"
    }
    return [list $checked $mismatches]
}

# Flow run of one case that must succeed, giving its cell counts
proc mapped {run top {setting default} {adders ""}} {
    global cases map
    if {$adders eq ""} {
        set adders $map
    }
    set result [synthesise $run [file join $cases $top.v] $top $adders $setting]
    if {[dict get $result code] != 0} {
        error "adder_map: flow failed on $run: [dict get $result log]"
    }
    set counts [cells [dict get $result netlist]]
    puts "adder_map: $run: [count $counts vusa_fa_mirror_1] vusa_fa_mirror_1, [count $counts sg13g2_*] kit cells"
    return [dict get $result netlist]
}

# ----------------------------------------------------------------------------
# Map on $fa cells
# ----------------------------------------------------------------------------

# Proof that a mapped $fa of eight bits equals the $fa itself
proc prove {run adders} {
    global scratch cases model
    set folder [file join $scratch $run]
    file mkdir $folder
    set netlist [file join $folder netlist.v]
    set script [join [list \
        "read_rtlil [file join $cases fa_cells.il]" \
        "read_verilog $model" \
        "copy fa_cells gold" \
        "techmap -map $adders fa_cells" \
        "write_verilog -noattr -selected $netlist" \
        "flatten" \
        "techmap" \
        "miter -equiv -flatten -make_assert gold fa_cells miter" \
        "sat -verify -prove-asserts miter"] \n]
    lassign [run_yosys [spill [file join $folder prove.ys] $script] [file join $folder yosys.log]] code log
    set slices 0
    if {[file exists $netlist]} {
        set slices [count [cells $netlist] vusa_fa_mirror_1]
    }
    list [expr {$code == 0 && [regexp {SAT proof finished - no model found: SUCCESS!} $log]}] $slices
}

test adder-1.1 {eight-bit $fa: slices on the free bits only, proved equal} -body {
    prove fa_cells $map
} -result {1 2}

test adder-1.2 {swapped map fails the same proof} -body {
    prove fa_swapped [file join $cases swapped_map.v]
} -result {0 8}

# ----------------------------------------------------------------------------
# Adders with carry in
# ----------------------------------------------------------------------------

foreach {top bits vectors} {add4 4 512 add8 8 131072} {
    foreach setting {default block} {
        set run $top.$setting
        set netlists($run) ""

        test adder-2.$top.$setting.1 "$top, $setting: $bits slices, no kit xor2 or xnor2" -body {
            set netlists($run) [mapped $run $top $setting]
            set counts [cells $netlists($run)]
            set got [list slices [count $counts vusa_fa_mirror_1] xor [count $counts sg13g2_x*or2_*]]
            judge adder-2.$top.$setting.1 $got [list slices $bits xor 0]
        } -result [list slices $bits xor 0]

        test adder-2.$top.$setting.2 "$top, $setting: equal to the RTL over every input" -body {
            compare $run [file join $cases $top.v] $top $netlists($run)
        } -result [list $vectors 0]
    }
}

# ----------------------------------------------------------------------------
# Other carry chains
# ----------------------------------------------------------------------------

foreach {top vectors} {sub8 65536 add5x3 256 add6t 4096} {
    foreach setting {default block} {
        set run $top.$setting
        test adder-3.$top.$setting "$top, $setting: equal to the RTL over every input" -body {
            compare $run [file join $cases $top.v] $top [mapped $run $top $setting]
        } -result [list $vectors 0]
    }
}

# ----------------------------------------------------------------------------
# Broken maps
# ----------------------------------------------------------------------------

# Exit code of a flow run with a broken map, and whether an error line
# names the map
proc refused {run adders} {
    global cases
    set result [synthesise $run [file join $cases add4.v] add4 $adders]
    set named 0
    foreach line [split [dict get $result log] \n] {
        if {[string match *ERROR* $line] && [string match *[file tail $adders]* $line]} {
            set named 1
        }
    }
    list [expr {[dict get $result code] != 0}] $named
}

test adder-4.1 {missing map file fails the flow} -body {
    refused missing [file join $cases missing_map.v]
} -result {1 1}

test adder-4.2 {garbled map file fails the flow} -body {
    refused garbled [file join $cases garbled_map.v]
} -result {1 1}

test adder-4.3 {swapped sum and carry is caught by the comparison} -body {
    set netlist [mapped swapped add8 default [file join $cases swapped_map.v]]
    lassign [compare swapped [file join $cases add8.v] add8 $netlist] checked mismatches
    list $checked [expr {$mismatches > 0}]
} -result {131072 1}

file delete -force $scratch
cleanupTests
