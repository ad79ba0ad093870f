# ----------------------------------------------------------------------------
# writer.tcl   Scratch folder and writer runner for view tests
# ----------------------------------------------------------------------------

# Needs tclsh, writer and suffix set by the test file that sources it

# Scratch folder, removed at the end of the test file
set fh [file tempfile scratch vusa-[file rootname [file tail $writer]]]
close $fh
file delete $scratch
file mkdir $scratch

# Writer run as the build runs it, giving exit code, output path and message
proc write {dict_path name} {
    global tclsh writer scratch suffix
    set out [file join $scratch $name$suffix]
    if {[catch {exec $tclsh $writer $dict_path $out} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code error
        }
        return [list $code $out $message]
    }
    return [list 0 $out ""]
}
