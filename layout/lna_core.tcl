# lna_core layout
source [file join [file dirname [info script]] paint.tcl]
begin lna_core

# Read the pin places that lna_stage1 left, which move with its device counts
source lna_stage1.pins.tcl
set vcas1_y [expr {$stage1_cap_y - 5}]
set tank1_y [expr {$stage1_cap_y + 5}]
source lna_stage2.pins.tcl
set vcas2_top [expr {$stage2_cap_y - 3}]
set cin_y [expr {$stage2_cap_y + 12}]

# Place the leaves so that QREF1 and RREP1 of lna_bias face the Q1 array and RB of lna_stage1
place lna_stage1 0 0
place lna_bias 44 20
place lna_stage2 525 0

# The ESD array grows downward with its device count, so place it by its upper right corner
box -175um 198um -175um 198um
getcell lna_esd child ur

# Run VB1 and VCAS1 down the gap between lna_stage1 and lna_bias
stack 3 4 40 110.6 40.6 111.2
rect metal4 34 110.6 40.6 111.2
stack 4 5 34 110.6 34.6 111.2
rect metal5 34 8 34.6 111.2
rect metal5 29.8 8 34.6 10
stack 3 5 29.8 8 31.8 10
# VCAS1 leaves its track through cut arrays along it, since one cut is 9 ohm
stack 3 4 40 113.2 52 113.8
rect metal4 36 113.2 40 113.8
rect metal5 34 112.9 46 114.1
stack 4 5 36 113.2 46 113.8
rect metal5 34 112.9 38 [expr {max($vcas1_y + 2, 114.1)}]
stack 5 6 34 $vcas1_y 38 [expr {$vcas1_y + 2}]
rect metal6 -1 $vcas1_y 38 [expr {$vcas1_y + 2}]

# Run VB2 and VCAS2 from the right end of their tracks to lna_stage2
rect metal3 300 111.9 451 112.5
stack 3 5 450.4 111.9 451 112.5
rect metal5 450.4 25 451 112.5
rect metal5 450.4 25 512 27
stack 3 5 510 25 512 27
# VCAS2 carries its clamp's current under a blocker, so it leaves its track through cut
# arrays and runs on 3 um Metal5
rect metal3 300 114.5 453.6 115.1
stack 3 5 440 114.5 453.6 115.1
rect metal5 453 28 456 115.1
rect metal5 453 28 525 31
rect metal5 522 28 525 $vcas2_top

# Run TANK1 on narrow TopMetal2 from the CTANK plate to the CIN plate, to keep its load low
stack 6 7 -152 $tank1_y -142 [expr {$tank1_y + 10}]
rect metal7 -148.5 $tank1_y -145.5 219
rect metal7 -148.5 216 476.5 219
rect metal7 473.5 $cin_y 476.5 219
stack 6 7 470 $cin_y 480 [expr {$cin_y + 10}]
pin TANK1 metal7 -148.5 216 -145.5 219

# Draw the ESD pad, VDD and VSS buses in TopMetal2, 20 um wide for the 0.5 A pulse
stack 6 7 -237.5 190 -231 198
rect metal7 -244 190 -224 232
pin RFIN metal7 -244 222 -224 232
stack 6 7 -293.5 190 -287 198
rect metal7 -300 -75 -280 232
pin VDD metal7 -300 222 -280 232
stack 6 7 -181.5 190 -175 198
rect metal7 -188 -45 -168 232
pin VSS metal7 -188 222 -168 232
rect metal7 -300 -75 560 -55
rect metal7 -188 -45 540 -25

# Feed the supplies of the leaves
stack 2 7 -110 -14 -100 -11
rect metal7 -110 -25 -100 -11
stack 3 6 -30 17.5 -28 19.5
rect metal6 -31 -75 -28 19.5
stack 6 7 -31 -75 -28 -55
rect metal3 400 102 439 104
stack 3 6 436 102 439 104
rect metal6 436 -45 439 104
stack 6 7 436 -45 439 -25
rect metal3 400 105 447 107
stack 3 6 444 105 447 107
rect metal6 444 -75 447 107
stack 6 7 444 -75 447 -55
stack 4 7 531 -14 534 -11
rect metal7 531 -25 534 -11
stack 3 6 553 $stage2_vdd_y 555 [expr {$stage2_vdd_y + 2}]
rect metal6 552 -75 555 [expr {$stage2_vdd_y + 2}]
stack 6 7 552 -75 555 -55

# Label the ports on the leaves' own pads
pin LBIN metal3 {*}$stage1_in
pin E1 metal3 {*}$stage1_e
pin FEED1 metal3 -140 [expr {$stage1_cap_y - 9}] -137 [expr {$stage1_cap_y - 6}]
pin RFOUT metal3 595 [expr {$stage2_cap_y - 6}] 598 [expr {$stage2_cap_y - 3}]
pin IREF metal3 40 108 42 108.6
pin S2_ON metal3 40 109.3 42 109.9

finish lna_core
