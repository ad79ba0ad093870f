# ----------------------------------------------------------------------------
# fa.tcl   Layout of the full adders
# ----------------------------------------------------------------------------

namespace eval vusa::fa {
    variable complement {0.50 0.74}
    variable output     {0.74 1.12}
}

source [file join [file dirname [info script]] fa_mirror.tcl]

# One column group: gate net, nMOS {left right width}, pMOS {left right
# width}, and the dict key that sets the widths
proc vusa::fa::group {gate n p {key ""}} {
    set group [dict create gate $gate key $key]
    if {[llength $n]} { dict set group n $n }
    if {[llength $p]} { dict set group p $p }
    return $group
}

# A column whose nMOS and pMOS take different gate nets
proc vusa::fa::split_gate {ngate n pgate p key} {
    return [dict create gate $ngate pgate $pgate key $key n $n p $p]
}

# Output inverter of the dict's drive, its output on the given side
proc vusa::fa::buffer {d in out {side right}} {
    variable output
    set drive [dict get $d drive]
    set on [expr {$drive * [lindex $output 0]}]
    set op [expr {$drive * [lindex $output 1]}]
    if {$side eq "left"} {
        return [group $in [list $out VSS $on] [list $out VDD $op] drive]
    }
    return [group $in [list VSS $out $on] [list VDD $out $op] drive]
}

# Complement inverter, its output on the given side
proc vusa::fa::complement {in out {side right}} {
    variable complement
    lassign $complement cn cp
    if {$side eq "left"} {
        return [group $in [list $out VSS $cn] [list $out VDD $cp]]
    }
    return [group $in [list VSS $out $cn] [list VDD $out $cp]]
}

# ----------------------------------------------------------------------------
# Blocks shared by the alternative-structure styles
# ----------------------------------------------------------------------------

# Sum output inverter, carry-in complement and sum multiplexer: CI selects
# X, CI_N selects XN
proc vusa::fa::sum_front {d} {
    lassign [dict get $d w_mux] mn mp
    return [list \
        [buffer $d SN S left] \
        [complement CI CI_N] \
        [group CI    [list X     SN    $mn] [list XN    SN    $mp] w_mux] \
        [group CI_N  [list SN    XN    $mn] [list SN    X     $mp] w_mux]]
}

# Carry half: pass-transistor NAND and NOR, carry multiplexer and output
# inverter. The half makes its own complements of the inputs listed in
# own, named with the suffix 2, and takes the others' from the sum half.
proc vusa::fa::carry_half {d own} {
    lassign [dict get $d w_andor] an ap
    lassign [dict get $d w_mux]   mn mp
    foreach input {A B CI} {
        set complement_of($input) [expr {$input in $own ? "${input}_N2" : "${input}_N"}]
    }
    set a_n  $complement_of(A)
    set b_n  $complement_of(B)
    set ci_n $complement_of(CI)

    set front {}
    if {"A" in $own} {
        lappend front [complement A $a_n left]
    }
    if {"B" in $own} {
        lappend front [complement B $b_n]
    }
    set back [list \
        [group A     [list $b_n  ND    $an] [list $a_n  ND    $ap] w_andor] \
        [group B     [list ND    $a_n  $an] [list ND    $b_n  $ap] w_andor] \
        [group A     [list $a_n  NR    $an] [list $b_n  NR    $ap] w_andor] \
        [group B     [list NR    $b_n  $an] [list NR    $a_n  $ap] w_andor] \
        [group CI    [list NR    CON   $mn] [list ND    CON   $mp] w_mux] \
        [group $ci_n [list CON   ND    $mn] [list CON   NR    $mp] w_mux]]
    if {"CI" in $own} {
        lappend back [complement CI $ci_n left]
    }
    lappend back [buffer $d CON CO]
    return [concat $front $back]
}

# ----------------------------------------------------------------------------
# Styles
# ----------------------------------------------------------------------------

# DPL: XOR and XNOR each from two pass pairs, a set of complements in
# each half
proc vusa::fa::dpl {d} {
    lassign [dict get $d w_xor] xn xp
    set sum [concat [sum_front $d] [list \
        [group B_N   [list XN    A_N   $xn] [list X     A_N   $xp] w_xor] \
        [complement A A_N left] \
        [complement B B_N] \
        [group A     [list B_N   X     $xn] [list B_N   XN    $xp] w_xor] \
        [group A_N   [list X     B     $xn] [list XN    B     $xp] w_xor] \
        [group B     [list XN    A     $xn] [list X     A     $xp] w_xor]]]
    return [list $sum [carry_half $d {A B CI}]]
}

# SR-CPL: XOR and XNOR from four nMOS passes, restored to full swing by a
# cross-coupled pMOS pair. Where the fingers fit the pads and split is
# set, the pMOS pair stands over two of the passes on split gates, folded
# as mirrored pairs; otherwise it takes columns of its own. The carry half
# takes A_N and B_N from the sum half and makes its own CI_N2, because the
# slice with one CI_N for both halves does not route.
proc vusa::fa::srcpl {d {split 1}} {
    lassign [dict get $d w_xor] xn xp
    lassign [vusa::params::split $d w_xor n] nfingers nfinger
    lassign [vusa::params::split $d w_xor p] pfingers pfinger
    if {$split && $nfingers == $pfingers && [vusa::columns::split_fits $nfinger $pfinger]} {
        set xor [list \
            [split_gate B   [list XN A $xn] XN [list X   VDD $xp] w_xor] \
            [split_gate B_N [list A  X $xn] X  [list VDD XN  $xp] w_xor] \
            [group B     [list X     A_N   $xn] {} w_xor] \
            [group B_N   [list A_N   XN    $xn] {} w_xor]]
    } else {
        set xor [list \
            [group XN    {} [list X     VDD   $xp] w_xor] \
            [group X     {} [list VDD   XN    $xp] w_xor] \
            [group B_N   [list A_N   XN    $xn] {} w_xor] \
            [group B     [list XN    A     $xn] {} w_xor] \
            [group B_N   [list A     X     $xn] {} w_xor] \
            [group B     [list X     A_N   $xn] {} w_xor]]
    }
    set sum [concat [sum_front $d] $xor [list [complement A A_N left] [complement B B_N]]]
    return [list $sum [carry_half $d CI]]
}

proc vusa::fa::layout {d} {
    set name [dict get $d name]
    if {![dict get $d buffered] || [dict get $d inputs] ne "single"} {
        return -code error "vusa: $name: only buffered single-rail adders are drawn so far"
    }
    set style [dict get $d style]
    if {$style eq "mirror"} {
        return [vusa::slice::build $name [mirror $d] {A B CI S CO}]
    }
    set failed [catch {vusa::slice::build $name [parts [$style $d]] {A B CI S CO}} result options]
    if {!$failed} {
        return $result
    }

    # No order leaves room for the split pads beside wide fingers, so the
    # restoring pair takes columns of its own
    if {$style ne "srcpl" || [dict get $options -errorcode] ne "VUSA_PLACE"} {
        return -options $options $result
    }
    return [vusa::slice::build $name [parts [srcpl $d 0]] {A B CI S CO}]
}

# Column groups of the two halves, numbered as parts
proc vusa::fa::parts {halves} {
    set groups {}
    foreach part {0 1} list $halves {
        foreach group $list {
            lappend groups [dict replace $group part $part]
        }
    }
    return $groups
}
