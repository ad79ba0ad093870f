# ----------------------------------------------------------------------------
# all.tcl   Runs every test file and totals the results
# ----------------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
set tclsh  [info nameofexecutable]
set passed 0
set failed 0

# Each file runs in its own tclsh, so one file's namespaces and globals
# cannot leak into the next, and arguments such as -match pass through.
foreach path [lsort [glob -nocomplain -directory $folder test_*.tcl]] {
    set name [file tail $path]
    catch {exec $tclsh $path {*}$argv 2>@1} output
    puts $output

    set summary {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)\s*$}
    if {[regexp -line $summary $output -> total pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "$name: ended without a summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
