# lna_stage2 layout
source [file join [file dirname [info script]] paint.tcl]
begin lna_stage2

# Device counts and cells, each with its width, length or side in um
set q3_count 6
set q4_count 2
set re     {rsil_w4_l10p17 4 10.17}
set rb     {rppd_l14p3 14.3}
set rbleed {rhigh_l30p3 30.3}
set rl     {rsil_w2_l34p77 34.77}
set cin    {cmim_25p8 25.8}
set ccas   {cmim_36p5 36.5}
set cmid   {cmim_18p2 18.2}
set cout   {cmim_44p7 44.7}

# Derive the rows from the counts
set pitch 8
set q3_rows {}
for {set k 0} {$k < $q3_count} {incr k} {
    lappend q3_rows [expr {$k * $pitch}]
}
set q3_high [lindex $q3_rows end]
set q4_rows {}
for {set k 0} {$k < $q4_count} {incr k} {
    lappend q4_rows [expr {$q3_high + 10 + $k * $pitch}]
}
set q4_low [lindex $q4_rows 0]
set q4_high [lindex $q4_rows end]
set cap_y [expr {$q4_high + 18}]
set feed_low [expr {$q3_high + 4}]
set feed_high [expr {$q3_high + 7}]

# Place the Q3 array with short wide base straps, widened collector rows and each emitter strapped up
# to the plate. The base rows stay narrow, since stage 2 gains more from a light base than a stiff one.
foreach y $q3_rows {
    place npn_nx10 0 $y
    rect metal1 -1.5 [expr {$y - 2.9}] 0 [expr {$y - 1.02}]
    rect metal1 -0.925 [expr {$y + 1.02}] 20.5 [expr {$y + 2.6}]
    stack 1 2 20.5 [expr {$y + 1.02}] 22.5 [expr {$y + 2.6}]
    stack 2 3 -0.9 [expr {$y - 0.785}] 17.5 [expr {$y + 0.77}]
}

# Run the base spine up the left of the array to the feed above it
stack 1 2 -4 -2.9 -1.5 $feed_high

# Cover the array with the emitter plate on Metal3 and Metal4
plate -12.5 -0.785 17.5 [expr {$q3_high + 0.77}]

# Put emitter resistor RE under the plate's left edge, with a wide pad up to the plate
lassign $re re_cell re_width re_length
set re_y -8
place $re_cell -12.5 $re_y
rect metal1 -12.5 -11 [expr {-12.5 + $re_width}] [expr {$re_y - 0.07}]
set re_top [expr {$re_y + $re_length + 0.07}]
stack 1 4 -12.5 $re_top -6.5 [expr {$re_top + 10}]

# Place the Q4 pair with its collector rows widened
foreach y $q4_rows {
    place npn_nx10 0 $y
    rect metal1 -3 [expr {$y - 1.26}] -0.9 [expr {$y - 1.02}]
    rect metal2 17.5 [expr {$y - 0.785}] 22.5 [expr {$y + 0.77}]
    rect metal1 -0.925 [expr {$y + 1.02}] 27 [expr {$y + 2.6}]
}

# Run the mid bar, the VCAS bar and the collector bar along the column
rect metal2 20.5 1.02 22.5 [expr {$cap_y - 3}]
rect metal1 -3 [expr {$q4_low - 1.5}] -2 [expr {$q4_high + 4.5}]
stack 1 2 -3 [expr {$q4_high + 2.5}] -1.2 [expr {$q4_high + 4.5}]
stack 1 3 25 [expr {$q4_low + 1.02}] 27 [expr {$cap_y - 10}]

# Feed the base from CIN down the left and across above the array
lassign $cin cin_cell cin_side
place $cin_cell -62 $cap_y
stack 1 4 -12 $feed_low -1.5 $feed_high
stack 3 4 -40 $feed_low -12 $feed_high
set upper [expr {max($feed_low, 32)}]
stack 3 4 -40 $feed_low -37 [expr {$upper + 2}]
stack 4 5 -40 $upper -37 [expr {$cap_y - 0.4}]

# Put base resistor RB at the left, from the VB pad to the feed
lassign $rb rb_cell rb_length
set rb_y 6
place $rb_cell -20 $rb_y
rect metal1 -20 [expr {$rb_y + $rb_length + 0.1}] -19.5 $feed_high
stack 1 3 -20.5 $feed_low -18.5 $feed_high
rect metal1 -20 [expr {$rb_y - 0.7}] -16 [expr {$rb_y - 0.13}]
stack 1 2 -17 [expr {$rb_y - 0.7}] -16 [expr {$rb_y + 0.3}]
rect metal2 -17 [expr {$rb_y - 0.7}] -16 27
rect metal2 -17 25 -13 27
stack 2 3 -15 25 -13 27
pin VB metal3 -15 25 -13 27

