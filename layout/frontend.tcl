# frontend layout

source [file join [file dirname [info script]] shapes.tcl]

puts "frontend: placing the resistor array"
cellname create frontend
load frontend

# Floorplan
set unit 116.06
set pitch 0.98
set head [expr {$unit / 2.0 + 0.28}]
set width 129.6
set centre [expr {$width / 2.0}]
set row_pitch 139.42
set rows [dict create A [expr {66.41 + 2 * $row_pitch}] B [expr {66.41 + $row_pitch}] C 66.41]
set switch_y [expr {[dict get $rows A] + $head + 22.0}]
set switch_x 1.8
set switch_pitch 4.2
set guard_top [expr {$switch_y + 10.2}]
set track_pitch 0.65

# Array: three rows of equal strips with a shorted dummy at each end. Each
# element has a cluster of three neighbouring units in every row, which keeps
# its series links on the contact heads, with one link per row crossing a
# channel. Element p k is the mirror image of element n k about the middle,
# and its three cluster offsets cancel to half a strip, so that every
# element's centroid lies within a sixth of a strip of the centre, on the
# middle row. The input resistors take the two middle strips of every row.
# The table gives the cluster offsets of element k in rows A, B and C,
# counted outwards from the input strips. The largest of each triple is the
# sum of the other two plus one and lies across the centre from them.
set clusters {
    {13 0 14} {10 14 3} {14 8 5} {7 5 13} {3 13 9} {1 10 12} {0 12 11} {12 4 7}
    {4 11 6} {11 2 8} {6 3 10} {8 9 0} {9 6 2} {5 7 1} {2 1 4}
}

# Strip i of a row, the input strips being 45 and 46
proc column {i} {
    global centre pitch
    return [expr {$centre + ($i - 45.5) * $pitch}]
}

proc top {row} { global rows head; return [expr {[dict get $rows $row] + $head}] }
proc bottom {row} { global rows head; return [expr {[dict get $rows $row] - $head}] }

# Track t of a channel: 0 above row A, 1 and 2 between the rows, 3 below row C
proc level {channel t} {
    global track_pitch
    if {$channel == 0} { return [expr {[top A] + 1.0 + $t * $track_pitch}] }
    set above [lindex {A B C} [expr {$channel - 1}]]
    return [expr {[bottom $above] - 1.0 - $t * $track_pitch}]
}

# Drop a contact head onto a metal2 track
proc tap {x y_head y_track} {
    wire m1 0.2 $x $y_head $x $y_track
    via m1 m2 $x $y_track
}

# Place count strips of a row from strip first on; the kit's cell is centred
# on its origin
proc place_strips {name row first count length} {
    global rows pitch
    rppd $name [expr {[column $first] + ($count - 1) * $pitch / 2.0}] [dict get $rows $row] \
        $length nx $count
}

# Place the input strips and the dummies
foreach row {A B C} {
    place_strips RI$row $row 45 2 $unit
    place_strips RDL$row $row -1 1 $unit
    place_strips RDR$row $row 92 1 $unit
}

# Short the dummies onto the guard ring
foreach row {A B C} {
    foreach {i x_guard} [list -1 0.6 92 [expr {$width - 0.6}]] {
        set x [column $i]
        wire m1 0.2 $x [top $row] $x [bottom $row]
        wire m1 0.2 $x [top $row] $x_guard [top $row]
        wire m1 0.2 $x [bottom $row] $x_guard [bottom $row]
    }
}

# Risers of the input resistors, spread to keep the coupling between them
# low, the input pair clear of the switch outputs above the array
set riser [dict create inp -4.2 ctrl_p -1.96 ctrl_n 1.96 inn 4.2]
foreach net {inp ctrl_p ctrl_n inn} {
    dict set riser $net [expr {$centre + [dict get $riser $net]}]
}
foreach net {inp inn} {
    set x [dict get $riser $net]
    wire m3 0.3 $x [level 2 32] $x [expr {$guard_top + 0.4}]
    pin $net m3 $x [expr {$guard_top + 0.3}]
}
set ctrl_track {ctrl_p 2 ctrl_n 6}
foreach net {ctrl_p ctrl_n} {
    set x [dict get $riser $net]
    wire m3 0.3 $x [level 1 0] $x [level 3 6]
    via m2 m3 $x [level 3 [dict get $ctrl_track $net]]
}

