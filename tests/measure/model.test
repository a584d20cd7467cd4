# Model measures and parameter files

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib model.tcl]

set scratch [makeDirectory model_scratch]

# Frequency from rising crossings
test frequency-1 {three whole cycles of 250 ns in the window} {
    format %.6g [model::frequency {0 250e-9 500e-9 750e-9 1000e-9} 0.1e-6 1.0e-6]
} 4e+06

test frequency-2 {crossings outside the window are not counted} {
    format %.6g [model::frequency {0 100e-9 500e-9 1000e-9 1500e-9 1600e-9} 0.2e-6 1.4e-6]
} 2e+06

test frequency-3 {a ring with one crossing in the window is stopped} {
    model::frequency {0.5e-6} 0.1e-6 1.0e-6
} 0.0

test frequency-4 {empty window fails} -body {
    model::frequency {0 1e-6} 1e-6 1e-6
} -returnCodes error -match glob -result {*empty window*}

test frequency-5 {garbled crossing fails} -body {
    model::frequency {0 abc 1e-6} 0 2e-6
} -returnCodes error -match glob -result {*not a number*}

# Frequency from the crossings of every node
test ring_frequency-1 {a ring slower than the window counts the node that crosses twice} {
    format %.6g [model::ring_frequency {{0.15e-6 1.15e-6} {0.65e-6 1.65e-6} {0.95e-6}} 0.1e-6 1.2e-6]
} 1e+06

test ring_frequency-2 {cycles of every node add up} {
    format %.6g [model::ring_frequency {{0 250e-9 500e-9 750e-9} {125e-9 375e-9 625e-9}} 0 0.8e-6]
} 4e+06

test ring_frequency-3 {no whole cycle on any node is a stopped ring} {
    model::ring_frequency {{0.3e-6} {0.7e-6}} 0.1e-6 1.0e-6
} 0.0

test ring_frequency-4 {no crossing lists fail} -body {
    model::ring_frequency {} 0 1e-6
} -returnCodes error -match glob -result {*no crossing lists*}

test ring_frequency-5 {garbled crossing fails} -body {
    model::ring_frequency {{0 x}} 0 1e-6
} -returnCodes error -match glob -result {*not a number*}

# Gain of the frequency difference
test pair_gain-1 {rings moving apart with the control} {
    format %.6g [model::pair_gain {vd -0.01 fp 3.9e6 fn 4.1e6} {vd 0.01 fp 4.1e6 fn 3.9e6}]
} 2e+07

test pair_gain-2 {points in the other order give the same gain} {
    format %.6g [model::pair_gain {vd 0.01 fp 4.1e6 fn 3.9e6} {vd -0.01 fp 3.9e6 fn 4.1e6}]
} 2e+07

test pair_gain-3 {swapped rings give the opposite sign} {
    format %.6g [model::pair_gain {vd -0.01 fp 4.1e6 fn 3.9e6} {vd 0.01 fp 3.9e6 fn 4.1e6}]
} -2e+07

test pair_gain-4 {a missing frequency fails} -body {
    model::pair_gain {vd -0.01 fp 3.9e6} {vd 0.01 fp 4.1e6 fn 3.9e6}
} -returnCodes error -match glob -result {*fn*}

test pair_gain-5 {equal control voltages fail} -body {
    model::pair_gain {vd 0.01 fp 3.9e6 fn 4.1e6} {vd 0.01 fp 4.1e6 fn 3.9e6}
} -returnCodes error -match glob -result {*same control voltage*}

test error_pct-1 {model gain above the reference} {
    format %.3f [model::error_pct 1.03e6 1.0e6]
} 3.000

test error_pct-2 {model gain below the reference} {
    format %.3f [model::error_pct 0.97e6 1.0e6]
} -3.000

test error_pct-3 {zero reference fails} -body {
    model::error_pct 1.0 0.0
} -returnCodes error -match glob -result {*zero*}

# Settling of an exponential step, tau 10 ns, so 5% at 29.96 ns
proc exponential_step {direction} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.5e-9}]
        lappend times $t
        set v [expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / 10e-9)}]
        lappend values [expr {$direction * $v + 0.5}]
    }
    return [list $times $values]
}

test settle_time-1 {rising step settles in tau ln 20} {
    lassign [exponential_step 1] times values
    set settled [model::settle_time $times $values 1e-6 1e-9 {0.6e-6 1e-6} {1.4e-6 1.8e-6}]
    expr {abs($settled - 29.96e-9) < 1e-9}
} 1

