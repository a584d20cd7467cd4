# Flow metrics and report readers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches lib flow_report.tcl]

set scratch [makeDirectory flow_report_scratch]

proc write_case {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Metrics
set metrics [write_case metrics.json {{
    "finish__timing__setup__ws": 8.63395,
    "finish__timing__hold__ws": -0.0213,
    "finish__design__die__area": 38189,
    "finish__flow__note": "N/A"
}}]

test metric-1 {reads a positive slack} {
    flow_report::metric $metrics finish__timing__setup__ws
} 8.63395

test metric-2 {keeps the sign of a negative slack} {
    flow_report::metric $metrics finish__timing__hold__ws
} -0.0213

test metric-3 {missing key fails} -body {
    flow_report::metric $metrics finish__timing__setup__tns
} -returnCodes error -match glob -result {*no finish__timing__setup__tns*}

test metric-4 {a value that is not a number fails} -body {
    flow_report::metric $metrics finish__flow__note
} -returnCodes error -match glob -result {*not a number*}

test metric-5 {garbled file fails} -body {
    flow_report::metric [write_case garbled.json "\{\"finish__timing__setup__ws\": 8.6"] finish__timing__setup__ws
} -returnCodes error -match glob -result {*not JSON*}

test metric-6 {missing file fails} -body {
    flow_report::metric [file join $scratch none.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*missing*}

# Power report
set power_text {Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.60e-05   2.32e-07   5.62e-08   2.63e-05  53.9%
Combinational          2.45e-06   4.16e-06   1.31e-07   6.74e-06  13.8%
Clock                  1.01e-05   5.64e-06   3.18e-08   1.57e-05  32.2%
----------------------------------------------------------------
Total                  3.85e-05   1.00e-05   2.19e-07   4.88e-05 100.0%
                          79.0%      20.6%       0.4%
}

test total_power-1 {takes the total column, not internal or switching} {
    flow_report::total_power [write_case power.rpt $power_text]
} 4.88e-05

test total_power-2 {report without a total line fails} -body {
    flow_report::total_power [write_case power_cut.rpt [string range $power_text 0 300]]
} -returnCodes error -match glob -result {*no total line*}

test total_power-3 {garbled total line fails} -body {
    flow_report::total_power [write_case power_bad.rpt "Total   3.85e-05   nan\n"]
} -returnCodes error -match glob -result {*unparsed total line*}

test total_power-4 {missing report fails} -body {
    flow_report::total_power [file join $scratch none.rpt]
} -returnCodes error -match glob -result {*missing*}

# Step times
set first [write_case 1_synth.log "read_liberty\nElapsed time: 0:01.33\[h:\]min:sec. CPU time: user 1.10 sys 0.23 (100%). Peak memory: 61232KB.\n"]
set second [write_case 5_2_route.log "detailed_route\nElapsed time: 1:29.87\[h:\]min:sec. CPU time: user 120.47 sys 0.84 (134%). Peak memory: 715364KB.\n"]

test cpu_seconds-1 {sums user and system time over the logs} {
    format %.2f [flow_report::cpu_seconds [list $first $second]]
} 122.64

test cpu_seconds-2 {logs without step times fail} -body {
    flow_report::cpu_seconds [list [write_case empty.log "nothing\n"]]
} -returnCodes error -match glob -result {*no step times*}

test cpu_seconds-3 {garbled time line fails} -body {
    flow_report::cpu_seconds [list [write_case bad.log "Elapsed time: 0:01.33 CPU time: user x\n"]]
} -returnCodes error -match glob -result {*unparsed time line*}

cleanupTests
