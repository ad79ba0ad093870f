# ----------------------------------------------------------------------------
# latch.tcl   Layout of the C2MOS latch
# ----------------------------------------------------------------------------

namespace eval vusa::latch {
    # Widths {Wn Wp} in um, each device of a stack at the width given
    variable clock   {0.42 0.64}
    variable input   {0.64 0.96}
    variable storage {0.42 0.64}
    variable keeper  {0.15 0.15}
    variable output  {0.74 1.12}
}

# One column of a gate net with an nMOS and a pMOS, each {left right
# width} or empty
proc vusa::latch::group {gate n p} {
    set group [dict create gate $gate key ""]
    if {[llength $n]} { dict set group n $n }
    if {[llength $p]} { dict set group p $p }
    return $group
}

# ----------------------------------------------------------------------------
# Column orders
# ----------------------------------------------------------------------------

# Clock devices pair crosswise, the input nMOS with the clock inverter's
# pMOS and the keeper's pMOS with the inverter's nMOS. The two CLKN devices
# take a column each with one band left empty, which costs no width, so
# the only break that widens the row lies between the stacks and the
# storage inverter.
proc vusa::latch::static {d} {
    variable clock
    variable input
    variable storage
    variable keeper
    variable output
    lassign $clock   cn cp
    lassign $input   in ip
    lassign $storage sn sp
    lassign $keeper  kn kp
    set drive [dict get $d drive]
    set on [expr {$drive * [lindex $output 0]}]
    set op [expr {$drive * [lindex $output 1]}]

    return [list \
        [group CLK  [list CLKN  VSS   $cn] [list KP    X     $kp]] \
        [group CLKN {}                     [list X     DP    $ip]] \
        [group D    [list DN    VSS   $in] [list DP    VDD   $ip]] \
        [group Y    [list VSS   KN    $kn] [list VDD   KP    $kp]] \
        [group CLKN [list KN    X     $kn] {}] \
        [group CLK  [list X     DN    $in] [list VDD   CLKN  $cp]] \
        [group X    [list Y     VSS   $sn] [list Y     VDD   $sp]] \
        [group Y    [list VSS   QN    $on] [list VDD   QN    $op]]]
}

# The paper's dynamic latch, QN storing. The clock inverter is a part of
# its own, so that the CLK pin sits in the gap. Drawn as one part of 8
# sites, the three pins found no free track crossings.
proc vusa::latch::dynamic {d} {
    variable clock
    variable input
    lassign $clock cn cp
    lassign $input in ip

    set clock_part [group CLK  [list VSS   CLKN  $cn] [list VDD   CLKN  $cp]]
    set stage [list \
        [group CLKN {}                     [list QN    DP    $ip]] \
        [group D    [list VSS   DN    $in] [list DP    VDD   $ip]] \
        [group CLK  [list DN    QN    $in] {}]]
    return [concat [list [dict replace $clock_part part 0]] \
        [lmap column $stage {dict replace $column part 1}]]
}

proc vusa::latch::layout {d} {
    set groups [expr {[dict get $d keeper] ? [static $d] : [dynamic $d]}]
    return [vusa::slice::build [dict get $d name] $groups {D CLK QN}]
}
