# ----------------------------------------------------------------------------
# common.tcl   Shared start and runs of the command benches
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] char common.tcl]
source [file join [file dirname $here] char deck.tcl]

# True where the bench file was run as a command, not sourced by a test
proc bench_main {script} {
    global argv0
    return [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize $script]}]
}

# Checks what signoff sets for a command bench, moves to its run folder
# with the kit's .spiceinit, and returns the corner's Liberty path
proc bench_start {bench} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$bench: $name is not set"
        }
    }
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set liberty [file normalize [file join build lib vusa_$env(SIGNOFF_CORNER).lib]]
    cd $env(SIGNOFF_DIR)
    if {![file exists .spiceinit]} {
        set fh [open .spiceinit w]
        puts -nonewline $fh [vusa::char::spiceinit]
        close $fh
    }
    return $liberty
}

# Text of a Liberty from the cell's group on, read for a bench
proc bench_cell_text {bench path cell} {
    if {![file readable $path]} {
        error "$bench: Liberty $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "$bench: $path has no cell $cell"
    }
    return [string range $text $start end]
}

# Writes a deck and runs it, returning what ngspice printed
proc bench_run {path deck} {
    set fh [open $path w]
    puts $fh $deck
    close $fh
    return [exec ngspice -b $path 2>@1]
}
