# vco_pair layout

source [file join [file dirname [info script]] shapes.tcl]

puts "vco_pair: placing and wiring"
cellname create vco_pair
load vco_pair

# Floorplan
set pitch 11.0
set ring_x 14.0
set bias_top 36.0
set tile_height 30.0
set mid [expr {$bias_top + $tile_height}]

# Stage tile: u along the ring, v away from the shared ground rail
set v_cap 5.85
set v_escape 11.31
set v_n 12.6
set v_p 23.375
set v_track {vbn 14.0 a 15.6 b 16.8 c 18.0 vbp 19.6}
set v_well 20.2
set v_head 28.3
set v_vdd 29.4
set u_in 7.1
set u_out 8.3

# Map tile coordinates of a ring slot to the top cell; ring n is mirrored
proc xy {ring pos u v} {
    global ring_x pitch mid
    set sign [expr {$ring eq "p" ? 1 : -1}]
    return [list [expr {$ring_x + $pos * $pitch + $u}] [expr {$mid + $sign * $v}]]
}

# Place the devices of one stage in its tile
proc stage {ring k pos} {
    global nmos pmos plain v_cap v_n v_p v_head
    set name ${ring}$k
    if {$ring eq "p"} { set toward {topc 1 botc 0}; set away {topc 0 botc 1} } \
    else { set toward {topc 0 botc 1}; set away {topc 1 botc 0} }

    # Place the starving resistors
    lassign [xy $ring $pos 0.8 [expr {$v_head - 8.28}]] x y
    rppd RSP$name $x $y 16
    lassign [xy $ring $pos 2.0 [expr {$v_head - 12.28}]] x y
    rppd RSN$name $x $y 24

    # Place the starving and switching devices, gates facing the tracks
    lassign [xy $ring $pos 4.61 $v_n] x y
    device_on D $nmos MSN$name $x $y w 1 l 1 nf 1 {*}$plain {*}$toward
    lassign [xy $ring $pos 6.66 $v_n] x y
    device_on D $nmos MWN$name $x $y w 0.6 l 0.5 nf 1 {*}$plain {*}$toward
    lassign [xy $ring $pos 4.86 $v_p] x y
    device_on D $pmos MSP$name $x $y w 5.25 l 0.5 nf 1 {*}$plain {*}$away
    lassign [xy $ring $pos 6.66 $v_p] x y
    device_on D $pmos MWP$name $x $y w 1.05 l 0.5 nf 1 {*}$plain {*}$away

    # Place the node capacitor (trimmed in stage 0 for the tap buffer) and
    # drop its bottom plate onto the ground rail
    set side [expr {$k == 0 ? 8.44 : 8.5}]
    lassign [xy $ring $pos 5.5 $v_cap] x y
    device sg13g2::cap_cmim CN$name $x $y w $side l $side
    foreach u {4.5 7.5} {
        via m1 m5 {*}[xy $ring $pos $u 0.9]
    }
}

