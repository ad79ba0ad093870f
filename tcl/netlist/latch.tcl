# ----------------------------------------------------------------------------
# latch.tcl   Schematic of the C2MOS latch
# ----------------------------------------------------------------------------

namespace eval vusa::latch {
    # Widths {Wn Wp} in um, each device of a stack at the width given
    variable clock   {0.42 0.64}
    variable input   {0.64 0.96}
    variable storage {0.42 0.64}
    variable keeper  {0.15 0.15}
    variable output  {0.74 1.12}
}

proc vusa::latch::ports {d} {
    return {D CLK QN VDD VSS}
}

proc vusa::latch::netlist {d} {
    variable clock
    variable input
    variable storage
    variable keeper
    variable output
    lassign $input  in ip
    lassign $keeper kn kp
    vusa::netlist::begin

    # Clock inverter
    vusa::netlist::inverter CLK CLKN $clock

    # C2MOS input stage, clocked devices next to the storage node. Without
    # the keeper, QN itself stores the level.
    set node [expr {[dict get $d keeper] ? "X" : "QN"}]
    vusa::netlist::mos p DP    D    VDD $ip
    vusa::netlist::mos p $node CLKN DP  $ip
    vusa::netlist::mos n $node CLK  DN  $in
    vusa::netlist::mos n DN    D    VSS $in
    if {![dict get $d keeper]} {
        return
    }

    # Storage inverter and clocked keeper
    vusa::netlist::inverter X Y $storage
    vusa::netlist::mos p KP Y    VDD $kp
    vusa::netlist::mos p X  CLK  KP  $kp
    vusa::netlist::mos n X  CLKN KN  $kn
    vusa::netlist::mos n KN Y    VSS $kn

    # Output inverter of the dict's drive
    set drive [dict get $d drive]
    vusa::netlist::inverter Y QN [lmap width $output {expr {$drive * $width}}]
}
