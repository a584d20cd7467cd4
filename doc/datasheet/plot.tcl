# Line charts as PNG through ImageMagick's vector format

namespace eval plot {
    variable width 640
    variable height 400
    variable left 78
    variable right 20
    variable top 36
    variable bottom 56
    variable colours {#1f4e9c #c0392b #2e8b3a #7d3c98 #d68910 #555555}
}

# Find a sans-serif font file through fontconfig
proc plot::font {} {
    if {[catch {exec fc-match -f %{file} {DejaVu Sans}} path] || ![file readable $path]} {
        error "no DejaVu Sans font found by fc-match"
    }
    return $path
}

# Pick round tick values over a range
proc plot::ticks {low high {count 6}} {
    if {$high <= $low} {
        set high [expr {$low + 1.0}]
    }
    set raw [expr {($high - $low) / $count}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    set step $magnitude
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} break
    }
    set first [expr {ceil($low / $step - 1e-9) * $step}]
    set values {}
    for {set value $first} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend values [expr {abs($value) < 1e-12 * $step ? 0.0 : $value}]
    }
    return $values
}

# Decades over a positive range
proc plot::decades {low high} {
    set values {}
    for {set exponent [expr {int(floor(log10($low)))}]} {$exponent <= int(ceil(log10($high)))} {incr exponent} {
        lappend values [expr {10.0 ** $exponent}]
    }
    return $values
}

proc plot::label {value} {
    if {$value != 0 && (abs($value) >= 1e5 || abs($value) < 1e-3)} {
        return [format %.0e $value]
    }
    return [format %g $value]
}

# Draw one chart
# Each series is a dict with name, points (x y pairs), and optionally style
# (line or marker). A log axis is asked for with xlog or ylog.
proc plot::chart {path title xlabel ylabel series {options {}}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable colours
    set xlog [expr {[dict exists $options xlog] && [dict get $options xlog]}]
    set ylog [expr {[dict exists $options ylog] && [dict get $options ylog]}]

    # Find the data range
    set xs {}
    set ys {}
    foreach one $series {
        set points [dict get $one points]
        if {[llength $points] < 2 || [llength $points] % 2} {
            error "series [dict get $one name] of $path has no points"
        }
        foreach {x y} $points {
            lappend xs $x
            lappend ys $y
        }
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]
    if {[dict exists $options ymin]} {set ymin [dict get $options ymin]}
    if {[dict exists $options ymax]} {set ymax [dict get $options ymax]}
    if {$xlog} {
        set xticks [decades $xmin $xmax]
    } else {
        set xticks [ticks $xmin $xmax]
    }
    if {$ylog} {
        set yticks [decades $ymin $ymax]
    } else {
        set yticks [ticks $ymin $ymax]
    }
    set xmin [tcl::mathfunc::min $xmin [lindex $xticks 0]]
    set xmax [tcl::mathfunc::max $xmax [lindex $xticks end]]
    set ymin [tcl::mathfunc::min $ymin [lindex $yticks 0]]
    set ymax [tcl::mathfunc::max $ymax [lindex $yticks end]]

    # Map data to pixels
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set tx [list {value} [string map [list LOG $xlog XMIN $xmin XMAX $xmax LEFT $left W $plot_width] {
        if {LOG} {
            expr {LEFT + W * (log10($value) - log10(XMIN)) / (log10(XMAX) - log10(XMIN))}
        } else {
            expr {LEFT + W * ($value - XMIN) / double(XMAX - XMIN)}
        }
    }]]
    set ty [list {value} [string map [list LOG $ylog YMIN $ymin YMAX $ymax TOP $top H $plot_height] {
        if {LOG} {
            expr {TOP + H - H * (log10($value) - log10(YMIN)) / (log10(YMAX) - log10(YMIN))}
        } else {
            expr {TOP + H - H * ($value - YMIN) / double(YMAX - YMIN)}
        }
    }]]

    set font [font]
    set mvg [list "viewbox 0 0 $width $height" "fill white" "rectangle 0 0 $width $height"]
    lappend mvg "font '$font'" "font-size 12"

    # Draw the grid and tick labels
    lappend mvg "stroke #dddddd" "stroke-width 1" "fill none"
    foreach value $xticks {
        set x [format %.1f [apply $tx $value]]
        lappend mvg "line $x,$top $x,[expr {$top + $plot_height}]"
    }
    foreach value $yticks {
        set y [format %.1f [apply $ty $value]]
        lappend mvg "line $left,$y [expr {$left + $plot_width}],$y"
    }
    lappend mvg "stroke black" "rectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]"
    lappend mvg "stroke none" "fill black" "text-anchor middle"
    foreach value $xticks {
        set x [format %.1f [apply $tx $value]]
        lappend mvg "text $x,[expr {$top + $plot_height + 16}] '[label $value]'"
    }
    lappend mvg "text-anchor end"
    foreach value $yticks {
        set y [format %.1f [apply $ty $value]]
        lappend mvg "text [expr {$left - 6}],[expr {$y + 4}] '[label $value]'"
    }

    # Write the titles
    lappend mvg "text-anchor middle" "font-size 14"
    lappend mvg "text [expr {$left + $plot_width / 2}],22 '$title'"
    lappend mvg "font-size 12"
    lappend mvg "text [expr {$left + $plot_width / 2}],[expr {$height - 14}] '$xlabel'"
    lappend mvg "push graphic-context" "translate 16,[expr {$top + $plot_height / 2}]" "rotate -90"
    lappend mvg "text 0,0 '$ylabel'" "pop graphic-context"

    # Draw every series and its legend entry
    set index 0
    foreach one $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set style line
        if {[dict exists $one style]} {set style [dict get $one style]}
        set pixels {}
        foreach {x y} [dict get $one points] {
            if {($xlog && $x <= 0) || ($ylog && $y <= 0)} continue
            set y [expr {min(max($y, $ymin), $ymax)}]
            lappend pixels [format %.1f [apply $tx $x]] [format %.1f [apply $ty $y]]
        }
        lappend mvg "push graphic-context"
        if {$style eq "marker"} {
            lappend mvg "stroke $colour" "fill $colour"
            foreach {x y} $pixels {
                lappend mvg "circle $x,$y [expr {$x + 2.5}],$y"
            }
        } else {
            lappend mvg "stroke $colour" "stroke-width 1.5" "fill none"
            set coordinates {}
            foreach {x y} $pixels {lappend coordinates $x,$y}
            lappend mvg "polyline [join $coordinates { }]"
        }
        lappend mvg "pop graphic-context"
        set legend_y [expr {$top + 16 + 16 * $index}]
        lappend mvg "stroke $colour" "stroke-width 2"
        lappend mvg "line [expr {$left + 10}],$legend_y [expr {$left + 30}],$legend_y"
        lappend mvg "stroke none" "fill black" "text-anchor start"
        lappend mvg "text [expr {$left + 36}],[expr {$legend_y + 4}] '[dict get $one name]'"
        incr index
    }

    # Render through ImageMagick
    set source [file rootname $path].mvg
    set handle [open $source w]
    puts $handle [join $mvg \n]
    close $handle
    exec magick -density 72 mvg:$source -strip -colors 64 PNG8:$path
    file delete $source
}
