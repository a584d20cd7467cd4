# Whole-converter runs

namespace eval top {
    variable period 500e-9
    variable ramp_time 1e-6
    variable clock_start 1.5e-6
    variable reset_release 2.1e-6
    variable clock_edge 1e-9
    variable edge_points 5
    variable decision_window 16e-9
    variable decision_points 40

    # Integration settings of every whole-converter run
    # xtrtol keeps the truncation error factor at 7, because ngspice cuts it
    # to 1 for XSPICE devices, and chgtol resolves the sub-femtocoulomb
    # charges of the small sampler and clock buffer nodes.
    variable options "reltol=5e-3 klu xtrtol=7 chgtol=1e-16"
}

# Read the corner from the environment
proc top::corner {} {
    set corner [dict create]
    foreach {key name} {name CORNER process PROCESS vdd VDD temp TEMP vref VREF vcm VCM header HEADER netlist NETLIST} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
        dict set corner $key $::env(SIGNOFF_$name)
    }
    return $corner
}

# List the logic port nodes in the order of the wrapper vectors
proc top::logic_inputs {} {
    set nodes {clk rst_n tap_p tap_n}
    foreach side {p n} {
        for {set k 10} {$k >= 0} {incr k -1} {lappend nodes ph_q_$side$k}
    }
    return $nodes
}

proc top::logic_outputs {} {
    set nodes {}
    foreach side {p n} {
        for {set k 14} {$k >= 0} {incr k -1} {lappend nodes sel_$side$k}
    }
    for {set k 8} {$k >= 0} {incr k -1} {lappend nodes code$k}
    lappend nodes ovr
    return $nodes
}

proc top::select_nodes {} {
    return [lrange [logic_outputs] 0 29]
}

# Clock pin waveform from the clock start on
# Each 1 ns edge is written as straight segments, and after each rising edge
# the level carries more corners through the samplers' decision window.
# Every corner is a breakpoint, and ngspice starts the step after one at a
# tenth of the next interval, so the step stays near 100 ps while the clock
# buffer switches and under about 200 ps while the samplers regenerate. A
# Newton failure on a longer step across either event is fatal with the
# kit's OSDI devices (see the note on whole-converter runs stopping on their
# time step).
proc top::clock_points {vdd stop} {
    variable clock_start
    variable clock_edge
    variable edge_points
    variable decision_window
    variable decision_points
    variable period
    set points [list 0 0]
    for {set rise [expr {$clock_start + $period / 2.0}]} {$rise < $stop} {set rise [expr {$rise + $period}]} {
        foreach {edge from to} [list $rise 0.0 $vdd [expr {$rise + $period / 2.0}] $vdd 0.0] {
            for {set k 0} {$k <= $edge_points} {incr k} {
                set fraction [expr {double($k) / $edge_points}]
                lappend points [format %.9g [expr {$edge + $fraction * $clock_edge}]] \
                    [format %.6g [expr {$from + $fraction * ($to - $from)}]]
            }
            if {$to == $vdd} {
                for {set k 1} {$k <= $decision_points} {incr k} {
                    set time [expr {$edge + $clock_edge + $k * $decision_window / $decision_points}]
                    lappend points [format %.9g $time] $vdd
                }
            }
        }
    }
    return $points
}

# Time of a falling clock edge counted from reset release
# Reset is released between clock edges, so the first falling edge after it
# is the first one whose trace line reads reset high.
proc top::released_fall {index} {
    variable clock_start
    variable reset_release
    variable period
    set fall [expr {$clock_start + $period}]
    while {$fall <= $reset_release} {set fall [expr {$fall + $period}]}
    return [expr {$fall + $index * $period}]
}