test settle_time-2 {falling step settles in the same time} {
    lassign [exponential_step -1] times values
    set settled [model::settle_time $times $values 1e-6 1e-9 {0.6e-6 1e-6} {1.4e-6 1.8e-6}]
    expr {abs($settled - 29.96e-9) < 1e-9}
} 1

test settle_time-3 {a flat waveform fails} -body {
    model::settle_time {0 1e-6 2e-6} {0.5 0.5 0.5} 1e-6 1e-9 {0.2e-6 0.9e-6} {1.2e-6 1.8e-6}
} -returnCodes error -match glob -result {*does not step*}

test settle_time-4 {a window past the record fails} -body {
    model::settle_time {0 1e-6 2e-6} {0 0 1} 1e-6 1e-9 {0.2e-6 0.9e-6} {1.2e-6 2.5e-6}
} -returnCodes error -match glob -result {*outside the record*}

# Parameter files
test read_params-1 {the design targets read back} {
    set params [model::read_params [file join $root model design.params]]
    list [dict get $params rin_p] [llength [dict get $params dac_g_high_n]] [llength [dict get $params tune_vd]]
} {20e3 15 13}

test read_params-2 {written parameters read back} {
    set params [model::read_params [file join $root model design.params]]
    set path [file join $scratch round.params]
    model::write_params $path $params "round trip"
    set again [model::read_params $path]
    list [dict get $again vref] [lindex [dict get $again tune_f_p] 0] [dict get $again ctrl_delay]
} {0.9 1454550 5e-08}

proc broken_params {name from to} {
    global root scratch
    set text [read [set handle [open [file join $root model design.params]]]][close $handle]
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line $from $text $to]
    close $handle
    return $path
}

test read_params-3 {a garbled number fails} -body {
    model::read_params [broken_params garbled.params {^vref 0.9$} {vref 0.9x}]
} -returnCodes error -match glob -result {*'0.9x' is not a number*}

test read_params-4 {an unknown key fails} -body {
    model::read_params [broken_params unknown.params {^vref 0.9$} {vreference 0.9}]
} -returnCodes error -match glob -result {*unknown key 'vreference'*}

test read_params-5 {a missing key fails} -body {
    model::read_params [broken_params missing.params {^tap_delay .*$} {}]
} -returnCodes error -match glob -result {*tap_delay is missing*}

test read_params-6 {a short element list fails} -body {
    model::read_params [broken_params short.params {^(dac_g_low_n \S+) \S+} {\1}]
} -returnCodes error -match glob -result {*dac_g_low_n has 14 values*}

test read_params-7 {a missing file fails} -body {
    model::read_params [file join $scratch none.params]
} -returnCodes error -match glob -result {*is missing*}

# The model's own reader stops the simulation on the same faults
set image [file join $scratch model_tb.vvp]
exec iverilog -g2012 -s model_tb -o $image [file join $root model model_tb.sv] \
    [file join $root model huivcoadc_model.sv] {*}[lsort [glob [file join $root rtl *.sv]]]

proc run_model {params} {
    global image scratch
    set status [catch {exec vvp -n $image +model_params=$params +model_seed=1 \
        +trace=[file join $scratch trace.txt] +settle=2 +record=2 2>@1} output]
    return [list $status $output]
}

test model_params-1 {the model runs on the design targets} {
    lassign [run_model [file join $root model design.params]] status output
    list $status [regexp {loop_gain_b = 0\.99} $output]
} {0 1}

test model_params-2 {the model stops on a garbled number} {
    lassign [run_model [broken_params garbled.params {^vref 0.9$} {vref 0.9x}]] status output
    list $status [regexp {'0.9x' is not a number} $output]
} {1 1}

test model_params-3 {the model stops on an unknown key} {
    lassign [run_model [broken_params unknown.params {^vref 0.9$} {vreference 0.9}]] status output
    list $status [regexp {unknown key 'vreference'} $output]
} {1 1}

test model_params-4 {the model stops on a missing key} {
    lassign [run_model [broken_params missing.params {^tap_delay .*$} {}]] status output
    list $status [regexp {tap_delay is missing} $output]
} {1 1}

test model_params-5 {the model stops on a missing file} {
    lassign [run_model [file join $scratch none.params]] status output
    list $status [regexp {cannot be read} $output]
} {1 1}

# Element conductances
test zero_floor-1 {numerical zero of either sign reads as none} {
    list [model::zero_floor -1.66e-16] [model::zero_floor 3.5e-15]
} {0.0 0.0}

test zero_floor-2 {a real conductance passes unchanged} {
    model::zero_floor 1.88e-06
} 1.88e-06

test zero_floor-3 {a negative conductance fails} -body {
    model::zero_floor -1.0e-7
} -returnCodes error -match glob -result {*negative element conductance*}

cleanupTests
