# VCO gain of the model against the transistors

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib top.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set root [pwd]
set corner [top::corner]
set work $::env(SIGNOFF_DIR)

# Take the VCO pair alone with --pair, every block of the loop otherwise
set mode converter
if {[lindex $argv 0] eq "--pair"} {
    set mode pair
} elseif {[llength $argv] > 0} {
    puts "model_kvco: unknown argument '[lindex $argv 0]'"
    exit 1
}

# Control points between table points, in quarter coarse steps from rest
# Each point is two levels a quarter coarse step apart, placed so that
# neither level is a table point. The levels within one step of rest also
# give the shape of the law between table points.
set step [model::coarse_step $corner]
set centres {-5.75 -1.75 1.75 5.75}
set levels {}
foreach centre $centres {
    foreach offset {-0.5 0.5} {
        lappend levels [expr {($centre + $offset) * $step / 4.0}]
    }
}

# Extract the parameters with the test levels in the table decks
puts "model_kvco: block simulations at [dict get $corner name], $mode"
if {[catch {
    set params [model::extract $corner $root $work $mode $levels]
    model::write_params [file join $work model.params] $params \
        "Model parameters from the block simulations at [dict get $corner name], $mode"

    # Turn the model's noise off, because the transistor runs are noiseless
    set quiet [dict merge $params {noise_uvrms 0 jitter_uvrms 0}]
    set params_path [file join $work model_quiet.params]
    model::write_params $params_path $quiet \
        "Model parameters from the block simulations at [dict get $corner name], $mode, noise and jitter off"
    set transistor_points [dict get $params test_points]
    if {[llength $transistor_points] != [llength $levels]} {
        error "[llength $transistor_points] transistor points for [llength $levels] levels"
    }
} message]} {
    puts "model_kvco: $message"
    exit 1
}

# Run the model held in reset at the same control differences
# The model costs little, so each level holds four times as long, and a ring
# near 1 MHz still gives whole cycles on its tap alone.
set model_hold [expr {4 * $model::level_time}]
puts "model_kvco: model at the same control differences"
if {[catch {
    model::compile $root $work
    set arguments [list +model_params=$params_path +model_seed=1 +levels=[llength $levels] \
        +hold=$model_hold +edges=[file join $work model_edges.txt]]
    set k 0
    foreach point $transistor_points {
        lappend arguments +level$k=[model::input_for_difference $params [dict get $point vd]]
        incr k
    }
    exec vvp -n [file join $work model_kvco_tb.vvp] {*}$arguments 2>@1

    # Read the tap edges and the control voltage of each level
    set edges [dict create p {} n {}]
    set controls {}
    set handle [open [file join $work model_edges.txt]]
    while {[gets $handle line] >= 0} {
        if {[regexp {^edge ([pn]) (\S+)$} $line -> ring time]} {
            dict lappend edges $ring $time
        } elseif {[regexp {^control (\d+) (\S+)$} $line -> index value]} {
            lappend controls $value
        } else {
            close $handle
            error "cannot read model edge line '$line'"
        }
    }
    close $handle
    if {[llength $controls] != [llength $levels]} {
        error "model printed [llength $controls] control voltages for [llength $levels] levels"
    }

    set model_points {}
    foreach window [model::level_windows [lmap level $levels {list 0 0 $model_hold}] 0.0] vd $controls {
        lassign $window start t1 t2
        lappend model_points [dict create vd $vd \
            fp [model::frequency [dict get $edges p] $t1 $t2] \
            fn [model::frequency [dict get $edges n] $t1 $t2]]
    }
} message]} {
    puts "model_kvco: $message"
    exit 1
}

# Compare the local gains at each control point
set worst 0.0
set shape_points {}
foreach centre $centres {
    set low [expr {2 * [lsearch -exact $centres $centre]}]
    set high [expr {$low + 1}]
    foreach source {transistor model} list [list $transistor_points $model_points] {
        set first [lindex $list $low]
        set second [lindex $list $high]
        set gain($source) [model::pair_gain $first $second]
        puts [format "%s point %+.2f: vd %+.3f to %+.3f mV, fp - fn %+.5f to %+.5f MHz" $source $centre \
            [expr {[dict get $first vd] * 1e3}] [expr {[dict get $second vd] * 1e3}] \
            [expr {([dict get $first fp] - [dict get $first fn]) / 1e6}] \
            [expr {([dict get $second fp] - [dict get $second fn]) / 1e6}]]
    }
    set error [model::error_pct $gain(model) $gain(transistor)]
    set name [string map {- m . p} [format %+.2f $centre]]
    puts "kvco_transistor_${name}_mhz_per_v = [format %.4f [expr {$gain(transistor) / 1e6}]]"
    puts "kvco_model_${name}_mhz_per_v = [format %.4f [expr {$gain(model) / 1e6}]]"
    puts "error_${name}_signed_pct = [format %.3f $error]"
    if {abs($error) > $worst} {set worst [expr {abs($error)}]}

    # Keep the levels within one coarse step of rest for the shape
    if {abs($centre) < 4.0} {
        foreach index [list $low $high] {
            lappend shape_points [list [lindex $transistor_points $index] [lindex $model_points $index] $gain(model)]
        }
    }
}

# Shape of the law between table points
# The model's fp - fn is moved along its own local gain from its control
# difference to the transistor's, and the difference is taken as a share of
# the change of fp - fn over one coarse step around rest in the table.
set span [model::table_span $params $step]
set shape 0.0
foreach entry $shape_points {
    lassign $entry transistor model local_gain
    set model_difference [expr {[dict get $model fp] - [dict get $model fn]
                                + $local_gain * ([dict get $transistor vd] - [dict get $model vd])}]
    set residue [expr {($model_difference - ([dict get $transistor fp] - [dict get $transistor fn])) / $span}]
    if {abs($residue) > abs($shape)} {set shape $residue}
}
puts "coarse_step_mhz = [format %.4f [expr {$span / 1e6}]]"
puts "shape_signed_pct = [format %.4f [expr {100.0 * $shape}]]"

# Figures of the model
puts "ctrl_delay_ns = [format %.2f [expr {[dict get $params ctrl_delay] * 1e9}]]"
puts "tap_delay_ns = [format %.3f [expr {[dict get $params tap_delay] * 1e9}]]"
puts "decision_ns = [format %.3f [expr {[dict get $params decision_delay] * 1e9}]]"
puts "noise_uvrms = [format %.2f [dict get $params noise_uvrms]]"
puts "table_points = [llength [dict get $params tune_vd]]"
puts "cpu_s = [format %.1f [dict get $params cpu_s]]"
puts "shape_pct = [format %.4f [expr {100.0 * abs($shape)}]]"
puts "error_pct = [format %.3f $worst]"
