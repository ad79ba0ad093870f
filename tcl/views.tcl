# ----------------------------------------------------------------------------
# views.tcl   Verilog models and datasheets of the slices
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here params.tcl]

namespace eval vusa::views {
    # Ports, continuous assignments and timing by slice type. An arc is
    # {input output edge data}, where a combinational arc has no edge and an
    # edge arc names the data input that the output follows.
    variable models {
        tap {ports {} inputs {} outputs {} body {} arcs {} checks {}}
        fa  {ports {S CO A B CI} inputs {A B CI} outputs {S CO}
             body {
    assign S  = A ^ B ^ CI;
    assign CO = (A & B) | (CI & (A | B));}
             arcs {{A S} {B S} {CI S} {A CO} {B CO} {CI CO}}
             checks {}}
        latch {ports {QN D CLK} inputs {D CLK} outputs {QN}
             body {
    reg QN;

    always @(CLK or D)
        if (CLK)
            QN = !D;}
             arcs {{D QN} {CLK QN posedge D}}
             checks {{setuphold D CLK negedge} {width CLK posedge}}}
    }

    # Liberty timing types by Verilog edge
    variable arc_types   {"" {combinational} posedge {rising_edge} negedge {falling_edge}}
    variable check_types {negedge {setup_falling hold_falling} posedge {setup_rising hold_rising}}
    variable width_edges {posedge rise_constraint negedge fall_constraint}

    # The one point of the tables that the Verilog and the datasheets state
    variable delay_point {input_net_transition 0.0966 total_output_net_capacitance 0.0234}
    variable check_point {constrained_pin_transition 0.0186 related_pin_transition 0.0186}

    # Units that every figure here is written in
    variable units {time_unit 1ns capacitive_load_unit {1 pf} leakage_power_unit 1pW}

    variable parsed
    array set parsed {}
}

# ----------------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------------

