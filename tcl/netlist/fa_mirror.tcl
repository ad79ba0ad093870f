# ----------------------------------------------------------------------------
# fa_mirror.tcl   Schematic of the static mirror adder
# ----------------------------------------------------------------------------

# Widths {Wn Wp} by stack: the carry stage and the sum stage's CON branch
# stand two high, the sum stage's A-B-CI branch three high
namespace eval vusa::fa {
    variable mirror_two   {0.56 0.84}
    variable mirror_three {0.58 1.00}
}

# One mirror device pair: the nMOS between n nets, the pMOS between the
# matching p nets, both on one gate
proc vusa::fa::mirror_pair {gate ndrain nsource pdrain psource pair} {
    vusa::netlist::mos n $ndrain $gate $nsource [lindex $pair 0]
    vusa::netlist::mos p $pdrain $gate $psource [lindex $pair 1]
}

proc vusa::fa::mirror {d} {
    variable mirror_two
    variable mirror_three

    # Carry stage, CON = !(AB + CI(A + B))
    mirror_pair B  CON N1  CON P1  $mirror_two
    mirror_pair A  N1  VSS P1  VDD $mirror_two
    mirror_pair CI CON N2  CON P2  $mirror_two
    mirror_pair A  N2  VSS P2  VDD $mirror_two
    mirror_pair B  N2  VSS P2  VDD $mirror_two

    # Sum stage, SN = !(ABCI + CON(A + B + CI))
    mirror_pair CI  SN  N4  SN  P4  $mirror_three
    mirror_pair B   N4  N3  P4  P3  $mirror_three
    mirror_pair A   N3  VSS P3  VDD $mirror_three
    mirror_pair CON SN  N5  SN  P5  $mirror_two
    mirror_pair A   N5  VSS P5  VDD $mirror_two
    mirror_pair B   N5  VSS P5  VDD $mirror_two
    mirror_pair CI  N5  VSS P5  VDD $mirror_two

    buffers $d
}
