# ----------------------------------------------------------------------------
# test_order.tcl   Column order scoring and search tests
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {params.tcl draw.tcl columns.tcl route.tcl slice.tcl layout/fa.tcl layout/latch.tcl order.tcl} {
    source [file join $root tcl $file]
}

set misses_tag test_order
source [file join $root tests misses.tcl]
set misses [read_misses [file join $root tests cases order misses]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# One column of one finger; n and p as {left right}, empty for none
proc column {gate n p args} {
    set column [dict create gate $gate pgate $gate part 0 finger 0 fingers 1 key ""]
    if {[llength $n]} {
        dict set column n [concat $n 0.42]
    }
    if {[llength $p]} {
        dict set column p [concat $p 0.60]
    }
    return [dict merge $column $args]
}

# Column of supply diffusion on both bands, nMOS gate G and pMOS gate PG
proc split_column {gate pgate} {
    column $gate {VSS VSS} {VDD VDD} pgate $pgate
}

# One band drawn as text: nets and gates joined by |, a break as a space
proc band {order side} {
    set text  ""
    set right ""
    foreach column $order {
        if {![dict exists $column $side]} {
            set right ""
            continue
        }
        lassign [dict get $column $side] left net
        if {$right ne $left} {
            append text [expr {$text eq "" ? "" : " "}] $left
        }
        append text "|[dict get $column gate]|$net"
        set right $net
    }
    return $text
}

proc field {order key} {
    lmap column $order {dict get $column $key}
}

proc slice_columns {path} {
    set d [vusa::params::load [file join $::root cells $path]]
    return [slice_of $d]
}

proc slice_of {d} {
    set name [dict get $d name]
    switch [dict get $d cell] {
        latch {
            return [vusa::columns::expand $name [vusa::latch::static $d]]
        }
        fa {
            if {[dict get $d style] eq "mirror"} {
                return [vusa::columns::expand $name [vusa::fa::mirror $d]]
            }
            set groups {}
            foreach part {0 1} list [vusa::fa::[dict get $d style] $d] {
                foreach group $list {
                    lappend groups [dict replace $group part $part]
                }
            }
            return [vusa::columns::expand $name $groups]
        }
    }
}

# A column as it was given, whichever way round it came out
proc unturned {column} {
    foreach side {n p} {
        if {[dict exists $column $side]} {
            lassign [dict get $column $side] left right width
            dict set column $side [lsort [list $left $right]]
        }
    }
    return [dict remove $column finger]
}

# Random orders that keep the fingers and parts, from the search's own
# shuffle
proc random_orders {columns count seed} {
    vusa::order::prepare $columns
    expr {srand($seed)}
    set orders {}
    for {set k 0} {$k < $count} {incr k} {
        lappend orders [vusa::order::columns_of [vusa::order::shuffled]]
    }
    return $orders
}

# The score read straight from its definition: width from columns::place,
# diffusion regions from the chains that place draws, gate runs, and each
# signal net of two or more terminals counted at every cut from its
# leftmost to its rightmost terminal
proc plain_score {order} {
    vusa::draw::reset
    set xs [dict get [vusa::columns::place $order] xs]
    set width [expr {round(([lindex $xs end] - [lindex $xs 0]) / $vusa::columns::pitch)}]

    set places [dict create]
    foreach side {n p} {
        set right ""
        set part  ""
        set index 0
        foreach column $order {
            if {![dict exists $column $side]} {
                set right ""
            } else {
                lassign [dict get $column $side] left net
                if {$right ne $left || [dict get $column part] ne $part} {
                    dict lappend places $left [expr {$index - 0.5}]
                }
                dict lappend places $net [expr {$index + 0.5}]
                set right $net
            }
            set part [dict get $column part]
            incr index
        }
    }

    set gates 0
    set before {}
    set index 0
    foreach column $order {
        set gate  [dict get $column gate]
        set pgate [dict get $column pgate]
        set nets [list $gate]
        if {$gate ne $pgate} {
            lappend nets $pgate
        } elseif {[llength $before] && [dict get $before gate] eq $gate
                  && [dict get $before pgate] eq $gate && [dict get $before part] eq [dict get $column part]} {
            set nets {}
        }
        foreach net $nets {
            if {$net ni {VDD VSS}} {
                incr gates
                dict lappend places $net $index
            }
        }
        set before $column
        incr index
    }

    set peak  0
    set total 0
    for {set cut 0} {$cut < [llength $order] - 1} {incr cut} {
        set over 0
        dict for {net list} $places {
            if {$net in {VDD VSS} || [llength $list] < 2} continue
            set list [lsort -real $list]
            if {[lindex $list 0] <= $cut + 0.5 && [lindex $list end] >= $cut + 0.5} {
                incr over
            }
        }
        incr total $over
        set peak [expr {max($peak, $over)}]
    }
    return [list $width $peak $total $gates]
}

# Two-input NAND, nMOS in series VSS-N1-Y and pMOS in parallel, given the
# wrong way round and with A flipped, so that neither band is shared
set nand [list \
    [column B {N1 VSS} {Y VDD}] \
    [column A {N1 Y} {Y VDD}]]

# Three split columns chained by their gate nets X-Y, Y-Z, Z-W
set chain [list [split_column X Y] [split_column Y Z] [split_column Z W]]

# A part of one column, then a three-finger block F and a column G that
# shares B with either end of F. Of the two orders that share every
# band, the one with G first and F turned over keeps C short.
set turned [list \
    [column E {VSS C} {} key x] \
    [column F {A B} {} part 1 finger 0 fingers 3 key f0] \
    [column F {B A} {} part 1 finger 1 fingers 3 key f1] \
    [column F {A B} {} part 1 finger 2 fingers 3 key f2] \
    [column G {B C} {} part 1 key g]]

# ----------------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------------

test order-1.1 {an inverter has no width, no cut and one gate} -body {
    vusa::order::score [list [column A {VSS Y} {VDD Y}]]
} -result {0 0 0 1}

test order-1.2 {two columns sharing both bands stand one pitch apart} -body {
    vusa::order::width_units [list [column A {Y N1} {VDD Y}] [column B {N1 VSS} {Y VDD}]]
} -result 1

test order-1.3 {one band not shared breaks the row} -body {
    vusa::order::width_units [list [column A {Y N1} {VDD Y}] [column B {N1 VSS} {VDD Y}]]
} -result 2

test order-1.4 {a device two columns back shares nothing but costs no width} -body {
    vusa::order::width_units [list [column A {VSS X} {}] [column B {} {VDD Y}] [column C {X VSS} {}]]
} -result 2

test order-1.5 {a part boundary takes three pitches} -body {
    vusa::order::width_units [list [column A {VSS X} {}] [column B {X VSS} {} part 1]]
} -result 3

test order-1.6 {the inner node of a series pair counts at no cut} -body {
    vusa::order::score [list [column A {Y N1} {VDD Y}] [column B {N1 VSS} {Y VDD}]]
} -result {1 1 1 2}

test order-1.7 {neighbouring gates of one net count once} -body {
    set order [list [column A {VSS VSS} {VDD VDD}] [column A {VSS VSS} {VDD VDD}] [column B {VSS VSS} {VDD VDD}]]
    vusa::order::score $order
} -result {2 0 0 2}

test order-1.8 {gates of one net apart count twice and span the cuts between} -body {
    set order [list [column A {VSS VSS} {VDD VDD}] [column B {VSS VSS} {VDD VDD}] [column A {VSS VSS} {VDD VDD}]]
    vusa::order::score $order
} -result {2 1 2 3}

test order-1.9 {split gates never join} -body {
    vusa::order::score [list [split_column X Y] [split_column X Y]]
} -result {1 2 2 4}

test order-1.10 {a gate beside a split gate of its net does not join it} -body {
    vusa::order::score [list [split_column A B] [column A {VSS VSS} {VDD VDD}]]
} -result {1 1 1 3}

test order-1.11 {a chain of split gates in order crosses each cut once} -body {
    list [vusa::order::score $chain] [vusa::order::score [lmap k {0 2 1} {lindex $chain $k}]]
} -result {{2 1 2 6} {2 2 3 6}}

test order-1.12 {the width agrees with columns::place on random DPL orders} -body {
    set columns [slice_columns vusa_fa_dpl_1.tcl]
    set wrong {}
    foreach order [random_orders $columns 20 5] {
        set plain [lindex [plain_score $order] 0]
        set mine  [vusa::order::width_units $order]
        if {$plain != $mine} {
            lappend wrong [list $plain $mine]
        }
    }
    set wrong
} -result {}

# An order that puts wide fingers beside a split gate cannot be placed
# and has no plain reading; such orders are counted, and most must place
test order-1.13 {the score agrees with its plain reading on random orders} -body {
    set wrong {}
    set compared 0
    foreach path {vusa_fa_mirror_1.tcl vusa_fa_dpl_1.tcl vusa_fa_srcpl_1.tcl vusa_latch_c2mos_1.tcl} {
        foreach order [random_orders [slice_columns $path] 20 9] {
            if {[catch {plain_score $order} plain options]} {
                if {[dict get $options -errorcode] ne "VUSA_PLACE"} {
                    return -options $options $plain
                }
                continue
            }
            incr compared
            set mine [vusa::order::score $order]
            if {$plain ne $mine} {
                lappend wrong [list $path $plain $mine]
            }
        }
    }
    judge order-1.13 [list [expr {$compared >= 60}] $wrong] {1 {}}
} -result {1 {}}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

test order-2.1 {one more peak loses, whichever comes first} -body {
    list [vusa::order::compare {2 1 2 6} {2 2 2 6}] [vusa::order::compare {2 2 2 6} {2 1 2 6}]
} -result {-1 1}

test order-2.2 {with peaks equal one more in total loses, both orders} -body {
    list [vusa::order::compare {2 1 3 6} {2 1 2 6}] [vusa::order::compare {2 1 2 6} {2 1 3 6}]
} -result {1 -1}

test order-2.3 {with density equal one more gate loses, both orders} -body {
    list [vusa::order::compare {2 1 2 7} {2 1 2 6}] [vusa::order::compare {2 1 2 6} {2 1 2 7}]
} -result {1 -1}

test order-2.4 {one pitch more loses to any density, both orders} -body {
    list [vusa::order::compare {3 0 0 0} {2 9 40 9}] [vusa::order::compare {2 9 40 9} {3 0 0 0}]
} -result {1 -1}

test order-2.5 {equal scores compare equal} -body {
    vusa::order::compare {2 1 2 6} {2 1 2 6}
} -result 0

test order-2.6 {rank puts the lower density first, whichever is given first} -body {
    set low  $chain
    set high [lmap k {0 2 1} {lindex $chain $k}]
    list [field [lindex [vusa::order::rank [list $low $high]] 0] gate] \
         [field [lindex [vusa::order::rank [list $high $low]] 0] gate]
} -result {{X Y Z} {X Y Z}}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

test order-3.1 {the same columns twice give the same orders and scores} -body {
    set columns [slice_columns vusa_fa_mirror_1.tcl]
    set first  [vusa::order::search $columns]
    set second [vusa::order::search $columns]
    list [expr {$first eq $second}] [expr {[vusa::order::score [lindex $first 0]] eq [vusa::order::score [lindex $second 0]]}]
} -result {1 1}

test order-3.2 {an inverter gives itself} -body {
    set inverter [list [column A {VSS Y} {VDD Y}]]
    expr {[vusa::order::search $inverter] eq [list $inverter]}
} -result 1

test order-3.3 {the NAND shares both bands at one pitch} -body {
    set best [lindex [vusa::order::search $nand] 0]
    list [vusa::order::width_units $best] \
         [expr {[band $best n] in {Y|A|N1|B|VSS VSS|B|N1|A|Y}}] \
         [expr {[lindex [dict get [lindex $best 0] p] 1] in {VDD Y}}] \
         [expr {[llength [split [band $best p]]] == 1}]
} -result {1 1 1 1}

test order-3.4 {columns that share nothing keep their number and break everywhere} -body {
    set columns [list \
        [column A {N1 N2} {P1 P2}] \
        [column B {N3 N4} {P3 P4}] \
        [column C {N5 N6} {P5 P6}] \
        [column D {N7 N8} {P7 P8}]]
    set best [lindex [vusa::order::search $columns] 0]
    list [llength $best] [vusa::order::width_units $best]
} -result {4 6}

test order-3.5 {a fingered block turns over as a whole, renumbered from the left} -body {
    set best [lindex [vusa::order::search $turned] 0]
    list [field $best key] [field $best finger] [lindex [band $best n] 1]
} -result {{x g f2 f1 f0} {0 0 0 1 2} C|G|B|F|A|F|B|F|A}

test order-3.6 {fingers of a drive 4 adder stay together and in order} -body {
    set d [vusa::params::complete vusa_fa_mirror_4 {cell fa style mirror drive 4}]
    set columns [slice_of $d]
    set wrong {}
    foreach order [vusa::order::search $columns 600] {
        set index 0
        foreach column $order {
            if {[dict get $column finger] == 0} {
                set first $index
            }
            set expected [expr {$index - $first}]
            if {[dict get $column finger] != $expected
                    || [dict get $column gate] ne [dict get [lindex $order $first] gate]} {
                lappend wrong [list $index [dict get $column gate] [dict get $column finger]]
            }
            incr index
        }
    }
    list [llength $columns] $wrong
} -result {20 {}}

test order-3.7 {every column comes out once} -body {
    set columns [slice_columns vusa_fa_dpl_1.tcl]
    set best [lindex [vusa::order::search $columns 400] 0]
    expr {[lsort [lmap column $best {unturned $column}]] eq [lsort [lmap column $columns {unturned $column}]]}
} -result 1

test order-3.8 {parts keep their order, the given one and not the sorted one} -body {
    set columns [list \
        [column A {VSS X} {} part 1] \
        [column B {Y VSS} {} part 1] \
        [column C {X VSS} {} part 0] \
        [column D {VSS Y} {} part 0]]
    field [lindex [vusa::order::search $columns] 0] part
} -result {1 1 0 0}

test order-3.9 {the DPL adder's parts keep their order} -body {
    set columns [slice_columns vusa_fa_dpl_1.tcl]
    set parts [field [lindex [vusa::order::search $columns 400] 0] part]
    expr {$parts eq [field $columns part]}
} -result 1

test order-3.10 {among equal widths the lower density wins} -body {
    set best [lindex [vusa::order::search [lmap k {0 2 1} {lindex $chain $k}]] 0]
    list [expr {[field $best gate] in {{X Y Z} {Z Y X}}}] [vusa::order::score $best]
} -result {1 {2 1 2 6}}

test order-3.11 {exactly count orders are scored} -body {
    set columns [slice_columns vusa_latch_c2mos_1.tcl]
    set counts {}
    foreach count {1 2 37} {
        vusa::order::search $columns $count
        lappend counts $vusa::order::scored
    }
    set counts
} -result {1 2 37}

test order-3.12 {a count of one gives the order as it came} -body {
    set columns [slice_columns vusa_latch_c2mos_1.tcl]
    expr {[vusa::order::search $columns 1] eq [list $columns]}
} -result 1

test order-3.13 {candidates are distinct, no mirror of another, best first} -body {
    set columns [slice_columns vusa_fa_mirror_1.tcl]
    set orders [vusa::order::search $columns 800 1 5]
    set keys {}
    set scores {}
    foreach order $orders {
        set key [lmap column $order {list [dict get $column gate] [dict get $column n]}]
        set mirror [lmap column [lreverse $order] {
            lassign [dict get $column n] left right width
            list [dict get $column gate] [list $right $left $width]
        }]
        lappend keys $key $mirror
        lappend scores [vusa::order::score $order]
    }
    list [llength $orders] [llength [lsort -unique $keys]] \
         [expr {[lsort -command vusa::order::compare $scores] eq $scores}]
} -result {5 10 1}

test order-3.14 {the best is never worse than the hand-written order} -body {
    set worse {}
    foreach path {vusa_fa_mirror_1.tcl vusa_fa_dpl_1.tcl vusa_latch_c2mos_1.tcl} {
        set columns [slice_columns $path]
        set best [lindex [vusa::order::search $columns 600] 0]
        if {[vusa::order::compare [vusa::order::score $best] [vusa::order::score $columns]] > 0} {
            lappend worse $path
        }
    }
    set worse
} -result {}

test order-3.15 {the fingers of every unit of a folded DPL set stand side by side in every order} -body {
    set d [vusa::params::load [file join $root tests cases extremes draw3 vusa_fa_dpl_1.tcl]]
    set columns [slice_of $d]
    set split {}
    foreach order [vusa::order::search $columns 600] {
        set seen {}
        set last ""
        foreach column $order {
            set unit [dict get $column unit]
            if {$unit ne $last && $unit in $seen} {
                lappend split $unit
            }
            lappend seen $unit
            set last $unit
        }
    }
    list [expr {[llength $columns] > [llength [lsort -unique [lmap c $columns {dict get $c unit}]]]}] $split
} -result {1 {}}

# ----------------------------------------------------------------------------
# Split columns beside wide fingers
# ----------------------------------------------------------------------------

# A split column and a plain one of a given nMOS and pMOS width
proc split_pair {n p {first split}} {
    set split [dict create gate B pgate XN part 0 finger 0 fingers 1 key "" n {XN A 0.42} p {X VDD 0.60}]
    set plain [dict create gate C pgate C part 0 finger 0 fingers 1 key "" n [list A Q $n] p [list VDD Q $p]]
    expr {$first eq "split" ? [list $split $plain] : [list $plain $split]}
}

test order-5.1 {a neighbour of n 0.56 and p 0.98 leaves room, on either side} -body {
    list [vusa::order::clashes [split_pair 0.56 0.98]] [vusa::order::clashes [split_pair 0.56 0.98 plain]]
} -result {0 0}

test order-5.2 {a neighbour of n 0.565 is one clash, on either side} -body {
    list [vusa::order::clashes [split_pair 0.565 0.98]] [vusa::order::clashes [split_pair 0.565 0.98 plain]]
} -result {1 1}

test order-5.3 {a neighbour of p 0.985 is one clash, on either side} -body {
    list [vusa::order::clashes [split_pair 0.56 0.985]] [vusa::order::clashes [split_pair 0.56 0.985 plain]]
} -result {1 1}

test order-5.4 {a wide column in the next part is no neighbour} -body {
    set order [split_pair 0.90 1.20]
    lset order 1 [dict replace [lindex $order 1] part 1]
    vusa::order::clashes $order
} -result 0

test order-5.5 {a split column with wide fingers on both sides counts once} -body {
    set order [split_pair 0.90 1.20 plain]
    lappend order [lindex $order 0]
    vusa::order::clashes $order
} -result 1

test order-5.6 {the search puts no wide finger beside a split column of srcpl_draw2, whose given order does} -body {
    set d [vusa::params::load [file join $root tests cases extremes srcpl_draw2 vusa_fa_srcpl_1.tcl]]
    set columns [slice_of $d]
    set orders [vusa::order::search $columns 600]
    list [expr {[vusa::order::clashes $columns] > 0}] [lmap order $orders {vusa::order::clashes $order}]
} -result {1 {0 0 0}}

# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

test order-4.1 {a column with neither n nor p fails} -body {
    vusa::order::search [list [column A {VSS Y} {VDD Y}] [column B {} {}]]
} -returnCodes error -result {vusa: order: column 1 has neither n nor p}

test order-4.2 {a column without a gate fails} -body {
    vusa::order::search [list [dict remove [column A {VSS Y} {VDD Y}] gate]]
} -returnCodes error -result {vusa: order: column 0 has no gate}

test order-4.3 {a column that is not a dict fails} -body {
    vusa::order::score [list [column A {VSS Y} {}] {gate A n}]
} -returnCodes error -result {vusa: order: column 1 is not a dict}

test order-4.4 {no columns fail} -body {
    vusa::order::search {}
} -returnCodes error -result {vusa: order: no columns}

test order-4.5 {a band of one net fails} -body {
    vusa::order::score [list [column A {VSS Y} {} p VDD]]
} -returnCodes error -result {vusa: order: column 0: p is not {left right width}}

test order-4.6 {a finger without the finger before it fails} -body {
    vusa::order::search [list [column F {A B} {} finger 1 fingers 2]]
} -returnCodes error -match glob -result {vusa: order: column 0: finger 1 of F does not follow*}

test order-4.7 {a block cut short fails} -body {
    vusa::order::search [list [column F {A B} {} fingers 3] [column F {B A} {} finger 1 fingers 3]]
} -returnCodes error -result {vusa: order: fingers of column 0 end early}

test order-4.8 {a finger number past the count fails} -body {
    vusa::order::search [list [column F {A B} {} finger 2 fingers 2]]
} -returnCodes error -result {vusa: order: column 0: finger 2 of 2}

test order-4.9 {a part that comes back fails} -body {
    vusa::order::search [list [column A {VSS Y} {}] [column B {VSS Y} {} part 1] [column C {VSS Y} {}]]
} -returnCodes error -result {vusa: order: column 2: part 0 comes back after part 1}

test order-4.10 {a count under 1 fails} -body {
    vusa::order::search [list [column A {VSS Y} {VDD Y}]] 0
} -returnCodes error -result {vusa: order: count 0 is under 1}

test order-4.11 {a keep that is not a number fails} -body {
    vusa::order::search [list [column A {VSS Y} {VDD Y}]] 10 1 three
} -returnCodes error -result {vusa: order: keep three is not a whole number}

cleanupTests
