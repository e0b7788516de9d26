# Worst slack of each path group at each Liberty corner. ORFS's own report
# gives only the worst over all corners.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set file [open $report a]
        puts $file "\nCorner: $corner $check"
        close $file
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}

# Supply pins without a net. global_connect passes over dont_touch cells
# without an error, so this is counted here.
set pins 0
set open 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} {
            incr pins
            if {[$iterm getNet] eq "NULL"} {
                incr open
            }
        }
    }
}
set file [open $::env(REPORTS_DIR)/6_supply_pins.rpt w]
puts $file "supply pins $pins, unconnected $open"
close $file