# Wire one stage inside its tile
proc stage_wiring {ring k pos} {
    global v_cap v_escape v_n v_p v_track v_head v_vdd u_in u_out
    set name ${ring}$k

    # Tie the supply ends of the starving resistors
    set sn_head [expr {$v_head - 24.56}]
    set sp_head [expr {$v_head - 16.56}]
    wire m1 0.3 {*}[xy $ring $pos 0.8 $v_head] {*}[xy $ring $pos 0.8 [expr {$v_vdd - 0.2}]]
    wire m1 0.3 {*}[xy $ring $pos 2.0 $sn_head] {*}[xy $ring $pos 2.0 0.4]

    # Join the starving sources to their resistors
    lassign [at MSN$name/D] x y
    wire m1 0.3 {*}[xy $ring $pos 2.0 $v_head] {*}[xy $ring $pos 3.6 $v_head] \
        {*}[xy $ring $pos 3.6 $v_n] $x $y
    lassign [at MSP$name/D] x y
    wire m1 0.3 {*}[xy $ring $pos 0.8 $sp_head] {*}[xy $ring $pos 2.9 $sp_head]
    via m1 m2 {*}[xy $ring $pos 2.9 $sp_head]
    wire m2 0.3 {*}[xy $ring $pos 2.9 $sp_head] {*}[xy $ring $pos 2.9 $v_p] $x $y
    via m1 m2 $x $y

    # Join the virtual supplies of the switching pair
    wire m1 0.26 {*}[at MSN$name/S] {*}[at MWN$name/D]
    wire m1 0.26 {*}[at MSP$name/S] {*}[at MWP$name/D]

    # Bring the output node to the capacitor's top plate
    set bottom [xy $ring $pos $u_out $v_n]
    set top [xy $ring $pos $u_out $v_p]
    wire m1 0.26 {*}[at MWN$name/S] {*}$bottom
    wire m1 0.26 {*}[at MWP$name/S] {*}$top
    via m1 m2 {*}$bottom
    via m1 m2 {*}$top
    set escape [xy $ring $pos $u_out $v_escape]
    wire m2 0.3 {*}$escape {*}$top
    via m2 m5 {*}$escape
    lassign $escape x y
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    lassign [xy $ring $pos [expr {$u_out - 1.0}] [expr {$v_cap + 0.65}]] x1 y1
    lassign [xy $ring $pos [expr {$u_out + 1.0}] [expr {$v_escape + 0.82}]] x2 y2
    rect m6 $x1 $y1 $x2 $y2

    # Join the switching gates
    lassign [at MWN$name/G] x1 y1
    lassign [at MWP$name/G] x2 y2
    wire m1 0.2 $x1 $y1 $x2 $y2

    # Tap the starving gates onto their lines
    foreach {device line} {MSN vbn MSP vbp} {
        lassign [at $device$name/G] x y
        set y_line [lindex [xy $ring $pos 0 [dict get $v_track $line]] 1]
        wire m1 0.2 $x $y $x $y_line
        via m1 m4 $x $y_line
    }
}

# Folded ring: stage k sits at slot pos, so every link spans at most two tiles
proc slot {k} { return [expr {$k <= 5 ? 2 * $k : 21 - 2 * $k}] }
set track_of {0 a 1 a 2 a 3 a 4 a 5 b 6 c 7 b 8 c 9 b 10 c}

# Draw one ring and link its stages
proc ring {ring} {
    global v_track u_in u_out track_of v_n v_p
    for {set k 0} {$k < 11} {incr k} {
        stage $ring $k [slot $k]
        stage_wiring $ring $k [slot $k]
    }

    # Link each output to the next input on its track
    for {set k 0} {$k < 11} {incr k} {
        set next [expr {($k + 1) % 11}]
        set v [dict get $v_track [dict get $track_of $k]]
        set from [xy $ring [slot $k] $u_out $v]
        set to [xy $ring [slot $next] $u_in $v]
        wire m3 0.4 {*}$from {*}$to
        via m2 m3 {*}$from
        via m1 m3 {*}$to
        pin ph_$ring$k m2 {*}[xy $ring [slot $k] $u_out [expr {($v_n + $v_p) / 2.0}]]
    }
}

