# Whole converter on a full-scale ramp

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib top.tcl]

set root [pwd]
set corner [top::corner]
set work $::env(SIGNOFF_DIR)
set settle 16
set record 128
set segments 4
set block 16
set full_scale 0.4
set length [expr {$record / $segments}]

# Split the ramp into segments run side by side
# Segment k records samples 32k to 32k+31 of one -FS to +FS ramp of 128
# samples. Its input follows that same ramp from the start of the run, held
# at -FS below it, so the loop already tracks the slope when recording
# begins. The ramp is placed half a sample before the recorded edges because
# the code of a falling edge belongs to the phase sampled half a period
# earlier.
set first_edge [top::released_fall $settle]
set stop [expr {[top::released_fall [expr {$settle + $length - 1}]] + 0.1 * $top::period}]
set slope [expr {2.0 * $full_scale / ($record * $top::period)}]
set jobs {}
for {set k 0} {$k < $segments} {incr k} {
    set ramp_start [expr {$first_edge - 0.5 * $top::period - $k * $length * $top::period}]
    if {$ramp_start > 0} {
        set input [list 0 -$full_scale $ramp_start -$full_scale]
    } else {
        set input [list 0 [expr {-$full_scale - $slope * $ramp_start}]]
    }
    lappend input $stop [expr {-$full_scale + $slope * ($stop - $ramp_start)}]
    set folder [file join $work segment_$k]
    lappend jobs $k $folder [top::deck $corner $root "ramp segment $k" $input $stop]
}
set outcome [top::run_all $jobs 2000 1]

# Join the recorded codes of the segments in ramp order
set codes {}
set failed 0
set cpu 0.0
for {set k 0} {$k < $segments} {incr k} {
    lassign [dict get $outcome $k] status seconds
    puts "segment $k: $status, [format %.0f $seconds] s analysis time"
    if {$status ne "ok"} {
        incr failed
        continue
    }
    set samples [measure::read_trace [file join $work segment_$k logic_trace.txt]]
    lappend codes {*}[measure::recorded_codes $samples $settle $length]
    puts "cpu_s_segment_$k = [format %.1f $seconds]"
    set cpu [expr {$cpu + $seconds}]
}
puts "cpu_s = [format %.1f $cpu]"
if {$failed} {
    puts "$failed of $segments segments failed"
    exit 1
}

# List every recorded code for the datasheet's ramp plot
puts "ramp codes: $codes"

# Compare 16-sample means with their best straight line
set means [measure::block_means $codes $block]
puts "block means: [lmap mean $means {format %.2f $mean}]"
puts "inl_lsb = [format %.3f [measure::line_residual $means]]"
puts "span_lsb = [format %.2f [expr {[lindex $means end] - [lindex $means 0]}]]"
