# Model parameters and model runs

namespace eval model {
    variable elements 15
    variable period 500e-9
    variable band_hz 10e3

    # Levels of the control-path step deck: the rings settle for the first
    # part of each level and are counted over the rest.
    variable level_time 1.0e-6
    variable level_settle 0.25e-6
    variable start_time 0.4e-6

    # Front end seen from the control nodes
    # A DAC element is 27.187 input-resistor lengths, and at rest 7.5 elements
    # a side are at vref on average. The drive resistor is the input resistor
    # in parallel with 15 elements, 0.5 um wide like them.
    variable element_ratio 27.187
    variable drive_length 24.81e-6

    # Tuning table in quarter coarse steps of the control difference from
    # rest: four points a step within two steps, then three steps out. The
    # loop keeps the control difference within a step of rest, and beyond
    # the table the model continues each ring on a straight line. Rest itself
    # is left out, because there the two rings run at one frequency and pull
    # each other (see the count below).
    variable table_quarters {-12 -8 -7 -6 -5 -4 -3 -2 -1 1 2 3 4 5 6 7 8 12}

    # Levels of the table decks
    # Each level settles for 0.15 us, ten time constants of the control path
    # at the slow corner, and is counted over at least 2.2 periods of the
    # slower ring. The two rings pull each other through the supply and the
    # wiring, which moves each frequency by about 0.1% at their beat, so a
    # count is a whole number of beat periods, after which that pull
    # averages out. Both frequencies are predicted by straight lines through
    # the two levels of the step deck. A level predicted below 0.5 MHz is left
    # out of the table, because it would hold the deck for microseconds.
    variable table_settle 0.15e-6
    variable count_periods 2.2
    variable slowest_counted 0.5e6
    variable beat_slowest 0.2e6
    variable table_decks 3

    # Integration settings of the block transients
    # reltol 1e-3 keeps the tuning decks inside the CPU budget of the model
    # benches; kvco_match compares decks run with the same settings.
    variable options "reltol=1e-3 method=gear"

    # Order of the keys in a parameter file
    variable scalar_keys {vcm vref rin_p rin_n ctrl_delay tap_delay decision_delay
        noise_uvrms jitter_uvrms band_hz sample_rate}
    variable element_keys {dac_g_high_p dac_g_low_p dac_g_high_n dac_g_low_n}
    variable table_keys {tune_vd tune_f_p tune_f_n}

    # Held control voltages of the DAC deck, around the rest point
    variable hold_low 0.45
    variable hold_high 0.65
}

source [file join [file dirname [info script]] jitter.tcl]

# Frequency of a ring from its rising crossings in a window
# Whole cycles between the first and the last crossing are counted. A ring
# with fewer than two crossings in the window is stopped and reads 0.
proc model::frequency {crossings t1 t2} {
    if {$t2 <= $t1} {
        error "empty window $t1 to $t2"
    }
    set inside {}
    foreach time $crossings {
        if {![string is double -strict $time]} {
            error "crossing '$time' is not a number"
        }
        if {$time >= $t1 && $time <= $t2} {lappend inside $time}
    }
    if {[llength $inside] < 2} {
        return 0.0
    }
    set span [expr {[lindex $inside end] - [lindex $inside 0]}]
    return [expr {([llength $inside] - 1) / $span}]
}

# Frequency of a ring from the crossings of all its nodes in a window
# crossings is a list of lists, each the rising or the falling crossings of
# one node. Whole cycles of every list are summed over their spans, so a ring
# slower than the window still gives a period from the node that crosses
# first. A ring with no whole cycle on any node is stopped and reads 0.
proc model::ring_frequency {crossings t1 t2} {
    if {$t2 <= $t1} {
        error "empty window $t1 to $t2"
    }
    if {[llength $crossings] == 0} {
        error "no crossing lists"
    }
    set cycles 0
    set span 0.0
    foreach list $crossings {
        set inside {}
        foreach time $list {
            if {![string is double -strict $time]} {
                error "crossing '$time' is not a number"
            }
            if {$time >= $t1 && $time <= $t2} {lappend inside $time}
        }
        if {[llength $inside] < 2} continue
        incr cycles [expr {[llength $inside] - 1}]
        set span [expr {$span + [lindex $inside end] - [lindex $inside 0]}]
    }
    if {$cycles == 0} {
        return 0.0
    }
    return [expr {$cycles / $span}]
}

# VCO gain of a ring pair between two control points
# The gain is the change of the frequency difference fp - fn per volt of the
# differential control voltage.
proc model::pair_gain {low high} {
    foreach point [list $low $high] {
        foreach key {vd fp fn} {
            if {![dict exists $point $key] || ![string is double -strict [dict get $point $key]]} {
                error "control point lacks a number for $key"
            }
        }
    }
    set step [expr {[dict get $high vd] - [dict get $low vd]}]
    if {$step == 0.0} {
        error "both control points have the same control voltage"
    }
    return [expr {(([dict get $high fp] - [dict get $high fn]) - ([dict get $low fp] - [dict get $low fn])) / $step}]
}

# Relative error of a gain in percent, signed
proc model::error_pct {model reference} {
    if {$reference == 0.0} {
        error "reference gain is zero"
    }
    return [expr {100.0 * ($model / $reference - 1.0)}]
}