# A node is {kind type arguments children offset}. kind is group, simple
# (type : value) or complex (type (arguments)). Quotes are stripped.
proc vusa::views::liberty_parse {text} {
    # Comments become blanks of the same length, so offsets keep their lines
    set start 0
    while {[regexp -indices -start $start {/\*.*?\*/} $text span]} {
        lassign $span first last
        set blank [regsub -all {[^\n]} [string range $text $first $last] " "]
        set text [string replace $text $first $last $blank]
        set start [expr {$last + 1}]
    }
    set text [regsub -all {\\(\r?\n)} $text { \1}]

    set tokens {}
    foreach span [regexp -all -inline -indices {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text] {
        lassign $span first last
        lappend tokens [string range $text $first $last] $first
    }
    set position 0
    set nodes [liberty_statements $tokens position $text {}]
    if {$position < [llength $tokens]} {
        liberty_syntax $text [lindex $tokens $position+1] {} "unexpected \"[lindex $tokens $position]\""
    }
    if {[llength $nodes] != 1 || [lindex $nodes 0 0] ne "group" || [lindex $nodes 0 1] ne "library"} {
        return -code error "no single library group"
    }
    return [lindex $nodes 0]
}

proc vusa::views::liberty_syntax {text offset context why} {
    set line [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
    set where [expr {$context eq "" ? "" : " in [join $context { }]"}]
    return -code error -level 2 "line $line$where: $why"
}

# Statements up to the closing brace of the group being read, or the end
proc vusa::views::liberty_statements {tokens positionVar text context} {
    upvar $positionVar position
    set count [llength $tokens]
    set nodes {}
    while {$position < $count} {
        set token  [lindex $tokens $position]
        set offset [lindex $tokens $position+1]
        if {$token eq "\}"} {
            break
        }
        if {![regexp {^[A-Za-z_]} $token]} {
            liberty_syntax $text $offset $context "expected a name, found \"$token\""
        }
        incr position 2
        set next [lindex $tokens $position]

        # type : value ;
        if {$next eq ":"} {
            incr position 2
            set words {}
            while {$position < $count && [lindex $tokens $position] ni {; \{ \}}} {
                lappend words [string trim [lindex $tokens $position] \"]
                incr position 2
            }
            if {[lindex $tokens $position] ne ";" || [llength $words] == 0} {
                liberty_syntax $text $offset $context "attribute $token has no value ending in ;"
            }
            incr position 2
            lappend nodes [list simple $token [join $words " "] {} $offset]
            continue
        }

        # type ( arguments ) followed by a group body or ;
        if {$next ne "("} {
            liberty_syntax $text $offset $context "expected : or ( after $token"
        }
        incr position 2
        set arguments {}
        while {$position < $count && [lindex $tokens $position] ne ")"} {
            set word [lindex $tokens $position]
            if {$word in {( \{ \} ; :}} {
                liberty_syntax $text $offset $context "unclosed ( after $token"
            }
            if {$word ne ","} {
                lappend arguments [string trim $word \"]
            }
            incr position 2
        }
        incr position 2
        set next [lindex $tokens $position]
        if {$next eq "\{"} {
            incr position 2
            set label "$token ([join $arguments ,])"
            set children [liberty_statements $tokens position $text [list {*}$context $label]]
            if {[lindex $tokens $position] ne "\}"} {
                liberty_syntax $text $offset $context "group $label is not closed"
            }
            incr position 2
            lappend nodes [list group $token $arguments $children $offset]
        } elseif {$next eq ";"} {
            incr position 2
            lappend nodes [list complex $token $arguments {} $offset]
        } else {
            liberty_syntax $text $offset $context "expected \{ or ; after $token (...)"
        }
    }
    return $nodes
}

# ----------------------------------------------------------------------------
# Liberty look-ups
# ----------------------------------------------------------------------------

# Every failure names the cell being written and where in which Liberty
proc vusa::views::fail {name path where why} {
    set at [expr {$where eq "" ? "" : ", $where"}]
    return -code error -level 2 -errorcode VUSA_LIBERTY "vusa: $name: Liberty $path$at: $why"
}

proc vusa::views::children {node kind type} {
    set found {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq $kind && [lindex $child 1] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# Value of a simple attribute, or the default when it is absent
proc vusa::views::attribute {node type {default {}}} {
    set found [children $node simple $type]
    if {[llength $found] == 0} {
        return $default
    }
    return [lindex $found end 2]
}

proc vusa::views::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [string trim $text]
}

# The library of one Liberty file, read once and checked for its units
proc vusa::views::library {name path} {
    variable parsed
    variable units
    if {[info exists parsed($path)]} {
        return $parsed($path)
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail $name $path "" "file is missing"
    }
    if {[catch {open $path r} fh]} {
        fail $name $path "" $fh
    }
    set text [read $fh]
    close $fh
    if {[catch {liberty_parse $text} node]} {
        fail $name $path "" "garbled at $node"
    }
    set where "library ([lindex $node 2 0])"
    dict for {unit wanted} $units {
        if {$unit eq "capacitive_load_unit"} {
            set found [string tolower [lindex [children $node complex $unit] end 2]]
        } else {
            set found [attribute $node $unit]
        }
        if {$found ne $wanted} {
            fail $name $path $where "$unit is \"$found\", expected \"$wanted\""
        }
    }
    set parsed($path) $node
    return $node
}

proc vusa::views::cell {name path cell} {
    set found [children [library $name $path] group cell]
    set found [lsearch -all -inline -index 2 -exact $found [list $cell]]
    if {[llength $found] != 1} {
        fail $name $path "" "[expr {[llength $found] ? "several cell groups" : "no cell group"}] for $cell"
    }
    return [lindex $found 0]
}

proc vusa::views::pin {name path cell pin} {
    set found [lsearch -all -inline -index 2 -exact [children $cell group pin] [list $pin]]
    if {[llength $found] != 1} {
        fail $name $path "cell [lindex $cell 2 0]" \
            "[expr {[llength $found] ? "several pin groups" : "no pin group"}] for $pin"
    }
    return [lindex $found 0]
}

# The pin's timing groups of one related pin and timing type that carry no
# when, which must be exactly one: the default arc, characterised at its
# slowest side state
proc vusa::views::default_timing {name path cell pin related types} {
    set pin_node [pin $name $path $cell $pin]
    set found {}
    foreach timing [children $pin_node group timing] {
        set type [attribute $timing timing_type combinational]
        if {[attribute $timing related_pin] eq $related && $type in $types
                && [llength [children $timing simple when]] == 0} {
            lappend found $timing
        }
    }
    set where "cell [lindex $cell 2 0], pin $pin"
    if {[llength $found] != 1} {
        set count [expr {[llength $found] ? "several timing groups" : "no timing group"}]
        fail $name $path $where "$count without when of related_pin $related and timing_type [join $types { or }]"
    }
    return [lindex $found 0]
}

proc vusa::views::numbers {name path where what text} {
    set found {}
    foreach entry [split $text ,] {
        set entry [string trim $entry]
        if {![number $entry]} {
            fail $name $path $where "garbled value \"$entry\" in $what"
        }
        lappend found [expr {double($entry)}]
    }
    return $found
}

# The entry of a table at a point given as {variable value ...}, each value
# found by its place in the table's own index or else its template's
proc vusa::views::entry {name path where parent table point} {
    set groups [children $parent group $table]
    set where "$where, $table"
    if {[llength $groups] != 1} {
        fail $name $path $where "[expr {[llength $groups] ? "several tables" : "no table"}]"
    }
    set group [lindex $groups 0]
    set library [library $name $path]
    set template_name [lindex $group 2 0]
    set template {}
    foreach kind {lu_table_template power_lut_template} {
        foreach candidate [children $library group $kind] {
            if {[lindex $candidate 2 0] eq $template_name} {
                set template $candidate
            }
        }
    }
    if {$template eq ""} {
        fail $name $path $where "template $template_name is not defined"
    }

    set places {}
    set sizes  {}
    for {set axis 1} {[attribute $template variable_$axis] ne ""} {incr axis} {
        set variable [attribute $template variable_$axis]
        if {![dict exists $point $variable]} {
            fail $name $path $where "template $template_name has variable_$axis $variable, which the stated point lacks"
        }
        set index [children $group complex index_$axis]
        if {[llength $index] == 0} {
            set index [children $template complex index_$axis]
        }
        if {[llength $index] == 0} {
            fail $name $path $where "no index_$axis"
        }
        set values [numbers $name $path $where index_$axis [join [lindex $index end 2] ,]]
        set wanted [dict get $point $variable]
        set place -1
        for {set i 0} {$i < [llength $values]} {incr i} {
            if {abs([lindex $values $i] - $wanted) <= 1e-9 * max(1.0, abs($wanted))} {
                set place $i
            }
        }
        if {$place < 0} {
            fail $name $path $where "index_$axis ($variable) has no point $wanted"
        }
        lappend places $place
        lappend sizes [llength $values]
    }
    if {[llength $places] == 0 || [llength $places] > 2} {
        fail $name $path $where "template $template_name has [llength $places] variables, expected 1 or 2"
    }

    set values [children $group complex values]
    if {[llength $values] == 0} {
        fail $name $path $where "no values"
    }
    set rows [lindex $values end 2]
    lassign $sizes row_count column_count
    if {[llength $places] == 1} {
        set column_count $row_count
        set row_count 1
        set places [list 0 [lindex $places 0]]
    }
    if {[llength $rows] != $row_count} {
        fail $name $path $where "values has [llength $rows] rows, the index $row_count"
    }
    set number 1
    foreach row $rows {
        set entries [numbers $name $path $where "row $number of values" $row]
        if {[llength $entries] != $column_count} {
            fail $name $path $where "row $number of values has [llength $entries] entries, the index $column_count"
        }
        lappend table_rows $entries
        incr number
    }
    return [lindex $table_rows {*}$places]
}

# A number held by a simple attribute, which must be there
proc vusa::views::figure {name path node where type} {
    set value [attribute $node $type]
    if {$value eq ""} {
        fail $name $path $where "no $type"
    }
    if {![number $value]} {
        fail $name $path $where "garbled value \"$value\" of $type"
    }
    return [expr {double($value)}]
}

# The pins of a cell against the model's ports
proc vusa::views::check_pins {name path cell model} {
    set found {}
    foreach pin [children $cell group pin] {
        lappend found [lindex $pin 2 0] [attribute $pin direction]
    }
    set wanted {}
    foreach port [dict get $model inputs] {
        lappend wanted $port input
    }
    foreach port [dict get $model outputs] {
        lappend wanted $port output
    }
    if {[lsort -stride 2 $found] ne [lsort -stride 2 $wanted]} {
        fail $name $path "cell [lindex $cell 2 0]" "pins {$found} differ from the model's {$wanted}"
    }
}

# ----------------------------------------------------------------------------
# Timing figures of one cell at one corner
# ----------------------------------------------------------------------------

# Delays of every arc as {input output edge data rise fall}, in ns
proc vusa::views::delays {name path cell model} {
    variable arc_types
    variable delay_point
    set found {}
    foreach arc [dict get $model arcs] {
        lassign $arc input output edge data
        set timing [default_timing $name $path $cell $output $input [dict get $arc_types $edge]]
        set where "cell [lindex $cell 2 0], pin $output, timing of related_pin $input without when"
        set rise [entry $name $path $where $timing cell_rise $delay_point]
        set fall [entry $name $path $where $timing cell_fall $delay_point]
        lappend found [list $input $output $edge $data $rise $fall]
    }
    return $found
}

# Timing checks as {check pin related edge limit ...}, in ns: setup and hold
# take the larger of the rising and falling data, width the pulse that the
# edge starts
proc vusa::views::checks {name path cell model} {
    variable check_types
    variable width_edges
    variable check_point
    set found {}
    foreach check [dict get $model checks] {
        set kind [lindex $check 0]
        if {$kind eq "setuphold"} {
            lassign $check kind pin related edge
            set limits {}
            foreach type [dict get $check_types $edge] {
                set timing [default_timing $name $path $cell $pin $related [list $type]]
                set where "cell [lindex $cell 2 0], pin $pin, timing $type of related_pin $related"
                set rise [entry $name $path $where $timing rise_constraint $check_point]
                set fall [entry $name $path $where $timing fall_constraint $check_point]
                lappend limits [expr {max($rise, $fall)}]
            }
            lappend found [list setuphold $pin $related $edge {*}$limits]
        } else {
            lassign $check kind pin edge
            set timing [default_timing $name $path $cell $pin $pin min_pulse_width]
            set where "cell [lindex $cell 2 0], pin $pin, timing min_pulse_width"
            set limit [entry $name $path $where $timing [dict get $width_edges $edge] $check_point]
            lappend found [list width $pin $pin $edge $limit]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

proc vusa::views::model {d} {
    variable models
    set type [dict get $d cell]
    if {![dict exists $models $type]} {
        return -code error "vusa: [dict get $d name]: no Verilog model for slice type $type"
    }
    return [dict get $models $type]
}

proc vusa::views::specify {delays checks} {
    set paths {}
    foreach arc $delays {
        lassign $arc input output edge data rise fall
        if {$edge eq ""} {
            set path "($input => $output)"
        } else {
            set path "($edge $input => ($output : $data))"
        }
        lappend paths $path [format "(%.3f, %.3f)" $rise $fall]
    }
    set width 0
    foreach {path delay} $paths {
        set width [expr {max($width, [string length $path])}]
    }
    set lines [list "    specify"]
    foreach {path delay} $paths {
        lappend lines [format "        %-*s = %s;" $width $path $delay]
    }
    foreach check $checks {
        lassign $check kind pin related edge first second
        if {$kind eq "setuphold"} {
            lappend lines [format "        \$setuphold(%s %s, %s, %.3f, %.3f);" $edge $related $pin $first $second]
        } else {
            lappend lines [format "        \$width(%s %s, %.3f);" $edge $pin $first]
        }
    }
    lappend lines "    endspecify"
    return [join $lines \n]
}

# Verilog model of a dict, with a specify block from the typical Liberty
# when one is given
proc vusa::views::verilog {dict_path {liberty {}}} {
    set d [vusa::params::load $dict_path]
    set name [dict get $d name]
    set model [model $d]

    set sources $dict_path
    set timing {}
    if {$liberty ne ""} {
        set sources "$dict_path and $liberty"
        set cell [cell $name $liberty $name]
        check_pins $name $liberty $cell $model
        set delays [delays $name $liberty $cell $model]
        set checks [checks $name $liberty $cell $model]
        if {[llength $delays] + [llength $checks] > 0} {
            set timing [specify $delays $checks]
        }
    }

    set lines [list "// $name.v: generated by tcl/views.tcl from $sources, do not edit" \
        "`timescale 1ns/1ps" "" "module $name ([join [dict get $model ports] {, }]);"]
    foreach port [dict get $model outputs] {
        lappend lines "    output $port;"
    }
    foreach port [dict get $model inputs] {
        lappend lines "    input  $port;"
    }
    foreach part [list [string trim [dict get $model body] \n] $timing] {
        if {$part ne ""} {
            lappend lines "" $part
        }
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Datasheets
# ----------------------------------------------------------------------------

proc vusa::views::title {d} {
    set style [dict get {dpl DPL srcpl SR-CPL mirror Mirror} [dict get $d style]]
    switch [dict get $d cell] {
        tap {
            return "Well and Substrate Tie"
        }
        fa {
            if {[dict get $d style] eq "mirror"} {
                return "Static Mirror Full Adder"
            }
            return "[expr {[dict get $d buffered] ? "Buffered " : ""}]$style Full Adder"
        }
        latch {
            if {[dict get $d keeper]} {
                return "C2MOS Latch with Clocked Keeper"
            }
            return "Dynamic C2MOS Latch"
        }
    }
    return [dict get $d cell]
}

proc vusa::views::design {d} {
    set name  [dict get $d name]
    set drive [dict get $d drive]
    switch [dict get $d cell] {
        tap {
            set pitch [format %g [vusa::template::get tap_pitch_max]]
            return "$name ties the NWell to VDD and the substrate to VSS. It has no\
                signal pins and stands at both ends of every row of slices and at\
                most $pitch um apart within a row."
        }
        fa {
            set gates [expr {[dict get $d buffered] ? "NAND/NOR" : "AND/OR"}]
            set logic [dict get [list \
                dpl    "a one-bit full adder slice with DPL XOR/XNOR and pass-transistor $gates logic" \
                srcpl  "a one-bit full adder slice with SR-CPL XOR/XNOR and pass-transistor $gates logic" \
                mirror "the static 28-transistor mirror full adder" \
            ] [dict get $d style]]
            set outputs [expr {[dict get $d buffered] ? "buffered outputs of drive $drive" : "unbuffered outputs"}]
            return "$name is $logic, with $outputs."
        }
        latch {
            set keeper [expr {[dict get $d keeper] ? "a clocked keeper holds the stored level" \
                : "the stored level is held dynamically"}]
            return "$name is an inverting level-sensitive C2MOS latch with a buffered\
                output of drive $drive, in which $keeper."
        }
    }
}

# A list-table of rows, the first its header
proc vusa::views::list_table {rows widths} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row $rows {
        set mark "   * -"
        foreach cell $row {
            lappend lines [string trimright "$mark $cell"]
            set mark "     -"
        }
    }
    return [join $lines \n]
}

# A paragraph wrapped to 76 columns
proc vusa::views::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc vusa::views::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc vusa::views::ps {ns} {
    format %.1f [expr {$ns * 1000.0}]
}

# Corner label and conditions of a library
proc vusa::views::corner {name path} {
    set library [library $name $path]
    set where "library ([lindex $library 2 0])"
    set voltage     [figure $name $path $library $where nom_voltage]
    set temperature [figure $name $path $library $where nom_temperature]
    set label [lindex $library 2 0]
    regsub {^vusa_} $label {} label
    return [list $label [format "%.2f V, %g C" $voltage $temperature]]
}

proc vusa::views::datasheet {dict_path typical slow} {
    variable delay_point
    variable check_point
    set d [vusa::params::load $dict_path]
    set name [dict get $d name]
    set model [model $d]
    set paths [list $typical $slow]

    # Everything read first, so that a fault stops before any text
    set cells {}
    set corners {}
    foreach path $paths {
        set cell [cell $name $path $name]
        check_pins $name $path $cell $model
        lappend cells $cell
        lappend corners [corner $name $path]
    }
    set short [lmap corner $corners {lindex [split [lindex $corner 0] _] 0}]

    set areas {}
    set leakages {}
    foreach path $paths cell $cells {
        set where "cell $name"
        lappend areas [figure $name $path $cell $where area]
        if {[llength [dict get $model ports]] == 0 && [attribute $cell cell_leakage_power] eq ""} {
            lappend leakages {}
        } else {
            lappend leakages [figure $name $path $cell $where cell_leakage_power]
        }
    }
    lassign $areas area slow_area
    if {abs($area - $slow_area) > 1e-6} {
        fail $name $slow "cell $name" "area $slow_area differs from the $area of [file tail $typical]"
    }
    set site [expr {[vusa::template::get site_width] * [vusa::template::get height]}]
    set sites [expr {$area / $site}]
    if {abs($sites - round($sites)) > 1e-3} {
        fail $name $typical "cell $name" "area $area um2 is [format %.3f $sites] sites, not a whole number"
    }
    set sites [expr {round($sites)}]

    set functions {}
    foreach port [dict get $model outputs] {
        set found {}
        foreach path $paths cell $cells {
            set text [attribute [pin $name $path $cell $port] function]
            if {$text eq ""} {
                fail $name $path "cell $name, pin $port" "no function"
            }
            lappend found $text
        }
        if {[lindex $found 0] ne [lindex $found 1]} {
            fail $name $slow "cell $name, pin $port" "function [lindex $found 1] differs from [lindex $found 0]"
        }
        lappend functions $port [lindex $found 0]
    }
    set latch {}
    foreach path $paths cell $cells {
        set groups [children $cell group latch]
        if {[llength $groups] > 0} {
            set group [lindex $groups 0]
            set latch [list [lindex $group 2] [attribute $group data_in] [attribute $group enable]]
        }
    }

    set capacitances {}
    foreach port [dict get $model inputs] {
        foreach path $paths cell $cells {
            set node [pin $name $path $cell $port]
            dict lappend capacitances $port [figure $name $path $node "cell $name, pin $port" capacitance]
        }
    }
    set delays [lmap path $paths cell $cells {delays $name $path $cell $model}]
    set checks [lmap path $paths cell $cells {checks $name $path $cell $model}]

    # Title and design
    set source_text "$dict_path, $typical and $slow"
    set title "[title $d] ($name)"
    set text [list ".. $name.rst: generated by tcl/views.tcl from $source_text, do not edit" "" \
        [heading $title =] ""]
    lappend text [paragraph "[design $d] The figures below are read from the library's Liberty\
        at the corners [lindex $corners 0 0] ([lindex $corners 0 1]) and\
        [lindex $corners 1 0] ([lindex $corners 1 1]), written [lindex $short 0] and\
        [lindex $short 1] in the tables."] ""
    set section 0

    # Function
    lappend text [heading "[incr section]. Function" -] ""
    if {[llength $functions] == 0} {
        lappend text [paragraph "The cell has no logic function."] ""
    } else {
        lappend text [paragraph "The outputs are given below by their Liberty functions."] ""
        set rows [list {Output Function}]
        foreach {port function} $functions {
            lappend rows [list $port "``$function``"]
        }
        lappend text [list_table $rows {20 80}] ""
        if {$latch ne ""} {
            lassign $latch states data enable
            lassign $states state complement
            if {[string index $enable 0] eq "!"} {
                set open "[string range $enable 1 end] is low"
                set closed "high"
            } else {
                set open "$enable is high"
                set closed "low"
            }
            lappend text [paragraph "$state is the stored level and $complement its complement. The\
                latch takes $data while $open and holds its level while\
                [string trimleft $enable !] is $closed."] ""
        }
    }

    # Pins
    lappend text [heading "[incr section]. Pins" -] ""
    if {[llength [dict get $model ports]] == 0} {
        lappend text [paragraph "The cell has only the supply pins listed below."] ""
    } else {
        lappend text [paragraph "The pins are listed below with the input capacitance at each corner."] ""
    }
    set rows [list [list Pin Direction "[lindex $short 0] (pF)" "[lindex $short 1] (pF)"]]
    foreach port [dict get $model inputs] {
        lappend rows [list $port input {*}[lmap value [dict get $capacitances $port] {format %.5f $value}]]
    }
    foreach port [dict get $model outputs] {
        lappend rows [list $port output "" ""]
    }
    lappend rows {VDD power "" ""} {VSS ground "" ""}
    lappend text [list_table $rows {15 25 30 30}] ""

    # Area
    lappend text [heading "[incr section]. Area" -] ""
    lappend text [paragraph "The cell covers [format %.4f $area] um2, which is $sites sites of\
        [vusa::template::get site_width] x [vusa::template::get height] um\
        ([format %.2f [expr {$sites * [vusa::template::get site_width]}]] um wide)."] ""

    # Delays
    if {[llength [dict get $model arcs]] > 0} {
        lappend text [heading "[incr section]. Delays" -] ""
        lappend text [paragraph "The delays of each arc are given below for a rising and a falling\
            output. They are the Liberty entries at an input transition of\
            [dict get $delay_point input_net_transition] ns and a load of\
            [dict get $delay_point total_output_net_capacitance] pF, taken from the\
            arc's timing group without a when condition, which holds its slowest\
            side state."] ""
        set rows [list [list Arc "[lindex $short 0] rise (ps)" "[lindex $short 0] fall (ps)" \
            "[lindex $short 1] rise (ps)" "[lindex $short 1] fall (ps)"]]
        foreach typical_arc [lindex $delays 0] slow_arc [lindex $delays 1] {
            lassign $typical_arc input output edge - typical_rise typical_fall
            lassign $slow_arc - - - - slow_rise slow_fall
            set from [expr {$edge eq "" ? $input : "$input [dict get {posedge rising negedge falling} $edge]"}]
            lappend rows [list "$from to $output" [ps $typical_rise] [ps $typical_fall] \
                [ps $slow_rise] [ps $slow_fall]]
        }
        lappend text [list_table $rows {28 18 18 18 18}] ""
    }

    # Timing checks
    if {[llength [dict get $model checks]] > 0} {
        lappend text [heading "[incr section]. Timing Checks" -] ""
        lappend text [paragraph "The timing checks are given below at a transition of\
            [dict get $check_point constrained_pin_transition] ns on both pins. Setup\
            and hold are the larger of the constraints for rising and falling data."] ""
        set rows [list [list Check "[lindex $short 0] (ps)" "[lindex $short 1] (ps)"]]
        foreach typical_check [lindex $checks 0] slow_check [lindex $checks 1] {
            lassign $typical_check kind pin related edge typical_first typical_second
            lassign $slow_check - - - - slow_first slow_second
            set when [dict get {posedge rising negedge falling} $edge]
            if {$kind eq "setuphold"} {
                lappend rows [list "setup, $pin before $related $when" [ps $typical_first] [ps $slow_first]]
                lappend rows [list "hold, $pin after $related $when" [ps $typical_second] [ps $slow_second]]
            } else {
                set level [dict get {posedge high negedge low} $edge]
                lappend rows [list "pulse width, $pin $level" [ps $typical_first] [ps $slow_first]]
            }
        }
        lappend text [list_table $rows {50 25 25}] ""
    }

    # Leakage
    lappend text [heading "[incr section]. Leakage" -] ""
    if {[lindex $leakages 0] eq "" || [lindex $leakages 1] eq ""} {
        lappend text [paragraph "The Liberty gives no leakage for this cell, which contains no transistors."] ""
    } else {
        lappend text [paragraph "The cell leakage at each corner is given below."] ""
        set rows [list [list "[lindex $short 0] (pW)" "[lindex $short 1] (pW)"]]
        lappend rows [lmap value $leakages {format %.1f $value}]
        lappend text [list_table $rows {50 50}] ""
    }
    return "[string trimright [join $text \n] \n]\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage [join {
        "usage: tclsh tcl/views.tcl cells/NAME.tcl OUT.v ?TYPICAL.lib?"
        "       tclsh tcl/views.tcl cells/NAME.tcl OUT.rst TYPICAL.lib SLOW.lib"
    } \n]
    set out [lindex $argv 1]
    if {[file extension $out] eq ".rst"} {
        set ok [expr {[llength $argv] == 4}]
        set command [list vusa::views::datasheet [lindex $argv 0] {*}[lrange $argv 2 end]]
    } else {
        set ok [expr {[llength $argv] == 2 || [llength $argv] == 3}]
        set command [list vusa::views::verilog [lindex $argv 0] {*}[lrange $argv 2 end]]
    }
    if {!$ok} {
        puts stderr $usage
        exit 2
    }
    if {[catch $command text]} {
        puts stderr $text
        exit 1
    }
    set fh [open $out.tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $out.tmp $out
}