# Control trunks below row C between ground shields. Every tap runs down
# to the lower trunk, so that both nodes carry the same wire and crossings.
foreach t {0 4 8} {
    set y [level 3 $t]
    wire m2 0.4 0.2 $y [expr {$width - 0.2}] $y
    via m1 m2 0.6 $y
    via m1 m2 [expr {$width - 0.6}] $y
}
foreach {net t} $ctrl_track {
    set y [level 3 $t]
    wire m2 0.4 [column -1] $y [column 92] $y
    pin $net m2 [column -1] $y
}

# Join a head to a riser along a track
proc stub {i y_head channel t net} {
    global riser
    set x [column $i]
    set y [level $channel $t]
    tap $x $y_head $y
    wire m2 0.4 $x $y [dict get $riser $net] $y
    via m2 m3 [dict get $riser $net] $y
}

# Wire the input resistors, inp first in rows A and C and inn first in row B
set ctrl_of {inp ctrl_p inn ctrl_n}
foreach row {A B C} order {{inp inn} {inn inp} {inp inn}} {
    foreach i {45 46} net $order {
        set input($row,$i) $net
        set ctrl($row,$i) [dict get $ctrl_of $net]
    }
}
foreach {row channel t45 t46} {A 0 0 0 B 1 31 32 C 2 32 32} {
    stub 45 [top $row] $channel $t45 $input($row,45)
    stub 46 [top $row] $channel $t46 $input($row,46)
}
foreach {row channel t45 t46} {A 1 0 0 B 2 0 1} {
    stub 45 [bottom $row] $channel $t45 $ctrl($row,45)
    stub 46 [bottom $row] $channel $t46 $ctrl($row,46)
}
foreach i {45 46} {
    set x [column $i]
    wire m1 0.2 $x [bottom C] $x [level 3 6]
    via m1 m2 $x [level 3 [dict get $ctrl_track $ctrl(C,$i)]]
}

# Draw one element: in every row the chain enters the cluster's inner strip
# from the channel above and leaves its outer strip into the channel below
proc draw_element {side k} {
    global clusters switch_x switch_pitch switch_y ctrl_track rows unit
    set length $unit
    set reach [expr {$length / 2.0 + 0.28}]
    set sign [expr {($k % 2 ? -1 : 1) * ($side eq "p" ? 1 : -1)}]
    set offsets [lindex $clusters $k]
    set largest [tcl::mathfunc::max {*}$offsets]
    set switch [expr {$side eq "p" ? 14 - $k : 29 - $k}]

    # Bring the switch output down to row A
    set x_drive [expr {$switch_x + $switch * $switch_pitch + 2.9}]
    set y [level 0 [expr {1 + $switch}]]
    wire m3 0.3 $x_drive [expr {$switch_y + 2.0}] $x_drive $y
    via m2 m3 $x_drive $y
    set from [list $x_drive $y]

    set enter [dict create A [list 0 [expr {1 + $switch}]] B [list 1 [expr {1 + $switch}]] \
        C [list 2 [expr {2 + $switch}]]]
    foreach row {A B C} next {B C {}} offset $offsets {
        set way [expr {$offset == $largest ? -$sign : $sign}]
        set inner [expr {$way > 0 ? 47 + 3 * $offset : 44 - 3 * $offset}]
        set strips [list $inner [expr {$inner + $way}] [expr {$inner + 2 * $way}]]
        place_strips R$side$k$row $row [tcl::mathfunc::min {*}$strips] 3 $length
        lassign [lmap i $strips {column $i}] x1 x2 x3
        set top [expr {[dict get $rows $row] + $reach}]
        set bottom [expr {[dict get $rows $row] - $reach}]

        # Enter, link the three units, leave
        set y [level {*}[dict get $enter $row]]
        tap $x1 $top $y
        wire m2 0.2 {*}$from $x1 $y
        wire m1 0.2 $x1 $bottom $x2 $bottom
        wire m1 0.2 $x2 $top $x3 $top
        if {$next ne ""} {
            set y [level {*}[dict get $enter $next]]
            tap $x3 $bottom $y
            set from [list $x3 $y]
        } else {
            wire m1 0.2 $x3 $bottom $x3 [level 3 6]
            via m1 m2 $x3 [level 3 [dict get $ctrl_track ctrl_$side]]
        }
    }
}

puts "frontend: wiring the elements"
for {set k 0} {$k < 15} {incr k} {
    draw_element p $k
    draw_element n $k
}

