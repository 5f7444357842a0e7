# lna_esd layout
set count 6

source [file join [file dirname [info script]] paint.tcl]
begin lna_esd

# Stack each diode as a column of npn13G2, emitter bar on the left and base-collector bar on the right
set pitch 28
set top [expr {($count - 1) * 8 + 2}]
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $pitch}]
    for {set row 0} {$row < $count} {incr row} {
        set y [expr {$row * 8}]
        place npn_nx10 $x $y
        rect metal1 [expr {$x + 17.5}] [expr {$y - 1.26}] [expr {$x + 19.6}] [expr {$y + 1.46}]
        rect metal2 [expr {$x - 2}] [expr {$y - 0.785}] [expr {$x - 0.9}] [expr {$y + 0.77}]
    }
}

# Run the bars on Metal1 to Metal4, VDD, up_mid, PAD, down_mid and VSS from left to right
for {set bar 0} {$bar <= 4} {incr bar} {
    set x [expr {$bar * $pitch - 8.5}]
    stack 1 4 $x -2 [expr {$x + 6.5}] $top
}
foreach bar {0 2 4} net {VDD PAD VSS} {
    set x [expr {$bar * $pitch - 8.5}]
    stack 4 6 $x $top [expr {$x + 6.5}] [expr {$top + 8}]
    pin $net metal6 $x $top [expr {$x + 6.5}] [expr {$top + 8}]
}

# Chain divider R1 from VDD and R2 to VSS, six rhigh segments each. R1's segments are longer
# than R2's, so both chains share the top row and each bottom row sits at its own length.
proc chain {x0 first last cell length} {
    set bottom [expr {-10 - $length}]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$x0 + $k * 2.0}]
        place $cell $x $bottom
        if {$k % 2 == 0} {
            rect metal1 $x [expr {$bottom - 0.5}] [expr {$x + 2.5}] [expr {$bottom - 0.05}]
        } elseif {$k < 5} {
            rect metal1 $x -9.95 [expr {$x + 2.5}] -9.4
        }
    }
    rect metal1 $x0 -9.95 [expr {$x0 + 0.5}] $first
    rect metal1 [expr {$x0 + 10}] -9.95 [expr {$x0 + 10.5}] -9.4
    rect metal1 [expr {$x0 + 10}] -9.95 $last -9.4
}
rect metal1 19.5 -10 26 -2
rect metal1 103.5 -10 110 -2
chain -8 -2 19.6 rhigh_l72p9 72.9
rect metal1 26 -9.95 30.5 -9.4
chain 30 -9.4 103.6 rhigh_l67p1 67.1
foreach x {105 107.5} {
    place ptap $x -8
}

finish lna_esd