# Settling time of a stepped waveform
# The waveform is averaged over a sliding window of one ripple period on a
# uniform grid, and the last exit of the average from a 5% band around its
# final value after the step is the settling time, counted from the step.
# before and after are the windows that give the initial and final values.
proc model::settle_time {times values step ripple before after {grid 0.25e-9}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform needs equal time and value lists of two points or more"
    }
    lassign $before b1 b2
    lassign $after a1 a2
    set first [expr {$b1 - $ripple}]
    set last [expr {$a2 + $ripple}]
    if {$first < [lindex $times 0] || $last > [lindex $times end]} {
        error "settling windows reach outside the record"
    }

    # Resample on the grid
    set uniform {}
    set index 0
    set count [expr {int(($last - $first) / $grid) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$first + $k * $grid}]
        while {[lindex $times [expr {$index + 1}]] < $t} {incr index}
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend uniform [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }

    # Average over one ripple period with a running sum
    set half [expr {max(1, int($ripple / $grid / 2))}]
    set width [expr {2 * $half + 1}]
    set sum 0.0
    for {set k 0} {$k < $width} {incr k} {set sum [expr {$sum + [lindex $uniform $k]}]}
    set smooth_times {}
    set smooth {}
    for {set k $half} {$k < $count - $half} {incr k} {
        lappend smooth_times [expr {$first + $k * $grid}]
        lappend smooth [expr {$sum / $width}]
        if {$k + $half + 1 < $count} {
            set sum [expr {$sum + [lindex $uniform [expr {$k + $half + 1}]] - [lindex $uniform [expr {$k - $half}]]}]
        }
    }

    set initial [measure::time_average $smooth_times $smooth $b1 $b2]
    set final [measure::time_average $smooth_times $smooth $a1 $a2]
    set band [expr {0.05 * abs($final - $initial)}]
    if {$band == 0.0} {
        error "the waveform does not step"
    }

    # Find the last point outside the band before the final window
    set settled $step
    foreach t $smooth_times v $smooth {
        if {$t <= $step} continue
        if {$t > $a1} break
        if {abs($v - $final) > $band} {set settled $t}
    }
    return [expr {$settled - $step}]
}

# Read a model parameter file into a dict of lists
proc model::read_params {path} {
    variable scalar_keys
    variable element_keys
    variable table_keys
    variable elements
    if {![file readable $path]} {
        error "model parameter file $path is missing"
    }
    set handle [open $path r]
    set params [dict create]
    set lineno 0
    while {[gets $handle line] >= 0} {
        incr lineno
        set line [regsub {#.*$} $line {}]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set values [lassign $words key]
        if {$key ni [concat $scalar_keys $element_keys $table_keys]} {
            close $handle
            error "$path line $lineno: unknown key '$key'"
        }
        if {[dict exists $params $key]} {
            close $handle
            error "$path line $lineno: $key given twice"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $handle
                error "$path line $lineno: '$value' is not a number"
            }
        }
        set wanted [expr {$key in $scalar_keys ? 1 : $key in $element_keys ? $elements : -1}]
        if {($wanted > 0 && [llength $values] != $wanted) || ($wanted < 0 && [llength $values] < 2)} {
            close $handle
            error "$path line $lineno: $key has [llength $values] values"
        }
        dict set params $key $values
    }
    close $handle
    foreach key [concat $scalar_keys $element_keys $table_keys] {
        if {![dict exists $params $key]} {
            error "$path: key $key is missing"
        }
    }
    return $params
}

# Write a model parameter file
proc model::write_params {path params title} {
    variable scalar_keys
    variable element_keys
    variable table_keys
    set handle [open $path w]
    puts $handle "# $title"
    foreach key [concat $scalar_keys $element_keys $table_keys] {
        if {![dict exists $params $key]} {
            close $handle
            error "no value for $key"
        }
        puts $handle "$key [join [lmap value [dict get $params $key] {format %.9g $value}] { }]"
    }
    close $handle
}

# Header lines of every block deck
proc model::deck_head {corner title} {
    variable options
    return [list "* $title" "" \
        ".include [dict get $corner header]" \
        ".include [dict get $corner netlist]" \
        ".option $options" ""]
}

# DC deck: input resistors and the DAC level, control nodes held
# The DAC is the level netlist of the converter, its selects set by the
# coarse code as the logic sets them, so that every element is reached
# through its own wiring. Each element's step between the two codes that
# switch it is taken at two held control voltages, which separates its
# conductance to vref when selected from its conductance to ground when not.
proc model::dc_deck {corner root} {
    variable elements
    variable hold_low
    variable hold_high
    set lines [deck_head $corner "model parameters: input resistors and DAC elements"]
    lappend lines "* DC currents of a few hundred nanoamps must resolve one element to 0.01%"
    lappend lines ".option reltol=1e-6" ""
    lappend lines ".include $root/spice/dac.spice" ""
    lappend lines "vsupply vdd 0 {vdd}" "vreference vref 0 {vref}" "vcommon common 0 {vcm}"
    lappend lines "vhold hold 0 $hold_low" ""
    lappend lines "* input resistors into the held control nodes"
    lappend lines "vin_p common in_p 0" "vin_n common in_n 0"
    lappend lines "xrin in_p in_n hold_p hold_n 0 rin_pair"
    lappend lines "vrin_p hold_p hold 0" "vrin_n hold_n hold 0" ""
    lappend lines "* DAC level, P side has 7 - c elements at vref and N side 8 + c"
    set ports {}
    foreach side {p n} {
        for {set k [expr {$elements - 1}]} {$k >= 0} {incr k -1} {
            lappend ports sel_$side$k
            if {$side eq "p"} {
                set condition "v(code) < [expr {6.5 - $k}]"
            } else {
                set condition "v(code) > [expr {$k - 7.5}]"
            }
            lappend lines "bsel_$side$k sel_$side$k 0 v = {vdd} * ($condition ? 1 : 0)"
        }
    }
    lappend lines "xdac vref 0 [join $ports { }] dac_p dac_n dac"
    lappend lines "vdac_p dac_p hold 0" "vdac_n dac_n hold 0"
    lappend lines "vcode code 0 0" ""
    lappend lines ".control" "set num_threads=1"
    lappend lines "dc vcode -8 7 1 vhold $hold_low $hold_high [expr {$hold_high - $hold_low}]"
    lappend lines "let vref_level = v(vref)\[0\]" "let vcm_level = v(common)\[0\]"
    lappend lines "let v0 = v(hold)\[0\]" "let v1 = v(hold)\[16\]"
    lappend lines "let det = vref_level * (v1 - v0)"
    foreach side {p n} {
        lappend lines "let rin = mean((vcm_level - v(hold)) / i(vin_$side))"
        lappend lines "echo \"rin_$side = \$&rin\""
        lappend lines "let current = i(vdac_$side)"
        for {set k 0} {$k < $elements} {incr k} {
            # codes with the element deselected and selected, as vector indices
            if {$side eq "p"} {
                set off [expr {7 - $k + 8}]
                set on [expr {6 - $k + 8}]
            } else {
                set off [expr {$k - 8 + 8}]
                set on [expr {$k - 7 + 8}]
            }
            lappend lines "let d0 = current\[$on\] - current\[$off\]"
            lappend lines "let d1 = current\[[expr {$on + 16}]\] - current\[[expr {$off + 16}]\]"
            lappend lines "let g_high = (d0 * v1 - d1 * v0) / det"
            lappend lines "let g_low = ((vref_level - v0) * d1 - (vref_level - v1) * d0) / det"
            lappend lines "echo \"g_high_$side$k = \$&g_high\"" "echo \"g_low_$side$k = \$&g_low\""
        }
    }
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]\n
}

