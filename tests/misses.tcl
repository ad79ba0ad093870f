# ----------------------------------------------------------------------------
# misses.tcl   Listed misses: tests that may fail, and their judge
# ----------------------------------------------------------------------------

# Needs misses_tag set by the test file that sources it, the word that
# starts every line printed

# Listed misses as a dict of test name and reason
proc read_misses {path} {
    global misses_tag
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set misses {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$misses_tag: misses line without a reason: $line"
        }
        dict set misses $name $reason
    }
    return $misses
}

# A listed miss passes only while it still misses, and prints what it got
proc judge {name got want} {
    global misses misses_tag
    if {![dict exists $misses $name]} {
        return $got
    }
    if {$got eq $want} {
        return "listed miss $name now passes"
    }
    puts "$misses_tag: listed miss $name ([dict get $misses $name]): got {$got}, wanted {$want}"
    return $want
}