# Draw switch j: the pre-inverter at b, the output inverter at a
proc driver {j name} {
    global nmos pmos plain switch_x switch_pitch switch_y
    set b [expr {$switch_x + $j * $switch_pitch + 0.7}]
    set a [expr {$b + 2.2}]
    set y_n [expr {$switch_y + 2.0}]
    set y_p [expr {$switch_y + 6.0}]
    set y_gap [expr {$switch_y + 3.8}]
    set y_vref [expr {$switch_y + 8.3}]

    device_on S1 $nmos MNO$j $a $y_n w 1.75 l 0.13 nf 2 {*}$plain conn_gates 1 topc 1 botc 0
    device_on D2 $pmos MPO$j $a $y_p w 2.5 l 0.13 nf 4 {*}$plain conn_gates 1 topc 0 botc 1
    device_on D $nmos MNI$j [expr {$b - 0.255}] $y_n w 0.7 l 0.13 nf 1 {*}$plain topc 1 botc 0
    device_on D $pmos MPI$j [expr {$b - 0.255}] $y_p w 1.4 l 0.13 nf 1 {*}$plain topc 0 botc 1

    # Strap the sources to the rails
    foreach x [list [expr {$b - 0.255}] [expr {$a - 0.51}] [expr {$a + 0.51}]] {
        wire m1 0.26 $x $y_n $x $switch_y
    }
    foreach x [list [expr {$b - 0.255}] [expr {$a - 1.02}] $a [expr {$a + 1.02}]] {
        wire m1 0.26 $x $y_p $x $y_vref
    }

    # Join the output drains on metal2
    foreach x [list [expr {$a - 0.51}] [expr {$a + 0.51}]] {
        via m1 m2 $x $y_p
    }
    wire m2 0.4 [expr {$a - 0.51}] $y_p [expr {$a + 0.51}] $y_p
    wire m2 0.3 $a $y_p $a $y_n
    via m1 m3 $a $y_n

    # Join the pre-inverter drains and take them to the output gates
    set x_selb [expr {$b + 0.75}]
    set x_gate [expr {$a - 0.25}]
    wire m1 0.2 [expr {$b + 0.255}] $y_n $x_selb $y_n $x_selb $y_p [expr {$b + 0.255}] $y_p
    wire m1 0.2 $x_selb $y_gap $x_gate $y_gap
    wire m1 0.2 $x_gate [lindex [at MNO$j/G] 1] $x_gate [lindex [at MPO$j/G] 1]

    # Join the pre-inverter gates and bring the select input to the top edge
    wire m1 0.2 $b [lindex [at MNI$j/G] 1] $b [lindex [at MPI$j/G] 1]
    via m1 m2 $b $y_gap
    wire m2 0.3 $b $y_gap $b [expr {$switch_y + 10.6}]
    pin $name m2 $b [expr {$switch_y + 10.5}]
}

puts "frontend: placing the switches"
for {set j 0} {$j < 30} {incr j} {
    if {$j < 15} { driver $j sel_p[expr {14 - $j}] } else { driver $j sel_n[expr {29 - $j}] }
}

# Draw the switch rails, well and well tie
set right [expr {$switch_x + 30 * $switch_pitch}]
rect m1 0.5 [expr {$switch_y - 0.4}] [expr {$width - 0.5}] [expr {$switch_y + 0.4}]
tie p [expr {$switch_x + 0.3}] [expr {$right - 0.3}] $switch_y
rect nwell [expr {$switch_x - 0.3}] [expr {$switch_y + 4.3}] [expr {$right + 0.3}] [expr {$switch_y + 9.0}]
rect m1 [expr {$switch_x - 0.3}] [expr {$switch_y + 7.9}] [expr {$right + 0.3}] [expr {$switch_y + 8.7}]
tie n [expr {$switch_x + 0.4}] [expr {$right - 0.4}] [expr {$switch_y + 8.3}]
pin vref m1 [expr {$right - 1.0}] [expr {$switch_y + 8.3}]

# Draw the guard ring
tie p 0.6 [expr {$width - 0.6}] 0.5
tie p 0.6 [expr {$width - 0.6}] $guard_top
tie_y 0.6 0.5 $guard_top
tie_y [expr {$width - 0.6}] 0.5 $guard_top
pin vss m1 0.6 200.0

mark_resistors
load frontend

# Cover each row with one EXTBlock hint, because the hints of neighbouring
# strip cells leave gaps narrower than EXTB.b between them
set hints {}
foreach row {A B C} {
    lappend hints [expr {[column -1] - 0.43}] [expr {[bottom $row] - 0.33}] \
        [expr {[column 92] + 0.43}] [expr {[top $row] + 0.33}]
}
property MASKHINTS_EXTBLOCK {*}$hints

select top cell
puts "frontend: bounding box [box values] um"
puts "frontend: writing frontend.gds"
gds write frontend.gds
quit -noprompt
