# ----------------------------------------------------------------------------
# bench_helpers.tcl   Scratch folder and runs for the bench tests
# ----------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set fh [file tempfile scratch vusa-bench]
close $fh
file delete $scratch
file mkdir $scratch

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

# Times of a PWL source of a deck, in ns, and its levels
proc pwl_points {text source} {
    regexp -line "^$source \\S+ 0 pwl\\((\[^)\]*)\\)" $text -> body
    set points {}
    foreach {time level} $body {
        lappend points [expr {[string trimright $time n] + 0.0}] $level
    }
    return $points
}

# Times at which a PWL list crosses half of vdd going the given way
proc crossings {points vdd way} {
    set half [expr {$vdd / 2.0}]
    set times {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {($way eq "fall" && $v0 > $half && $v1 <= $half)
                || ($way eq "rise" && $v0 < $half && $v1 >= $half)} {
            lappend times [expr {$t0 + ($half - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $times
}

# Empty subcircuit of the latch under the scratch folder, for deck text
proc stand_in_netlist {} {
    global scratch cell
    set path [file join $scratch latch.spice]
    write_text $path ".subckt $cell D CLK QN VDD VSS\n.ends\n"
    return $path
}

# Rows of a constraint table of the latch's D group of a timing type,
# read straight from the Liberty text
proc rows_of {path type edge} {
    global cell
    set text [slurp $path]
    set group [string first "timing_type : $type;" $text [string first "cell ($cell)" $text]]
    set values [string first "values (" $text [string first "${edge}_constraint (" $text $group]]
    set body [string range $text $values [string first ");" $text $values]]
    return [lmap {-> row} [regexp -all -inline {"([^"]*)"} $body] {split [string map {" " ""} $row] ,}]
}

# A run folder under the scratch folder with the kit's .spiceinit and a
# header of the kit's models at a process and temperature. Returns the
# header's path.
proc model_folder {name process temp} {
    global scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] [vusa::char::spiceinit]
    set header [file join $folder header.spice]
    write_text $header ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models\
        cornerMOSlv.lib] mos_$process\n.temp $temp\n"
    return $header
}

# Runs deck.sp of a folder with one thread, returning what ngspice printed
proc run_folder {folder deck} {
    write_text [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log
    } finally {
        cd $here
    }
    return $log
}

# A bench run as a command without signoff's settings, or for a corner
# without a Liberty below the scratch folder, as {exit code, first line}
proc bench_command {bench case} {
    global root scratch
    set command [list [info nameofexecutable] [file join $root benches $bench.tcl]]
    set here [pwd]
    cd $scratch
    try {
        if {$case eq "unset"} {
            set code [catch {exec env -u SIGNOFF_CORNER -u SIGNOFF_VDD -u SIGNOFF_HEADER \
                -u SIGNOFF_NETLIST -u SIGNOFF_DIR {*}$command 2>@1} output]
        } else {
            set code [catch {exec env SIGNOFF_CORNER=nokit SIGNOFF_VDD=1.2 SIGNOFF_HEADER=header.spice \
                SIGNOFF_NETLIST=cell.spice SIGNOFF_DIR=$scratch {*}$command 2>@1} output]
        }
    } finally {
        cd $here
    }
    return [list $code [lindex [split $output \n] 0]]
}

# High or low QN after the bench's deck runs on the library schematic
# at the typical corner, D offset ns from the closing edge as the bench
# takes it
proc schematic_level {name offset edge} {
    global cell root
    set header [model_folder $name tt 25]
    set log [run_folder [file dirname $header] [deck 1.2 $header \
        [file join $root views spice $cell.spice] $cell $offset $edge 0.0186 0.0186 0.001]]
    if {![regexp -line {^qn_end\s*=\s*(\S+)} $log -> level]} {
        error "no QN level in $name"
    }
    return [expr {$level > 0.6 ? "high" : "low"}]
}
