# Ring jitter deck and estimate

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib jitter.tcl]

# Units at 10 uA with 6 nA and 8 nA of noise: (6e-4)^2 + (8e-4)^2 = 1e-6, so
# one ring moves by sqrt(11e-6)/22 = sqrt(1e-6/44) of its frequency. At 4 MHz,
# 2e7 Hz/V and a divider of 0.5, the input sees
# sqrt(2) * 4e6 * sqrt(1e-6/44) / 1e7 V = 400/sqrt(22) uV = 85.2803 uV.
set figures {current_pmos 10e-6 current_nmos 10e-6 noise_pmos 6e-9 noise_nmos 8e-9}

puts "jitter: estimate"
test jitter_estimate-1 {known answer} {
    format %.4f [model::jitter_estimate $figures 4e6 2e7 0.5]
} 85.2803

# A PMOS alone at 1e-3 of its current: sqrt(11) * 1e-3 / 22 = 1.50756e-4 of
# the frequency, so 1e6 Hz at 1e6 Hz/V and a divider of 1 gives
# sqrt(2) * 150.756 uV = 213.2007 uV.
test jitter_estimate-2 {one noisy unit, 22 half-stages of 11 units} {
    format %.4f [model::jitter_estimate {current_pmos 1e-6 current_nmos 1e-6 noise_pmos 1e-9 noise_nmos 1e-15} 1e6 1e6 1.0]
} 213.2007

test jitter_estimate-3 {units weigh their noise against their own current} {
    format %.4f [model::jitter_estimate {current_pmos 20e-6 current_nmos 5e-6 noise_pmos 12e-9 noise_nmos 4e-9} 4e6 2e7 0.5]
} 85.2803

test jitter_estimate-4 {the estimate follows the frequency and falls with gain and divider} {
    set base [model::jitter_estimate $figures 4e6 2e7 0.5]
    list [format %.4f [expr {[model::jitter_estimate $figures 8e6 2e7 0.5] / $base}]] \
        [format %.4f [expr {[model::jitter_estimate $figures 4e6 4e7 0.5] / $base}]] \
        [format %.4f [expr {[model::jitter_estimate $figures 4e6 2e7 0.25] / $base}]]
} {2.0000 0.5000 2.0000}

test jitter_estimate-5 {frequency and gain in each other's place give another answer} {
    format %.4f [model::jitter_estimate $figures 2e7 4e6 0.5]
} 2132.0072

test jitter_estimate-6 {a gain in the place of the divider fails} -body {
    model::jitter_estimate $figures 4e6 0.5 2e7
} -returnCodes error -match glob -result {*divider*above 1*}

test jitter_estimate-7 {noise and current of a unit swapped fail} -body {
    model::jitter_estimate {current_pmos 6e-9 current_nmos 10e-6 noise_pmos 10e-6 noise_nmos 8e-9} 4e6 2e7 0.5
} -returnCodes error -match glob -result {*not below its DC current*}

test jitter_estimate-8 {a missing figure fails} -body {
    model::jitter_estimate {current_pmos 10e-6 current_nmos 10e-6 noise_pmos 6e-9} 4e6 2e7 0.5
} -returnCodes error -match glob -result {*noise_nmos is missing*}

test jitter_estimate-9 {a garbled figure fails} -body {
    model::jitter_estimate {current_pmos 10e-6 current_nmos 1O.0e-6 noise_pmos 6e-9 noise_nmos 8e-9} 4e6 2e7 0.5
} -returnCodes error -match glob -result {*current_nmos is not a positive number*}

test jitter_estimate-10 {a zero noise figure fails} -body {
    model::jitter_estimate {current_pmos 10e-6 current_nmos 10e-6 noise_pmos 0 noise_nmos 8e-9} 4e6 2e7 0.5
} -returnCodes error -match glob -result {*noise_pmos is not a positive number*}

test jitter_estimate-11 {a negative pair gain fails} -body {
    model::jitter_estimate $figures 4e6 -2e7 0.5
} -returnCodes error -match glob -result {*pair_gain is not a positive number*}

test jitter_estimate-12 {a garbled frequency fails} -body {
    model::jitter_estimate $figures 4MHz 2e7 0.5
} -returnCodes error -match glob -result {*frequency is not a positive number*}

# Read the figures back from a run log
test jitter_estimate-13 {figures from a run log} -setup {
    set folder [makeDirectory jitter_log]
    makeFile "ibias_ua = 2.03\ncurrent_pmos = 10e-6\ncurrent_nmos = 1.0E-05\nnoise_pmos = 6e-9\nnoise_nmos = 8.0E-09\n" run.log $folder
} -body {
    format %.4f [model::jitter_estimate [model::log_figures $folder] 4e6 2e7 0.5]
} -cleanup {
    removeDirectory jitter_log
} -result 85.2803

test jitter_estimate-14 {an empty echo in the log fails} -setup {
    set folder [makeDirectory jitter_log]
    makeFile "current_pmos = 10e-6\ncurrent_nmos = 10e-6\nnoise_pmos = \nnoise_nmos = 8e-9\n" run.log $folder
} -body {
    model::jitter_estimate [model::log_figures $folder] 4e6 2e7 0.5
} -cleanup {
    removeDirectory jitter_log
} -returnCodes error -match glob -result {*noise_pmos is missing*}