# Draw the tap buffer, two inverters on node 0, left of the first tile
proc tap_buffer {ring} {
    global nmos pmos plain v_n v_p v_track v_well v_vdd tile_height u_out
    if {$ring eq "p"} { set toward {topc 1 botc 0}; set away {topc 0 botc 1} } \
    else { set toward {topc 0 botc 1}; set away {topc 1 botc 0} }
    set size {MBN1 0.3 MBP1 0.5 MBN2 0.5 MBP2 1}
    foreach {stage u} {1 -4.255 2 -2.455} {
        lassign [xy $ring 0 $u $v_n] x y
        device_on D $nmos MBN$stage$ring $x $y w [dict get $size MBN$stage] l 0.13 nf 1 {*}$plain {*}$toward
        lassign [xy $ring 0 $u $v_p] x y
        device_on D $pmos MBP$stage$ring $x $y w [dict get $size MBP$stage] l 0.13 nf 1 {*}$plain {*}$away
    }

    # Tie the sources to the rails. Every strap on these small devices
    # leaves its contact 50 nm off centre, away from the gate contact,
    # because a centred 0.2 um strap is 0.17 um from it (M1.b).
    set shift [expr {$ring eq "p" ? 0.05 : -0.05}]
    foreach stage {1 2} {
        lassign [at MBN$stage$ring/D] x y
        wire m1 0.2 $x [expr {$y - $shift}] $x [lindex [xy $ring 0 0 0.4] 1]
        lassign [at MBP$stage$ring/D] x y
        wire m1 0.2 $x [expr {$y + $shift}] $x [lindex [xy $ring 0 0 [expr {$v_vdd - 0.2}]] 1]
    }

    # Join the gates and feed node 0 to the first inverter
    foreach stage {1 2} {
        wire m1 0.2 {*}[at MBN$stage$ring/G] {*}[at MBP$stage$ring/G]
    }
    set v [dict get $v_track a]
    set input [xy $ring 0 -4.0 $v]
    via m1 m3 {*}$input
    wire m3 0.4 {*}$input {*}[xy $ring 0 $u_out $v]

    # Join the drains of each inverter
    foreach {stage u} {1 -3.2 2 -1.4} {
        lassign [at MBN$stage$ring/S] x1 y1
        lassign [at MBP$stage$ring/S] x2 y2
        set y1 [expr {$y1 - $shift}]
        set y2 [expr {$y2 + $shift}]
        set x [lindex [xy $ring 0 $u 0] 0]
        wire m1 0.2 $x1 $y1 $x $y1 $x $y2 $x2 $y2
    }
    set v [expr {($v_n + $v_p) / 2.0}]
    wire m1 0.2 {*}[xy $ring 0 -3.2 $v] {*}[xy $ring 0 -2.2 $v]
    pin tap_$ring m1 {*}[xy $ring 0 -1.4 $v]

    # Draw the buffer's well and tie
    lassign [xy $ring 0 -5.0 $v_well] x1 y1
    lassign [xy $ring 0 -0.9 $tile_height] x2 y2
    rect nwell $x1 $y1 $x2 $y2
    lassign [xy $ring 0 -4.6 $v_vdd] x1 y
    lassign [xy $ring 0 -1.3 $v_vdd] x2 y
    tie n $x1 $x2 $y
}

# Draw the rails, wells and starving lines of one ring
# Each line's trunk sits left of those it must not cross on metal4, and
# the ground trunk keeps vbp_p and vbn_p apart
set trunk {vdd 1.2 vbp_p 2.4 vss 3.6 vbn_p 4.8 vbn_n 6.0 vbp_n 7.2}
proc ring_frame {ring} {
    global pitch ring_x trunk v_track v_vdd v_well tile_height
    set right [expr {$ring_x + 11 * $pitch}]
    for {set pos 0} {$pos < 11} {incr pos} {
        lassign [xy $ring $pos 4.3 $v_well] x1 y1
        lassign [xy $ring $pos 10.8 $tile_height] x2 y2
        rect nwell $x1 $y1 $x2 $y2
        lassign [xy $ring $pos 4.7 $v_vdd] x1 y
        lassign [xy $ring $pos 10.4 $v_vdd] x2 y
        tie n $x1 $x2 $y
    }
    lassign [xy $ring 0 0 [expr {$v_vdd - 0.4}]] x y1
    lassign [xy $ring 0 0 [expr {$v_vdd + 0.4}]] x y2
    rect m1 [dict get $trunk vdd] $y1 $right $y2
    via m1 m4 [dict get $trunk vdd] [expr {($y1 + $y2) / 2.0}]
    foreach line {vbp vbn} {
        set y [lindex [xy $ring 0 0 [dict get $v_track $line]] 1]
        set x [dict get $trunk ${line}_$ring]
        wire m4 0.4 $x $y [expr {$right - 0.5}] $y
    }
}

# Bias channels: T between the tail rows, G under the transconductor,
# U under the mirror row. Quiet nets separate the starving lines in U,
# because a P line beside an N line counts about twice on a differential
# step.
set channel_t {source_gate 5.9 vss 6.5 cross_tail 7.1 tail 7.7 ibias 8.3}
set channel_g {src_p 14.6 src_n 15.2 cross_src_p 15.8 cross_src_n 16.4 vss 17.0}
set channel_u {vbp_p 25.9 feed_s_p 26.6 feed_s_n 27.3 vbp_n 28.0 source_gate 28.7
    source_d_s 29.4 source_s_p 30.1 vbn_p 30.8 source_s_n 31.5 vbn_n 32.2}
set ctrl {ctrl_p 24.1 ctrl_n 24.7}

