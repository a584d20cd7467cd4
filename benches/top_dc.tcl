# Whole converter at DC levels

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib top.tcl]
source [file join [file dirname [info script]] lib model.tcl]

set root [pwd]
set corner [top::corner]
set work $::env(SIGNOFF_DIR)

# Settle 20 samples, then record 16
# A start at full scale reaches its settled band at sample 18 at the slow
# corner, and the steady code pattern repeats every 4 samples.
set settle 20
set record 16
set stop [expr {[top::released_fall [expr {$settle + $record - 1}]] + 0.1 * $top::period}]
set full_scale 0.4
set nominal_span 192.0
set levels {m400 -0.4 m200 -0.2 0 0.0 p200 0.2 p400 0.4}

# Run a subset of the levels when asked, always with the zero level
# The mismatch runs of the offset use the zero level alone.
if {[info exists ::env(TOP_DC_LEVELS)]} {
    set wanted [concat 0 $::env(TOP_DC_LEVELS)]
    set levels [dict filter $levels script {name level} {expr {$name in $wanted}}]
}

# Run one process a level, side by side
set jobs {}
foreach {name level} $levels {
    set folder [file join $work level_$name]
    lappend jobs $name $folder [top::deck $corner $root "DC level $level V" [list 0 $level] $stop]
}
set running [top::start_all $jobs 1]

# Simulate the model's block parameters beside the levels
# The model runs without its noise and jitter estimates, because the
# transistor runs are noiseless transients.
set model_work [file join $work model]
if {[catch {
    set params [model::extract $corner $root $model_work]
    dict set params noise_uvrms 0
    dict set params jitter_uvrms 0
    set params_path [file join $model_work model.params]
    model::write_params $params_path $params \
        "Model parameters from the block simulations at [dict get $corner name], noise and jitter off"
} message]} {
    set params_path ""
    puts "model: block simulations failed: $message"
}
set outcome [top::wait_all $running]

# Collect every level
set failed 0
set results [dict create]
foreach {name level} $levels {
    set folder [file join $work level_$name]
    lassign [dict get $outcome $name] status seconds
    puts "level $name: $status, [format %.0f $seconds] s analysis time"
    if {$status ne "ok"} {
        incr failed
        continue
    }
    if {[catch {
        set waves [measure::read_wrdata [file join $folder waves.txt] {ctrl_p ctrl_n supply tap_p tap_n clk reference}]
        set times [dict get $waves time]
        set threshold [expr {[dict get $corner vdd] / 2.0}]
        set samples [measure::read_trace [file join $folder logic_trace.txt]]
        set codes [measure::recorded_codes $samples $settle $record]

        # Find the record window from the clock edges the logic saw
        set falls [measure::crossings $times [dict get $waves clk] $threshold fall]
        if {[llength $falls] != [llength $samples]} {
            error "[llength $falls] falling clock edges against [llength $samples] trace lines"
        }
        set released 0
        set first -1
        for {set k 0} {$k < [llength $samples]} {incr k} {
            if {[dict get [lindex $samples $k] reset]} {
                if {$released == $settle} {set first $k}
                incr released
            }
        }
        set t1 [lindex $falls [expr {$first - 1}]]
        set t2 [lindex $falls [expr {$first + $record - 1}]]

        # Compare counted tap edges with analog crossings
        set mismatch 0
        foreach ring {p n} {
            set edges [measure::crossings $times [dict get $waves tap_$ring] $threshold rise]
            set checked 0
            for {set k [expr {[llength $samples] - 1}]} {$k >= 0 && !$checked} {incr k -1} {
                set edge_time [lindex $falls $k]
                if {[measure::count_near $edges $edge_time 0.2e-9] > 0} continue
                set analog [measure::count_before $edges $edge_time]
                set logic [dict get [lindex $samples $k] taps_$ring]
                dict set results $name tap_edges_analog_$ring $analog
                dict set results $name tap_edges_logic_$ring $logic
                incr mismatch [expr {abs($analog - $logic)}]
                set checked 1
            }
            if {!$checked} {error "no clock edge clear of tap edges on ring $ring"}
        }

        dict set results $name mean_code [measure::mean $codes]

        # Find the first sample after release that stays in lock
        # The band is the one of the logic bench, 16 LSB about the record's
        # mean, because codes in lock swing by about 9 LSB from sample to sample.
        set released [lmap sample $samples {expr {[dict get $sample reset] ? [dict get $sample code] : [continue]}}]
        dict set results $name first_valid [measure::first_settled $released [measure::mean $codes] 16]
        dict set results $name residue [expr {abs([measure::mean [lrange $codes 0 [expr {$record / 2 - 1}]]] - [measure::mean [lrange $codes [expr {$record / 2}] end]])}]
        dict set results $name tap_mismatch $mismatch
        dict set results $name seconds $seconds
        dict set results $name ctrl_p_mean [measure::time_average $times [dict get $waves ctrl_p] $t1 $t2]
        dict set results $name ctrl_n_mean [measure::time_average $times [dict get $waves ctrl_n] $t1 $t2]
        dict set results $name waves $waves
        dict set results $name window [list $t1 $t2]
        dict set results $name idd [expr {-[measure::time_average $times [dict get $waves supply] $t1 $t2]}]
        dict set results $name iref [expr {-[measure::time_average $times [dict get $waves reference] $t1 $t2]}]
    } message]} {
        puts "level $name: measure failed: $message"
        incr failed
    }
}
if {$failed} {
    puts "$failed of [expr {[llength $levels] / 2}] levels failed"
    exit 1
}