# Schedule of the step deck
# Each level is a control code, a differential input and an optional hold
# time. The first level also gives the rings time to start.
proc model::level_windows {levels {first_extra -1}} {
    variable level_time
    variable level_settle
    variable start_time
    if {$first_extra < 0} {set first_extra $start_time}
    set windows {}
    set start 0.0
    set index 0
    foreach level $levels {
        set hold [expr {[llength $level] > 2 ? [lindex $level 2] : $level_time}]
        set length [expr {$hold + ($index == 0 ? $first_extra : 0.0)}]
        set stop [expr {$start + $length}]
        lappend windows [list $start [expr {$stop - $hold + $level_settle}] $stop]
        set start $stop
        incr index
    }
    return $windows
}

# Schedule of a table deck
# Each level settles, then is counted over its count time. Every window is
# a list of the level's start, the start of its count and its end.
proc model::drive_windows {counts} {
    variable table_settle
    variable start_time
    set windows {}
    set start 0.0
    foreach count $counts {
        set first [expr {$start + $table_settle + ([llength $windows] == 0 ? $start_time : 0.0)}]
        set stop [expr {$first + $count}]
        lappend windows [list $start $first $stop]
        set start $stop
    }
    return $windows
}

# Rest voltage of the control nodes and one coarse step of their difference
proc model::rest_common {corner} {
    variable element_ratio
    return [expr {([dict get $corner vcm] + 7.5 * [dict get $corner vref] / $element_ratio)
                  / (1.0 + 15.0 / $element_ratio)}]
}

proc model::coarse_step {corner} {
    variable element_ratio
    return [expr {2.0 * [dict get $corner vref] / ($element_ratio + 15.0)}]
}

# VCO pair with its sampler-input and tap loads, as in the VCO pair testbench
proc model::pair_lines {} {
    set nodes_p [lmap k {10 9 8 7 6 5 4 3 2 1 0} {string cat np $k}]
    set nodes_n [lmap k {10 9 8 7 6 5 4 3 2 1 0} {string cat nn $k}]
    set lines [list "xvco vdd 0 ibias ctrl_p ctrl_n [join $nodes_p { }] [join $nodes_n { }] tap_p tap_n vco_pair"]
    lappend lines "* sampler input gates on every ring node"
    lappend lines ".subckt sampler_inputs node vss vdd"
    lappend lines "xinp_n vss node vss vss sg13_lv_nmos w=0.15u l=0.13u"
    lappend lines "xinn_n vss node vss vss sg13_lv_nmos w=0.15u l=0.13u"
    lappend lines "xinp_p vdd node vdd vdd sg13_lv_pmos w=0.15u l=0.13u"
    lappend lines "xinn_p vdd node vdd vdd sg13_lv_pmos w=0.15u l=0.13u"
    lappend lines ".ends"
    foreach node [concat $nodes_p $nodes_n] {lappend lines "xl$node $node 0 vdd sampler_inputs"}
    lappend lines "xtap_p tap_p 0 cap_cmim w=2u l=2u" "xtap_n tap_n 0 cap_cmim w=2u l=2u"
    lappend lines ".ic v(np0)=0 v(np1)={vdd} v(nn0)=0 v(nn1)={vdd}" ""
    return $lines
}

