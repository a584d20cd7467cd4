# Waveform and code measures

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches lib measure.tcl]

set scratch [makeDirectory measure_scratch]

# Interpolation and averages
test value_at-1 {interpolates between points} {
    measure::value_at {0 1 3} {0 2 6} 2.0
} 4.0

test time_average-1 {ramp on an uneven grid} {
    measure::time_average {0 1 2.5 7 10} {0 1 2.5 7 10} 2 6
} 4.0

test time_average-2 {a step counts by its duration, not its points} {
    format %.6f [measure::time_average {0 1 1.001 2 2.01 2.02 2.03 4} {0 0 1 1 1 1 1 1} 0 4]
} 0.749875

test time_average-3 {window outside the record fails} -body {
    measure::time_average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the record*}

# Extremes in both orders
test largest_deviation-1 {negative excursion larger} {
    format %.4f [measure::largest_deviation {0 1 2 3 4} {0.5 0.53 0.5 0.45 0.5} 0 4 0.5]
} 0.0500

test largest_deviation-2 {positive excursion larger} {
    format %.4f [measure::largest_deviation {0 1 2 3 4} {0.5 0.45 0.5 0.56 0.5} 0 4 0.5]
} 0.0600

test largest_difference-1 {largest pair first, model above} {
    measure::largest_difference {-48.0 0.0 47.5} {-47.0 0.25 47.25}
} 1.0

test largest_difference-2 {largest pair last, transistors above} {
    measure::largest_difference {-48.0 0.0 48.5} {-47.75 0.0 47.0}
} 1.5

test largest_difference-3 {lists of different length fail} -body {
    measure::largest_difference {1 2 3} {1 2}
} -returnCodes error -match glob -result {*codes against*}

test largest_difference-4 {garbled code fails} -body {
    measure::largest_difference {1 x} {1 2}
} -returnCodes error -match glob -result {*not a number*}

test largest_magnitude-1 {negative first} {
    measure::largest_magnitude {-3 1 2}
} -3

test largest_magnitude-2 {negative last} {
    measure::largest_magnitude {1 2 -3}
} -3

test largest_magnitude-3 {positive wins} {
    measure::largest_magnitude {-2 4 1}
} 4

# Crossings
test crossings-1 {rising crossings of a triangle} {
    measure::crossings {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5 rise
} {0.5 2.5 4.5}

test crossings-2 {falling crossings are not rising ones} {
    measure::crossings {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5 fall
} {1.5 3.5}

test crossings-3 {bad direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# Means and straight lines
test block_means-1 {two blocks} {
    measure::block_means {1 3 10 20} 2
} {2.0 15.0}

test block_means-2 {uneven split fails} -body {
    measure::block_means {1 2 3} 2
} -returnCodes error -match glob -result {*do not split*}

test line_residual-1 {a straight line has none} {
    expr {[measure::line_residual {-96 -64 -32 0 32 64 96}] < 1e-9}
} 1

test line_residual-2 {a bump of 2 LSB at the fourth point} {
    format %.6f [measure::line_residual {0 1 2 5 4}]
} 1.400000

test line_residual-3 {the same bump downward} {
    format %.6f [measure::line_residual {0 1 2 1 4}]
} 1.400000

test mean-1 {empty list fails} -body {
    measure::mean {}
} -returnCodes error -match glob -result {*empty*}

# Reading wrdata files
test read_wrdata-1 {two vectors} {
    set path [makeFile "0 1.0 0 5\n1e-9 2.0 1e-9 6\n" good.txt $scratch]
    set columns [measure::read_wrdata $path {a b}]
    list [dict get $columns time] [dict get $columns a] [dict get $columns b]
} {{0 1e-9} {1.0 2.0} {5 6}}

test read_wrdata-2 {missing file fails} -body {
    measure::read_wrdata [file join $scratch none.txt] {a}
} -returnCodes error -match glob -result {*missing*}

test read_wrdata-3 {garbled number fails} -body {
    set path [makeFile "0 1.0\n1e-9 nan?\n" garbled.txt $scratch]
    measure::read_wrdata $path {a}
} -returnCodes error -match glob -result {*not a number*}

test read_wrdata-4 {short line fails} -body {
    set path [makeFile "0 1.0 0 5\n1e-9 2.0\n" short.txt $scratch]
    measure::read_wrdata $path {a b}
} -returnCodes error -match glob -result {*expected 4 fields*}


# Reading the logic trace
test read_trace-1 {codes after release} {
    set path [makeFile "0 0 0 0 0\n1 5 0 3 2\n1 -7 1 6 4\n1 -8 0 9 7\n" trace.txt $scratch]
    set samples [measure::read_trace $path]
    list [llength $samples] [measure::recorded_codes $samples 1 2]
} {4 {-7 -8}}

test read_trace-2 {garbled line fails} -body {
    set path [makeFile "1 5 0 3 2\n1 x 0 3 2\n" trace_bad.txt $scratch]
    measure::read_trace $path
} -returnCodes error -match glob -result {*cannot read*}

test read_trace-3 {empty trace fails} -body {
    set path [makeFile "" trace_empty.txt $scratch]
    measure::read_trace $path
} -returnCodes error -match glob -result {*empty*}

test recorded_codes-1 {too short a record fails} -body {
    set path [makeFile "1 5 0 3 2\n1 6 0 3 2\n" trace_short.txt $scratch]
    measure::recorded_codes [measure::read_trace $path] 1 2
} -returnCodes error -match glob -result {*only 2 samples*}

# Counting events
test count_before-1 {strictly before} {
    measure::count_before {1 2 3 4} 3
} 2

test count_near-1 {within the tolerance on either side} {
    measure::count_near {1.0 2.0 2.95 3.05 4} 3 0.1
} 2

# First settled sample after reset release
test first_settled-1 {saturated codes of the other sign, then the pattern} {
    measure::first_settled {0 0 135 135 120 60 9 0 -9 0 9 0 -9} 0 16
} 7

test first_settled-2 {a code outside the band late in the record moves the sample} {
    measure::first_settled {0 9 0 -9 40 0 9 0 -9} 0 16
} 6

test first_settled-3 {the band is taken about the final code} {
    measure::first_settled {-135 -120 -100 -95 -90 -96} -95 10
} 3

test first_settled-4 {a record that ends outside the band fails} -body {
    measure::first_settled {0 9 0 40} 0 16
} -returnCodes error -match glob -result {*outside the band*}

test first_settled-5 {a garbled code fails} -body {
    measure::first_settled {0 x 0} 0 16
} -returnCodes error -match glob -result {*not a number*}

test first_settled-6 {no codes fail} -body {
    measure::first_settled {} 0 16
} -returnCodes error -match glob -result {*no codes*}

cleanupTests