# Print the figures
set cpu [expr {[info exists params] ? [dict get $params cpu_s] : 0.0}]
foreach {name level} $levels {
    set cpu [expr {$cpu + [dict get $results $name seconds]}]
}
puts "cpu_s = [format %.1f $cpu]"
set rest_p [dict get $results 0 ctrl_p_mean]
set rest_n [dict get $results 0 ctrl_n_mean]
foreach {name level} $levels {
    puts "mean_code_$name = [format %.3f [dict get $results $name mean_code]]"
    puts "cpu_s_$name = [format %.1f [dict get $results $name seconds]]"
}
set residues [lmap {name level} $levels {dict get $results $name residue}]
set mismatches [lmap {name level} $levels {dict get $results $name tap_mismatch}]
foreach ring {p n} {
    puts "tap_edges_analog_${ring} = [dict get $results 0 tap_edges_analog_$ring]"
    puts "tap_edges_logic_${ring} = [dict get $results 0 tap_edges_logic_$ring]"
}
puts "tap_edge_mismatch = [tcl::mathop::+ {*}$mismatches]"
foreach {name level} $levels {
    puts "first_valid_sample_$name = [dict get $results $name first_valid]"
}
puts "first_valid_sample = [tcl::mathfunc::max {*}[lmap {name level} $levels {dict get $results $name first_valid}]]"
puts "settle_residue_lsb = [format %.3f [tcl::mathfunc::max {*}$residues]]"
puts "ctrl_rest_p_v = [format %.4f $rest_p]"
puts "ctrl_rest_n_v = [format %.4f $rest_n]"
puts "idd_ua = [format %.2f [expr {[dict get $results 0 idd] * 1e6}]]"
puts "iref_ua = [format %.2f [expr {[dict get $results 0 iref] * 1e6}]]"
puts "offset_lsb = [format %.3f [dict get $results 0 mean_code]]"

# Run the model at the levels of the comparison, same start and record
if {$params_path eq ""} {
    puts "model: no parameters, so no code_error_lsb"
    exit 1
}
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
set transistor_means {}
set model_means {}
if {[catch {
    model::compile $root $model_work
    foreach {name level} $levels {
        if {$name ni {m200 0 p200}} continue
        set result [model::run $model_work $params_path $seed [dict create level $level] \
            $settle $record $top::reset_release model_$name]
        set model_mean [measure::mean [dict get $result codes]]
        puts "model_mean_code_$name = [format %.3f $model_mean]"
        lappend transistor_means [dict get $results $name mean_code]
        lappend model_means $model_mean
    }
    puts "model_loop_gain_b = [format %.4f [dict get $result loop_gain_b]]"
} message]} {
    puts "model: run failed: $message"
    exit 1
}
if {[llength $model_means] == 3} {
    puts "code_error_lsb = [format %.3f [measure::largest_difference $transistor_means $model_means]]"
} else {
    puts "half-scale levels not run: no code_error_lsb"
}

# Full-scale figures need both full-scale levels
if {![dict exists $results m400] || ![dict exists $results p400]} {
    puts "full-scale levels not run: no ctrl_excursion_mv or gain_error_pct"
    exit 0
}
set excursion 0.0
foreach name {m400 p400} {
    set waves [dict get $results $name waves]
    lassign [dict get $results $name window] t1 t2
    foreach ring {p n} rest [list $rest_p $rest_n] {
        set deviation [measure::largest_deviation [dict get $waves time] [dict get $waves ctrl_$ring] $t1 $t2 $rest]
        if {$deviation > $excursion} {set excursion $deviation}
    }
}
puts "ctrl_excursion_mv = [format %.2f [expr {$excursion * 1e3}]]"
set span [expr {[dict get $results p400 mean_code] - [dict get $results m400 mean_code]}]
puts "gain_error_pct = [format %.3f [expr {($span / $nominal_span - 1.0) * 100.0}]]"
