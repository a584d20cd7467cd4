# bias_ref layout

source [file join [file dirname [info script]] shapes.tcl]

puts "bias_ref: placing and wiring"
cellname create bias_ref
load bias_ref

# Floorplan, from the bottom: ground rail, R1, channel A, NMOS pair row,
# channel B, cascode and start-up row, channel C, PMOS mirror row, supply
# rail, start-up pull-up, top supply rail
set right 44.0
set row_a 14.2
set channel_a {vss 8.0 degen 8.7 drain2 9.4}
set channel_b {vss 19.3 ngate 20.0 drain2 20.7 pgate 21.4 startup 22.1}
set row_c 22.8
set channel_c {cascode 32.0 ngate 32.7 startup 33.4 pgate 34.1 ibias 34.8}
set gate_b 35.7
set rail_mid 39.7
set rail_top 44.3
set riser {drain2 1.6 ngate 28.0 startup 29.0 pgate 30.0}

# Join two metal2 tracks through a metal3 riser
proc rise {x y1 y2} {
    via m2 m3 $x $y1
    via m2 m3 $x $y2
    wire m3 0.3 $x $y1 $x $y2
}

# Draw the 1:8 pair: M1 in the centre of eight M2 units, shorted dummies at
# the ends. The right half is mirrored, so its drains face outwards too.
proc pair_row {} {
    global nmos plain row_a channel_a channel_b
    set pattern {D B B B B A B B B B D}
    set unit 0
    for {set i 0} {$i < 11} {incr i} {
        set kind [lindex $pattern $i]
        set x [expr {4.0 + 3.5 * $i}]
        switch $kind {
            D { set name MDA$i; set nets {vss vss} }
            A { set name M1; set nets {ngate vss} }
            B {
                set name M2_$unit
                incr unit
                set nets [expr {$i < 5 ? {drain2 degen} : {degen drain2}}]
            }
        }
        device $nmos $name $x $row_a w 8 l 2 nf 1 {*}$plain topc 1 botc 0
        lassign [at $name/G] xg yg
        foreach terminal {D S} net $nets {
            lassign [at $name/$terminal] xt yt
            if {$kind eq "D"} {
                wire m1 0.26 $xt $yt $xt $yg $xg $yg
            }
            if {$net eq "ngate"} {
                wire m1 0.26 $xt $yt $xt $yg
            } else {
                drop $name/$terminal [dict get $channel_a $net]
            }
        }
    }

    # Join the gates and lift ngate into channel B
    wire m1 0.2 7.5 $yg 35.5 $yg
    strap 21.5 $yg [dict get $channel_b ngate]
}

# Fold R1 into four series strips of 30.5 um between two dummy strips
proc degeneration {} {
    global channel_a
    rppd R1 0 0 30.5 nx 6
    turn R1 5.8 1.5
    foreach {end j} {R2 1 R1 2 R2 3 R1 4} {
        set next [expr {$j + 1}]
        wire m1 0.3 {*}[at R1/${end}_$j] {*}[at R1/${end}_$next]
    }

    # Tie the dummy strips and the ground end to the rail
    foreach terminal {R1_5 R2_5} {
        lassign [at R1/$terminal] x y
        wire m1 0.3 $x $y $x 0.4
    }
    lassign [at R1/R2_0] x y
    wire m1 0.3 $x $y [expr {$x - 0.7}] $y [expr {$x - 0.7}] 0.4
    lassign [at R1/R1_0] x y
    wire m1 0.3 $x $y [expr {$x + 1.4}] $y [expr {$x + 1.4}] 0.4

    # Bring the top end up to degen
    lassign [at R1/R1_1] x y
    wire m1 0.3 $x $y [expr {$x + 0.7}] $y
    strap [expr {$x + 0.7}] $y [dict get $channel_a degen] m3
}

# Draw the cascodes and the start-up sense and kick devices, gates up
proc cascode_row {} {
    global nmos plain row_c channel_b channel_c
    set devices {
        M3 8.0 2 2 {cascode ngate} cascode
        M4 13.0 2 2 {pgate drain2} cascode
        M10 19.0 8 1 {startup vss} ngate
        M11 24.0 0.5 2 {pgate vss} startup
    }
    foreach {name x w l nets gate} $devices {
        device $nmos $name $x [expr {$row_c + $w / 2.0 + 0.275}] w $w l $l nf 1 \
            {*}$plain topc 1 botc 0
        lassign [at $name/G] xg yg
        foreach terminal {D S} net $nets {
            if {$net eq "cascode"} {
                lassign [at $name/$terminal] xt yt
                wire m1 0.26 $xt $yt $xt $yg $xg $yg
            } else {
                drop $name/$terminal [dict get $channel_b $net]
            }
        }
        strap $xg $yg [dict get $channel_c $gate]
    }
}

