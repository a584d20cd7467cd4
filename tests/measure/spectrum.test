# SNDR of coherent records

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches lib spectrum.tcl]

set rate 2.0e6
set length 4096
set bin_hz [expr {$rate / $length}]
set two_pi [expr {2.0 * acos(-1.0)}]

# Sum of sines on bins, with an offset
proc tones {length offset parts} {
    global two_pi
    set codes {}
    for {set n 0} {$n < $length} {incr n} {
        set value $offset
        foreach {amplitude bin} $parts {
            set value [expr {$value + $amplitude * sin($two_pi * $bin * $n / $length)}]
        }
        lappend codes $value
    }
    return $codes
}

# Add seeded Gaussian noise
proc with_noise {codes sigma seed} {
    expr {srand($seed)}
    set noisy {}
    foreach code $codes {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        lappend noisy [expr {$code + $sigma * sqrt(-2.0 * log($u)) * cos($::two_pi * $v)}]
    }
    return $noisy
}

proc figure {result key} {
    format %.3f [dict get $result $key]
}

set clean [tones $length 0.0 {1.0 31}]
set noisy [with_noise $clean 0.01 1]
set distorted [tones $length 50.0 {40.0 31 0.4 93 4.0 155}]

# Sine in white noise
# Each one-sided bin holds 2 sigma^2 / N of the noise, and a factor of 2 in
# noise power moves the SNDR by 3 dB, ten times the tolerance.
test sndr-noise-1 {nearly the whole band} {
    set result [spectrum::sndr $noisy $rate [expr {31 * $bin_hz}] [expr {2047 * $bin_hz}]]
    set expected [expr {10.0 * log10(0.5 / (2046 * 2.0 * 1e-4 / $length))}]
    puts "  sndr [figure $result sndr_db] dB, expected [format %.3f $expected]"
    expr {abs([dict get $result sndr_db] - $expected) < 0.3}
} 1

test sndr-noise-2 {an eighth of the band} {
    set result [spectrum::sndr $noisy $rate [expr {31 * $bin_hz}] [expr {255 * $bin_hz}]]
    set expected [expr {10.0 * log10(0.5 / (254 * 2.0 * 1e-4 / $length))}]
    puts "  sndr [figure $result sndr_db] dB, expected [format %.3f $expected]"
    expr {abs([dict get $result sndr_db] - $expected) < 0.8}
} 1

test sndr-noise-3 {tone bin and signal power} {
    set result [spectrum::sndr $noisy $rate [expr {31 * $bin_hz}] [expr {255 * $bin_hz}]]
    list [dict get $result tone_bin] [expr {abs([dict get $result signal_db] + 3.0103) < 0.01}]
} {31 1}

# Sine with harmonics, one beyond the band edge
test sndr-harmonic-1 {third harmonic 40 dB down, fifth out of band} {
    set result [spectrum::sndr $distorted $rate [expr {31 * $bin_hz}] [expr {127 * $bin_hz}]]
    list [figure $result sndr_db] [figure $result signal_db] [figure $result noise_db]
} {40.000 29.031 -10.969}

test sndr-harmonic-2 {fifth harmonic inside a wider band} {
    set result [spectrum::sndr $distorted $rate [expr {31 * $bin_hz}] [expr {200 * $bin_hz}]]
    figure $result sndr_db
} 19.957

test sndr-harmonic-3 {the harmonic taken as the tone reads 40 dB below its noise} {
    set result [spectrum::sndr $distorted $rate [expr {93 * $bin_hz}] [expr {127 * $bin_hz}]]
    figure $result sndr_db
} -40.000

# Sign and scale
test sndr-scale-1 {negated record} {
    set result [spectrum::sndr [lmap code $distorted {expr {-$code}}] $rate [expr {31 * $bin_hz}] [expr {127 * $bin_hz}]]
    list [figure $result sndr_db] [figure $result signal_db]
} {40.000 29.031}

test sndr-scale-2 {doubled record} {
    set result [spectrum::sndr [lmap code $distorted {expr {2.0 * $code}}] $rate [expr {31 * $bin_hz}] [expr {127 * $bin_hz}]]
    list [figure $result sndr_db] [figure $result signal_db]
} {40.000 35.051}

# Inputs that must fail
test sndr-fail-1 {empty record} -body {
    spectrum::sndr {} $rate 1000 10000
} -returnCodes error -match glob -result {*empty*}

test sndr-fail-2 {garbled code} -body {
    spectrum::sndr [lreplace $clean 7 7 x] $rate [expr {31 * $bin_hz}] [expr {255 * $bin_hz}]
} -returnCodes error -match glob -result {*'x' is not a finite number*}

test sndr-fail-3 {code that is not a number} -body {
    spectrum::sndr [lreplace $clean 7 7 NaN] $rate [expr {31 * $bin_hz}] [expr {255 * $bin_hz}]
} -returnCodes error -match glob -result {*not a finite number*}

test sndr-fail-4 {length not a power of two} -body {
    spectrum::sndr [lrange $clean 0 2999] $rate [expr {31 * $bin_hz}] [expr {255 * $bin_hz}]
} -returnCodes error -match glob -result {*not a power of two*}

test sndr-fail-5 {tone between bins} -body {
    spectrum::sndr $clean $rate [expr {30.5 * $bin_hz}] [expr {255 * $bin_hz}]
} -returnCodes error -match glob -result {*not on an integer bin*}

test sndr-fail-6 {tone on an even bin} -body {
    spectrum::sndr $clean $rate [expr {32 * $bin_hz}] [expr {255 * $bin_hz}]
} -returnCodes error -match glob -result {*is even*}

test sndr-fail-7 {tone above the band edge} -body {
    spectrum::sndr $clean $rate [expr {31 * $bin_hz}] [expr {20 * $bin_hz}]
} -returnCodes error -match glob -result {*not below the band edge*}

test sndr-fail-8 {band edge at Nyquist} -body {
    spectrum::sndr $clean $rate [expr {31 * $bin_hz}] [expr {$rate / 2.0}]
} -returnCodes error -match glob -result {*Nyquist*}

test sndr-fail-9 {negative sample rate} -body {
    spectrum::sndr $clean -$rate [expr {31 * $bin_hz}] [expr {255 * $bin_hz}]
} -returnCodes error -match glob -result {*sample rate*}

test sndr-fail-10 {record of zeros} -body {
    spectrum::sndr [lrepeat $length 0] $rate [expr {31 * $bin_hz}] [expr {255 * $bin_hz}]
} -returnCodes error -match glob -result {*no signal*}

cleanupTests
