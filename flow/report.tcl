# ligain_ctrl routed figures
set figures [open $::env(REPORTS_DIR)/7_figures.txt w]

# Load every view
define_corners {*}$::env(STA_CORNERS)
foreach corner $::env(STA_CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Constrain and annotate the routed block
set ::clock_tree_built 1
read_sdc $::env(LIGAIN_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report slack at each view
check_setup -verbose
foreach corner $::env(STA_CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
    set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
    set lib [file rootname [file tail [lindex $::env([string toupper $corner]_LIB_FILES) 0]]]
    puts $figures "scene $corner $lib setup $setup hold $hold"
    report_checks -path_delay max -scenes $corner -format full_clock_expanded
    report_checks -path_delay min -scenes $corner -format full_clock_expanded
}

# Check antennas and electrical rules
puts $figures "antenna_nets [check_antennas]"
puts $figures "slew_violations [sta::max_slew_violation_count]"
puts $figures "cap_violations [sta::max_capacitance_violation_count]"

# Count logic cells and their area
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts $figures "cells $cells"
puts $figures "area_um2 [format %.1f $area]"

close $figures
