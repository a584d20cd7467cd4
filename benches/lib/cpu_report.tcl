# Simulation time of a sign-off run

# Add up every simulation that a run left in its folders
# Every ngspice run prints its analysis time, the model prints its own run
# time, and the flow its CPU time. A folder with none of these is no run.
if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts "usage: tclsh cpu_report.tcl BUILD_SIGNOFF_FOLDER"
    exit 1
}

proc walk {folder} {
    set files {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path] && [file type $path] ne "link"} {
            lappend files {*}[walk $path]
        } elseif {[file tail $path] in {run.log command.log}} {
            lappend files $path
        }
    }
    return $files
}

set total 0.0
set count 0
set longest 0.0
set longest_path ""
foreach path [lsort [walk [lindex $argv 0]]] {
    set text [read [set handle [open $path]]][close $handle]
    set pattern [expr {[file tail $path] eq "run.log"
        ? {^Total analysis time \(seconds\) = (\S+)}
        : {^(?:model_s|flow_cpu_s) = (\S+)}}]
    foreach {-> seconds} [regexp -all -inline -line $pattern $text] {
        if {![string is double -strict $seconds]} {
            puts "cpu_report: cannot read '$seconds' in $path"
            exit 1
        }
        set total [expr {$total + $seconds}]
        incr count
        if {$seconds > $longest} {
            set longest $seconds
            set longest_path $path
        }
    }
}
if {$count == 0} {
    puts "cpu_report: no simulation time under [lindex $argv 0]"
    exit 1
}
puts [format "simulations: %d, %.0f s of analysis time (%.2f hours, each analysis timed by the clock on the wall)" $count $total [expr {$total / 3600.0}]]
puts [format "longest: %.0f s in %s" $longest $longest_path]