# Write a long PWL source as continuation lines
proc top::pwl_lines {name plus minus points} {
    set lines [list "$name $plus $minus pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return $lines
}

# Write the deck of one whole-converter run
# input is a PWL list of time and differential input voltage pairs.
proc top::deck {corner root label input stop} {
    variable options
    variable reset_release
    variable ramp_time
    set vdd [dict get $corner vdd]
    set vcm [dict get $corner vcm]

    set positive {}
    set negative {}
    foreach {time value} $input {
        lappend positive $time [expr {$vcm + $value / 2.0}]
        lappend negative $time [expr {$vcm - $value / 2.0}]
    }

    set inputs [logic_inputs]
    set digital_inputs [lmap node $inputs {string cat d_ $node}]
    set outputs [logic_outputs]
    set digital_outputs [lmap node $outputs {string cat d_ $node}]
    set selects [select_nodes]
    set digital_selects [lrange $digital_outputs 0 29]
    set core_ports [concat $selects [lrange $inputs 4 end] tap_p tap_n clk]

    set lines {}
    lappend lines "* Whole converter, $label" ""
    lappend lines ".include [dict get $corner header]"
    lappend lines ".include [dict get $corner netlist]"
    lappend lines ".include $root/spice/dac.spice"
    lappend lines ".include $root/spice/adc_core.spice" ""

    lappend lines "* Supplies ramp up in 1 us"
    lappend lines "vsupply vdd_source 0 pwl(0 0 $ramp_time [dict get $corner vdd])"
    lappend lines "rsupply vdd_source vdd 0.5"
    lappend lines "vreference vref_source 0 pwl(0 0 $ramp_time [dict get $corner vref])"
    lappend lines "rreference vref_source vref 10" ""

    lappend lines "* Shunt amplifier outputs, 100 ohm each"
    lappend lines "vinp inp_source 0 pwl([join $positive { }])"
    lappend lines "rinp inp_source inp 100"
    lappend lines "vinn inn_source 0 pwl([join $negative { }])"
    lappend lines "rinn inn_source inn 100" ""

    lappend lines "* Clock pin behind 1 kohm, 1 ns edges, rising at T/2"
    lappend lines "* The clock starts once the supply is up, so that no sampler regenerates"
    lappend lines "* at a low supply."
    lappend lines {*}[pwl_lines vclock clk_source 0 [clock_points $vdd $stop]]
    lappend lines "rclock clk_source clk_in 1k"
    lappend lines "* Reset held until the bias has settled, released between clock edges"
    lappend lines "vreset rst_n 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 1e-9}] $vdd)" ""

    lappend lines "xcore vdd 0 vref inp inn clk_in $core_ports adc_core" ""

    lappend lines "* Logic pin loads"
    foreach node $inputs {lappend lines "cpin_$node $node 0 2f"}
    lappend lines ""

    lappend lines "* Logic in co-simulation, one threshold at vdd/2"
    lappend lines "abridge_in \[[join $inputs { }]\] \[[join $digital_inputs { }]\] bridge_in"
    lappend lines ".model bridge_in adc_bridge(in_low=[expr {$vdd / 2.0}] in_high=[expr {$vdd / 2.0}] rise_delay=50p fall_delay=50p)"
    lappend lines "alogic \[[join $digital_inputs { }]\] \[[join $digital_outputs { }]\] logic_model"
    lappend lines ".model logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/logic/adc_logic_cosim.vvp\"\]"
    lappend lines "abridge_out \[[join $digital_selects { }]\] \[[join $selects { }]\] bridge_out"
    lappend lines ".model bridge_out dac_bridge(out_low=0 out_high=$vdd out_undef=0 input_load=1e-15 t_rise=100p t_fall=100p)" ""

    lappend lines "* Loose tolerance for the whole converter"
    lappend lines "* A reltol of 5e-3 makes the run about four times faster than 1e-3. The"
    lappend lines "* loop turns an error in the simulated ring frequency into an input offset,"
    lappend lines "* and the sampler resolves 1 mV, about 15 ps of ring edge against 11 ns a"
    lappend lines "* phase state."
    lappend lines ".option $options"
    lappend lines ""
    lappend lines ".save v(xcore.ctrl_p) v(xcore.ctrl_n) i(vsupply) v(tap_p) v(tap_n) v(clk) i(vreference)"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran 2n $stop"
    lappend lines "wrdata waves.txt v(xcore.ctrl_p) v(xcore.ctrl_n) i(vsupply) v(tap_p) v(tap_n) v(clk) i(vreference)"
    lappend lines "rusage all"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Simulation slots of the machine
# Every ngspice run of the benches takes one of as many slots as the machine
# has cores, over every bench and corner that signoff starts at once, so
# that no run is slowed by more runs than there are cores. A slot is an
# flock on a file in a folder that every run on the machine shares, and the
# kernel releases it when the run ends in any way.
proc top::slot_files {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] huivcoadc_slots]
    file mkdir $folder
    set cores [string trim [exec getconf _NPROCESSORS_ONLN]]
    if {![string is integer -strict $cores] || $cores < 1} {
        error "cannot read the number of cores: '$cores'"
    }
    set files {}
    for {set k 0} {$k < $cores} {incr k} {
        set path [file join $folder slot_$k]
        if {![file exists $path]} {close [open $path a]}
        lappend files $path
    }
    return $files
}

