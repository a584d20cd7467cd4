# Datasheet from the last sign-off run

source [file join [file dirname [info script]] plot.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/datasheet/generate.tcl SIGNOFF_BUILD OUTPUT_FOLDER"
    exit 2
}
lassign $argv signoff_build output
set corners {tt_1p20V_27C ss_1p08V_m40C ff_1p32V_105C}
set typical tt_1p20V_27C

proc slurp {path} {
    if {![file readable $path]} {
        error "missing input $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the rows of a configuration and the files it includes
# Only the keys that the datasheet prints are kept. Every [[spec]] table
# gives one row, named by its name key.
proc read_rows {path} {
    set rows {}
    set current {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[read_rows $included]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} {lappend rows $current}
            set current {}
            if {$line eq {[[spec]]}} {set current [dict create stretch false]}
            continue
        }
        if {![dict size $current] || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[regexp {^"(.*)"$} $value -> text]} {set value $text}
        dict set current $key $value
    }
    if {[dict size $current]} {lappend rows $current}
    return $rows
}

# Read values.csv into a dict of row name to a list of corner, value, netlist
proc read_values {path} {
    set values [dict create]
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of signoff's values table"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: value '$value' of $row is not a number"
        }
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

# Read the status column of table.md by the row's about text
proc read_status {path} {
    set status [dict create]
    foreach line [split [slurp $path] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] < 8 || [lindex $cells 0] in {Row ---}} continue
        dict set status [lindex $cells 0] [lindex $cells end]
    }
    return $status
}

# Read figures printed as name = number from a bench log
proc read_figures {path} {
    set figures [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path prints no $name"
    }
    return [dict get $figures $name]
}

proc number {value} {
    if {$value eq ""} {return ""}
    return [format %.4g $value]
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {lappend parts "at least [dict get $row min]"}
    if {[dict exists $row max]} {lappend parts "at most [dict get $row max]"}
    if {[dict get $row stretch] eq "true" && ![llength $parts]} {return "reported"}
    set text [join $parts ", "]
    if {[dict get $row stretch] eq "true"} {set text "stretch, $text"}
    return $text
}

# Name the simulation behind a figure
# Benches whose name starts with model run the real-number model with
# parameters simulated in the same run. Every other bench of the converter
# simulates the VCO pair from its extracted layout and the rest from
# schematics, and the logic rows come from Icarus and the OpenROAD flow. The
# front end and the bias reference have configurations of their own.
proc source_of {config figure netlists} {
    set drawn "VCO pair extracted"
    set bench [lindex [split $figure .] 0]
    switch -glob -- $bench {
        model_kvco {
            if {$config eq "vco_pair"} {return "model against the extracted VCO pair alone"}
            return "model against transistors, $drawn"
        }
        model_* {return "model"}
        logic {return "logic in Icarus"}
        flow {return "routed logic"}
        top_dc - top_ramp {
            if {$figure eq "top_dc.code_error_lsb"} {return "transistors against model"}
            return "transistors, $drawn"
        }
    }
    switch -- $config {
        vco_pair {return "extracted layout"}
        frontend {return "extracted front end and VCO pair"}
        bias_ref {return "extracted bias reference and VCO pair"}
    }
    if {![llength $netlists]} {return "transistors, $drawn"}
    return "transistors ([join [lsort -unique $netlists] {, }]), $drawn"
}

# Build the table of one configuration
proc row_table {config signoff_build corners typical} {
    set folder [file join $signoff_build $config spec]
    set values [read_values [file join $folder values.csv]]
    set status [read_status [file join $folder table.md]]
    set lines [list "| Row | Figure | Min | Typical | Max | Limit | Unit | From | Status |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row [read_rows signoff/$config.toml] {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set state [expr {[dict exists $status $about] ? [dict get $status $about] : "not in the run"}]
        set least ""
        set greatest ""
        set typical_value ""
        set netlists {}
        if {[dict exists $values $name]} {
            set all {}
            set at_typical {}
            foreach entry [dict get $values $name] {
                lassign $entry where value netlist
                lappend all $value
                lappend netlists $netlist
                if {[string match $typical* $where]} {lappend at_typical $value}
            }
            set least [tcl::mathfunc::min {*}$all]
            set greatest [tcl::mathfunc::max {*}$all]
            if {[llength $at_typical]} {
                set typical_value [expr {[tcl::mathop::+ {*}$at_typical] / double([llength $at_typical])}]
            }
        }
        lappend lines "| $name | $about | [number $least] | [number $typical_value] | [number $greatest] | [limit_text $row] | $unit | [source_of $config [dict get $row figure] $netlists] | $state |"
    }
    return [join $lines \n]
}

file mkdir $output
set spec [file join $signoff_build huivcoadc spec]

# Plot the DC transfer of every corner
set series {}
foreach corner $corners {
    set log [file join $spec top_dc $corner command.log]
    set figures [read_figures $log]
    set points {}
    foreach {name level} {m400 -0.4 m200 -0.2 0 0.0 p200 0.2 p400 0.4} {
        lappend points $level [figure $figures mean_code_$name $log]
    }
    lappend series [dict create name "$corner, transistors" points $points style marker]
}
lappend series [dict create name "nominal, 240 LSB/V" points {-0.4 -96 0.4 96}]
plot::chart [file join $output dc_transfer.png] "DC transfer, mean of 16 samples" \
    "Differential input (V)" "Mean code (LSB)" $series

# Plot the ramp at the typical corner
set log [file join $spec top_ramp $typical command.log]
if {![regexp -line {^ramp codes: (.*)$} [slurp $log] -> codes]} {
    error "$log lists no ramp codes"
}
set points {}
set index 0
foreach code $codes {
    lappend points $index $code
    incr index
}
plot::chart [file join $output ramp.png] "Full-scale ramp, $typical, transistors" \
    "Sample" "Code (LSB)" [list [dict create name "recorded codes" points $points]]

