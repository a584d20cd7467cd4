# Analysis time of a deck run

# Sum every analysis time that the run's log holds
# Each deck prints the usage after each run that a reset separates, and
# ngspice counts each such run from zero.
set log [file join $::env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    puts "cpu_time: no log at $log"
    exit 1
}
set text [read [set handle [open $log]]][close $handle]
set total 0.0
set runs 0
foreach {-> seconds} [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $text] {
    if {![string is double -strict $seconds]} {
        puts "cpu_time: cannot read analysis time '$seconds'"
        exit 1
    }
    set total [expr {$total + $seconds}]
    incr runs
}
if {$runs == 0} {
    puts "cpu_time: the log holds no analysis time"
    exit 1
}
puts "cpu_s = [format %.1f $total]"