# Simulation and output lines of a tuning or table deck
proc model::pair_run_lines {stop probe_lines} {
    set nodes {}
    foreach ring {p n} {
        for {set k 10} {$k >= 0} {incr k -1} {lappend nodes n$ring$k}
    }
    set saved [concat [lmap node $nodes {string cat v( $node )}] {v(ctrl_p) v(ctrl_n) v(tap_p)}]
    if {$probe_lines} {lappend saved v(xvco.vbn_p) v(xvco.vbp_p)}
    set lines [list ".control" "set num_threads=1"]
    lappend lines "save [join [lmap name $saved {regsub {v\((.*)\)} $name {\1}}] { }]"
    lappend lines "tran 2n [format %.9g $stop]"
    lappend lines "wrdata waves.txt [join $saved { }]"
    lappend lines "rusage all" ".endc" ".end"
    return $lines
}

# Step deck: the VCO pair behind the input resistors and the DAC
# The DAC steps from c = -1 to c = 0 at zero input, as in the VCO pair
# testbench, which gives the control-path delay through the real DAC.
proc model::tuning_deck {corner root levels {probe_lines 0}} {
    variable elements
    set vdd [dict get $corner vdd]
    set vcm [dict get $corner vcm]
    set windows [level_windows $levels]
    set stop [lindex $windows end 2]
    set edge 0.1e-9

    set lines [deck_head $corner "model parameters: VCO pair control step"]
    lappend lines ".include $root/spice/dac.spice" ""
    lappend lines "vsupply vdd 0 {vdd}" "vreference vref_source 0 {vref}" "rreference vref_source vref 10"
    lappend lines "xbias vdd 0 ibias bias_ref" ""

    # Build the input and select waveforms
    set input_p {}
    set input_n {}
    foreach side {p n} {
        for {set k 0} {$k < $elements} {incr k} {set select($side$k) {}}
    }
    foreach level $levels window $windows {
        lassign $level code input
        lassign $window start
        set from [expr {$start == 0.0 ? 0.0 : $start + $edge}]
        set to [lindex $window 2]
        foreach time [list $from $to] {
            lappend input_p [format %.9g $time] [format %.9g [expr {$vcm + $input / 2.0}]]
            lappend input_n [format %.9g $time] [format %.9g [expr {$vcm - $input / 2.0}]]
            for {set k 0} {$k < $elements} {incr k} {
                lappend select(p$k) [format %.9g $time] [expr {$k < 7 - $code ? $vdd : 0}]
                lappend select(n$k) [format %.9g $time] [expr {$k < 8 + $code ? $vdd : 0}]
            }
        }
    }
    lappend lines "vinput_p input_p 0 pwl([join $input_p { }])" "xsource_p input_p inp 0 rppd w=2u l=0.77u"
    lappend lines "vinput_n input_n 0 pwl([join $input_n { }])" "xsource_n input_n inn 0 rppd w=2u l=0.77u"
    lappend lines "xrin inp inn ctrl_p ctrl_n 0 rin_pair"
    set ports {}
    foreach side {p n} {
        for {set k 14} {$k >= 0} {incr k -1} {
            lappend lines "vsel_$side$k sel_$side$k 0 pwl([join $select($side$k) { }])"
            lappend ports sel_$side$k
        }
    }
    lappend lines "xdac vref 0 [join $ports { }] ctrl_p ctrl_n dac" ""
    lappend lines {*}[pair_lines]
    lappend lines {*}[pair_run_lines $stop $probe_lines]
    return [join $lines \n]\n
}

# Table deck: the VCO pair with its control nodes driven
# Each control node is driven around its rest voltage through the
# resistance that the input resistor and the 15 DAC elements present, so
# that the control difference steps through the levels with no DAC code.
# bias is "reference" for the bias reference, or a current in amps from a
# source of the testbench where the VCO pair stands alone.
proc model::drive_deck {corner levels counts bias {probe_lines 0}} {
    variable drive_length
    set common [rest_common $corner]
    set windows [drive_windows $counts]
    set stop [lindex $windows end 2]
    set edge 0.1e-9

    set stop [expr {$stop + 10e-9}]

    set lines [deck_head $corner "model parameters: VCO pair tuning"]
    lappend lines "vsupply vdd 0 {vdd}"
    if {$bias eq "reference"} {
        lappend lines "xbias vdd 0 ibias bias_ref" ""
    } else {
        lappend lines "ibias vdd ibias [format %.6g $bias]" ""
    }

    # Build the drive waveforms
    set drive_p {}
    set drive_n {}
    foreach difference $levels window $windows {
        lassign $window start
        set from [expr {$start == 0.0 ? 0.0 : $start + $edge}]
        foreach time [list $from [lindex $window 2]] {
            lappend drive_p [format %.9g $time] [format %.9g [expr {$common + $difference / 2.0}]]
            lappend drive_n [format %.9g $time] [format %.9g [expr {$common - $difference / 2.0}]]
        }
    }
    lappend lines "vdrive_p drive_p 0 pwl([join $drive_p { }])"
    lappend lines "xdrive_p drive_p ctrl_p 0 rppd w=0.5u l=[format %.4g [expr {$drive_length * 1e6}]]u"
    lappend lines "vdrive_n drive_n 0 pwl([join $drive_n { }])"
    lappend lines "xdrive_n drive_n ctrl_n 0 rppd w=0.5u l=[format %.4g [expr {$drive_length * 1e6}]]u" ""
    lappend lines {*}[pair_lines]
    lappend lines {*}[pair_run_lines $stop $probe_lines]
    return [join $lines \n]\n
}

