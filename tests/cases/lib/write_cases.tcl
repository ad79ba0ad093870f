# ----------------------------------------------------------------------------
# write_cases.tcl   Test Liberty files with coded table entries
# ----------------------------------------------------------------------------

# Run from anywhere: tclsh tests/cases/lib/write_cases.tcl
#
# Every entry of every table is distinct and can be read back by its digits.
# A delay or slew entry is
#
#   1000 corner + 100 cell + arc + table / 10 + row / 100 + column / 1000
#
# with corner 0 (typ) or 1 (slow), cell 1 to 4 in the order of the cells
# below, table 1 to 4 (cell_rise, rise_transition, cell_fall,
# fall_transition) and row and column counted from 0. The entry at 0.0966 ns
# and 0.0234 pF therefore ends in .x11. Constraints use the arcs 11 (setup),
# 12 (hold) and 13 (pulse width) with table 1 for rise_constraint and 2 for
# fall_constraint. The hold's fall_constraint is negative, and at the slow
# corner its rise_constraint too.

set folder [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Library numbers
# ----------------------------------------------------------------------------

set delay_index_1 "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"
set delay_index_2 "0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"
set check_index   "0.0186, 0.51636, 1.263, 2.5074"

set corners {
    0 {name vusa_typ_1p20V_25C  voltage 1.2  temperature 25}
    1 {name vusa_slow_1p08V_125C voltage 1.08 temperature 125}
}

# Cell number, area (um2) and footprint
set adders {
    vusa_fa_dpl_1    {1 87.0912 vusa_fa}
    vusa_fa_srcpl_1  {2 78.0192 vusa_fa}
    vusa_fa_mirror_1 {3 48.9888 vusa_fa}
}

# Adder arcs: number, output, input, sense, when. The fastest side state of
# A to S stands before its default group, so a reader that takes the first
# group it meets picks the wrong one.
set adder_arcs {
    7 S  A  non_unate      {!B&!CI}
    1 S  A  non_unate      {}
    8 S  A  non_unate      {B&CI}
    2 S  B  non_unate      {}
    3 S  CI non_unate      {}
    4 CO A  positive_unate {}
    5 CO B  positive_unate {}
    6 CO CI positive_unate {}
    9 CO CI positive_unate {A&!B}
}

# ----------------------------------------------------------------------------
# Writing helpers
# ----------------------------------------------------------------------------

proc coded {base row column} {
    format %.3f [expr {$base + $row / 100.0 + $column / 1000.0}]
}

# One table of rows by columns, each entry coded from base
proc table {indent group template base rows columns {sign 1}} {
    global delay_index_1 delay_index_2 check_index
    if {$template eq "TIMING_DELAY_7x7" || $template eq "POWER_7x7"} {
        set index [list $delay_index_1 $delay_index_2]
    } elseif {$template eq "CONSTRAINT_4x4"} {
        set index [list $check_index $check_index]
    } else {
        set index [list $check_index]
    }
    set lines [list "$indent$group ($template) \{"]
    set number 1
    foreach axis $index {
        lappend lines "$indent  index_$number (\"$axis\");"
        incr number
    }
    set body {}
    for {set row 0} {$row < $rows} {incr row} {
        set entries {}
        for {set column 0} {$column < $columns} {incr column} {
            set value [coded $base $row $column]
            if {$sign < 0} {
                set value -$value
            }
            lappend entries $value
        }
        lappend body "$indent    \"[join $entries {, }]\""
    }
    lappend lines "$indent  values ( \\"
    lappend lines "[join $body ", \\\n"] \\"
    lappend lines "$indent  );" "$indent\}"
    return [join $lines \n]
}

proc timing {offset arc related sense type when} {
    set lines [list "      timing () \{" "        related_pin : \"$related\";"]
    if {$when ne ""} {
        set terms {}
        foreach literal [split $when &] {
            if {[string index $literal 0] eq "!"} {
                lappend terms "[string range $literal 1 end] == 1'b0"
            } else {
                lappend terms "$literal == 1'b1"
            }
        }
        lappend lines "        sdf_cond : \"[join $terms { && }]\";"
    }
    lappend lines "        timing_sense : $sense;" "        timing_type : $type;"
    if {$when ne ""} {
        lappend lines "        when : \"$when\";"
    }
    set number 1
    foreach group {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [table "        " $group TIMING_DELAY_7x7 [expr {$offset + $arc + $number / 10.0}] 7 7]
        incr number
    }
    lappend lines "      \}"
    return [join $lines \n]
}

proc internal_power {offset related} {
    set lines [list "      internal_power () \{" "        related_pin : \"$related\";"]
    lappend lines [table "        " rise_power POWER_7x7 [expr {$offset + 90.1}] 7 7]
    lappend lines [table "        " fall_power POWER_7x7 [expr {$offset + 90.2}] 7 7]
    lappend lines "      \}"
    return [join $lines \n]
}

proc input_pin {offset cell_number pin_number name {extra {}}} {
    set corner [expr {$offset >= 1000}]
    set capacitance [expr {0.001 * (1 + $corner) + 0.0001 * $cell_number + 0.00001 * $pin_number}]
    set lines [list "    pin ($name) \{" "      direction : \"input\";"]
    foreach line $extra {
        lappend lines "      $line"
    }
    lappend lines \
        "      capacitance : [format %.6f $capacitance];" \
        "      rise_capacitance : [format %.6f [expr {$capacitance + 0.000002}]];" \
        "      fall_capacitance : [format %.6f [expr {$capacitance - 0.000002}]];"
    return $lines
}

proc leakage {offset cell_number states} {
    set total [expr {$offset + 100 * $cell_number + 0.5}]
    set lines [list "    cell_leakage_power : [format %.1f $total];"]
    set step 0
    foreach state $states {
        lappend lines "    leakage_power () \{" \
            "      value : [format %.1f [expr {$total + 0.1 * [incr step]}]];" \
            "      when : \"$state\";" "    \}"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc tap_cell {} {
    join {
        "  cell (vusa_tap_1) \{"
        "    area : 5.4432;"
        "    cell_footprint : \"vusa_tap\";"
        "    dont_touch : true;"
        "    dont_use : true;"
        "  \}"
    } \n
}

proc adder_cell {corner name number area footprint} {
    global adder_arcs
    set offset [expr {1000 * $corner + 100 * $number}]
    set lines [list "  cell ($name) \{" "    area : $area;" "    cell_footprint : \"$footprint\";"]
    lappend lines {*}[leakage [expr {1000 * $corner}] $number {!A&!B&!CI A&!B&!CI A&B&!CI A&B&CI}]
    foreach {output function} {S (A^B^CI) CO ((A&B)|(CI&(A|B)))} {
        lappend lines "    pin ($output) \{" "      direction : \"output\";" \
            "      function : \"$function\";" "      max_capacitance : 0.3;"
        foreach {arc pin related sense when} $adder_arcs {
            if {$pin eq $output} {
                lappend lines [timing $offset $arc $related $sense combinational $when]
            }
        }
        lappend lines [internal_power $offset A] "    \}"
    }
    set pin_number 1
    foreach input {A B CI} {
        lappend lines {*}[input_pin $offset $number $pin_number $input] "    \}"
        incr pin_number
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc latch_cell {corner} {
    set number 4
    set offset [expr {1000 * $corner + 100 * $number}]
    set lines [list "  cell (vusa_latch_c2mos_1) \{" "    area : 30.8448;" \
        "    cell_footprint : \"vusa_latch\";"]
    lappend lines {*}[leakage [expr {1000 * $corner}] $number {!CLK&!D&QN CLK&!D&QN CLK&D&!QN}]

    # QN with its data arc under CLK high first as a side state
    lappend lines "    pin (QN) \{" "      direction : \"output\";" \
        "      function : \"IQN\";" "      max_capacitance : 0.3;"
    lappend lines [timing $offset 3 D negative_unate combinational CLK]
    lappend lines [timing $offset 1 D negative_unate combinational {}]
    lappend lines [timing $offset 2 CLK non_unate rising_edge {}]
    lappend lines [internal_power $offset D] "    \}"

    # Setup and hold on D, before the CLK falling edge
    lappend lines {*}[input_pin $offset $number 1 D]
    set hold_rise_sign [expr {$corner ? -1 : 1}]
    foreach {type arc rise_sign} [list setup_falling 11 1 hold_falling 12 $hold_rise_sign] {
        set fall_sign [expr {$arc == 12 ? -1 : 1}]
        lappend lines "      timing () \{" "        related_pin : \"CLK\";" \
            "        timing_type : $type;" \
            [table "        " rise_constraint CONSTRAINT_4x4 [expr {$offset + $arc + 0.1}] 4 4 $rise_sign] \
            [table "        " fall_constraint CONSTRAINT_4x4 [expr {$offset + $arc + 0.2}] 4 4 $fall_sign] \
            "      \}"
    }
    lappend lines "    \}"

    # CLK with the high pulse width
    lappend lines {*}[input_pin $offset $number 2 CLK {{clock : true;}}]
    lappend lines "      timing () \{" "        related_pin : \"CLK\";" \
        "        timing_type : min_pulse_width;" \
        [table "        " rise_constraint MPW_4 [expr {$offset + 13.1}] 1 4] "      \}" "    \}"

    lappend lines "    latch (IQ,IQN) \{" "      data_in : \"D\";" "      enable : \"CLK\";" "    \}" "  \}"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

proc library {corner} {
    global corners adders delay_index_1 delay_index_2 check_index
    set name        [dict get $corners $corner name]
    set voltage     [dict get $corners $corner voltage]
    set temperature [dict get $corners $corner temperature]
    set lines [list "/* $name.lib: coded test library, written by tests/cases/lib/write_cases.tcl */" \
        "library ($name) \{"]
    foreach line {
        {delay_model : table_lookup;}
        {capacitive_load_unit (1,pf);}
        {current_unit : "1uA";}
        {leakage_power_unit : "1pW";}
        {pulling_resistance_unit : "1kohm";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {default_max_transition : 2.5074;}
        {input_threshold_pct_fall : 50;}
        {input_threshold_pct_rise : 50;}
        {output_threshold_pct_fall : 50;}
        {output_threshold_pct_rise : 50;}
        {slew_lower_threshold_pct_fall : 20;}
        {slew_lower_threshold_pct_rise : 20;}
        {slew_upper_threshold_pct_fall : 80;}
        {slew_upper_threshold_pct_rise : 80;}
        {nom_process : 1;}
    } {
        lappend lines "  $line"
    }
    lappend lines "  nom_temperature : $temperature;" "  nom_voltage : $voltage;" \
        "  operating_conditions ($name) \{" "    process : 1;" \
        "    temperature : $temperature;" "    voltage : $voltage;" "  \}" \
        "  default_operating_conditions : $name;"

    lappend lines "  lu_table_template (TIMING_DELAY_7x7) \{" \
        "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"$delay_index_1\");" "    index_2 (\"$delay_index_2\");" "  \}"
    lappend lines "  power_lut_template (POWER_7x7) \{" \
        "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"$delay_index_1\");" "    index_2 (\"$delay_index_2\");" "  \}"
    lappend lines "  lu_table_template (CONSTRAINT_4x4) \{" \
        "    variable_1 : constrained_pin_transition;" "    variable_2 : related_pin_transition;" \
        "    index_1 (\"$check_index\");" "    index_2 (\"$check_index\");" "  \}"
    lappend lines "  lu_table_template (MPW_4) \{" \
        "    variable_1 : constrained_pin_transition;" "    index_1 (\"$check_index\");" "  \}"

    lappend lines [tap_cell]
    dict for {cell spec} $adders {
        lassign $spec number area footprint
        lappend lines [adder_cell $corner $cell $number $area $footprint]
    }
    lappend lines [latch_cell $corner] "\}"
    return "[join $lines \n]\n"
}

foreach corner [dict keys $corners] {
    set fh [open [file join $folder [dict get $corners $corner name].lib] w]
    puts -nonewline $fh [library $corner]
    close $fh
}
