# Layout shapes of the cell scripts

# Snap to the 5 nm grid
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

# Paint one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Draw a path of straight segments
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Stack single-cut vias between two metals
set metals {m1 m2 m3 m4 m5}
set cuts {via1 via2 via3 via4}
proc via {lower upper x y} {
    global metals cuts
    set from [lsearch $metals $lower]
    set to [lsearch $metals $upper]
    for {set i $from} {$i < $to} {incr i} {
        foreach layer [list [lindex $metals $i] [lindex $metals [expr {$i + 1}]]] {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect [lindex $cuts $i] [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Draw a substrate (p) or well (n) tie strip along x
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff psubdiff; set contact psubdiffcont
    } else {
        set diff nsubdiff; set contact nsubdiffcont
    }
    rect $diff [expr {$x1 - 0.08}] [expr {$y - 0.18}] [expr {$x2 + 0.08}] [expr {$y + 0.18}]
    rect $contact $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.1}] [expr {$x2 + 0.06}] [expr {$y + 0.1}]
}

# Draw a substrate tie strip along y
proc tie_y {x y1 y2} {
    rect psubdiff [expr {$x - 0.18}] [expr {$y1 - 0.08}] [expr {$x + 0.18}] [expr {$y2 + 0.08}]
    rect psubdiffcont [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect m1 [expr {$x - 0.1}] [expr {$y1 - 0.06}] [expr {$x + 0.1}] [expr {$y2 + 0.06}]
}

# Place a kit device with its origin at x y
proc device {generator name x y args} {
    set top [cellname list self]
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    set placed [box values]
    load [instance list celldef $name]
    select top cell
    set child [box values]
    load $top
    select cell $name
    set dx [snap [expr {$x - [lindex $placed 0] + [lindex $child 0]}]]
    set dy [snap [expr {$y - [lindex $placed 1] + [lindex $child 1]}]]
    if {$dx != 0} { move e ${dx}um }
    if {$dy != 0} { move n ${dy}um }
    select clear
}

# Find a device terminal in the top cell
proc at {terminal} {
    goto $terminal
    return [lrange [box values] 0 1]
}

# Place a device so that one of its terminals lands on x y
proc device_on {terminal generator name x y args} {
    device $generator $name $x $y {*}$args
    lassign [at $name/$terminal] tx ty
    select cell $name
    set dx [snap [expr {$x - $tx}]]
    set dy [snap [expr {$y - $ty}]]
    if {$dx != 0} { move e ${dx}um }
    if {$dy != 0} { move n ${dy}um }
    select clear
}

# Turn a device a quarter and put its lower left corner on x y
proc turn {name x y} {
    select cell $name
    rotate 90
    lassign [box values] x1 y1
    move e [snap [expr {$x - $x1}]]um
    move n [snap [expr {$y - $y1}]]um
    select clear
}

# Label a port on metal
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Strap a terminal along y onto a metal2 track, on metal1, or on metal3
# where the strap must pass over other metal1 straps
proc drop {terminal y {layer m1}} {
    lassign [at $terminal] x y0
    strap $x $y0 $y $layer
}

# Strap a point along y onto a metal2 track
proc strap {x y0 y {layer m1}} {
    if {$layer eq "m1"} {
        wire m1 0.26 $x $y0 $x $y
        via m1 m2 $x $y
    } else {
        via m1 m3 $x $y0
        wire m3 0.3 $x $y0 $x $y
        via m2 m3 $x $y
    }
}

# Draw a metal2 track
proc track {y x1 x2} {
    wire m2 0.3 $x1 $y $x2 $y
}

# Kit devices
set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos
set plain {guard 0 viasrc 0 viadrn 0 viagate 0}
set resistors {}

# Place an rppd and keep its name for the EXTBlock hints
proc rppd {name x y length args} {
    global resistors
    device sg13g2::rppd $name $x $y w 0.5 l $length guard 0 bar 0 vias 0 {*}$args
    lappend resistors $name
}

# Add EXTBlock over every rppd cell as a mask hint, because the kit's GDS
# style leaves that layer out and LVS then finds no resistor
proc mark_resistors {} {
    global resistors
    foreach definition [lsort -unique [lmap name $resistors {instance list celldef $name}]] {
        load $definition
        select top cell
        box grow c 0.18um
        property MASKHINTS_EXTBLOCK {*}[box values]
    }
}
