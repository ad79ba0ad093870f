# ----------------------------------------------------------------------------
# fa.tcl   Schematic of the alternative-structure full adder
# ----------------------------------------------------------------------------

namespace eval vusa::fa {
    variable complement {0.50 0.74}
    variable output     {0.74 1.12}
}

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
    variable complement
    variable output
    if {[dict get $d style] ne "dpl" || ![dict get $d buffered] || [dict get $d inputs] ne "single"} {
        return -code error "vusa: [dict get $d name]: only the buffered single-rail DPL adder is drawn so far"
    }
    vusa::netlist::begin
    set xor   [dict get $d w_xor]
    set andor [dict get $d w_andor]
    set mux   [dict get $d w_mux]
    set drive [dict get $d drive]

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
    branch ND A B_N2 A A_N2 $andor
    branch ND B A_N2 B B_N2 $andor
    branch NR A A_N2 A B_N2 $andor
    branch NR B B_N2 B A_N2 $andor
    branch CON CI    NR CI_N2 NR $mux
    branch CON CI_N2 ND CI    ND $mux

    # Output inverters
    set pair [list [expr {$drive * [lindex $output 0]}] [expr {$drive * [lindex $output 1]}]]
    vusa::netlist::inverter SN  S  $pair
    vusa::netlist::inverter CON CO $pair
}
