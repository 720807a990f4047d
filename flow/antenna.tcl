#------------------------------------------------------------------------------
# antenna.tcl
# Antenna repair after detailed routing, with fresh pin access
#------------------------------------------------------------------------------
# Detailed routing reuses the global router's access points, which a diode
# added here does not have, so every routing pass below runs pin access again.
set route_args [list \
    -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log \
    -verbose 1 -drc_report_iter_step 5]

set passes 0
set limit 5
if {[info exists ::env(MAX_REPAIR_ANTENNAS_ITER_DRT)]} {
    set limit $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)
}

while {$passes < $limit && [check_antennas]} {
    if {![repair_antennas]} {
        break
    }
    detailed_route {*}$route_args
    incr passes
}