# Periods of the slower ring that a window holds
# A stopped ring holds none.
proc model::window_periods {window fp fn} {
    lassign $window start t1 t2
    return [expr {($t2 - $t1) * min($fp, $fn)}]
}

# Frequencies and control voltage of each window of a tuning run
# Each point also holds the periods of the slower ring in its window.
proc model::tuning_points {folder corner windows {probe_lines 0}} {
    set nodes {}
    foreach ring {p n} {
        for {set k 10} {$k >= 0} {incr k -1} {lappend nodes n$ring$k}
    }
    set names [concat $nodes {ctrl_p ctrl_n tap_p}]
    if {$probe_lines} {lappend names vbn_p vbp_p}
    set waves [measure::read_wrdata [file join $folder waves.txt] $names]
    set times [dict get $waves time]
    set half [expr {[dict get $corner vdd] / 2.0}]
    foreach ring {p n} {
        set lists($ring) {}
        for {set k 0} {$k <= 10} {incr k} {
            foreach direction {rise fall} {
                lappend lists($ring) [measure::crossings $times [dict get $waves n$ring$k] $half $direction]
            }
        }
    }
    set points {}
    foreach window $windows {
        lassign $window start t1 t2
        set vd [expr {[measure::time_average $times [dict get $waves ctrl_p] $t1 $t2]
                      - [measure::time_average $times [dict get $waves ctrl_n] $t1 $t2]}]
        set fp [ring_frequency $lists(p) $t1 $t2]
        set fn [ring_frequency $lists(n) $t1 $t2]
        lappend points [dict create vd $vd fp $fp fn $fn periods [window_periods $window $fp $fn]]
    }
    return [list $points $waves]
}

# Count time of a table level from straight lines through two points
# The count holds at least count_periods of the slower ring and is a whole
# number of periods of the beat between the rings. Returns 0 for a level
# that is left out.
proc model::count_time {low high difference} {
    variable count_periods
    variable slowest_counted
    variable beat_slowest
    foreach ring {fp fn} {
        set slope [expr {([dict get $high $ring] - [dict get $low $ring]) / ([dict get $high vd] - [dict get $low vd])}]
        set predicted($ring) [expr {[dict get $low $ring] + $slope * ($difference - [dict get $low vd])}]
    }
    set slowest [expr {min($predicted(fp), $predicted(fn))}]
    if {$slowest < $slowest_counted} {
        return 0.0
    }
    set count [expr {$count_periods / $slowest}]
    set beat [expr {abs($predicted(fp) - $predicted(fn))}]
    if {$beat < $beat_slowest} {
        error "the rings beat too slowly at [format %.2f [expr {$difference * 1e3}]] mV to be counted"
    }
    return [expr {ceil($count * $beat) / $beat}]
}

# Split levels in rising order into decks of about equal length
proc model::split_levels {levels counts decks} {
    variable table_settle
    set total 0.0
    foreach count $counts {set total [expr {$total + $table_settle + $count}]}
    set groups {}
    set group {}
    set sum 0.0
    foreach level $levels count $counts {
        lappend group [list $level $count]
        set sum [expr {$sum + $table_settle + $count}]
        if {[llength $groups] < $decks - 1 && $sum >= $total * ([llength $groups] + 1) / $decks} {
            lappend groups $group
            set group {}
        }
    }
    if {[llength $group] > 0} {lappend groups $group}
    return $groups
}

# Delay from a node 0 rise to the next tap rise, averaged over a window
proc model::tap_delay {waves half t1 t2} {
    set times [dict get $waves time]
    set nodes [measure::crossings $times [dict get $waves np0] $half rise]
    set taps [measure::crossings $times [dict get $waves tap_p] $half rise]
    set delays {}
    foreach node $nodes {
        if {$node < $t1 || $node > $t2} continue
        foreach tap $taps {
            if {$tap >= $node} {
                lappend delays [expr {$tap - $node}]
                break
            }
        }
    }
    return [measure::mean $delays]
}

# Noise deck: the front end of the noise testbench, input-referred in 10 kHz
proc model::noise_deck {corner root} {
    set text [read [set handle [open [file join $root benches lib frontend_noise.sp]]]][close $handle]
    set text [string map [list ".include spice/dac.spice" ".include $root/spice/dac.spice"] $text]
    set lines [deck_head $corner "model parameters: front-end noise"]
    lappend lines $text
    lappend lines ".control" "set num_threads=1" "op"
    lappend lines "noise v(line_p, line_n) vdiff dec 20 1 10k 1" "setplot noise2"
    lappend lines "let vn = inoise_total / 1u" "echo \"vn_uvrms = \$&vn\""
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]\n
}

