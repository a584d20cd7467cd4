# Tests of the model's tuning law

# Count every PASS and FAIL line of the testbench as one check
# A file that the model must refuse runs on its own, because $fatal ends the
# simulation.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/model/run.tcl IMAGE"
    exit 2
}
set image [lindex $argv 0]
set cases tests/cases
set passed 0
set failed 0

proc result {ok name message} {
    if {$ok} {
        incr ::passed
        puts "PASS $name"
    } else {
        incr ::failed
        puts "FAIL $name: $message"
    }
}

# Run the image on one parameter file, at most two minutes
proc run_image {params} {
    set status 0
    if {[catch {exec timeout 120 vvp -n $::image +model_params=$params +model_seed=1 \
                    +cases=$::cases 2>@1} output]} {
        set status 1
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# The testbench's own checks
lassign [run_image [file join $cases model_law_quadratic.params]] status output
puts $output
foreach line [split $output \n] {
    set line [string trim $line]
    if {[string match "PASS *" $line]} {
        incr passed
    } elseif {[string match "FAIL *" $line]} {
        incr failed
    }
}
result [expr {$status == 0 && [string match "*model_law_tb done*" $output]}] \
    "testbench finished" "vvp stopped early or failed"

# A table with fewer than two running points stops the model
lassign [run_image [file join $cases model_law_one_running.params]] status output
puts $output
result [expr {$status != 0 && [regexp {FATAL.*has 1 points where both rings run} $output]
              && ![string match "*model_law_tb done*" $output]}] \
    "one running point refused" "the model did not stop with its message"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
