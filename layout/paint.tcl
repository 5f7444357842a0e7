# Drawing helpers for the LNA core scripts

set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set vias {via1 via2 via3 via4 via5 via6}

# Paint one rectangle, in um
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint metals from level low to level high with the vias between (1 = Metal1, 6 = TopMetal1, 7 = TopMetal2)
proc stack {low high x0 y0 x1 y1} {
    global metals vias
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x0 $y0 $x1 $y1
    }
    # TopVia1 needs 0.42 um of TopMetal1 around it, more than Magic leaves
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.4 : 0}]
        rect [lindex $vias [expr {$level - 1}]] [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Paint a Metal3 and Metal4 plate, keeping Via3 back from its corners for the endcap rules
proc plate {x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    rect metal4 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
}

# Place a device cell with its origin at x y
proc place {cell x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Paint a port pad and label it
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Open the kit devices read-only and start a fresh cell
proc begin {cell} {
    gds readonly true
    drc off
    cd build/layout
    if {[cellname list exists npn_nx10] == 0} {
        gds read devices.gds
    }
    # Start from an empty cell, since load would reopen the last run's .mag
    file delete -force $cell.mag
    load $cell
}

# Save the cell and its GDS
proc finish {cell} {
    select top cell
    writeall force
    gds write $cell.gds
    puts "wrote build/layout/$cell.gds"
    quit -noprompt
}

# Set up channel wiring with one Metal3 track per net and Metal2 columns down to the devices
set columns {}

proc track {net y {width 0.6}} {
    set ::track_y($net) $y
    set ::track_w($net) $width
    set ::track_x0($net) {}
    set ::track_x1($net) {}
}

# Find whether a column of a net from height y to its track is clear of other nets' columns
proc clear {net x y {width 0.5} {margin 0.3} {own 0}} {
    set ty $::track_y($net)
    set low [expr {min($y, $ty)}]
    set high [expr {max($y, $ty + $::track_w($net))}]
    set right [expr {$x + $width}]
    foreach column $::columns {
        lassign $column other x0 y0 x1 y1
        if {($own || $other ne $net) && $x < $x1 + $margin && $right > $x0 - $margin && $low < $y1 + $margin && $high > $y0 - $margin} {
            return 0
        }
    }
    return 1
}

# Run a Metal2 column of a net from height y to its track, with the via onto the track
proc drop {net x y {width 0.5}} {
    if {![info exists ::track_y($net)]} { error "no track for $net" }
    set ty $::track_y($net)
    set tw $::track_w($net)
    set low [expr {min($y, $ty)}]
    set high [expr {max($y, $ty + $tw)}]
    set right [expr {$x + $width}]
    if {![clear $net $x $y $width]} {
        error "column of $net at $x crosses another net's column"
    }
    lappend ::columns [list $net $x $low $right $high]
    rect metal2 $x $low $right $high
    rect metal3 $x $ty $right [expr {$ty + $tw}]
    rect via2 $x $ty $right [expr {$ty + $tw}]
    lappend ::track_x0($net) $x
    lappend ::track_x1($net) $right
}

# Paint every track from its first to its last column, or over a given span
proc tracks {{spans {}}} {
    foreach net [array names ::track_y] {
        set x0 $::track_x0($net)
        set x1 $::track_x1($net)
        if {[dict exists $spans $net]} {
            lappend x0 [lindex [dict get $spans $net] 0]
            lappend x1 [lindex [dict get $spans $net] 1]
        }
        if {[llength $x0] == 0} { continue }
        rect metal3 [tcl::mathfunc::min {*}$x0] $::track_y($net) [tcl::mathfunc::max {*}$x1] [expr {$::track_y($net) + $::track_w($net)}]
    }
}

# Place an npn13G2 of Nx = 1 at x y and take its terminals to their columns
proc npn1 {x y collector base emitter} {
    place npn_nx1 $x $y
    rect metal1 [expr {$x - 1.65}] [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
    rect metal1 [expr {$x - 1.65}] [expr {$y - 1.26}] [expr {$x - 1.25}] [expr {$y + 2.3}]
    stack 1 2 [expr {$x - 1.65}] [expr {$y + 1.8}] [expr {$x - 1.25}] [expr {$y + 2.3}]
    drop $base [expr {$x - 1.65}] [expr {$y + 1.8}] 0.4
    rect metal1 [expr {$x - 0.25}] [expr {$y + 1.01}] [expr {$x + 0.25}] [expr {$y + 1.7}]
    stack 1 2 [expr {$x - 0.25}] [expr {$y + 1.2}] [expr {$x + 0.25}] [expr {$y + 1.7}]
    drop $collector [expr {$x - 0.25}] [expr {$y + 1.2}]
    rect metal2 [expr {$x + 0.9}] [expr {$y - 0.785}] [expr {$x + 1.55}] [expr {$y + 0.77}]
    drop $emitter [expr {$x + 1.15}] [expr {$y - 0.785}] 0.4
}

# Place an npn13G2 of Nx = 1 upside down at x y, for a device above its tracks
proc npn1_down {x y collector base emitter} {
    place npn_nx1 $x $y v
    rect metal1 [expr {$x - 1.65}] [expr {$y + 1.02}] [expr {$x - 0.9}] [expr {$y + 1.26}]
    rect metal1 [expr {$x - 1.65}] [expr {$y - 2.3}] [expr {$x - 1.25}] [expr {$y + 1.26}]
    stack 1 2 [expr {$x - 1.65}] [expr {$y - 2.3}] [expr {$x - 1.25}] [expr {$y - 1.8}]
    drop $base [expr {$x - 1.65}] [expr {$y - 2.3}] 0.4
    rect metal1 [expr {$x - 0.25}] [expr {$y - 1.7}] [expr {$x + 0.25}] [expr {$y - 1.01}]
    stack 1 2 [expr {$x - 0.25}] [expr {$y - 1.7}] [expr {$x + 0.25}] [expr {$y - 1.2}]
    drop $collector [expr {$x - 0.25}] [expr {$y - 1.7}]
    rect metal2 [expr {$x + 0.9}] [expr {$y - 0.77}] [expr {$x + 1.55}] [expr {$y + 0.785}]
    drop $emitter [expr {$x + 1.15}] [expr {$y - 0.77}] 0.4
}

# Place a poly resistor of width w and length l at x y, with its top and bottom nets (either may be empty)
proc resistor {cell x y w l top bottom} {
    place $cell $x $y
    set wide [expr {max($w, 0.5)}]
    if {$top ne ""} {
        stack 1 2 $x [expr {$y + $l + 0.05}] [expr {$x + $wide}] [expr {$y + $l + 0.55}]
        drop $top $x [expr {$y + $l + 0.05}]
    }
    if {$bottom ne ""} {
        rect metal1 $x [expr {$y - 0.5}] [expr {$x + $w + 1}] [expr {$y - 0.05}]
        stack 1 2 [expr {$x + $w + 0.5}] [expr {$y - 0.5}] [expr {$x + $w + 1}] [expr {$y - 0.05}]
        drop $bottom [expr {$x + $w + 0.5}] [expr {$y - 0.5}]
    }
}

# Place a MOS of ng fingers at pitch p and finger width ws, with sources below, drains above and the gate at the left
proc mos {cell x y ng p l ws drain gate source} {
    place $cell $x $y
    set last [expr {$x + 0.07 + $ng * $p}]
    set xs [expr {$last + 0.66}]
    set xd [expr {$xs + 0.9}]
    for {set k 0} {$k <= $ng} {incr k} {
        set strip [expr {$x + 0.07 + $k * $p}]
        if {$k % 2 == 0} {
            rect metal1 $strip [expr {$y - 0.9}] [expr {$strip + 0.16}] [expr {$y + 0.1}]
        } else {
            rect metal1 $strip [expr {$y + $ws - 0.1}] [expr {$strip + 0.16}] [expr {$y + $ws + 0.9}]
        }
    }
    rect metal1 [expr {$x + 0.07}] [expr {$y - 1.3}] [expr {$xs + 0.5}] [expr {$y - 0.9}]
    stack 1 2 $xs [expr {$y - 1.3}] [expr {$xs + 0.5}] [expr {$y - 0.9}]
    drop $source $xs [expr {$y - 1.3}]
    rect metal1 [expr {$x + 0.07 + $p}] [expr {$y + $ws + 0.9}] [expr {$xd + 0.5}] [expr {$y + $ws + 1.3}]
    stack 1 2 $xd [expr {$y + $ws + 0.9}] [expr {$xd + 0.5}] [expr {$y + $ws + 1.3}]
    drop $drain $xd [expr {$y + $ws + 0.9}]
    for {set k 0} {$k < $ng} {incr k} {
        set finger [expr {$x + 0.34 + $k * $p}]
        rect poly $finger [expr {$y + $ws + 0.1}] [expr {$finger + $l}] [expr {$y + $ws + 0.6}]
    }
    rect poly [expr {$x - 1.1}] [expr {$y + $ws + 0.3}] [expr {$x + 0.34 + ($ng - 1) * $p + $l}] [expr {$y + $ws + 0.6}]
    # Magic draws the cut over the whole pc area, so keep pc to one cut inside wider poly
    rect poly [expr {$x - 1.1}] [expr {$y + $ws + 0.2}] [expr {$x - 0.6}] [expr {$y + $ws + 0.7}]
    rect pc [expr {$x - 0.93}] [expr {$y + $ws + 0.37}] [expr {$x - 0.77}] [expr {$y + $ws + 0.53}]
    rect metal1 [expr {$x - 1.1}] [expr {$y + $ws + 0.2}] [expr {$x - 0.6}] [expr {$y + $ws + 1.6}]
    stack 1 2 [expr {$x - 1.1}] [expr {$y + $ws + 1.1}] [expr {$x - 0.6}] [expr {$y + $ws + 1.6}]
    drop $gate [expr {$x - 1.1}] [expr {$y + $ws + 1.1}]
}

# Place a substrate or well tie on a net
proc tie {cell x y net} {
    place $cell $x $y
    stack 1 2 [expr {$x + 0.25}] [expr {$y + 0.25}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    drop $net [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Place a MIM capacitor of side w at x y, with the top plate tab at the left and the bottom plate tab at the right
proc capacitor {cell x y w top bottom} {
    place $cell $x $y
    rect metal6 [expr {$x + 0.5}] [expr {$y - 9}] [expr {$x + 3.5}] [expr {$y + 2}]
    stack 2 6 [expr {$x + 0.5}] [expr {$y - 9}] [expr {$x + 3.5}] [expr {$y - 6}]
    drop $top [expr {$x + 1.75}] [expr {$y - 9}]
    rect metal5 [expr {$x + $w - 3.5}] [expr {$y - 9}] [expr {$x + $w - 0.5}] [expr {$y + 0.5}]
    stack 2 5 [expr {$x + $w - 3.5}] [expr {$y - 9}] [expr {$x + $w - 0.5}] [expr {$y - 6}]
    drop $bottom [expr {$x + $w - 2.25}] [expr {$y - 9}]
}