# Sampler deck: one decision of 1 mV after a 100 mV one of the other sign
# The sampler under test shares the clock buffer with 21 others.
proc model::sampler_deck {corner} {
    set lines [deck_head $corner "model parameters: sampler decision"]
    lappend lines "vsupply vdd 0 pwl(0 0 100n {vdd})" "vhalf half_vdd 0 {vdd/2}"
    lappend lines "vclock clock_source 0 pwl(0 0 200n 0 200.2n {0.2*vdd} 200.4n {0.4*vdd} 200.6n {0.6*vdd} 200.8n {0.8*vdd} 201n {vdd} 450n {vdd} 451n 0 700n 0 700.2n {0.2*vdd} 700.4n {0.4*vdd} 700.6n {0.6*vdd} 700.8n {0.8*vdd} 701n {vdd} 701.4n {vdd} 701.8n {vdd} 702.2n {vdd} 702.6n {vdd} 703n {vdd} 704n {vdd} 705n {vdd} 706n {vdd} 708n {vdd} 710n {vdd} 714n {vdd} 718n {vdd})"
    lappend lines "rclock clock_source clk_in 1k" "xbuffer vdd 0 clk_in clk clk_buf" "xwire clk 0 cap_cmim w=8u l=8u"
    lappend lines "* 300 mV decisions of both signs, because the offset of a mismatch sample"
    lappend lines "* (tens of millivolts) decides a 1 mV input the wrong way"
    lappend lines "vinp source_p 0 pwl(0 {0.5*vdd-0.15} 500n {0.5*vdd-0.15} 501n {0.5*vdd+0.15})"
    lappend lines "vinn source_n 0 pwl(0 {0.5*vdd+0.15} 500n {0.5*vdd+0.15} 501n {0.5*vdd-0.15})"
    lappend lines "xrp source_p inp 0 rppd w=0.5u l=192u" "xrn source_n inn 0 rppd w=0.5u l=192u"
    lappend lines "xcp inp 0 cap_cmim w=8u l=8u" "xcn inn 0 cap_cmim w=8u l=8u"
    lappend lines "xdut vdd 0 clk inp inn q sampler" "xq q 0 cap_cmim w=1.8u l=1.8u"
    lappend lines "vother_p other_p 0 {0.6*vdd}" "vother_n other_n 0 {0.4*vdd}"
    for {set k 1} {$k <= 21} {incr k} {lappend lines "xs$k vdd 0 clk other_p other_n other_q$k sampler"}
    lappend lines ".control" "set num_threads=1" "save clk q half_vdd" "tran 0.05n 760n 0 1n"
    lappend lines "let half = v(half_vdd)\[0\]"
    lappend lines "meas tran q_before find v(q) at=695n"
    lappend lines "meas tran decision trig v(clk) val=\$&half rise=1 td=695n targ v(q) val=\$&half rise=1 td=695n"
    lappend lines "echo \"q_before = \$&q_before\"" "echo \"decision = \$&decision\""
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the name = number lines of a run log
proc model::log_figures {folder} {
    set text [read [set handle [open [file join $folder run.log]]]][close $handle]
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {[string is double -strict $value]} {dict set figures $name $value}
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing from the log"
    }
    return [dict get $figures $name]
}

