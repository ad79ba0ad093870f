# ----------------------------------------------------------------------------
# fa.tcl   Schematic of the full adders
# ----------------------------------------------------------------------------

namespace eval vusa::fa {
    variable complement {0.50 0.74}
    variable output     {0.74 1.12}
}

source [file join [file dirname [info script]] fa_mirror.tcl]

proc vusa::fa::ports {d} {
    if {[dict get $d inputs] eq "dual"} {
        return {A A_N B B_N CI CI_N S CO VDD VSS}
    }
    return {A B CI S CO VDD VSS}
}

# A pass pair: nMOS and pMOS of one branch, each with its own gate
proc vusa::fa::branch {out ngate nsource pgate psource pair} {
    vusa::netlist::mos n $out $ngate $nsource [lindex $pair 0]
    vusa::netlist::mos p $out $pgate $psource [lindex $pair 1]
}

proc vusa::fa::netlist {d} {
    if {![dict get $d buffered] || [dict get $d inputs] ne "single"} {
        return -code error "vusa: [dict get $d name]: only buffered single-rail adders are drawn so far"
    }
    vusa::netlist::begin
    [dict get $d style] $d
}

# Output inverters of the dict's drive
proc vusa::fa::buffers {d} {
    variable output
    set drive [dict get $d drive]
    set pair [list [expr {$drive * [lindex $output 0]}] [expr {$drive * [lindex $output 1]}]]
    vusa::netlist::inverter SN  S  $pair
    vusa::netlist::inverter CON CO $pair
}

# Carry half: NAND and NOR without supply connections, and the carry
# multiplexer, from the complements named
proc vusa::fa::carry {d a_n b_n ci_n} {
    set andor [dict get $d w_andor]
    set mux   [dict get $d w_mux]
    branch ND A $b_n A $a_n $andor
    branch ND B $a_n B $b_n $andor
    branch NR A $a_n A $b_n $andor
    branch NR B $b_n B $a_n $andor
    branch CON CI    NR $ci_n NR $mux
    branch CON $ci_n ND CI    ND $mux
}

# SR-CPL: four nMOS passes make XOR and XNOR, and a cross-coupled pMOS
# pair restores them. The halves share A_N and B_N, and the carry half
# makes its own CI_N2.
proc vusa::fa::srcpl {d} {
    variable complement
    lassign [dict get $d w_xor] xn xp
    set mux [dict get $d w_mux]
    vusa::netlist::inverter A  A_N  $complement
    vusa::netlist::inverter B  B_N  $complement
    vusa::netlist::inverter CI CI_N $complement
    vusa::netlist::inverter CI CI_N2 $complement
    vusa::netlist::mos n X  B   A_N $xn
    vusa::netlist::mos n X  B_N A   $xn
    vusa::netlist::mos n XN B   A   $xn
    vusa::netlist::mos n XN B_N A_N $xn
    vusa::netlist::mos p X  XN  VDD $xp
    vusa::netlist::mos p XN X   VDD $xp
    branch SN  CI   X  CI_N X  $mux
    branch SN  CI_N XN CI   XN $mux
    carry $d A_N B_N CI_N2
    buffers $d
}

# DPL: XOR and XNOR each from two pass pairs, a set of complements in
# each half
proc vusa::fa::dpl {d} {
    variable complement
    set xor   [dict get $d w_xor]
    set mux   [dict get $d w_mux]

    # Sum half: its own input complements, XOR and XNOR in DPL, and the sum
    # multiplexer with its own carry-in complement
    vusa::netlist::inverter A  A_N  $complement
    vusa::netlist::inverter B  B_N  $complement
    vusa::netlist::inverter CI CI_N $complement
    branch X  A_N B   B   A   $xor
    branch X  A   B_N B_N A_N $xor
    branch XN B   A   A   B_N $xor
    branch XN B_N A_N A_N B   $xor
    branch SN  CI   X  CI_N X  $mux
    branch SN  CI_N XN CI   XN $mux

    # Carry half: NAND and NOR without supply connections, and the carry
    # multiplexer, each half with complements of its own
    vusa::netlist::inverter A  A_N2  $complement
    vusa::netlist::inverter B  B_N2  $complement
    vusa::netlist::inverter CI CI_N2 $complement
    carry $d A_N2 B_N2 CI_N2
    buffers $d
}
