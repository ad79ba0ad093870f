# ----------------------------------------------------------------------------
# order.tcl   Left-to-right order of a slice's transistor columns
# ----------------------------------------------------------------------------

# An order is scored without routing, as a list compared item by item,
# lower first:
#   width   x of the last gate in pitches, spaced as columns::place spaces
#           them: one pitch where every band both neighbours use shares its
#           net, two from the last device of a band across a break, three
#           between parts
#   peak    most signal nets over one cut between neighbouring columns
#   total   signal nets over the cuts, summed
#   gates   signal gate terminals, a run of neighbouring gates of one net
#           counting once
# A net spans its terminals, both ends included: diffusion contacts at
# column -/+ 1/2, gates at the column. A net of one terminal, such as the
# inner node of a series pair, spans nothing. The search ranks by one more
# item ahead of these, the split columns that stand beside a finger too
# wide for their pads, so that such an order is kept only where no other
# was found.

namespace eval vusa::order {
    variable criteria {width peak total gates}
    variable defaults {count 2000 seed 1 keep 3}
    variable gap      3
    variable scored   0

    # A greedy chain of 40 columns takes as long as some 30 scored orders,
    # so no more than this many are built
    variable chains   12

    # One search: the input, its fingers grouped into units, the given
    # order as unit codes per part (code = 2 * unit + turned), the flat
    # columns of each code, the signal nets of each code, and the best
    # orders so far with the number of them to keep
    variable given_columns {}
    variable units         {}
    variable given         {}
    variable piece
    variable links
    variable narrow
    variable top           {}
    variable places        0
}

proc vusa::order::fail {message} {
    return -code error "vusa: order: $message"
}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# Columns to one flat list of seven numbers a column, {part gate pgate
# nleft nright pleft pright}: nets 0 and 1 the supplies, -1 an empty band,
# parts numbered as they first appear
proc vusa::order::encode {columns} {
    if {![llength $columns]} {
        fail "no columns"
    }
    set ids   [dict create VDD 0 VSS 1]
    set parts {}
    set flat  {}
    set index 0
    foreach column $columns {
        if {[catch {dict size $column}]} {
            fail "column $index is not a dict"
        }
        foreach key {gate part finger fingers} {
            if {![dict exists $column $key]} {
                fail "column $index has no $key"
            }
        }
        if {![dict exists $column n] && ![dict exists $column p]} {
            fail "column $index has neither n nor p"
        }
        set gate [dict get $column gate]
        if {$gate eq ""} {
            fail "column $index has an empty gate"
        }

        # Parts stay together
        set part [dict get $column part]
        if {$part ni $parts} {
            lappend parts $part
        } elseif {$part ne [lindex $parts end]} {
            fail "column $index: part $part comes back after part [lindex $parts end]"
        }

        # Net names to numbers
        set names [list $gate [expr {[dict exists $column pgate] ? [dict get $column pgate] : $gate}]]
        foreach side {n p} {
            if {![dict exists $column $side]} {
                lappend names "" ""
                continue
            }
            set band [dict get $column $side]
            if {[catch {llength $band} size] || $size < 2 || [lindex $band 0] eq "" || [lindex $band 1] eq ""} {
                fail "column $index: $side is not {left right width}"
            }
            lappend names {*}[lrange $band 0 1]
        }
        set record [list [expr {[llength $parts] - 1}]]
        foreach net $names {
            if {$net eq ""} {
                lappend record -1
                continue
            }
            if {![dict exists $ids $net]} {
                dict set ids $net [dict size $ids]
            }
            lappend record [dict get $ids $net]
        }
        lappend flat {*}$record
        incr index
    }
    return $flat
}

