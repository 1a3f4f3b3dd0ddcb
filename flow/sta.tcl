# The routed logic at one library corner, in a session of its own:
#   FLOW_RESULTS=DIR FLOW_LIBERTY=LIB openroad -no_init -exit flow/sta.tcl
# prints the worst slacks, and with FLOW_TYPICAL=1 power, route violations and the cell count.
set results $::env(FLOW_RESULTS)
set here [file dirname [file normalize [info script]]]

proc stop { message } {
    puts stderr "sta.tcl: $message"
    exit 1
}

foreach file [list $results/6_final.odb $results/6_final.spef $::env(FLOW_LIBERTY)] {
    if { ![file exists $file] } {
        stop "no $file"
    }
}

# DESIGN, LIBRARY AND PARASITICS
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $here/ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Every driver with a load must carry extracted parasitics. Those left out are spare adder
# outputs, tie cells, the clock tree's dummy loads and the unused wdata[7].
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if { [regexp {^Found (\d+) partially} $name -> partial] && $partial > 0 } {
        stop "$partial drivers are partly without parasitics"
    }
    if { $name eq "" || [string match "Found *" $name] } {
        continue
    }
    set pin [get_pins -quiet $name]
    set net [expr { $pin eq "" ? [get_nets -quiet $name] : [get_nets -quiet -of_objects $pin] }]
    if { $net eq "" } {
        stop "no net for the driver $name"
    }
    if { [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0 } {
        stop "$name drives a load but has no parasitics"
    }
}

# Every register must be clocked and every endpoint constrained.
sta::with_output_to_variable unchecked { check_setup -verbose }
if { [string trim $unchecked] ne "" } {
    stop "check_setup is not clean:\n$unchecked"
}

# TYPICAL CORNER
# Inputs switch 0.1 times a clock cycle and the logic propagates it; the clocks switch at their
# SDC periods, so FB8 at 25 MHz rather than the 15.6 MHz of lock.
if { [info exists ::env(FLOW_TYPICAL)] } {
    set_power_activity -input -activity 0.1
    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    if { ![string is double -strict $total] || $total <= 0 } {
        stop "no power from the session"
    }
    puts [format "power_mw = %.4f" [expr { $total * 1e3 }]]

    # The detailed router leaves its violations as markers in the design.
    set block [ord::get_db_block]
    set markers [$block findMarkerCategory DRC]
    if { $markers eq "NULL" } {
        stop "the design holds no record of detailed routing"
    }
    puts "route_drc = [$markers getMarkerCount]"
    puts "antenna_violations = [check_antennas]"

    # Standard cells that hold logic, so neither fill nor taps
    set cells 0
    foreach instance [$block getInsts] {
        if { [[$instance getMaster] getType] eq "CORE" } {
            incr cells
        }
    }
    puts "cells = $cells"
    exit 0
}

# TIMING
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {name sense} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $sense]
    if { abs($slack) > 1e-6 } {
        stop "no constrained path for $name"
    }
    puts [format "%s = %.4f" $name [expr { $slack * 1e9 }]]
}