# Rest point of a hand-made table
# The table crosses vd = 0 halfway between -10 and +10 mV, where fp - fn
# moves by 2e5 Hz over 20 mV. Each node sees 1/20k = 50 uS against
# 15 x 2 uS, so the divider is 50/80 = 0.625.
puts "jitter: rest tuning"
set conductances [lrepeat 15 2e-6]
set params [dict create tune_vd {-0.03 -0.01 0.01 0.03} tune_f_p {3.8e6 3.95e6 4.05e6 4.2e6} \
    tune_f_n {4.2e6 4.05e6 3.95e6 3.8e6} rin_p 20e3 rin_n 20e3 \
    dac_g_high_p $conductances dac_g_low_p $conductances dac_g_high_n $conductances dac_g_low_n $conductances]

test rest_tuning-1 {frequency, gain and divider at vd = 0} {
    set rest [model::rest_tuning $params]
    list [format %.6g [dict get $rest frequency]] [format %.6g [dict get $rest pair_gain]] [format %.6g [dict get $rest divider]]
} {4e+06 1e+07 0.625}

test rest_tuning-2 {selected elements use their conductance at vref} {
    set other $params
    dict set other dac_g_high_p [lrepeat 15 4e-6]
    dict set other dac_g_high_n [lrepeat 15 4e-6]
    # P: 50 / (50 + 7 x 4 + 8 x 2) = 50/94, N: 50 / (50 + 8 x 4 + 7 x 2) = 50/96
    format %.6f [dict get [model::rest_tuning $other] divider]
} [format %.6f [expr {(50.0 / 94 + 50.0 / 96) / 2}]]

test rest_tuning-3 {a table on one side of zero fails} -body {
    model::rest_tuning [dict replace $params tune_vd {0.01 0.02 0.03 0.04}]
} -returnCodes error -match glob -result {*does not span*}

test rest_tuning-4 {a missing key fails} -body {
    model::rest_tuning [dict remove $params rin_n]
} -returnCodes error -match glob -result {*rin_n is missing*}

test rest_tuning-5 {a short element list fails} -body {
    model::rest_tuning [dict replace $params dac_g_low_n [lrepeat 14 2e-6]]
} -returnCodes error -match glob -result {*15 element*}

test rest_tuning-6 {a garbled table value fails} -body {
    model::rest_tuning [dict replace $params tune_f_p {3.8e6 3.95e6 x 4.2e6}]
} -returnCodes error -match glob -result {*tune_f_p*not a number*}

# Deck text
puts "jitter: deck"
set corner {name tt_1p20V_27C vdd 1.2 vref 0.9 vcm 0.6 header /tmp/header.spice netlist /tmp/cells.spice}
set deck [model::jitter_deck $corner $root]

test jitter_deck-1 {title, corner and netlist come first} {
    lrange [split $deck \n] 0 3
} {{* model parameters: ring jitter} {} {.include /tmp/header.spice} {.include /tmp/cells.spice}}

test jitter_deck-2 {one thread and the sparse solver} {
    list [regexp -line {^set num_threads=1$} $deck] [regexp -line {^\.options klu=0$} $deck] [regexp {klu(?!=0)} $deck]
} {1 1 0}

test jitter_deck-3 {every figure is echoed} {
    lmap name {ibias_ua vbp vbn current_pmos current_nmos noise_pmos noise_nmos} {
        regexp -line "^echo \"$name = " $deck
    }
} {1 1 1 1 1 1 1}

test jitter_deck-4 {both units are integrated from 1 Hz to 10 kHz} {
    regexp -all -line {^noise v\(current_[pn]mos\) vgate_[pn]mos dec 20 1 10k 1$} $deck
} 2

test jitter_deck-5 {a corner without a netlist fails} -body {
    model::jitter_deck [dict remove $corner netlist] $root
} -returnCodes error -match glob -result {*netlist*}

# Unit sizes against the schematic of the VCO pair
set schematic [read [set handle [open [file join $root xschem vco_pair.sch]]]][close $handle]
proc drawn_sizes {schematic prefix} {
    set sizes {}
    foreach {-> first second} [regexp -all -inline "name=$prefix\[pn\]\\d+ (\\w=\\S+) (\\w=\\S+)" $schematic] {
        lappend sizes [lsort [list $first $second]]
    }
    return [lsort -unique $sizes]
}

test jitter_deck-6 {the deck's units are drawn in all 22 stages} {
    set found {}
    foreach {prefix variable} {MSP unit_pmos RSP unit_pmos_resistor MSN unit_nmos RSN unit_nmos_resistor} {
        set count [regexp -all "name=$prefix\[pn\]\\d+ " $schematic]
        set drawn [drawn_sizes $schematic $prefix]
        set deck_size [lsort [split [model::size [set model::$variable]] { }]]
        lappend found [expr {$count == 22 && $drawn eq [list $deck_size]}]
    }
    set found
} {1 1 1 1}

cleanupTests