# Draw the tail and reference rows: 32 fingers of 2/4 um on ibias, two
# rows facing channel T, a shorted dummy at each end
proc tail_rows {} {
    global nmos plain channel_t channel_u trunk
    set nets_a {ibias tail tail tail cross_tail tail tail tail cross_tail}
    set nets_b {cross_tail tail tail tail cross_tail tail tail tail source_gate}
    foreach {row y gate nets} [list A 10.0 {topc 1 botc 0} $nets_a B 4.0 {topc 0 botc 1} $nets_b] {
        device_on D0 $nmos MT$row 20.0 $y w 2 l 4 nf 16 conn_gates 1 {*}$plain {*}$gate
        # Strap every column; the generator leaves the last one unlabelled
        lassign [at MT$row/D0] x0 y0
        for {set k 0} {$k <= 16} {incr k} {
            set net [expr {$k % 2 ? "vss" : [lindex $nets [expr {$k / 2}]]}]
            strap [expr {$x0 + 4.38 * $k}] $y0 [dict get $channel_t $net]
        }

        # Place the dummies, every terminal on ground
        foreach {side terminal x} {L S 19.3 R D 90.78} {
            set name MTD$row$side
            device_on $terminal $nmos $name $x $y w 2 l 4 nf 1 {*}$plain {*}$gate
            lassign [at $name/G] xg yg
            foreach terminal {D S} {
                lassign [at $name/$terminal] xt yt
                wire m1 0.26 $xt $yt $xt $yg $xg $yg
                drop $name/$terminal [dict get $channel_t vss]
            }
        }

        # Run the gate line past the dummy to the ibias riser
        lassign [at MT$row/G] x yg
        set x [expr {20.0 + 2.19}]
        via m1 m2 $x $yg
        wire m2 0.3 $x $yg 13.0 $yg
        via m2 m3 13.0 $yg
        lappend ends $yg
    }
    wire m3 0.4 13.0 [lindex $ends 0] 13.0 [lindex $ends 1]
    via m2 m3 13.0 [dict get $channel_t ibias]
    pin ibias m3 13.0 [dict get $channel_t ibias]

    # Draw channel T
    track [dict get $channel_t ibias] 13.0 20.0
    track [dict get $channel_t tail] 28.76 103.96
    track [dict get $channel_t cross_tail] 20.0 99.46
    track [dict get $channel_t vss] [dict get $trunk vss] 104.94
    track [dict get $channel_t source_gate] 90.08 96.2
    via m2 m3 96.2 [dict get $channel_t source_gate]
    wire m3 0.3 96.2 [dict get $channel_t source_gate] 96.2 [dict get $channel_u source_gate]
    via m2 m3 96.2 [dict get $channel_u source_gate]
    via m2 m4 [dict get $trunk vss] [dict get $channel_t vss]
}

# Place the degeneration pairs between shorted dummies. Each resistor stays
# one body, mirror-symmetric rather than common-centroid, because splitting
# it adds two 70 Ohm contact heads of the kit's model to a 624 Ohm body.
proc degeneration {} {
    global channel_t channel_g resistors
    rppd RGX 98.97 11.58 4 nx 4
    rppd RG 103.47 10.18 2.8 nx 4
    set bottom {RGX {vss cross_tail cross_tail vss} RG {vss tail tail vss}}
    set top {RGX {vss cross_src_p cross_src_n vss} RG {vss src_p src_n vss}}
    foreach name {RGX RG} {
        for {set j 0} {$j < 4} {incr j} {
            drop $name/R2_$j [dict get $channel_t [lindex [dict get $bottom $name] $j]]
            drop $name/R1_$j [dict get $channel_g [lindex [dict get $top $name] $j]]
        }
    }
}