# Start one ngspice run in its own folder
# The kit's spiceinit loads the device models; one thread a run. The run
# waits for a free slot, polling every poll seconds, and writes its exit
# status to a file when it ends.
proc top::start {folder deck {poll 3}} {
    file mkdir $folder
    file delete [file join $folder exit_status] [file join $folder exit_status.part]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set init [open [file join $folder .spiceinit] w]
    puts $init [string map [list {$PDK_ROOT/$PDK} [file join $::env(PDK_ROOT) ihp-sg13g2]] [read [set handle [open $kit]]][close $handle]]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    close $init
    set out [open [file join $folder run.sp] w]
    puts -nonewline $out $deck
    close $out
    set script {
        cd "$1" || exit 1
        poll=$2
        shift 2
        while [ ! -e exit_status.part ]; do
            for slot in "$@"; do
                flock -n -E 75 "$slot" sh -c 'ngspice -b run.sp > run.log 2>&1; echo $? > exit_status.part'
                [ -e exit_status.part ] && break
            done
            [ -e exit_status.part ] || sleep "$poll"
        done
        mv exit_status.part exit_status
    }
    exec sh -c $script sh $folder $poll {*}[slot_files] < /dev/null > [file join $folder slot.log] 2>@1 &
}

# Run a set of decks side by side
# Each entry of jobs is a name, a folder and a deck. The result per name is
# a list of status and analysis seconds. The runs are polled through a file
# that each writes when it exits, because closing a pipe channel waits for
# its process.
proc top::run_all {jobs {poll_ms 2000} {slot_poll 3}} {
    return [wait_all [start_all $jobs $slot_poll] $poll_ms]
}

# Start a set of decks and return the running list for wait_all
proc top::start_all {jobs {slot_poll 3}} {
    set running {}
    foreach {name folder deck} $jobs {
        puts "$name: starting in $folder"
        flush stdout
        start $folder $deck $slot_poll
        lappend running $name $folder
    }
    return $running
}

# Wait for the runs that start_all started
proc top::wait_all {running {poll_ms 2000}} {
    set results [dict create]
    while {[llength $running] > 0} {
        after $poll_ms
        set still {}
        foreach {name folder} $running {
            if {![file exists [file join $folder exit_status]]} {
                lappend still $name $folder
                continue
            }
            lassign [finish $folder] status seconds
            puts "$name: $status, [format %.0f $seconds] s analysis time"
            flush stdout
            dict set results $name [list $status $seconds]
        }
        set running $still
    }
    return $results
}

# Check the log of a finished run
proc top::finish {folder} {
    set status ok
    set code [string trim [read [set handle [open [file join $folder exit_status]]]][close $handle]]
    if {$code ne "0"} {
        set status "ngspice exited with $code"
    }
    set log [file join $folder run.log]
    set text [read [set handle [open $log]]][close $handle]
    foreach pattern {{[Tt]imestep too small} {simulation interrupted} {[Ee]rror}} {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            set status "ngspice reported: $line"
            break
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        if {$status eq "ok"} {set status "no analysis time in $log"}
        set seconds -1
    }
    return [list $status $seconds]
}
