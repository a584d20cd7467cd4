# VCO gain of the model against the transistors

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib top.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set root [pwd]
set corner [top::corner]
set work $::env(SIGNOFF_DIR)

# Two control points between the points of the table, at c = 0
# At c = 0 the input moves the control difference by about 0.64 V per volt
# from -21 mV, so the inputs below put the points near 0 and -43 mV, halfway
# between table points, and the 25 mV input step moves vd by about 16 mV, so
# each point spans three quarters of its table segment.
set points {a 0.033 b -0.033}
set step 0.025
set levels {}
foreach {name input} $points {
    lappend levels [list 0 [expr {$input - $step}]] [list 0 [expr {$input + $step}]]
}

# Extract the parameters and run the transistor points beside them
puts "model_kvco: block simulations at [dict get $corner name]"
if {[catch {
    set params [model::extract $corner $root $work \
        [list kvco [file join $work kvco] [model::tuning_deck $corner $root $levels]]]
    set params_path [file join $work model.params]
    model::write_params $params_path $params "Model parameters from the block simulations at [dict get $corner name]"
    lassign [model::tuning_points [file join $work kvco] $corner $levels] transistor_points
} message]} {
    puts "model_kvco: $message"
    exit 1
}

# Run the model held in reset at the same inputs
# The model costs little, so each level holds four times as long, and a ring
# near 1 MHz still gives whole cycles on its tap alone.
set model_hold [expr {4 * $model::level_time}]
puts "model_kvco: model at the same inputs"
if {[catch {
    model::compile $root $work
    set arguments [list +model_params=$params_path +model_seed=1 +levels=[llength $levels] \
        +hold=$model_hold +edges=[file join $work model_edges.txt]]
    set k 0
    foreach level $levels {
        lappend arguments +level$k=[lindex $level 1]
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
    foreach level $levels window [model::level_windows [lmap level $levels {list {*}$level $model_hold}] 0.0] vd $controls {
        lassign $window start t1 t2
        lappend model_points [dict create vd $vd \
            fp [model::frequency [dict get $edges p] $t1 $t2] \
            fn [model::frequency [dict get $edges n] $t1 $t2]]
    }
} message]} {
    puts "model_kvco: $message"
    exit 1
}

# Compare the gains at each point
set worst 0.0
set index 0
foreach {name input} $points {
    set low [expr {2 * $index}]
    set high [expr {$low + 1}]
    foreach source {transistor model} list [list $transistor_points $model_points] {
        set first [lindex $list $low]
        set second [lindex $list $high]
        set gain($source) [model::pair_gain $first $second]
        puts [format "%s point %s: vd %+.2f to %+.2f mV, fp - fn %+.4f to %+.4f MHz" $source $name \
            [expr {[dict get $first vd] * 1e3}] [expr {[dict get $second vd] * 1e3}] \
            [expr {([dict get $first fp] - [dict get $first fn]) / 1e6}] \
            [expr {([dict get $second fp] - [dict get $second fn]) / 1e6}]]
    }
    set error [model::error_pct $gain(model) $gain(transistor)]
    puts "kvco_transistor_${name}_mhz_per_v = [format %.4f [expr {$gain(transistor) / 1e6}]]"
    puts "kvco_model_${name}_mhz_per_v = [format %.4f [expr {$gain(model) / 1e6}]]"
    puts "error_${name}_signed_pct = [format %.3f $error]"
    if {abs($error) > $worst} {set worst [expr {abs($error)}]}
    incr index
}

# Figures of the model
puts "ctrl_delay_ns = [format %.2f [expr {[dict get $params ctrl_delay] * 1e9}]]"
puts "tap_delay_ns = [format %.3f [expr {[dict get $params tap_delay] * 1e9}]]"
puts "decision_ns = [format %.3f [expr {[dict get $params decision_delay] * 1e9}]]"
puts "noise_uvrms = [format %.2f [dict get $params noise_uvrms]]"
puts "error_pct = [format %.3f $worst]"
