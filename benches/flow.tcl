# OpenROAD flow of adc_logic

source [file join [file dirname [info script]] lib flow_report.tcl]

set work [file join $::env(SIGNOFF_DIR) orfs]
set log [file join $::env(SIGNOFF_DIR) flow.log]
set stage_logs [file join $work logs ihp-sg13g2 adc_logic base]
set reports [file join $work reports ihp-sg13g2 adc_logic base]

# Run the flow and the power step
puts "flow: synthesis to routed layout in $work, log in $log"
set start [clock milliseconds]
if {[catch {exec make --no-print-directory flow FLOW_WORK=$work >& $log}]} {
    puts "flow: make flow failed, last lines of $log:"
    catch {puts [exec tail -n 30 $log]}
    exit 1
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
puts "flow: finished in [format %.0f $wall] s"

# Read the figures
if {[catch {
    set final [file join $stage_logs 6_report.json]
    set route [file join $stage_logs 5_2_route.json]
    set setup [flow_report::metric $final finish__timing__setup__ws]
    set hold [flow_report::metric $final finish__timing__hold__ws]
    set drc [flow_report::metric $route detailedroute__route__drc_errors]
    set antenna [flow_report::metric $route detailedroute__antenna__violating__nets]
    set power [flow_report::total_power [file join $reports 6_power_typical.rpt]]
    set cpu [flow_report::cpu_seconds [glob -directory $stage_logs *.log]]
    set die [flow_report::metric $final finish__design__die__area]
    set cells [flow_report::metric $final finish__design__instance__count__stdcell]
} message]} {
    puts "flow: $message"
    exit 1
}

puts "flow: $drc routing DRC errors and $antenna antenna nets left"
puts "flow: die [format %.0f $die] um2, [format %.0f $cells] standard cells besides fill"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "route_violations = [expr {int($drc + $antenna)}]"
puts "power_uw = [format %.2f [expr {$power * 1e6}]]"
puts "flow_wall_s = [format %.0f $wall]"
puts "flow_cpu_s = [format %.0f $cpu]"