# Fingers of one transistor grouped into units, each a list of column
# indices
proc vusa::order::blocks {columns} {
    set units {}
    set open  {}
    set index 0
    foreach column $columns {
        set finger  [dict get $column finger]
        set fingers [dict get $column fingers]
        if {![string is integer -strict $finger] || ![string is integer -strict $fingers]
                || $finger < 0 || $finger >= $fingers} {
            fail "column $index: finger $finger of $fingers"
        }
        if {$finger == 0} {
            if {[llength $open]} {
                fail "column $index: fingers of column [lindex $open 0] end early"
            }
        } else {
            set first [lindex $columns [lindex $open 0]]
            if {[llength $open] != $finger
                    || [dict get $first gate] ne [dict get $column gate]
                    || [dict get $first part] ne [dict get $column part]
                    || [dict get $first fingers] != $fingers} {
                fail "column $index: finger $finger of [dict get $column gate] does not follow its finger [expr {$finger - 1}]"
            }
        }
        lappend open $index
        if {[llength $open] == $fingers} {
            lappend units $open
            set open {}
        }
        incr index
    }
    if {[llength $open]} {
        fail "fingers of column [lindex $open 0] end early"
    }
    return $units
}

# ----------------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------------

# Width model of columns::place, in pitches. The state {x nx nright px
# pright part} holds the last column's x and part, and the x and right net
# of the last device in each band; {} starts a row. A band not yet used
# stands far to the left, so that it never holds a column back.
proc vusa::order::walk {state columns} {
    variable gap
    if {$state eq ""} {
        set state [list [expr {-$gap}] -100 -1 -100 -1 -1]
    }
    lassign $state x nx nright px pright part
    foreach {here - - nl nr pl pr} $columns {
        if {$here != $part} {
            set x  [expr {$x + $gap}]
            set nx -100
            set px -100
        } else {
            set previous $x
            incr x
            if {$nl >= 0} {
                set x [expr {max($x, $nx + ($nx == $previous && $nright == $nl ? 1 : 2))}]
            }
            if {$pl >= 0} {
                set x [expr {max($x, $px + ($px == $previous && $pright == $pl ? 1 : 2))}]
            }
        }
        if {$nl >= 0} {
            set nx $x
            set nright $nr
        }
        if {$pl >= 0} {
            set px $x
            set pright $pr
        }
        set part $here
    }
    return [list $x $nx $nright $px $pright $part]
}

# Score of flat columns. Positions are doubled so that contacts fall on odd
# numbers: gate k at 2k, the cut after column k at 2k + 1. Terminals come
# left to right, so a net's first terminal is its leftmost and its last
# its rightmost.
proc vusa::order::measure {flat} {
    variable criteria
    set width [lindex [walk {} $flat] 0]

    # Terminals
    set spans {}
    set gates 0
    set bpart -1
    set bgate -1
    set bpgate -1
    set bnr -1
    set bpr -1
    set at -1
    foreach {part gate pgate nl nr pl pr} $flat {
        if {$nl > 1 && ($bpart != $part || $bnr != $nl)} {
            dict lappend spans $nl $at
        }
        if {$pl > 1 && ($bpart != $part || $bpr != $pl)} {
            dict lappend spans $pl $at
        }
        incr at
        if {$gate != $pgate} {
            dict lappend spans $gate $at
            dict lappend spans $pgate $at
            incr gates [expr {($gate > 1) + ($pgate > 1)}]
        } elseif {$bpart != $part || $bgate != $gate || $bpgate != $bgate} {
            dict lappend spans $gate $at
            incr gates [expr {$gate > 1}]
        }
        incr at
        dict lappend spans $nr $at
        dict lappend spans $pr $at
        set bpart  $part
        set bgate  $gate
        set bpgate $pgate
        set bnr    $nr
        set bpr    $pr
    }

    # Nets over each cut
    set cuts  [expr {[llength $flat] / 7 - 1}]
    set delta [lrepeat [expr {$cuts + 1}] 0]
    dict unset spans -1
    dict unset spans 0
    dict unset spans 1
    foreach places [dict values $spans] {
        if {[llength $places] < 2} continue
        set first [expr {max(0, [lindex $places 0] / 2)}]
        set last  [expr {min($cuts - 1, ([lindex $places end] - 1) / 2)}]
        if {$first > $last} continue
        lset delta $first [expr {[lindex $delta $first] + 1}]
        lset delta [expr {$last + 1}] [expr {[lindex $delta [expr {$last + 1}]] - 1}]
    }
    set peak  0
    set total 0
    set over  0
    foreach step [lrange $delta 0 end-1] {
        incr over $step
        incr total $over
        set peak [expr {max($peak, $over)}]
    }
    return [lmap name $criteria {set $name}]
}

