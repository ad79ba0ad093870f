# ----------------------------------------------------------------------------
# fa.tcl   Layout of the alternative-structure full adder
# ----------------------------------------------------------------------------

namespace eval vusa::fa {
    variable complement {0.50 0.74}
    variable output     {0.74 1.12}
}

# One column group: gate net, nMOS {left right width}, pMOS {left right
# width}, and the dict key that sets the widths
proc vusa::fa::group {gate n p {key ""}} {
    set group [dict create gate $gate key $key]
    if {[llength $n]} { dict set group n $n }
    if {[llength $p]} { dict set group p $p }
    return $group
}

proc vusa::fa::layout {d} {
    variable complement
    variable output
    if {[dict get $d style] ne "dpl" || ![dict get $d buffered] || [dict get $d inputs] ne "single"} {
        return -code error "vusa: [dict get $d name]: only the buffered single-rail DPL adder is drawn so far"
    }
    lassign [dict get $d w_xor]   xn xp
    lassign [dict get $d w_andor] an ap
    lassign [dict get $d w_mux]   mn mp
    lassign $complement cn cp
    set drive [dict get $d drive]
    set on [expr {$drive * [lindex $output 0]}]
    set op [expr {$drive * [lindex $output 1]}]

    # Sum half: output and carry-in inverters, sum multiplexer, XOR/XNOR
    # with its own input complements
    set sum [list \
        [group SN    [list S     VSS   $on] [list S     VDD   $op] drive] \
        [group CI    [list VSS   CI_N  $cn] [list VDD   CI_N  $cp]] \
        [group CI    [list X     SN    $mn] [list XN    SN    $mp] w_mux] \
        [group CI_N  [list SN    XN    $mn] [list SN    X     $mp] w_mux] \
        [group B_N   [list XN    A_N   $xn] [list X     A_N   $xp] w_xor] \
        [group A     [list A_N   VSS   $cn] [list A_N   VDD   $cp]] \
        [group B     [list VSS   B_N   $cn] [list VDD   B_N   $cp]] \
        [group A     [list B_N   X     $xn] [list B_N   XN    $xp] w_xor] \
        [group A_N   [list X     B     $xn] [list XN    B     $xp] w_xor] \
        [group B     [list XN    A     $xn] [list X     A     $xp] w_xor]]

    # Carry half: its own input complements, NAND/NOR, carry multiplexer
    # with its own carry-in complement, output inverter
    set carry [list \
        [group A     [list A_N2  VSS   $cn] [list A_N2  VDD   $cp]] \
        [group B     [list VSS   B_N2  $cn] [list VDD   B_N2  $cp]] \
        [group A     [list B_N2  ND    $an] [list A_N2  ND    $ap] w_andor] \
        [group B     [list ND    A_N2  $an] [list ND    B_N2  $ap] w_andor] \
        [group A     [list A_N2  NR    $an] [list B_N2  NR    $ap] w_andor] \
        [group B     [list NR    B_N2  $an] [list NR    A_N2  $ap] w_andor] \
        [group CI    [list NR    CON   $mn] [list ND    CON   $mp] w_mux] \
        [group CI_N2 [list CON   ND    $mn] [list CON   NR    $mp] w_mux] \
        [group CI    [list CI_N2 VSS   $cn] [list CI_N2 VDD   $cp]] \
        [group CON   [list VSS   CO    $on] [list VDD   CO    $op] drive]]

    set groups {}
    foreach part {0 1} list [list $sum $carry] {
        foreach group $list {
            lappend groups [dict replace $group part $part]
        }
    }

    return [vusa::slice::build [dict get $d name] $groups {A B CI S CO}]
}
