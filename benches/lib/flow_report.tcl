# Figures from the OpenROAD flow's metrics and reports

package require json

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file readable $path]} {
        error "report $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read one number from a stage's metrics file
proc flow_report::metric {path key} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "metrics $path are not JSON"
    }
    if {![dict exists $metrics $key]} {
        error "metrics $path have no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "metric $key in $path is '$value', not a number"
    }
    return $value
}

# Total power in watts from report_power
proc flow_report::total_power {path} {
    set text [read_text $path]
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "Total"} {
            continue
        }
        set total [lindex $fields 4]
        if {[llength $fields] != 6 || ![string is double -strict $total]} {
            error "unparsed total line in $path: '[string trim $line]'"
        }
        return $total
    }
    error "no total line in $path"
}

# Sum the CPU seconds that the flow's steps logged
proc flow_report::cpu_seconds {paths} {
    set total 0.0
    set counted 0
    foreach path $paths {
        foreach line [split [read_text $path] "\n"] {
            if {![string match "Elapsed time:*" $line]} {
                continue
            }
            if {![regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} $line -> user system]} {
                error "unparsed time line in $path: '$line'"
            }
            set total [expr {$total + $user + $system}]
            incr counted
        }
    }
    if {$counted == 0} {
        error "no step times in [llength $paths] logs"
    }
    return $total
}
