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
