# one corner a session, as sign-off times it
set results $::env(HABQDLL_FLOW_RESULTS)
set reports $::env(HABQDLL_FLOW_REPORTS)
set corner $::env(HABQDLL_FLOW_CORNER)

foreach lib $::env(HABQDLL_FLOW_LIBS) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
if {[info exists ::env(HABQDLL_CKDIV_PS)]} { set ::ckdiv_period_ps $::env(HABQDLL_CKDIV_PS) }
read_sdc $::env(HABQDLL_SDC)
set_propagated_clock [all_clocks]

# OpenSTA times a load set after the parasitics wrongly until they are read again
read_spef $results/6_final.spef

if {$::env(HABQDLL_FLOW_TASK) eq "timing"} {
    check_setup -verbose > $reports/check_$corner.rpt
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/setup_$corner.rpt
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $reports/hold_$corner.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt
    report_worst_slack -max -digits 3 > $reports/slack_$corner.rpt
    report_worst_slack -min -digits 3 >> $reports/slack_$corner.rpt
} else {
    # every input toggles 0.2 times a cycle, and OpenSTA carries that through the logic
    set_power_activity -input -activity 0.2 -duty 0.5
    report_power -digits 6 > $reports/power_$corner.rpt

    set area 0.0
    set cells 0
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW}} continue
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
        incr cells
    }
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set out [open $reports/cells.rpt w]
    puts $out "cells $cells"
    puts $out [format "area_um2 %.3f" [expr {$area / double($dbu * $dbu)}]]
    close $out
}
