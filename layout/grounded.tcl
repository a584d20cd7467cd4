# Extracted netlist with small couplings grounded

# Move every coupling capacitor under the threshold to ground at both ends
# Magic leaves thousands of couplings of a few hundredths of a femtofarad
# between the nets of the resistor array. They change no node's load, but
# their fill-in made ngspice's sparse solver, which the noise decks need,
# about twenty times slower.
if {[llength $argv] != 4} {
    puts "usage: tclsh grounded.tcl EXTRACTED OUTPUT GROUND_NET THRESHOLD_F"
    exit 1
}
lassign $argv source output ground threshold

set lines {}
set grounded 0
set kept 0
foreach line [split [read [set handle [open $source]]][close $handle] \n] {
    if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name plus minus value]} {
        if {![string is double -strict $value]} {
            puts "grounded: cannot read capacitor line '$line'"
            exit 1
        }
        if {$plus ne $ground && $minus ne $ground && $value < $threshold} {
            lappend lines "${name}_a $plus $ground $value" "${name}_b $minus $ground $value"
            incr grounded
            continue
        }
        incr kept
    } elseif {[string match {[Cc]*} $line]} {
        puts "grounded: cannot read capacitor line '$line'"
        exit 1
    }
    lappend lines $line
}

set handle [open $output w]
puts $handle "* Written by layout/grounded.tcl from $source: $grounded couplings under $threshold F grounded at both ends"
puts -nonewline $handle [join $lines \n]
close $handle
puts "grounded: $grounded couplings grounded, $kept capacitors kept, written to $output"
