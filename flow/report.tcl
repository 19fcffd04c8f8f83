# Routed counter figures at one corner

set results $::env(NEVTIK_RESULTS)
set out $::env(NEVTIK_OUT)

# Load the routed layout with this corner's Liberty alone
read_liberty $::env(NEVTIK_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints on the built tree, then the parasitics again for the loads they set
set ::clock_tree_built 1
source $::env(NEVTIK_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef

# Print every check for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst slacks, failing when nothing is timed
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e-6} {
        error "no timed path: worst slack $slack"
    }
}

# Antenna check on the routed nets
set antennas [check_antennas]

# Logic cells and the block's outline
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {[regexp {__(fill|tapvpwrvgnd|decap|fakediode)_} $master]} continue
    incr cells
}
set die [$block getDieArea]
set dbu [$block getDefUnits]
set area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]

# Read the total of a power report in watts
proc power_total {path} {
    set total ""
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> value]} { set total $value }
    }
    close $file
    if {![string is double -strict $total]} { error "no total in the power report $path" }
    return $total
}

# Power at 100 MHz with every input toggling at 0.1 per cycle
set_power_activity -input -activity 0.1
report_power -digits 6 > $out.power
set power [power_total $out.power]

# Idle power with the gated clocks stopped, start and speed steady and osc at 0.002 per cycle
# OpenSTA's power ignores case analysis on a clock gate's enable and output, so the stopped
# clock is given as zero activity on each gate's output instead.
set gated_clocks [get_pins -quiet -of_objects \
    [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__*dlclkp_*" *] -filter "lib_pin_name == GCLK"]
if {[llength $gated_clocks] == 0} { error "no clock gate in the layout" }
set_power_activity -input -activity 0
set_power_activity -input_ports osc -activity 0.002
set_power_activity -pins $gated_clocks -activity 0 -duty 0
report_power -digits 6 > $out.idle_power
set idle [power_total $out.idle_power]

# Write the corner's figures for the summary
set file [open $out w]
puts $file "setup_slack_ns [sta::time_sta_ui $setup]"
puts $file "hold_slack_ns [sta::time_sta_ui $hold]"
puts $file "antenna_violations $antennas"
puts $file "cells $cells"
puts $file "area_um2 $area"
puts $file "power_uw [expr {$power * 1e6}]"
close $file
set file [open [file rootname $out]_idle.txt w]
puts $file "power_idle_uw [expr {$idle * 1e6}]"
close $file
