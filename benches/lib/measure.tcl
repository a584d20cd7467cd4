# Waveform and code measures

namespace eval measure {}

# Read a wrdata file into a dict of columns
# wrdata writes a time column before every vector, so only the first time
# column is kept and the names come from the caller.
proc measure::read_wrdata {path names} {
    if {![file readable $path]} {
        error "wrdata file $path is missing"
    }
    set columns [dict create time {}]
    foreach name $names {dict set columns $name {}}
    set count [llength $names]
    set handle [open $path r]
    set lineno 0
    while {[gets $handle line] >= 0} {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * $count} {
            close $handle
            error "$path line $lineno: expected [expr {2 * $count}] fields, got [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "$path line $lineno: '$field' is not a number"
            }
        }
        dict lappend columns time [lindex $fields 0]
        set k 0
        foreach name $names {
            dict lappend columns $name [lindex $fields [expr {2 * $k + 1}]]
            incr k
        }
    }
    close $handle
    if {[llength [dict get $columns time]] < 2} {
        error "$path holds fewer than two time points"
    }
    return $columns
}

# Check that a window lies inside a record
proc measure::check_window {times t1 t2} {
    if {$t2 <= $t1} {
        error "empty window $t1 to $t2"
    }
    if {$t1 < [lindex $times 0] || $t2 > [lindex $times end]} {
        error "window $t1 to $t2 is outside the record [lindex $times 0] to [lindex $times end]"
    }
}

# Interpolate a waveform at one time
proc measure::value_at {times values t} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $t} {
            if {$time == $previous_t} {return $value}
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    error "time $t is past the record"
}

# Average a waveform over a window by the trapezoid rule
proc measure::time_average {times values t1 t2} {
    check_window $times $t1 $t2
    set area 0.0
    set previous_t $t1
    set previous_v [value_at $times $values $t1]
    foreach time $times value $values {
        if {$time <= $t1} continue
        if {$time >= $t2} break
        set area [expr {$area + 0.5 * ($value + $previous_v) * ($time - $previous_t)}]
        set previous_t $time
        set previous_v $value
    }
    set end_v [value_at $times $values $t2]
    set area [expr {$area + 0.5 * ($end_v + $previous_v) * ($t2 - $previous_t)}]
    return [expr {$area / ($t2 - $t1)}]
}

# Find the largest distance of a waveform from a reference in a window
proc measure::largest_deviation {times values t1 t2 reference} {
    check_window $times $t1 $t2
    set largest [expr {abs([value_at $times $values $t1] - $reference)}]
    foreach time $times value $values {
        if {$time < $t1} continue
        if {$time > $t2} break
        set distance [expr {abs($value - $reference)}]
        if {$distance > $largest} {set largest $distance}
    }
    return $largest
}

# List the times at which a waveform crosses a threshold
# direction is rise or fall; crossings are interpolated linearly.
proc measure::crossings {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set upward [expr {$previous_v < $threshold && $value >= $threshold}]
        set downward [expr {$previous_v >= $threshold && $value < $threshold}]
        if {($direction eq "rise" && $upward) || ($direction eq "fall" && $downward)} {
            lappend found [expr {$previous_t + ($threshold - $previous_v) * ($time - $previous_t) / ($value - $previous_v)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return $found
}

# Average a list of numbers
proc measure::mean {numbers} {
    if {[llength $numbers] == 0} {
        error "mean of an empty list"
    }
    set sum 0.0
    foreach number $numbers {set sum [expr {$sum + $number}]}
    return [expr {$sum / [llength $numbers]}]
}

# Average consecutive blocks of a list
proc measure::block_means {numbers size} {
    if {$size < 1 || [llength $numbers] % $size != 0} {
        error "[llength $numbers] values do not split into blocks of $size"
    }
    set means {}
    for {set start 0} {$start < [llength $numbers]} {incr start $size} {
        lappend means [mean [lrange $numbers $start [expr {$start + $size - 1}]]]
    }
    return $means
}

# Fit a least-squares line and return the largest residual
proc measure::line_residual {values} {
    set count [llength $values]
    if {$count < 3} {
        error "a line through $count points has no residual"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    for {set k 0} {$k < $count} {incr k} {
        set y [lindex $values $k]
        set sx [expr {$sx + $k}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $k * $k}]
        set sxy [expr {$sxy + $k * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set largest 0.0
    for {set k 0} {$k < $count} {incr k} {
        set residual [expr {abs([lindex $values $k] - $offset - $slope * $k)}]
        if {$residual > $largest} {set largest $residual}
    }
    return $largest
}

# Pick the entry of largest magnitude from a list
proc measure::largest_magnitude {numbers} {
    if {[llength $numbers] == 0} {
        error "largest of an empty list"
    }
    set largest [lindex $numbers 0]
    foreach number $numbers {
        if {abs($number) > abs($largest)} {set largest $number}
    }
    return $largest
}

# Read the logic trace of a whole-circuit run
# Each line holds reset, code, over-range flag and the tap edges counted so
# far on each ring, written by the co-simulation wrapper at every falling
# clock edge.
proc measure::read_trace {path} {
    if {![file readable $path]} {
        error "logic trace $path is missing"
    }
    set samples {}
    set handle [open $path r]
    set lineno 0
    while {[gets $handle line] >= 0} {
        incr lineno
        if {![regexp {^\s*([01])\s+(-?\d+)\s+([01])\s+(\d+)\s+(\d+)\s*$} $line -> reset code over taps_p taps_n]} {
            close $handle
            error "$path line $lineno: cannot read '$line'"
        }
        lappend samples [dict create reset $reset code $code over $over taps_p $taps_p taps_n $taps_n]
    }
    close $handle
    if {[llength $samples] == 0} {
        error "logic trace $path is empty"
    }
    return $samples
}

# Take the codes recorded after reset release
# The first settle samples after release are dropped and the next count kept.
proc measure::recorded_codes {samples settle count} {
    set released {}
    foreach sample $samples {
        if {[dict get $sample reset]} {lappend released [dict get $sample code]}
    }
    if {[llength $released] < $settle + $count} {
        error "only [llength $released] samples after reset, $settle settling and $count recorded wanted"
    }
    return [lrange $released $settle [expr {$settle + $count - 1}]]
}

# Count events before a time
proc measure::count_before {events time} {
    set count 0
    foreach event $events {
        if {$event < $time} {incr count}
    }
    return $count
}

# Count events within a tolerance of a time
proc measure::count_near {events time tolerance} {
    set count 0
    foreach event $events {
        if {abs($event - $time) < $tolerance} {incr count}
    }
    return $count
}

# Largest difference between two lists of mean codes, pair by pair
proc measure::largest_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "[llength $first] codes against [llength $second]"
    }
    set largest 0.0
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "'$a' or '$b' is not a number"
        }
        set difference [expr {abs($a - $b)}]
        if {$difference > $largest} {set largest $difference}
    }
    return $largest
}

# First sample from which every code stays within a band of a final code
# codes holds the codes from the first sample after reset release on, and
# the result counts that sample as 1. A record whose last code is outside
# the band has no such sample.
proc measure::first_settled {codes final band} {
    if {[llength $codes] == 0} {
        error "no codes"
    }
    foreach value [list $final $band {*}$codes] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set first 0
    for {set k [expr {[llength $codes] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $codes $k] - $final) > $band} break
        set first [expr {$k + 1}]
    }
    if {$first == 0} {
        error "the last code is outside the band"
    }
    return $first
}