# Lexicographic order of two scores: -1, 0 or 1
proc vusa::order::compare {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

proc vusa::order::score {order} {
    return [measure [encode $order]]
}

# Whether each column's fingers leave room for the pads of a split column
# beside it
proc vusa::order::narrow_flags {columns} {
    lmap column $columns {
        set width {n 0.0 p 0.0}
        foreach side {n p} {
            if {[dict exists $column $side]} {
                dict set width $side [lindex [dict get $column $side] 2]
            }
        }
        vusa::columns::split_fits [dict get $width n] [dict get $width p]
    }
}

# Split columns of flat columns that stand beside, or are, a column too
# wide for their pads, within one part
proc vusa::order::clash {flat flags} {
    set count 0
    set size [llength $flags]
    for {set k 0} {$k < $size} {incr k} {
        lassign [lrange $flat [expr {7 * $k}] [expr {7 * $k + 2}]] part gate pgate
        if {$gate == $pgate} continue
        foreach other [list [expr {$k - 1}] $k [expr {$k + 1}]] {
            if {$other < 0 || $other >= $size || [lindex $flat [expr {7 * $other}]] != $part} continue
            if {![lindex $flags $other]} {
                incr count
                break
            }
        }
    }
    return $count
}

proc vusa::order::clashes {order} {
    return [clash [encode $order] [narrow_flags $order]]
}

proc vusa::order::width_units {order} {
    return [lindex [walk {} [encode $order]] 0]
}

# Orders sorted best first; lsort is a merge sort, so equal scores keep
# their given order
proc vusa::order::rank {orders} {
    set ranked [lmap order $orders {list [score $order] $order}]
    set sorted [lsort -command {apply {{a b} {
        vusa::order::compare [lindex $a 0] [lindex $b 0]
    }}} $ranked]
    return [lmap entry $sorted {lindex $entry 1}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Scores one order, given as unit codes per part, and keeps it among the
# best when it earns a place
proc vusa::order::evaluate {parts} {
    variable piece
    variable narrow
    variable scored
    set flat  {}
    set flags {}
    foreach codes $parts {
        foreach code $codes {
            lappend flat {*}$piece($code)
            lappend flags {*}$narrow($code)
        }
    }
    set score [list [clash $flat $flags] {*}[measure $flat]]
    incr scored
    record $score $parts
    return $score
}

# An order and its mirror image are one candidate. Among equal scores the
# one found first stays ahead.
proc vusa::order::record {score parts} {
    variable top
    variable places
    if {[llength $top] >= $places && [compare $score [lindex $top end 0]] >= 0} {
        return
    }
    set codes  [concat {*}$parts]
    set mirror [lmap code [lreverse $codes] {expr {$code ^ 1}}]
    set key    [lindex [lsort [list $codes $mirror]] 0]
    set at 0
    foreach entry $top {
        if {[lindex $entry 1] eq $key} {
            return
        }
        if {[compare [lindex $entry 0] $score] <= 0} {
            incr at
        }
    }
    set top [lrange [linsert $top $at [list $score $key $parts]] 0 [expr {$places - 1}]]
}

# Chains the units of each part left to right, each time taking the unit
# and side that add the least width, then the one with most nets already
# placed. Start, one of starts, chooses the first unit and its side in
# every part.
proc vusa::order::greedy {start starts} {
    variable given
    variable piece
    variable links
    set placed [dict create]
    set parts  {}
    foreach codes $given {
        set left  [lmap code $codes {expr {$code >> 1}}]
        set first [expr {$start * [llength $left] / $starts}]
        set best  [expr {[lindex $left $first] * 2 + ($start & 1)}]
        set left  [lreplace $left $first $first]
        set state {}
        set chain {}
        while 1 {
            lappend chain $best
            set state [walk $state $piece($best)]
            foreach net $links($best) {
                dict set placed $net 1
            }
            if {![llength $left]} break

            set least {}
            foreach unit $left {
                foreach code [list [expr {2 * $unit}] [expr {2 * $unit + 1}]] {
                    set shared 0
                    foreach net $links($code) {
                        incr shared [dict exists $placed $net]
                    }
                    set cost [list [expr {[lindex [walk $state $piece($code)] 0] - [lindex $state 0]}] [expr {-$shared}]]
                    if {$least eq "" || [compare $cost $least] < 0} {
                        set least $cost
                        set best  $code
                    }
                }
            }
            set unit [lsearch -exact $left [expr {$best >> 1}]]
            set left [lreplace $left $unit $unit]
        }
        lappend parts $chain
    }
    return $parts
}

# Random order: units shuffled within each part, each on a random side
proc vusa::order::shuffled {} {
    variable given
    lmap codes $given {
        set codes [lmap code $codes {expr {$code | (rand() < 0.5)}}]
        for {set k [expr {[llength $codes] - 1}]} {$k > 0} {incr k -1} {
            set j     [expr {int(rand() * ($k + 1))}]
            set swap  [lindex $codes $j]
            lset codes $j [lindex $codes $k]
            lset codes $k $swap
        }
        set codes
    }
}

# One random change inside one part: turn a unit, swap two, move one, or
# turn a run over as a whole
proc vusa::order::move {parts} {
    set part  [expr {int(rand() * [llength $parts])}]
    set codes [lindex $parts $part]
    set size  [llength $codes]
    set kind  [expr {$size < 2 ? 0 : int(rand() * 4)}]
    set a     [expr {int(rand() * $size)}]
    set b     [expr {int(rand() * ($size - 1))}]
    if {$b >= $a} {
        incr b
    }
    switch $kind {
        0 {
            lset codes $a [expr {[lindex $codes $a] ^ 1}]
        }
        1 {
            set swap [lindex $codes $a]
            lset codes $a [lindex $codes $b]
            lset codes $b $swap
        }
        2 {
            set code  [lindex $codes $a]
            set codes [linsert [lreplace $codes $a $a] $b $code]
        }
        3 {
            set from  [expr {min($a, $b)}]
            set to    [expr {max($a, $b)}]
            set run   [lmap code [lreverse [lrange $codes $from $to]] {expr {$code ^ 1}}]
            set codes [lreplace $codes $from $to {*}$run]
        }
    }
    lset parts $part $codes
    return $parts
}

# Local search from one order until patience runs out or the count is
# spent. Moves that keep the score are taken, so the climb can cross flat
# ground, but they do not reset the patience.
proc vusa::order::climb {parts count patience} {
    variable scored
    if {$scored >= $count} {
        return
    }
    set current [evaluate $parts]
    set idle 0
    while {$scored < $count && $idle < $patience} {
        set trial [move $parts]
        set score [evaluate $trial]
        set verdict [compare $score $current]
        if {$verdict <= 0} {
            set parts   $trial
            set current $score
        }
        set idle [expr {$verdict < 0 ? 0 : $idle + 1}]
    }
}

# Column dicts of an order. A turned unit is reversed and each column
# flipped; its finger numbers are then renumbered from the left, because
# place gives the gate contact to finger 0 and bars each later finger to
# the column on its left.
proc vusa::order::columns_of {parts} {
    variable given_columns
    variable units
    set order {}
    foreach code [concat {*}$parts] {
        set unit [lindex $units [expr {$code >> 1}]]
        if {!($code & 1)} {
            foreach index $unit {
                lappend order [lindex $given_columns $index]
            }
            continue
        }
        set finger 0
        foreach index [lreverse $unit] {
            set column [lindex $given_columns $index]
            foreach side {n p} {
                if {[dict exists $column $side]} {
                    set band [dict get $column $side]
                    dict set column $side [lreplace $band 0 1 [lindex $band 1] [lindex $band 0]]
                }
            }
            lappend order [dict replace $column finger $finger]
            incr finger
        }
    }
    return $order
}

# Prepares one search: units, their flat columns both ways round, their
# signal nets, and the given order as codes
proc vusa::order::prepare {columns} {
    variable given_columns
    variable units
    variable given
    variable piece
    variable links
    variable narrow
    variable top

    set flat [encode $columns]
    set flags [narrow_flags $columns]
    set given_columns $columns
    set units [blocks $columns]
    array unset piece
    array unset links
    array unset narrow
    set given {}
    set part  -1
    set code  0
    foreach unit $units {
        set ahead  {}
        set behind {}
        foreach index $unit {
            lassign [lrange $flat [expr {7 * $index}] [expr {7 * $index + 6}]] number gate pgate nl nr pl pr
            lappend ahead $number $gate $pgate $nl $nr $pl $pr
            set behind [concat [list $number $gate $pgate $nr $nl $pr $pl] $behind]
        }
        set piece($code) $ahead
        set piece([expr {$code + 1}]) $behind
        set narrow($code) [lmap index $unit {lindex $flags $index}]
        set narrow([expr {$code + 1}]) [lreverse $narrow($code)]
        set signals {}
        foreach {number gate pgate nl nr pl pr} $ahead {
            foreach net [list $gate $pgate $nl $nr $pl $pr] {
                if {$net > 1 && $net ni $signals} {
                    lappend signals $net
                }
            }
        }
        set links($code) $signals
        set links([expr {$code + 1}]) $links($code)
        if {[lindex $ahead 0] != $part} {
            set part [lindex $ahead 0]
            lappend given {}
        }
        lset given end [concat [lindex $given end] $code]
        incr code 2
    }
    set top {}
}

# Candidate orders, best first. The given order is scored first, then one
# greedy chain per start, then climbs that alternate between the best
# order so far, shaken a little, and random orders, until count orders are
# scored.
proc vusa::order::search {columns {count ""} {seed ""} {keep ""}} {
    variable defaults
    variable chains
    variable scored
    variable given
    variable top
    variable places
    foreach name {count seed keep} {
        if {[set $name] eq ""} {
            set $name [dict get $defaults $name]
        }
        if {![string is integer -strict [set $name]]} {
            fail "$name [set $name] is not a whole number"
        }
    }
    foreach name {count keep} {
        if {[set $name] < 1} {
            fail "$name [set $name] is under 1"
        }
    }
    set places $keep
    prepare $columns
    expr {srand($seed)}
    set scored 0

    # Given order and greedy chains
    evaluate $given
    set widest [tcl::mathfunc::max {*}[lmap codes $given {llength $codes}]]
    set starts [expr {min($widest, $chains, $count / 10)}]
    for {set start 0} {$start < $starts && $scored < $count} {incr start} {
        evaluate [greedy $start $starts]
    }

    # Climbs
    set size     [llength [concat {*}$given]]
    set patience [expr {100 + 40 * $size}]
    for {set round 0} {$scored < $count} {incr round} {
        if {$round % 2} {
            set parts [shuffled]
        } else {
            set parts [lindex $top 0 2]
            for {set shake 0} {$shake < min($round, 3)} {incr shake} {
                set parts [move $parts]
            }
        }
        climb $parts $count $patience
    }
    return [lmap entry $top {columns_of [lindex $entry 2]}]
}
