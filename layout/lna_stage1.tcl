# lna_stage1 layout
source [file join [file dirname [info script]] paint.tcl]
begin lna_stage1

# Device counts and cells, each with its length or side in um
set q1_count 8
set q2_count 3
set rb     {rppd_l14p3 14.3}
set rbleed {rhigh_l30p3 30.3}
set rdrop  {rsil_w2_l34p77 34.77}
set rpar   {rsil_w0p5_l9p07 9.07}
set cdc    {cmim_22 22.0}
set cex    {cmim_22p3 22.3}
set ctank  {cmim_21p5 21.5}
set cfeed  {cmim_57p7 57.7}
set ccas   {cmim_36p5x73 36.5}

# Derive the rows from the counts
set pitch 8
set q1_rows {}
for {set k 1} {$k <= $q1_count} {incr k} {
    lappend q1_rows [expr {$k * $pitch}]
}
set q1_low [lindex $q1_rows 0]
set q1_high [lindex $q1_rows end]
set dummy_high [expr {$q1_high + $pitch}]
set middle [expr {($q1_low + $q1_high) / 2.0}]
set q2_rows {}
for {set k 0} {$k < $q2_count} {incr k} {
    lappend q2_rows [expr {$dummy_high + 10 + $k * $pitch}]
}
set q2_low [lindex $q2_rows 0]
set q2_high [lindex $q2_rows end]
set cap_y [expr {$q2_high + 26}]
set out_y [expr {$q2_high + 3}]

# Tie a dummy's three terminals together on Metal1 and Metal2
proc dummy {y} {
    place npn_nx10 0 $y
    rect metal1 -3 [expr {$y - 1.26}] -0.9 [expr {$y + 1.46}]
    stack 1 2 -3 [expr {$y - 0.5}] -1.5 [expr {$y + 0.5}]
    rect metal2 -3 [expr {$y - 0.785}] -0.9 [expr {$y + 0.77}]
}

# Place the Q1 array between two dummies
dummy 0
rect metal1 -3 -11 -0.9 0
dummy $dummy_high
stack 2 5 6 [expr {$dummy_high - 0.785}] 9 [expr {$dummy_high + 0.77}]

# Widen each Q1 base and collector row over the device, and strap the emitter up to the plate
foreach y $q1_rows {
    place npn_nx10 0 $y
    rect metal1 -1.5 [expr {$y - 2.9}] 17.625 [expr {$y - 1.02}]
    rect metal1 -0.925 [expr {$y + 1.02}] 20.5 [expr {$y + 2.6}]
    stack 1 2 20.5 [expr {$y + 1.02}] 22.5 [expr {$y + 2.6}]
    stack 2 3 -0.9 [expr {$y - 0.785}] 17.5 [expr {$y + 0.77}]
}

# Run the base spine on Metal1 and Metal2 along the left of the array
stack 1 2 -4 [expr {$q1_low - 2.9}] -1.5 [expr {$q1_high - 1.02}]

# Cover the array with the emitter plate on Metal3 and Metal4, with the E pin at its left middle
plate -12 [expr {$q1_low - 0.785}] 17.5 [expr {$q1_high + 0.77}]
pin E metal3 -12 [expr {$middle - 2}] -9 [expr {$middle + 2}]

# Place cascode Q2 with its collector rows widened
foreach y $q2_rows {
    place npn_nx10 0 $y
    rect metal1 -3 [expr {$y - 1.26}] -0.9 [expr {$y - 1.02}]
    rect metal2 17.5 [expr {$y - 0.785}] 22.5 [expr {$y + 0.77}]
    rect metal1 -0.925 [expr {$y + 1.02}] 27.5 [expr {$y + 2.6}]
}

# Run the mid bar, the VCAS bar and the OUT bar along the column
rect metal2 20.5 [expr {$q1_low + 1.02}] 22.5 [expr {$q2_high + 0.77}]
rect metal1 -3 [expr {$q2_low - 1.5}] -2 [expr {$q2_high + 4.5}]
stack 1 2 -3 [expr {$q2_high + 2.5}] -1.2 [expr {$q2_high + 4.5}]
rect metal1 24.5 [expr {$q2_low + 1.02}] 27.5 [expr {$out_y + 3}]
stack 1 5 24.5 $q2_high 27.5 [expr {$out_y + 3}]
pin OUT metal3 24.5 $out_y 27.5 [expr {$out_y + 3}]