# Run the block decks of the model and collect its parameters
# mode is "converter" for every block of the loop, or "pair" for the VCO
# pair alone, biased from the testbench with the DAC and the input
# resistors left out. test_levels are control differences of further table
# levels whose points are returned under the key test_points.
proc model::extract {corner root work {mode converter} {test_levels {}}} {
    variable period
    variable band_hz
    variable elements
    variable table_quarters
    variable table_decks
    variable level_time
    set half [expr {[dict get $corner vdd] / 2.0}]
    set step [coarse_step $corner]
    set cpu 0.0

    # Run the step deck beside the static decks
    if {$mode eq "converter"} {
        set step_levels {{-1 0.0 1.25e-6} {0 0.0 1.25e-6}}
        set step_windows [level_windows $step_levels]
        set jobs [list step [file join $work step] [tuning_deck $corner $root $step_levels 1] \
            sampler [file join $work sampler] [sampler_deck $corner] \
            dc [file join $work dc] [dc_deck $corner $root] \
            noise [file join $work noise] [noise_deck $corner $root] \
            jitter [file join $work jitter] [jitter_deck $corner $root]]
    } elseif {$mode eq "pair"} {
        set pair_bias 2e-6
        set step_counts [list $level_time $level_time]
        set step_windows [drive_windows $step_counts]
        set jobs [list step [file join $work step] \
            [drive_deck $corner [list [expr {$step / 2.0}] [expr {-$step / 2.0}]] $step_counts $pair_bias 1]]
    } else {
        error "unknown extraction mode '$mode'"
    }
    set outcome [run_limited $jobs 3]
    foreach {name folder deck} $jobs {
        lassign [dict get $outcome $name] status seconds
        if {$status ne "ok"} {
            error "$name: $status"
        }
        set cpu [expr {$cpu + $seconds}]
        puts "cpu_s_$name = [format %.1f $seconds]"
    }
    lassign [tuning_points [file join $work step] $corner $step_windows 1] step_points step_waves
    foreach point $step_points {
        if {[dict get $point periods] < 2} {
            error "step deck: a ring ran fewer than two periods at [format %.2f [expr {[dict get $point vd] * 1e3}]] mV"
        }
    }
    lassign $step_points low high
    if {[dict get $low vd] > [dict get $high vd]} {lassign [list $high $low] low high}

    # Plan the table and test levels from the step deck
    set levels {}
    foreach quarter $table_quarters {
        lappend levels [list [expr {$quarter * $step / 4.0}] table [expr {abs($quarter) <= 8}]]
    }
    foreach difference $test_levels {
        lappend levels [list $difference test 1]
    }
    set levels [lsort -real -index 0 $levels]
    set kept {}
    set counts {}
    foreach level $levels {
        lassign $level difference role needed
        set count [count_time $low $high $difference]
        if {$count == 0.0} {
            if {$needed} {
                error "a ring is predicted below the slowest counted frequency at [format %.2f [expr {$difference * 1e3}]] mV"
            }
            puts [format "table: level at %+.2f mV left out, a ring is predicted below %.2f MHz" \
                [expr {$difference * 1e3}] [expr {$model::slowest_counted / 1e6}]]
            continue
        }
        lappend kept $level
        lappend counts $count
    }

    # Run the table decks, three at once
    set bias [expr {$mode eq "converter" ? "reference" : $pair_bias}]
    set jobs {}
    set plan {}
    set index 0
    foreach group [split_levels $kept $counts $table_decks] {
        incr index
        set group_levels [lmap entry $group {lindex $entry 0}]
        set group_counts [lmap entry $group {lindex $entry 1}]
        lappend plan table_$index $group_levels $group_counts
        lappend jobs table_$index [file join $work table_$index] \
            [drive_deck $corner [lmap level $group_levels {lindex $level 0}] $group_counts $bias]
    }
    set outcome [run_limited $jobs 3]
    set table {}
    set tests {}
    foreach {name group_levels group_counts} $plan {
        lassign [dict get $outcome $name] status seconds
        if {$status ne "ok"} {
            error "$name: $status"
        }
        set cpu [expr {$cpu + $seconds}]
        puts "cpu_s_$name = [format %.1f $seconds]"
        lassign [tuning_points [file join $work $name] $corner [drive_windows $group_counts]] found
        foreach level $group_levels point $found {
            lassign $level difference role needed
            if {[dict get $point periods] < 2} {
                if {$needed} {
                    error "$name: a ring ran fewer than two periods at [format %.2f [expr {$difference * 1e3}]] mV"
                }
                puts [format "table: level at %+.2f mV left out, a ring ran fewer than two periods" [expr {$difference * 1e3}]]
                continue
            }
            if {$role eq "table"} {lappend table $point} else {lappend tests $point}
        }
    }
    puts "cpu_s_blocks = [format %.1f $cpu]"
    foreach point $table {
        puts [format "table: vd = %+8.2f mV  fp = %.4f MHz  fn = %.4f MHz" \
            [expr {[dict get $point vd] * 1e3}] [expr {[dict get $point fp] / 1e6}] [expr {[dict get $point fn] / 1e6}]]
    }

    # Input resistors and DAC elements
    set params [dict create vcm [dict get $corner vcm] vref [dict get $corner vref]]
    if {$mode eq "converter"} {
        set figures [log_figures [file join $work dc]]
        foreach side {p n} {
            dict set params rin_$side [figure $figures rin_$side]
            foreach state {high low} {
                dict set params dac_g_${state}_$side [lmap k [lsequence $elements] {
                    zero_floor [figure $figures g_${state}_$side$k]
                }]
            }
        }
    } else {
        # With no DAC element the model's control nodes follow its input exactly.
        dict set params vcm [rest_common $corner]
        foreach side {p n} {
            dict set params rin_$side 20e3
            foreach state {high low} {
                dict set params dac_g_${state}_$side [lrepeat $elements 0.0]
            }
        }
    }

    # Noise and sampler
    if {$mode eq "converter"} {
        set noise [figure [log_figures [file join $work noise]] vn_uvrms]
        set sampler [log_figures [file join $work sampler]]
        if {[figure $sampler q_before] > $half} {
            error "sampler did not take the first 300 mV decision"
        }
        set decision [figure $sampler decision]
        if {$decision <= 0 || $decision > $period / 2.0} {
            error "sampler decision of $decision s is outside half a clock period"
        }
    } else {
        # No sampler and no noise source in the pair's own bench, where the
        # model is held in reset.
        set noise 0.0
        set decision 0.0
        set jitter 0.0
    }

    # Control path and tap buffer at the step
    lassign [lindex $step_windows 1] step_time t1 t2
    set times [dict get $step_waves time]
    set rises [measure::crossings $times [dict get $step_waves np0] $half rise]
    set ripple [expr {1.0 / [frequency $rises $t1 $t2] / 11.0}]
    set delay 0.0
    foreach line {vbn_p vbp_p} {
        set settled [settle_time $times [dict get $step_waves $line] $step_time $ripple \
            [list [expr {$step_time - 0.3e-6}] $step_time] [list [expr {$step_time + 0.4e-6}] [expr {$step_time + 0.7e-6}]]]
        if {$settled > $delay} {set delay $settled}
    }

    dict set params ctrl_delay $delay
    dict set params tap_delay [tap_delay $step_waves $half $t1 $t2]
    dict set params decision_delay $decision
    dict set params noise_uvrms $noise
    dict set params band_hz $band_hz
    dict set params sample_rate [expr {1.0 / $period}]
    dict set params tune_vd [lmap point $table {dict get $point vd}]
    dict set params tune_f_p [lmap point $table {dict get $point fp}]
    dict set params tune_f_n [lmap point $table {dict get $point fn}]

    # Ring jitter from the starving units, through the rings at rest
    if {$mode eq "converter"} {
        set rest [rest_tuning $params]
        set jitter [jitter_estimate [log_figures [file join $work jitter]] \
            [dict get $rest frequency] [dict get $rest pair_gain] [dict get $rest divider]]
        puts "jitter_uvrms = [format %.2f $jitter]"
    }
    dict set params jitter_uvrms $jitter
    dict set params test_points $tests
    dict set params cpu_s $cpu
    return $params
}

