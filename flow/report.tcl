# ==============================================================================
# report.tcl    Final slack, antennas and power of orodic_ctrl
# ==============================================================================

set report $::env(REPORTS_DIR)/6_orodic.rpt
set product_period 625.0

proc section { title } {
    upvar 1 report report
    set file [open $report a]
    puts $file "== $title"
    close $file
}

close [open $report w]

# Derates
# Applied again here, so that the figures never depend on the SDC that
# write_sdc carried through the stages.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]

# Slack at each corner
foreach corner $::env(CORNERS) {
    set file [open $report a]
    puts $file "== setup $corner"
    puts $file "worst slack max [sta::format_time [sta::worst_slack_scene $corner max] 4]"
    puts $file "== hold $corner"
    puts $file "worst slack min [sta::format_time [sta::worst_slack_scene $corner min] 4]"
    close $file
}

foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4 >> $::env(REPORTS_DIR)/6_orodic_setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4 >> $::env(REPORTS_DIR)/6_orodic_hold_$corner.rpt
}

# Design rules and cells
section "electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
section "cells"
set physical [find_physical_only_masters]
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[lsearch -exact $physical [[$instance getMaster] getName]] < 0} {
        incr cells
    }
}
set file [open $report a]
puts $file "cells $cells"
close $file

# Antennas
section "antennas"
set nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
set file [open $report a]
puts $file "antenna_nets $nets"
close $file

# Power at the product clock
# The clock takes the product's period only after the slack is reported, so
# that the timing figures keep the closing period.
create_clock -name clk -period $product_period [get_ports clk]
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
    section "power $corner $product_period ns"
    report_power -scene $corner -digits 6 >> $report
}
