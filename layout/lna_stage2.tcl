# lna_stage2 layout
source [file join [file dirname [info script]] paint.tcl]
begin lna_stage2

# Place the Q3 array and the Q4 pair in one column
foreach name {q3a q3b q3c q3d} y {0 8 16 24} {
    place npn_nx10 0 $y
    rect metal1 -5.5 [expr {$y - 1.26}] -0.9 [expr {$y - 1.02}]
    rect metal2 -9.5 [expr {$y - 0.785}] -0.9 [expr {$y + 0.77}]
    rect metal1 17.5 [expr {$y + 1.02}] 20.5 [expr {$y + 1.46}]
    stack 1 2 20.5 [expr {$y + 0.9}] 22.5 [expr {$y + 1.9}]
}
foreach name {q4a q4b} y {34 42} {
    place npn_nx10 0 $y
    rect metal1 -3 [expr {$y - 1.26}] -0.9 [expr {$y - 1.02}]
    rect metal2 17.5 [expr {$y - 0.785}] 22.5 [expr {$y + 0.77}]
    rect metal1 17.5 [expr {$y + 1.02}] 27 [expr {$y + 1.46}]
}

# Run the bars along the column
rect metal2 -9.5 -1.5 -7.5 25.5
rect metal1 -5.5 -1.5 -4.5 51
rect metal2 20.5 0.5 22.5 57
rect metal1 -3 32.5 -2 46.5
stack 1 2 -3 44.5 -1.2 46.5
rect metal1 25 34.5 27 50
stack 1 3 25 48 27 50

# Add emitter resistor RE
place rsil_w4_l10p17 -16 -6
rect metal1 -16 -11 -12 -6.07
rect metal1 -16 4.24 -7.5 5.4
stack 1 2 -9.5 4.24 -7.5 5.4

# Add base resistor RB and the VB pad
place rppd_l14p3 -14 30
rect metal1 -14 44.3 -4.5 45
rect metal1 -14 26 -13.5 29.87
stack 1 2 -15 25 -13 27
pin VB metal3 -15 25 -13 27
stack 2 3 -15 25 -13 27

# Add bleed resistor RBLEED
place rhigh_l30p3 34 -2
rect metal1 33.8 -11 34.7 -2.15
stack 1 3 33.5 28 35.5 30
rect metal3 20.5 28 35.5 30
stack 2 3 20.5 28 22.5 30

# Add load resistor RL and the VDD pad
place rsil_w2_l27p4 28 20
rect metal1 25 46.9 30 47.5
rect metal1 28 14 30 19.93
stack 1 3 28 14 30 16
pin VDD metal3 28 14 30 16

# Place the capacitors in one row
place cmim_25p8 -62 60
place cmim_36p5 -30 60
place cmim_18p2 8 60
place cmim_44p7 34 60

# Wire CIN, IN on top and base below
rect metal6 -48 54 -45 62
stack 3 6 -48 54 -45 57
pin IN metal3 -48 54 -45 57
rect metal5 -60 54 -57 59.6
stack 3 5 -60 54 -57 57
rect metal3 -60 49 -57 57
rect metal3 -60 49 -4 51
stack 1 3 -6 49 -4 51

# Wire CCAS and CMID, which share the VSS plate
rect metal6 -3 54 0 62
stack 2 6 -3 54 0 57
rect metal2 -3 44.5 -1 57
pin VCAS metal3 -3 54 0 57
rect metal5 6 52 9 62
stack 4 5 6 52 9 55
rect metal4 6 -14 9 55
stack 1 4 6 -14 9 -11
rect metal6 20 54 23 62
stack 2 6 20 54 23 57

# Wire COUT, collector on top and OUT below
rect metal6 36 54 39 62
stack 3 6 36 54 39 57
rect metal3 25 48 39 50
rect metal3 36 48 39 57
rect metal5 70 54 73 59.6
stack 3 5 70 54 73 57
pin OUT metal3 70 54 73 57

# Lay the VSS rail with substrate ties
rect metal1 -66 -14 82 -11
rect metal2 -66 -14 82 -11
stack 1 2 -66 -14 82 -11
foreach x {-50 -20 10 40 70} {
    place ptap $x -13
}
pin VSS metal3 6 -14 9 -11

finish lna_stage2