# Draw the transconductor: MGp (A), MGn (B) and the cross pair (C, E) as two
# 11 um units each in a common centroid, dummies at the ends
proc transconductor {} {
    global nmos plain channel_g channel_u ctrl trunk
    set kinds {
        A {src_p vbp_p ctrl_p} B {src_n vbp_n ctrl_n}
        C {cross_src_p vbn_n ctrl_p} E {cross_src_n vbn_p ctrl_n} D {vss vss vss}
    }
    set pattern {D A B C E E C B A D}
    for {set j 0} {$j < 10} {incr j} {
        set kind [lindex $pattern $j]
        lassign [dict get $kinds $kind] outer middle gate
        set name MG$j
        set centre [expr {68.5 + 2.5 * $j}]
        device_on D0 $nmos $name [expr {$centre - 0.88}] 20.55 w 5.5 l 0.5 nf 2 \
            conn_gates 1 {*}$plain topc 1 botc 0
        lassign [at $name/G] xg yg
        foreach k {0 2} {
            set x [expr {$centre + 0.88 * ($k - 1)}]
            strap $x 20.55 [dict get $channel_g $outer]
            if {$kind eq "D"} { wire m1 0.26 $x 20.55 $x $yg }
        }
        if {$kind eq "D"} {
            strap $centre 20.55 [dict get $channel_g vss]
        } else {
            strap $centre 20.55 [dict get $channel_u $middle] m3
            set x [expr {$centre + 0.44}]
            wire m1 0.26 $x $yg $x [dict get $ctrl $gate]
            via m1 m2 $x [dict get $ctrl $gate]
        }
    }
    foreach net {ctrl_p ctrl_n} {
        track [dict get $ctrl $net] 67.0 92.5
        pin $net m2 67.0 [dict get $ctrl $net]
    }

    # Draw channel G and the guard ring
    track [dict get $channel_g src_p] 67.62 102.98
    track [dict get $channel_g src_n] 70.12 103.96
    track [dict get $channel_g cross_src_p] 75.12 98.48
    track [dict get $channel_g cross_src_n] 77.62 99.46
    track [dict get $channel_g vss] [dict get $trunk vss] 104.94
    via m2 m4 [dict get $trunk vss] [dict get $channel_g vss]
    tie p 24.0 95.6 12.5
    rect m1 23.9 12.35 95.7 12.65
    strap 60.0 12.5 [dict get $channel_g vss]
    tie_y 63.0 12.5 25.3
    tie_y 95.6 12.5 25.3
    tie p 63.0 95.6 25.3
}

# Draw the starving-line mirror: MIp (P) and MIn (N) interdigitated finger by
# finger, MBD at the end, shorted dummies outside, feeds MFp and MFn beside it
proc mirror {} {
    global pmos plain channel_u mid trunk v_vdd tile_height
    set pattern {D P N P N P N P N P N P N P N P N P N B D}
    set kinds {P {source_s_p vbn_p} N {source_s_n vbn_n} B {source_d_s source_gate}}
    set rail [lindex [xy n 0 0 $v_vdd] 1]
    for {set i 0} {$i < 21} {incr i} {
        set kind [lindex $pattern $i]
        set name MI$i
        set x [expr {14.5 + 5.0 * $i}]
        device_on D $pmos $name [expr {$x - 2.19}] 34.1 w 2 l 4 nf 1 {*}$plain topc 1 botc 0
        lassign [at $name/G] xg yg
        if {$kind eq "D"} {
            foreach terminal {D S} {
                lassign [at $name/$terminal] xt yt
                wire m1 0.26 $xt $yt $xt $rail
            }
            wire m1 0.26 [expr {$x - 2.19}] $yg [expr {$x + 2.19}] $yg
            continue
        }
        lassign [dict get $kinds $kind] left right
        drop $name/D [dict get $channel_u $left]
        drop $name/S [dict get $channel_u $right]
        if {$kind eq "B"} {
            lassign [at $name/S] xt yt
            wire m1 0.26 $xt $yt $xt $yg $xg $yg
        }
    }
    wire m1 0.2 19.5 $yg 109.5 $yg

    # Place the feeds, drain tied to gate
    # Each feed is three units drawn as six half-width fingers, because a
    # full-width finger would not fit below the rail of ring N
    foreach {name x0 drain source} {MFp 118.88 vbp_p feed_s_p MFn 125.5 vbp_n feed_s_n} {
        device_on D0 $pmos $name $x0 34.1 w 2.625 l 0.5 nf 6 conn_gates 1 {*}$plain topc 1 botc 0
        lassign [at $name/G] xg yg
        wire m1 0.26 $x0 34.1 $x0 $yg $xg $yg
        for {set k 0} {$k < 7} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            strap [expr {$x0 + 0.88 * $k}] 34.1 [dict get $channel_u $net]
        }
    }
    rect nwell 9.6 32.3 132.0 [expr {$mid - $tile_height}]

    # Place the source resistors of the mirror and the feeds
    rppd RI 18.99 18.72 12 nx 2
    rppd RF 13.49 22.07 5.3 nx 2
    foreach {name j net} {RI 0 source_s_p RI 1 source_s_n RF 0 feed_s_p RF 1 feed_s_n} {
        drop $name/R1_$j [dict get $channel_u $net] m3
    }
    foreach name {RI RF} {
        lassign [at $name/R2_1] x y
        wire m1 0.3 $x $y [dict get $trunk vdd] $y
        via m1 m4 [dict get $trunk vdd] $y
    }

    # Draw channel U
    foreach {net x1 x2} [list \
            vbn_p [dict get $trunk vbn_p] 101.69 vbn_n [dict get $trunk vbn_n] 106.69 \
            vbp_p [dict get $trunk vbp_p] 124.31 vbp_n [dict get $trunk vbp_n] 130.93 \
            source_s_p 17.31 97.31 source_s_n 19.48 102.31 feed_s_p 13.0 123.43 \
            feed_s_n 13.98 130.05 source_gate 96.2 111.69 source_d_s 107.31 122.7] {
        track [dict get $channel_u $net] $x1 $x2
    }
    foreach net {vbn_p vbn_n vbp_p vbp_n} {
        via m2 m4 [dict get $trunk $net] [dict get $channel_u $net]
    }
}

