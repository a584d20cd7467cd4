# Spectrum of a coherent code record

package require math::fourier

namespace eval spectrum {}

# Check one positive finite number
proc spectrum::positive {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf || $value <= 0} {
        error "$name '$value' is not a positive finite number"
    }
}

# SNDR of a tone in a band, from a coherent record
# The window is rectangular. The tone sits exactly on a bin and the record
# holds whole cycles of it, so no window is needed and none spreads the tone.
# The tone bin must be odd, so that it shares no factor with the power-of-two
# length and every sample sees another phase of the tone. Powers are one-sided
# mean squares in code units, signal_db and noise_db are in dB of one code
# squared. Noise and distortion are every bin from 1 to the band edge
# (rounded down) except the tone bin, DC excluded.
proc spectrum::sndr {codes sample_rate tone_hz band_hz} {
    set count [llength $codes]
    if {$count == 0} {
        error "empty code record"
    }
    foreach code $codes {
        if {![string is double -strict $code] || $code != $code || abs($code) == Inf} {
            error "code '$code' is not a finite number"
        }
    }
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "record of $count samples is not a power of two of at least 16"
    }
    positive "sample rate" $sample_rate
    positive "tone frequency" $tone_hz
    positive "band edge" $band_hz

    # Place the tone and the band edge on bins
    set exact [expr {double($tone_hz) * $count / $sample_rate}]
    set tone_bin [expr {round($exact)}]
    if {abs($exact - $tone_bin) > 1e-6 * $exact} {
        error "tone at $tone_hz Hz falls on bin [format %.4f $exact], not on an integer bin"
    }
    if {$tone_bin % 2 == 0} {
        error "tone bin $tone_bin is even, so the record repeats within its length"
    }
    set band_bin [expr {int(floor(double($band_hz) * $count / $sample_rate + 1e-9))}]
    if {$band_bin >= $count / 2} {
        error "band edge $band_hz Hz reaches the Nyquist bin"
    }
    if {$tone_bin >= $band_bin} {
        error "tone bin $tone_bin is not below the band edge bin $band_bin"
    }

    # Transform and sum the band
    set bins [math::fourier::dft $codes]
    set scale [expr {2.0 / (double($count) * $count)}]
    set signal 0.0
    set noise 0.0
    for {set k 1} {$k <= $band_bin} {incr k} {
        lassign [lindex $bins $k] re im
        set power [expr {$scale * ($re * $re + $im * $im)}]
        if {$k == $tone_bin} {
            set signal $power
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$signal <= 0.0} {
        error "no signal in tone bin $tone_bin"
    }
    if {$noise <= 0.0} {
        error "no noise in the band, so the SNDR is unbounded"
    }

    set signal_db [expr {10.0 * log10($signal)}]
    set noise_db [expr {10.0 * log10($noise)}]
    return [dict create sndr_db [expr {$signal_db - $noise_db}] \
                signal_db $signal_db noise_db $noise_db tone_bin $tone_bin]
}