# Conductance of an element, numerical zero taken as none
# An element that nothing switches reads a step of a few 1e-16 S of either
# sign from the DC solution, and is entered as 0. A larger negative value is
# an error.
proc model::zero_floor {conductance} {
    if {abs($conductance) < 1e-12} {
        return 0.0
    }
    if {$conductance < 0.0} {
        error "negative element conductance $conductance S"
    }
    return $conductance
}

proc model::lsequence {count} {
    set numbers {}
    for {set k 0} {$k < $count} {incr k} {lappend numbers $k}
    return $numbers
}

# Run decks with at most a given number at once
proc model::run_limited {jobs limit} {
    set results [dict create]
    set queue $jobs
    while {[llength $queue] > 0} {
        set batch [lrange $queue 0 [expr {3 * $limit - 1}]]
        set queue [lrange $queue [expr {3 * $limit}] end]
        set results [dict merge $results [top::run_all $batch]]
    }
    return $results
}

# Compile the model and its testbenches once into a work folder
proc model::compile {root work} {
    file mkdir $work
    set sources [concat [list [file join $root model huivcoadc_model.sv]] [lsort [glob [file join $root rtl *.sv]]]]
    foreach top {model_tb model_kvco_tb} {
        exec iverilog -g2012 -s $top -o [file join $work $top.vvp] [file join $root model $top.sv] {*}$sources 2>@1
    }
}

# Run the model on a DC level or a sine and return its recorded codes
# stimulus is a dict with level, and amplitude and tone_hz for a sine. The
# clock and reset follow the whole-converter runs: clock from 1.5 us, reset
# released at start, then settle samples dropped and record samples kept.
proc model::run {work params_path seed stimulus settle record {start 2.1e-6} {name model}} {
    variable period
    set trace [file join $work $name.trace]
    set arguments [list +model_params=$params_path +model_seed=$seed +trace=$trace \
        +period=$period +reset_release=$start +settle=$settle +record=$record +updates=1]
    foreach key {level amplitude tone_hz} {
        if {[dict exists $stimulus $key]} {lappend arguments +$key=[dict get $stimulus $key]}
    }
    set began [clock milliseconds]
    if {[catch {exec vvp -n [file join $work model_tb.vvp] {*}$arguments 2>@1} output]} {
        error "model run $name failed: $output"
    }
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    if {![regexp {model: loop_gain_b = (\S+)} $output -> gain]} {
        error "model run $name printed no loop gain"
    }
    set codes [measure::recorded_codes [measure::read_trace $trace] $settle $record]
    return [dict create codes $codes loop_gain_b $gain seconds $seconds]
}

# Input of the model that gives a control difference while reset holds it
# In reset the logic selects 7 elements on the P side and 8 on the N side.
# Each control node is the summing node of its input resistor and its
# elements, so the control difference is linear in the input.
proc model::input_for_difference {params difference} {
    variable elements
    set vcm [dict get $params vcm]
    set vref [dict get $params vref]
    foreach side {p n} high {7 8} sign {1.0 -1.0} {
        set conductance 0.0
        set current 0.0
        for {set k 0} {$k < $elements} {incr k} {
            if {$k < $high} {
                set g [lindex [dict get $params dac_g_high_$side] $k]
                set conductance [expr {$conductance + $g}]
                set current [expr {$current + $g * $vref}]
            } else {
                set conductance [expr {$conductance + [lindex [dict get $params dac_g_low_$side] $k]}]
            }
        }
        set rin [dict get $params rin_$side]
        set total [expr {1.0 / $rin + $conductance}]
        set node($side) [expr {($vcm / $rin + $current) / $total}]
        set gain($side) [expr {0.5 / $rin / $total}]
    }
    return [expr {($difference - ($node(p) - $node(n))) / ($gain(p) + $gain(n))}]
}

# Change of fp - fn over one coarse step around rest, from the table
# The secant runs between the table points nearest to half a step on
# either side of rest.
proc model::table_span {params step} {
    set points [lmap vd [dict get $params tune_vd] fp [dict get $params tune_f_p] fn [dict get $params tune_f_n] {
        list $vd [expr {$fp - $fn}]
    }]
    if {[llength $points] < 2} {
        error "the table has fewer than two points"
    }
    foreach target [list [expr {-$step / 2.0}] [expr {$step / 2.0}]] name {low high} {
        set best [lindex $points 0]
        foreach point $points {
            if {abs([lindex $point 0] - $target) < abs([lindex $best 0] - $target)} {set best $point}
        }
        set $name $best
    }
    lassign $low low_vd low_difference
    lassign $high high_vd high_difference
    if {$high_vd <= $low_vd} {
        error "no table points on both sides of rest"
    }
    return [expr {($high_difference - $low_difference) / ($high_vd - $low_vd) * $step}]
}