# Draw the PMOS mirror: M5 and M6 in the centre, the two M7 units outside
# them, shorted dummies at the ends, gates down
proc mirror_row {} {
    global pmos plain gate_b channel_c rail_mid
    set units {MDB0 vdd M7_0 ibias M5 pgate M6 cascode M7_1 ibias MDB1 vdd}
    set i 0
    foreach {name drain} $units {
        set x [expr {8.5 + 5.0 * $i}]
        device_on G $pmos $name $x $gate_b w 2 l 4 nf 1 {*}$plain topc 0 botc 1
        set nets [expr {$i < 3 ? [list $drain vdd] : [list vdd $drain]}]
        foreach terminal {D S} net $nets {
            lassign [at $name/$terminal] xt yt
            switch $net {
                vdd { wire m1 0.26 $xt $yt $xt $rail_mid }
                pgate { strap $xt $yt [dict get $channel_c pgate] }
                default { drop $name/$terminal [dict get $channel_c $net] m3 }
            }
        }
        if {$drain eq "vdd"} {
            lassign [at $name/D] xt yt
            wire m1 0.26 $xt $yt $xt $gate_b $x $gate_b
        }
        incr i
    }
    wire m1 0.2 13.5 $gate_b 28.5 $gate_b
}

# Draw the stacked start-up pull-up above the mirror
proc pullup {} {
    global pmos plain rail_mid rail_top channel_c
    set y9 [expr {$rail_mid + 1.6}]
    set y8 [expr {$rail_mid + 3.1}]
    device $pmos M9 21.0 $y9 w 0.15 l 30 nf 1 {*}$plain topc 1 botc 0
    device $pmos M8 21.0 $y8 w 0.15 l 30 nf 1 {*}$plain topc 1 botc 0

    # Join the middle node and the gates. Every strap leaves a terminal
    # sideways at the contact's own height, because the gate contact bar
    # runs the whole 30 um length 0.15 um above the terminals (M1.b).
    lassign [at M9/D] x9 y9
    lassign [at M8/D] x8 y8
    wire m1 0.16 $x9 $y9 4.9 $y9
    wire m1 0.26 4.9 $y9 4.9 $y8
    wire m1 0.16 4.9 $y8 $x8 $y8
    wire m1 0.26 {*}[at M9/G] {*}[at M8/G]
    lassign [at M8/S] x y
    wire m1 0.16 $x $y 37.0 $y
    wire m1 0.26 37.0 $y 37.0 $rail_top

    # Take ngate and the start-up node down to channel C
    drop M9/G [dict get $channel_c ngate] m3
    lassign [at M9/S] x y
    wire m1 0.16 $x $y 37.2 $y
    strap 37.2 $y [dict get $channel_c startup] m3
}

pair_row
degeneration
cascode_row
mirror_row
pullup

puts "bias_ref: devices placed"

# Draw the channels
foreach {net x1 x2} {vss 0.5 40.5 degen 2.5 40.5 drain2 1.6 40.5} {
    track [dict get $channel_a $net] $x1 $x2
}
foreach {net x1 x2} {vss 0.5 26.6 ngate 9.0 28.0 drain2 1.6 14.5 pgate 11.5 30.0 startup 18.0 29.0} {
    track [dict get $channel_b $net] $x1 $x2
}
foreach {net x1 x2} {cascode 7.5 26.0 ngate 19.0 28.0 startup 24.0 37.2 pgate 16.0 30.0 ibias 1.0 37.0} {
    track [dict get $channel_c $net] $x1 $x2
}
foreach net {drain2 ngate startup pgate} {
    set x [dict get $riser $net]
    set channel [expr {$net eq "drain2" ? $channel_a : $channel_c}]
    rise $x [dict get $channel $net] [dict get $channel_b $net]
}

# Draw the ground rail and the substrate ties
rect m1 0 0 $right 0.8
tie p 1.0 [expr {$right - 1.0}] 0.4
tie_y 0.5 0.4 31.0
tie_y [expr {$right - 0.5}] 0.4 31.0
foreach y [list [dict get $channel_a vss] [dict get $channel_b vss]] {
    via m1 m2 0.5 $y
}

# The start-up kick device M11 lies up to 20.7 um from the side columns and
# the rail's tie, over the kit's 20 um from any part of N+Activ outside NWell
# to a substrate tie (LU.b), so a column beside it, strapped to channel B,
# ties the cascode row
tie_y 26.6 22.8 30.8
strap 26.6 22.8 [dict get $channel_b vss]

# Draw the well, its ties and the supply rails
rect nwell 0 [expr {$gate_b - 0.9}] $right [expr {$rail_top + 1.0}]
foreach y [list $rail_mid $rail_top] {
    rect m1 0.5 [expr {$y - 0.4}] [expr {$right - 0.5}] [expr {$y + 0.4}]
    tie n 1.5 [expr {$right - 1.5}] $y
}
wire m1 0.8 1.0 $rail_mid 1.0 $rail_top

# Label the ports
pin vss m1 2.0 0.4
pin vdd m1 2.0 $rail_top
pin ibias m2 1.0 [dict get $channel_c ibias]

mark_resistors
load bias_ref

select top cell
puts "bias_ref: bounding box [box values] um"
puts "bias_ref: writing bias_ref.gds"
gds write bias_ref.gds
quit -noprompt
