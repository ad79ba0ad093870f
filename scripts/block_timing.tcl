# ----------------------------------------------------------------------------
# block_timing.tcl   Worst slack of a routed block at one corner
# ----------------------------------------------------------------------------

# Runs in OpenSTA; the files come from the environment, because sta
# passes no arguments to its script
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "block_timing: $name is not set"
        exit 1
    }
    return $::env($name)
}

set corner  [need TIMING_CORNER]
set libs    [need TIMING_LIBS]
set netlist [need TIMING_NETLIST]
set top     [need TIMING_TOP]
set sdc     [need TIMING_SDC]
set spef    [need TIMING_SPEF]

foreach path [concat $libs [list $netlist $sdc $spef]] {
    if {![file readable $path]} {
        puts "block_timing: $path is missing"
        exit 1
    }
}

# Load; a warning here means a black box or a net without its
# parasitics, so it fails as an error would. The captured body runs in
# a scope of its own, hence the global names.
proc load {} {
    foreach lib $::libs {
        read_liberty $lib
    }
    read_verilog $::netlist
    link_design $::top
    read_sdc $::sdc
    read_spef $::spef
    return ok
}
with_output_to_variable loading {
    set ::loaded [catch load ::message]
}
if {$loaded} {
    puts "block_timing: $message"
    exit 1
}
if {[regexp -line {^Warning.*$} $loading warning]} {
    puts "block_timing: $warning"
    exit 1
}

# CTS load cells drive no net, so they are counted but never fail
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]} {
    puts "block_timing: no parasitic annotation report"
    exit 1
}
puts "block_timing: $corner $unannotated drivers without parasitics"

# A latch's D pin borrows time and always reads 0 while the borrow fits,
# so edge-triggered endpoints and outputs get a worst slack of their own
set edge_slack ""
foreach endpoint [concat [all_registers -edge_triggered -data_pins] [all_outputs]] {
    set slack [get_property $endpoint slack_max]
    if {![string is double -strict $slack]} {
        puts "block_timing: [get_full_name $endpoint] has no slack ($slack)"
        exit 1
    }
    if {$edge_slack eq "" || $slack < $edge_slack} {
        set edge_slack $slack
    }
}

# Report
set figures [list \
    setup_slack_ns      [worst_slack -max] \
    edge_setup_slack_ns $edge_slack \
    hold_slack_ns       [worst_slack -min] \
    setup_tns_ns        [total_negative_slack -max]]
foreach {name value} $figures {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "block_timing: $name has no value ($value)"
        exit 1
    }
    puts [format "block_timing: %s %s %.3f" $corner $name $value]
}
