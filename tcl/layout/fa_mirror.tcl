# ----------------------------------------------------------------------------
# fa_mirror.tcl   Layout of the static mirror adder
# ----------------------------------------------------------------------------

# Widths {Wn Wp} by stack, as in the schematic writer
namespace eval vusa::fa {
    variable mirror_two   {0.56 0.84}
    variable mirror_three {0.58 1.00}
}

# Both networks of a stage are drawn as one Euler trail with the same gate
# order, the pull-up on VDD and its own inner nodes (P1 to P5) above the
# pull-down on VSS (N1 to N5). The two trails meet at a diffusion break
# between the output inverters.
proc vusa::fa::mirror {d} {
    variable mirror_two
    variable mirror_three
    lassign $mirror_two   tn tp
    lassign $mirror_three hn hp

    # Carry stage and CO inverter
    set carry [list \
        [group B   [list N2  VSS $tn] [list P2  VDD $tp]] \
        [group A   [list VSS N2  $tn] [list VDD P2  $tp]] \
        [group CI  [list N2  CON $tn] [list P2  CON $tp]] \
        [group B   [list CON N1  $tn] [list CON P1  $tp]] \
        [group A   [list N1  VSS $tn] [list P1  VDD $tp]] \
        [buffer $d CON CO]]

    # S inverter and sum stage
    set sum [list \
        [buffer $d SN S left] \
        [group A   [list VSS N3  $hn] [list VDD P3  $hp]] \
        [group B   [list N3  N4  $hn] [list P3  P4  $hp]] \
        [group CI  [list N4  SN  $hn] [list P4  SN  $hp]] \
        [group CON [list SN  N5  $tn] [list SN  P5  $tp]] \
        [group A   [list N5  VSS $tn] [list P5  VDD $tp]] \
        [group B   [list VSS N5  $tn] [list VDD P5  $tp]] \
        [group CI  [list N5  VSS $tn] [list P5  VDD $tp]]]

    return [concat $carry $sum]
}
