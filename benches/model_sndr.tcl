# SNDR of the model with the block parameters of this run

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib top.tcl]
source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib spectrum.tcl]

set root [pwd]
set corner [top::corner]
set work $::env(SIGNOFF_DIR)
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]

# A -6 dBFS tone in an odd bin near 1 kHz, coherent over the record
set record 32768
set settle 256
set sample_rate [expr {1.0 / $model::period}]
set tone_bin 17
set tone_hz [expr {$tone_bin * $sample_rate / $record}]
set amplitude 0.2

# Extract the parameters of this corner and mismatch sample
puts "model_sndr: block simulations at [dict get $corner name], seed $seed"
if {[catch {
    set params [model::extract $corner $root $work]
    set params_path [file join $work model.params]
    model::write_params $params_path $params \
        "Model parameters from the block simulations at [dict get $corner name], seed $seed"
} message]} {
    puts "model_sndr: $message"
    exit 1
}

# Run the model and measure its spectrum
puts "model_sndr: model record of $record samples, tone at [format %.3f $tone_hz] Hz"
if {[catch {
    model::compile $root $work
    set result [model::run $work $params_path $seed \
        [dict create level 0.0 amplitude $amplitude tone_hz $tone_hz] $settle $record]
    set spectrum [spectrum::sndr [dict get $result codes] $sample_rate $tone_hz $model::band_hz]
} message]} {
    puts "model_sndr: $message"
    exit 1
}

# Keep the record for the datasheet's spectrum
set handle [open [file join $work codes.txt] w]
puts $handle [join [dict get $result codes] \n]
close $handle

puts "model_s = [format %.1f [dict get $result seconds]]"
puts "jitter_uvrms = [format %.2f [dict get $params jitter_uvrms]]"
puts "cpu_s = [format %.1f [expr {[dict get $params cpu_s] + [dict get $result seconds]}]]"
puts "signal_db = [format %.2f [dict get $spectrum signal_db]]"
puts "noise_db = [format %.2f [dict get $spectrum noise_db]]"
puts "loop_gain_b = [format %.4f [dict get $result loop_gain_b]]"
puts "record_samples = $record"
puts "sndr_db = [format %.2f [dict get $spectrum sndr_db]]"
