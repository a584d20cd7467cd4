# Ring jitter estimate

namespace eval model {
    # Starving units of a ring stage as drawn in the VCO pair, each with its
    # own degeneration rppd
    variable unit_pmos {w 5.25u l 0.5u}
    variable unit_pmos_resistor {w 0.5u l 16u}
    variable unit_nmos {w 1u l 1u}
    variable unit_nmos_resistor {w 0.5u l 24u}
    variable ring_stages 11

    # Input step that finds the slope of the control difference
    variable null_step 0.01
}

# Jitter deck: noise of one starving unit pair at the rest bias of ring P
# The front end is that of the noise testbench. Its DAC at c = 0 leaves the
# control nodes about 21 mV apart, so the input is offset until they meet.
# Two operating points find that offset exactly, because the transconductor
# gates draw no current and the control nodes are linear in the input.
proc model::jitter_deck {corner root} {
    variable unit_pmos
    variable unit_pmos_resistor
    variable unit_nmos
    variable unit_nmos_resistor
    variable null_step
    set text [read [set handle [open [file join $root benches lib frontend_noise.sp]]]][close $handle]
    set text [string map [list ".include spice/dac.spice" ".include $root/spice/dac.spice"] $text]
    set lines [deck_head $corner "model parameters: ring jitter"]
    lappend lines $text

    # Place the units beside the front end
    # The gate sources carry ac 1 only because .noise will not take an input
    # source without an AC value.
    lappend lines "* starving units of one stage, gates on noiseless sources, drains at mid-supply"
    lappend lines "vgate_pmos gate_pmos 0 dc 0 ac 1" "vgate_nmos gate_nmos 0 dc 0 ac 1" "vmid mid 0 {vdd/2}"
    lappend lines "xresistor_pmos vdd source_pmos 0 rppd [size $unit_pmos_resistor]"
    lappend lines "xunit_pmos drain_pmos gate_pmos source_pmos vdd sg13_lv_pmos [size $unit_pmos] ng=1"
    lappend lines "vsense_pmos drain_pmos mid 0"
    lappend lines "xunit_nmos drain_nmos gate_nmos source_nmos 0 sg13_lv_nmos [size $unit_nmos] ng=1"
    lappend lines "xresistor_nmos source_nmos 0 0 rppd [size $unit_nmos_resistor]"
    lappend lines "vsense_nmos mid drain_nmos 0"
    lappend lines "* drain currents as voltages across 1 ohm for .noise"
    lappend lines "hsense_pmos current_pmos 0 vsense_pmos 1" "hsense_nmos current_nmos 0 vsense_nmos 1" ""

    # Check the bias, then find the rest point
    lappend lines ".control" "set num_threads=1" "op"
    lappend lines "let ibias_ua = i(vbias) / 1u" "echo \"ibias_ua = \$&ibias_ua\""
    lappend lines "if ibias_ua lt 1" "  echo \"jitter: bias_ref rests at zero current\"" "  quit 1" "end"

    # Null the control difference
    # Values cross from one op to the next in shell variables, because a
    # vector stays in the plot of the op that made it.
    lappend lines "* null the control difference"
    lappend lines "let difference = v(ctrl_p) - v(ctrl_n)" "set difference_zero = \"\$&difference\""
    lappend lines "alter vdiff dc = $null_step" "op"
    lappend lines "let slope = (v(ctrl_p) - v(ctrl_n) - (\$difference_zero)) / $null_step"
    lappend lines "let offset = -(\$difference_zero) / slope" "set offset = \"\$&offset\""
    lappend lines "alter vdiff dc = \$offset" "op"
    lappend lines "let rest_difference = v(ctrl_p) - v(ctrl_n)" "let rest_common = (v(ctrl_p) + v(ctrl_n)) / 2"
    lappend lines "let vbp = v(xvco.vbp_p)" "let vbn = v(xvco.vbn_p)"
    lappend lines "let vbp_ring_n = v(xvco.vbp_n)" "let vbn_ring_n = v(xvco.vbn_n)"
    lappend lines "echo \"input_offset = \$offset\""
    foreach name {rest_difference rest_common vbp vbn vbp_ring_n vbn_ring_n} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines "set vbp = \"\$&vbp\"" "set vbn = \"\$&vbn\""

    # Bias the units and integrate their noise
    lappend lines "* bias the units on the lines found"
    lappend lines "alter vgate_pmos dc = \$vbp" "alter vgate_nmos dc = \$vbn" "op"
    lappend lines "let current_pmos = i(vsense_pmos)" "let current_nmos = i(vsense_nmos)"
    lappend lines "echo \"current_pmos = \$&current_pmos\"" "echo \"current_nmos = \$&current_nmos\""

    lappend lines "* integrate each drain current noise over the band"
    foreach device {pmos nmos} {
        lappend lines "noise v(current_$device) vgate_$device dec 20 1 10k 1"
        lappend lines "let noise_$device = onoise_total" "echo \"noise_$device = \$&noise_$device\""
    }
    lappend lines "rusage all" ".endc" ".end"
    return [join $lines \n]\n
}