# Add bleed resistor RBLEED between the mid bar and the collector bar, under the VSS trunk
lassign $rbleed rbleed_cell rbleed_length
set rbleed_y -2
place $rbleed_cell 23.6 $rbleed_y
rect metal1 23.62 -11 24.08 [expr {$rbleed_y - 0.15}]
set rbleed_top [expr {$rbleed_y + $rbleed_length + 0.15}]
rect metal1 20.5 $rbleed_top 24.08 [expr {$rbleed_top + 0.5}]
stack 1 2 20.5 $rbleed_top 22.5 [expr {$rbleed_top + 0.5}]

# Add load resistor RL and the VDD pad below it
lassign $rl rl_cell rl_length
set rl_y [expr {$cap_y - 12.5 - $rl_length}]
place $rl_cell 28 $rl_y
rect metal1 25 [expr {$cap_y - 12.6}] 30 [expr {$cap_y - 12.1}]
rect metal1 28 [expr {$rl_y - 6}] 30 [expr {$rl_y - 0.07}]
stack 1 3 28 [expr {$rl_y - 6}] 30 [expr {$rl_y - 4}]
pin VDD metal3 28 [expr {$rl_y - 6}] 30 [expr {$rl_y - 4}]

# Place the remaining capacitors in the row
lassign $ccas ccas_cell ccas_side
lassign $cmid cmid_cell cmid_side
lassign $cout cout_cell cout_side
place $ccas_cell -30 $cap_y
place $cmid_cell 8 $cap_y
place $cout_cell 34 $cap_y
# CCAS and CMID share the VSS plate, so their Metal5 bottom plates are drawn as one: the 0.3 um
# between the cells is under the 0.6 um that Metal5 keeps beside a plate over 10 um wide
rect metal5 [expr {-30 + $ccas_side}] [expr {$cap_y - 0.6}] 8 [expr {$cap_y + $cmid_side + 0.6}]

# Wire CIN, IN on top
rect metal6 -48 [expr {$cap_y - 6}] -45 [expr {$cap_y + 2}]
stack 3 6 -48 [expr {$cap_y - 6}] -45 [expr {$cap_y - 3}]
pin IN metal3 -48 [expr {$cap_y - 6}] -45 [expr {$cap_y - 3}]

# Wire CCAS and CMID, which share the VSS plate, from a Metal4 trunk right of the mid bar
rect metal6 -3 [expr {$cap_y - 6}] 0 [expr {$cap_y + 2}]
stack 2 6 -3 [expr {$cap_y - 6}] 0 [expr {$cap_y - 3}]
rect metal2 -3 [expr {$q4_high + 2.5}] -1 [expr {$cap_y - 3}]
pin VCAS metal3 -3 [expr {$cap_y - 6}] 0 [expr {$cap_y - 3}]
rect metal5 6 [expr {$cap_y - 10}] 9 [expr {$cap_y + 2}]
stack 4 5 6 [expr {$cap_y - 10}] 9 [expr {$cap_y - 8}]
rect metal4 6 [expr {$cap_y - 10}] 24.7 [expr {$cap_y - 8}]
rect metal4 23.5 -14 24.7 [expr {$cap_y - 8}]
stack 1 4 23.5 -14 24.7 -11
rect metal6 20 [expr {$cap_y - 6}] 23 [expr {$cap_y + 2}]
stack 2 6 20 [expr {$cap_y - 6}] 23 [expr {$cap_y - 3}]

# Wire COUT, collector on top and OUT below, through wide via stacks
rect metal6 30 [expr {$cap_y - 9}] 39 [expr {$cap_y + 2}]
stack 3 6 30 [expr {$cap_y - 9}] 39 [expr {$cap_y - 3}]
rect metal3 25 [expr {$cap_y - 12}] 39 [expr {$cap_y - 9}]
rect metal5 64 [expr {$cap_y - 6}] 73 [expr {$cap_y - 0.4}]
stack 3 5 64 [expr {$cap_y - 6}] 73 [expr {$cap_y - 3}]
pin OUT metal3 70 [expr {$cap_y - 6}] 73 [expr {$cap_y - 3}]

# Lay the VSS rail with substrate ties
rect metal1 -66 -14 82 -11
rect metal2 -66 -14 82 -11
stack 1 2 -66 -14 82 -11
foreach x {-50 -20 10 40 70} {
    place ptap $x -13
}
stack 1 4 6 -14 9 -11
pin VSS metal3 6 -14 9 -11

# Leave the pin places for lna_core
set pins [open lna_stage2.pins.tcl w]
puts $pins "set stage2_cap_y $cap_y"
puts $pins "set stage2_vdd_y [expr {$rl_y - 6}]"
close $pins

finish lna_stage2