# Feed the base from the spine middle to CDC on the left, Metal1 and Metal2 under the plate
set feed_low [expr {$middle - 2}]
set feed_high [expr {$middle + 2}]
stack 1 2 -12.6 $feed_low -4 $feed_high
lassign $cdc cdc_cell cdc_side
set cdc_x [expr {-36.5 - $cdc_side}]
set cdc_y [expr {$middle - $cdc_side / 2.0}]
place $cdc_cell $cdc_x $cdc_y
stack 2 5 -34.5 $feed_low -12.6 $feed_high
rect metal5 -36 $feed_low -34.5 $feed_high
rect metal6 [expr {$cdc_x - 6}] [expr {$middle - 1.5}] [expr {$cdc_x + 0.5}] [expr {$middle + 1.5}]
stack 3 6 [expr {$cdc_x - 6}] [expr {$middle - 1.5}] [expr {$cdc_x - 3}] [expr {$middle + 1.5}]
pin IN metal3 [expr {$cdc_x - 6}] [expr {$middle - 1.5}] [expr {$cdc_x - 3}] [expr {$middle + 1.5}]

# Put CEX above CDC, base plate down to the feed and E plate across to the emitter plate
lassign $cex cex_cell cex_side
set cex_x [expr {-36.5 - $cex_side}]
set cex_y [expr {$cdc_y + $cdc_side + 4}]
place $cex_cell $cex_x $cex_y
rect metal6 -34.8 $feed_low -31.8 [expr {$cex_y + 2.4}]
rect metal6 -37 [expr {$cex_y + 0.2}] -31.8 [expr {$cex_y + 2.4}]
stack 5 6 -34.5 $feed_low -31.8 $feed_high
set cex_e [expr {$cex_y + $cex_side - 3}]
rect metal5 -36 $cex_e -10 [expr {$cex_e + 2}]
rect metal5 -12 [expr {$q1_high - 2}] -10 [expr {$cex_e + 2}]
stack 4 5 -12 [expr {$q1_high - 2}] -10 [expr {$q1_high + 0.77}]

# Add clamp diode QD from E to the base, above the spine
set qd_y [expr {$dummy_high - 2}]
place npn_nx1 -8 $qd_y
rect metal2 -8.925 [expr {$q1_high - 2}] -7.075 [expr {$qd_y + 0.77}]
rect metal2 -8.925 [expr {$q1_high - 2}] -1.5 [expr {$q1_high - 1.02}]
rect metal1 -7.1 [expr {$qd_y - 1.26}] -6.4 [expr {$qd_y + 1.5}]
stack 1 4 -6.4 [expr {$qd_y - 1.26}] -5 [expr {$qd_y + 1.5}]
stack 3 4 -6.4 [expr {$q1_high + 0.5}] -5 [expr {$qd_y - 1}]

# Put base resistor RB at the right edge, facing the replica in lna_bias, and tie it to the
# bottom of the spine under the array
lassign $rb rb_cell rb_length
set rb_y [expr {6.8 - $rb_length}]
place $rb_cell 30 $rb_y
rect metal1 30 [expr {$rb_y + $rb_length + 0.1}] 30.5 8
stack 1 3 29.8 8 31.8 10
pin VB metal3 29.8 8 31.8 10
stack 1 2 30 [expr {$rb_y - 1.2}] 30.5 [expr {$rb_y - 0.13}]
rect metal2 -4.5 [expr {$rb_y - 1.2}] 30.5 [expr {$rb_y - 0.2}]
rect metal2 -4.5 [expr {$rb_y - 1.2}] -4 [expr {$q1_low - 2.9}]
rect metal2 -4.5 [expr {$q1_low - 2.9}] -1.5 [expr {$q1_low - 2}]

# Put bleed resistor RBLEED right of the mid bar, from mid to the rail
lassign $rbleed rbleed_cell rbleed_length
set rbleed_y [expr {$q1_low - 0.5}]
place $rbleed_cell 25 $rbleed_y
rect metal1 25.02 -11 25.48 [expr {$rbleed_y - 0.15}]
set rbleed_top [expr {$rbleed_y + $rbleed_length + 0.15}]
rect metal1 20.5 $rbleed_top 25.48 [expr {$rbleed_top + 0.5}]
stack 1 2 20.5 $rbleed_top 22.5 [expr {$rbleed_top + 0.5}]

