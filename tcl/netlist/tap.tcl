# ----------------------------------------------------------------------------
# tap.tcl   Schematic of the well and substrate tie
# ----------------------------------------------------------------------------

namespace eval vusa::tap {}

proc vusa::tap::ports {d} {
    return {VDD VSS}
}

# ntap1 and ptap1 are wires to LVS, so the tie has no devices
proc vusa::tap::netlist {d} {
    vusa::netlist::begin
}