# Plot the input-referred noise density of every corner
set series {}
foreach corner $corners {
    set points {}
    foreach line [split [string trim [slurp [file join $spec noise $corner noise_density.txt]]] \n] {
        lassign $line frequency density
        lappend points $frequency [expr {$density * 1e9}]
    }
    lappend series [dict create name $corner points $points]
}
plot::chart [file join $output noise.png] "Input-referred noise density (.noise estimate)" \
    "Frequency (Hz)" "Density (nV/rtHz)" $series {xlog 1 ylog 1}

# Read one key of a model parameter file as a list of numbers
proc param_list {path key} {
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[lindex $words 0] eq $key} {
            set values [lrange $words 1 end]
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$path: $key holds '$value'"
                }
            }
            return $values
        }
    }
    error "$path has no $key"
}

# Find the run folder of a bench at a corner that holds a file
# A bench with mismatch samples has a folder for each, so the first one in
# sorted order that names the corner is taken.
proc run_folder {spec bench corner file} {
    set found {}
    set queue [list [file join $spec $bench]]
    while {[llength $queue]} {
        set queue [lassign $queue folder]
        if {[file exists [file join $folder $file]] && [string match *$corner* $folder]} {
            lappend found $folder
        }
        lappend queue {*}[glob -nocomplain -type d -directory $folder *]
    }
    if {![llength $found]} {
        error "no run of $bench at $corner with $file in $spec"
    }
    return [lindex [lsort $found] 0]
}

# Plot the tuning tables of the model at every corner
set series {}
foreach corner $corners {
    set path [file join [run_folder $spec model_kvco $corner model.params] model.params]
    set voltages [param_list $path tune_vd]
    foreach ring {p n} {
        set points {}
        foreach voltage $voltages frequency [param_list $path tune_f_$ring] {
            lappend points [expr {$voltage * 1e3}] [expr {$frequency / 1e6}]
        }
        lappend series [dict create name "ring [string toupper $ring], $corner" points $points]
    }
}
plot::chart [file join $output tuning.png] "Ring frequencies over the control voltage, extracted VCO pair" \
    "Differential control voltage ctrl_p - ctrl_n (mV)" "Frequency (MHz)" $series

# Plot the model's output spectrum at -6 dBFS
package require math::fourier
set folder [run_folder $spec model_sndr $typical codes.txt]
set codes [split [string trim [slurp [file join $folder codes.txt]]] \n]
set count [llength $codes]
if {$count < 1024 || ($count & ($count - 1))} {
    error "[file join $folder codes.txt] holds $count codes, not a power of two"
}
set bins [math::fourier::dft $codes]
set full_scale [expr {96.0 * 96.0 / 2.0}]
set sample_rate 2e6
set points {}
for {set k 1} {$k < $count / 2} {incr k} {
    lassign [lindex $bins $k] re im
    set power [expr {2.0 * ($re * $re + $im * $im) / (double($count) * $count)}]
    lappend points [expr {$k * $sample_rate / $count}] [expr {10.0 * log10(max($power, 1e-30) / $full_scale)}]
}
set sndr [figure [read_figures [file join $folder command.log]] sndr_db [file join $folder command.log]]
plot::chart [file join $output spectrum.png] \
    "Model output spectrum, -6 dBFS tone, $typical, SNDR [format %.1f $sndr] dB in 10 kHz" \
    "Frequency (Hz)" "Power (dBFS per bin, rectangular window)" \
    [list [dict create name "$count samples at 2 MS/s" points $points]] {xlog 1 ymin -160 ymax 0}

# Collect the first valid sample after reset release
# The logic bench runs its starts around the model, and top_dc reads the
# traces of the whole converter at every corner and level.
set start_lines [list "| Run | First valid sample |" "|---|---|"]
set logic_log [file join [run_folder $spec logic $typical command.log] command.log]
set logic_first [figure [read_figures $logic_log] first_valid_sample $logic_log]
lappend start_lines "| logic bench, every reset-release case around the model | $logic_first |"
set first_valid $logic_first
foreach corner $corners {
    set log [file join $spec top_dc $corner command.log]
    set figures [read_figures $log]
    set parts {}
    foreach {name level} {m400 -0.4 m200 -0.2 0 0.0 p200 0.2 p400 0.4} {
        set value [figure $figures first_valid_sample_$name $log]
        lappend parts "$value at $level V"
        if {$value > $first_valid} {set first_valid $value}
    }
    lappend start_lines "| whole converter on transistors, $corner | [join $parts {, }] |"
}
set start_table [join $start_lines \n]

# Write the datasheet
set huivcoadc_table [row_table huivcoadc $signoff_build $corners $typical]
set vco_pair_table [row_table vco_pair $signoff_build $corners $typical]
set frontend_table [row_table frontend $signoff_build $corners $typical]
set bias_ref_table [row_table bias_ref $signoff_build $corners $typical]
set handle [open [file join $output datasheet.md] w]
puts $handle "<!-- Generated by doc/datasheet/generate.tcl (make datasheet) from the last sign-off run; do not edit. -->"
puts $handle [string map [list @HUIVCOADC@ $huivcoadc_table @VCO_PAIR@ $vco_pair_table \
    @FRONTEND@ $frontend_table @BIAS_REF@ $bias_ref_table \
    @START@ $start_table @FIRST_VALID@ $first_valid] [slurp [file join [file dirname [info script]] datasheet.md.in]]]
close $handle
puts "datasheet written to [file join $output datasheet.md]"