# Draw the diode loads MDp, MDn on their source resistors
proc diodes {} {
    global nmos plain channel_u
    rppd RD 0 0 16 nx 2
    turn RD 26.0 14.0
    set strips {}
    foreach j {0 1} {
        lassign [at RD/R1_$j] x1 y
        lassign [at RD/R2_$j] x2 y
        lappend strips [list $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
    }
    lassign [lsort -real -index 0 $strips] low high

    # Tie the ground ends to the tie strip below
    wire m1 0.3 [lindex $high 1] [lindex $high 0] [lindex $high 1] 12.5

    # Place the diodes, drain tied to gate, sources on the far ends
    foreach {name source_x drain source_y source_end} [list \
            MDn 45.0 vbn_n [lindex $high 0] [lindex $high 2] \
            MDp 48.5 vbn_p [lindex $low 0] [lindex $low 2]] {
        device_on D $nmos $name $source_x 21.0 w 1.5 l 1 nf 1 {*}$plain topc 1 botc 0
        lassign [at $name/S] xd yd
        lassign [at $name/G] xg yg
        wire m1 0.26 $xd $yd $xd $yg $xg $yg
        strap $xd $yd [dict get $channel_u $drain] m3
        wire m1 0.26 $source_end $source_y $source_x $source_y $source_x 21.0
    }
}

# Lay the reference source resistor along the bottom edge
proc reference_resistor {} {
    global channel_u trunk
    rppd RBD 0 0 108
    turn RBD 14.0 1.5
    lassign [at RBD/R2] x y
    wire m1 0.3 $x $y [dict get $trunk vdd] $y
    via m1 m4 [dict get $trunk vdd] $y
    drop RBD/R1 [dict get $channel_u source_d_s] m3
}

# Draw the rings
foreach ring {p n} {
    ring $ring
    ring_frame $ring
    tap_buffer $ring
}

# Draw the ground rail between the rings
set right [expr {$ring_x + 11 * $pitch}]
rect m1 [dict get $trunk vss] [expr {$mid - 0.8}] $right [expr {$mid + 0.8}]
tie p [expr {$ring_x - 5.0}] [expr {$right - 0.5}] $mid
via m1 m4 [dict get $trunk vss] $mid

puts "vco_pair: rings done"

# Draw the bias
tail_rows
degeneration
transconductor
mirror
diodes
reference_resistor

# Draw the bottom ground rail
rect m1 2.4 0 135.5 0.8
tie p 8.0 135.0 0.4
via m1 m4 [dict get $trunk vss] 0.4

# Run the trunks up the left edge
set top_rail [lindex [xy p 0 0 $v_vdd] 1]
wire m4 1.2 [dict get $trunk vdd] 1.75 [dict get $trunk vdd] $top_rail
wire m4 1.2 [dict get $trunk vss] 0.4 [dict get $trunk vss] $mid
foreach {net ring line} {vbp_p p vbp vbn_p p vbn vbp_n n vbp vbn_n n vbn} {
    set x [dict get $trunk $net]
    wire m4 0.4 $x [dict get $channel_u $net] $x [lindex [xy $ring 0 0 [dict get $v_track $line]] 1]
}
pin vdd m4 [dict get $trunk vdd] 50.0
pin vss m4 [dict get $trunk vss] 30.0

mark_resistors
load vco_pair

select top cell
puts "vco_pair: bounding box [box values] um"
puts "vco_pair: writing vco_pair.gds"
gds write vco_pair.gds
quit -noprompt
