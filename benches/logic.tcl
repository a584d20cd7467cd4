# Logic testbench around the loop model

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic bench]
}
file mkdir $work
set seed 1
set params [file join $root model design.params]

proc fail {message} {
    puts "logic: $message"
    exit 1
}

# Check tools and sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
set model [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
set bench [file join $root benches logic_tb.sv]
if {[llength $rtl] == 0} {
    fail "no RTL in rtl/"
}
foreach path [list [file join $root model huivcoadc_model.sv] $params $bench] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}

# Compile the RTL, the model and the testbench
# Other testbenches of the model folder hold their own top modules, so the
# top is named.
puts "logic: compiling [llength $rtl] RTL and [llength $model] model files"
set image [file join $work logic_tb.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -s logic_tb -o $image {*}$rtl {*}$model $bench 2>@1} message]} {
    puts $message
    fail "compile failed"
}

# Run it and pass its progress on
# The figures are held back and printed once the log has been read whole.
puts "logic: running with [file tail $params] and seed $seed"
set log [open [file join $work logic_tb.log] w]
cd $work
set began [clock milliseconds]
set pipe [open [list | vvp -n $image +model_params=$params +model_seed=$seed 2>@1] r]
set figures [dict create]
set fail_lines 0
set done 0
set garbled {}
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
        if {![string is integer -strict $value]} {
            lappend garbled $line
        } elseif {[dict exists $figures $name]} {
            lappend garbled "$name printed twice"
        } else {
            dict set figures $name $value
        }
        continue
    }
    if {[string match "FAIL *" $line]} {
        incr fail_lines
    }
    if {$line eq "logic bench done"} {
        set done 1
    }
    puts $line
}
close $log
cd $root
set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
if {[catch {close $pipe} message]} {
    puts $message
    fail "simulation exited with an error"
}

# Check the log before printing figures
if {!$done} {
    fail "simulation ended before its last case"
}
if {[llength $garbled] > 0} {
    fail "unreadable figure lines: [join $garbled {; }]"
}
foreach name {samples checks failures reset_unknowns first_valid_sample} {
    if {![dict exists $figures $name]} {
        fail "no $name in the log"
    }
}
if {[dict get $figures checks] == 0} {
    fail "no check was made"
}
if {[dict get $figures failures] != $fail_lines} {
    fail "$fail_lines FAIL lines against failures = [dict get $figures failures]"
}

foreach name {samples checks failures reset_unknowns first_valid_sample} {
    puts "$name = [dict get $figures $name]"
}
puts "cpu_s = [format %.1f $seconds]"