proc model::size {dimensions} {
    return "w=[dict get $dimensions w] l=[dict get $dimensions l]"
}

# Ring jitter referred to the input, in uVrms over the band
# figures holds the deck's current_pmos, current_nmos, noise_pmos and
# noise_nmos. frequency and pair_gain, d(fp - fn)/d(vd), are those of the
# rings at rest, and divider is d(vd)/d(vin) there.
proc model::jitter_estimate {figures frequency pair_gain divider} {
    variable ring_stages
    foreach name {current_pmos current_nmos noise_pmos noise_nmos} {
        set value [figure $figures $name]
        if {![string is double -strict $value] || $value <= 0.0} {
            error "figure $name is not a positive number: '$value'"
        }
        set $name $value
    }
    foreach {name value} [list frequency $frequency pair_gain $pair_gain divider $divider] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "$name is not a positive number: '$value'"
        }
    }
    if {$divider > 1.0} {
        error "divider $divider is above 1"
    }

    # Relate each unit's noise to its own current
    set relative_pmos [expr {$noise_pmos / $current_pmos}]
    set relative_nmos [expr {$noise_nmos / $current_nmos}]
    if {$relative_pmos >= 1.0 || $relative_nmos >= 1.0} {
        error "unit noise is not below its DC current"
    }

    # Sum the half-stage delays of one ring
    # Every unit is taken as noisy for the whole period, although it only
    # conducts while its stage switches, so the estimate overstates the jitter.
    set half_stages [expr {2 * $ring_stages}]
    set ring_relative [expr {sqrt($ring_stages * ($relative_pmos ** 2 + $relative_nmos ** 2)) / $half_stages}]
    set ring_noise [expr {$frequency * $ring_relative}]

    # Add the independent rings and refer to the input
    set difference_noise [expr {sqrt(2.0) * $ring_noise}]
    return [expr {1e6 * $difference_noise / ($pair_gain * $divider)}]
}

# Rest frequency, pair gain and input divider from a parameter dict
# The tuning table is interpolated linearly at vd = 0. The divider is that of
# each control node with the DAC at c = 0, where the P side has 7 elements at
# vref and the N side 8, averaged over both sides.
proc model::rest_tuning {params} {
    variable elements
    foreach key {tune_vd tune_f_p tune_f_n rin_p rin_n dac_g_high_p dac_g_low_p dac_g_high_n dac_g_low_n} {
        if {![dict exists $params $key]} {
            error "parameter $key is missing"
        }
        foreach value [dict get $params $key] {
            if {![string is double -strict $value]} {
                error "parameter $key holds '$value', not a number"
            }
        }
    }
    set table_vd [dict get $params tune_vd]
    set table_fp [dict get $params tune_f_p]
    set table_fn [dict get $params tune_f_n]
    if {[llength $table_fp] != [llength $table_vd] || [llength $table_fn] != [llength $table_vd]} {
        error "tuning table columns differ in length"
    }

    # Find the segment that holds vd = 0
    set segment -1
    for {set k 0} {$k < [llength $table_vd] - 1} {incr k} {
        set low [lindex $table_vd $k]
        set high [lindex $table_vd [expr {$k + 1}]]
        if {$high <= $low} {
            error "tuning table is not in rising control voltage"
        }
        if {$low <= 0.0 && $high >= 0.0 && $segment < 0} {set segment $k}
    }
    if {$segment < 0} {
        error "tuning table does not span vd = 0"
    }
    lassign [lrange $table_vd $segment [expr {$segment + 1}]] vd_low vd_high
    lassign [lrange $table_fp $segment [expr {$segment + 1}]] fp_low fp_high
    lassign [lrange $table_fn $segment [expr {$segment + 1}]] fn_low fn_high
    set weight [expr {-$vd_low / ($vd_high - $vd_low)}]
    set fp [expr {$fp_low + $weight * ($fp_high - $fp_low)}]
    set fn [expr {$fn_low + $weight * ($fn_high - $fn_low)}]
    set pair_gain [expr {(($fp_high - $fn_high) - ($fp_low - $fn_low)) / ($vd_high - $vd_low)}]

    # Load each control node with its input resistor and elements
    set dividers {}
    foreach side {p n} selected {7 8} {
        if {[llength [dict get $params dac_g_high_$side]] != $elements || [llength [dict get $params dac_g_low_$side]] != $elements} {
            error "side $side does not hold $elements element conductances"
        }
        set input [expr {1.0 / [dict get $params rin_$side]}]
        set load 0.0
        for {set k 0} {$k < $elements} {incr k} {
            set state [expr {$k < $selected ? "high" : "low"}]
            set load [expr {$load + [lindex [dict get $params dac_g_${state}_$side] $k]}]
        }
        lappend dividers [expr {$input / ($input + $load)}]
    }
    return [dict create frequency [expr {($fp + $fn) / 2.0}] pair_gain $pair_gain \
        divider [expr {([lindex $dividers 0] + [lindex $dividers 1]) / 2.0}]]
}