# Add feed resistor RDROP and parallel resistor RPAR
lassign $rdrop rdrop_cell rdrop_length
place $rdrop_cell -30 20
rect metal1 -30 17.5 -28 19.93
stack 1 3 -30 17.5 -28 19.5
pin VDD metal3 -30 17.5 -28 19.5
set rdrop_top [expr {20 + $rdrop_length}]
lassign $rpar rpar_cell rpar_length
set rpar_y [expr {$rdrop_top + 0.6 - $rpar_length}]
place $rpar_cell -24 $rpar_y
rect metal1 -30 $rdrop_top -23.5 [expr {$rdrop_top + 1}]
rect metal1 -24 [expr {$rpar_y + $rpar_length}] -23.5 [expr {$rdrop_top + 1}]
stack 1 4 -30 $rdrop_top -28 [expr {$rdrop_top + 1.6}]
rect metal4 -30 $rdrop_top -28 [expr {$cap_y - 3}]
rect metal1 -25 [expr {$rpar_y - 2}] -23 [expr {$rpar_y - 0.07}]
stack 1 6 -25 [expr {$rpar_y - 2}] -23 [expr {$rpar_y}]
rect metal6 -25 [expr {$rpar_y - 2}] -23 [expr {$out_y + 3}]
stack 5 6 -25 $out_y -23 [expr {$out_y + 3}]

# Run OUT to CTANK on Metal5 alone, since the tank feels its capacitance more than its resistance
rect metal5 -156 $out_y 27.5 [expr {$out_y + 3}]

# Place the remaining capacitors in one row
lassign $ctank ctank_cell ctank_side
lassign $cfeed cfeed_cell cfeed_side
lassign $ccas ccas_cell ccas_side
place $ctank_cell -158 $cap_y
place $cfeed_cell -130 $cap_y
place $ccas_cell -6 $cap_y

# Wire CTANK, OUT on top and FEED below
stack 5 6 -156 $out_y -153 [expr {$out_y + 3}]
rect metal6 -156 $out_y -153 [expr {$cap_y + 2}]
rect metal5 -140 [expr {$cap_y - 9}] -137 [expr {$cap_y - 0.4}]
stack 3 5 -140 [expr {$cap_y - 9}] -137 [expr {$cap_y - 6}]
pin FEED metal3 -140 [expr {$cap_y - 9}] -137 [expr {$cap_y - 6}]

# Wire CFEED, FEED on top and VSS below
rect metal6 -128 [expr {$cap_y - 9}] -125 [expr {$cap_y + 2}]
stack 3 6 -128 [expr {$cap_y - 9}] -125 [expr {$cap_y - 6}]
rect metal4 -140 [expr {$cap_y - 9}] -137 [expr {$cap_y - 3}]
rect metal4 -128 [expr {$cap_y - 9}] -125 [expr {$cap_y - 3}]
rect metal4 -140 [expr {$cap_y - 5}] -28 [expr {$cap_y - 3}]
set cfeed_right [expr {-130 + $cfeed_side}]
rect metal5 [expr {$cfeed_right - 3.5}] [expr {$cap_y - 11}] [expr {$cfeed_right - 0.5}] [expr {$cap_y - 0.4}]
stack 4 5 [expr {$cfeed_right - 3.5}] [expr {$cap_y - 11}] [expr {$cfeed_right - 0.5}] [expr {$cap_y - 8}]
rect metal4 [expr {$cfeed_right - 3.5}] -14 [expr {$cfeed_right - 0.5}] [expr {$cap_y - 8}]
stack 1 4 [expr {$cfeed_right - 3.5}] -14 [expr {$cfeed_right - 0.5}] -11

# Wire CCAS, VCAS on top and VSS below, with the VSS trunk on Metal5 over the array
rect metal6 -4 [expr {$cap_y - 9}] -1 [expr {$cap_y + 2}]
stack 2 6 -4 [expr {$cap_y - 9}] -1 [expr {$cap_y - 6}]
rect metal2 -3 [expr {$q2_high + 2.5}] -1.2 [expr {$cap_y - 6}]
pin VCAS metal3 -4 [expr {$cap_y - 9}] -1 [expr {$cap_y - 6}]
rect metal5 6 [expr {$cap_y - 11}] 9 [expr {$cap_y - 0.4}]
stack 4 5 6 [expr {$cap_y - 11}] 9 [expr {$cap_y - 8}]
rect metal4 6 [expr {$dummy_high - 0.785}] 9 [expr {$cap_y - 8}]
rect metal5 6 -14 9 [expr {$dummy_high + 0.77}]

# Lay the VSS rail with substrate ties
stack 1 2 -160 -14 32 -11
foreach x {-150 -120 -90 -50 -20 10} {
    place ptap $x -13
}
stack 1 5 6 -14 9 -11
pin VSS metal3 6 -14 9 -11

# Leave the pin places for lna_core
set pins [open lna_stage1.pins.tcl w]
puts $pins "set stage1_cap_y $cap_y"
puts $pins "set stage1_in {[expr {$cdc_x - 6}] [expr {$middle - 1.5}] [expr {$cdc_x - 3}] [expr {$middle + 1.5}]}"
puts $pins "set stage1_e {-12 [expr {$middle - 2}] -9 [expr {$middle + 2}]}"
close $pins

finish lna_stage1
