# lna_stage1 layout
source [file join [file dirname [info script]] paint.tcl]
begin lna_stage1

# Place the Q1 array between two dummies, tied to VSS through the Metal4 trunk
foreach y {0 48} {
    place npn_nx10 0 $y
    rect metal1 -3 [expr {$y - 1.26}] -0.9 [expr {$y + 1.46}]
    stack 1 2 -3 [expr {$y - 0.5}] -1.5 [expr {$y + 0.5}]
    rect metal2 -3 [expr {$y - 0.785}] -0.9 [expr {$y + 0.77}]
    stack 2 4 6 [expr {$y - 0.785}] 9 [expr {$y + 0.77}]
}
foreach name {q1a q1b q1c q1d q1e} y {8 16 24 32 40} {
    place npn_nx10 0 $y
    rect metal1 -5.5 [expr {$y - 1.26}] -0.9 [expr {$y - 1.02}]
    rect metal2 -9.5 [expr {$y - 0.785}] -0.9 [expr {$y + 0.77}]
    rect metal1 17.5 [expr {$y + 1.02}] 20.5 [expr {$y + 1.46}]
    stack 1 2 20.5 [expr {$y + 0.9}] 22.5 [expr {$y + 1.9}]
}

# Place cascode Q2
foreach name {q2a q2b q2c} y {58 66 74} {
    place npn_nx10 0 $y
    rect metal1 -3 [expr {$y - 1.26}] -0.9 [expr {$y - 1.02}]
    rect metal2 17.5 [expr {$y - 0.785}] 22.5 [expr {$y + 0.77}]
    rect metal1 17.5 [expr {$y + 1.02}] 27 [expr {$y + 1.46}]
}

# Run the bars along the column
rect metal2 -9.5 6.5 -7.5 94
rect metal1 -5.5 6.5 -4.5 84
stack 1 3 -6 82 -4 84
rect metal2 20.5 8.5 22.5 76
rect metal1 -3 56.5 -2 78.5
stack 1 2 -3 76.5 -1.2 78.5
rect metal1 25 52 27 80
stack 1 3 25 78 27 80
pin OUT metal3 25 78 27 80

# Add clamp diode QD from E to the base
place npn_nx1 -14 20
rect metal1 -13.1 18.74 -12.4 21.5
rect metal1 -13.1 21 -7.5 21.5
stack 1 2 -9.5 21 -7.5 21.5
rect metal2 -17 19.215 -14.9 20.77
stack 2 3 -17 19.215 -15.5 20.77
rect metal3 -17 19.215 -4 20.5
stack 1 3 -6 19.215 -4 20.5

# Put base resistor RB at the right edge, which faces the bias block
place rppd_l14p3 30 12
stack 1 3 29.8 26.4 31.3 27.4
rect metal3 -6 26.4 31.3 27.4
stack 1 3 -6 26.4 -4 27.4
rect metal1 30 8 30.5 11.87
stack 1 3 29.8 8 31.8 10
pin VB metal3 29.8 8 31.8 10

# Put bleed resistor RBLEED on the left, tied to mid across the column
place rhigh_l30p3 -36 -2
rect metal1 -36.2 -11 -35.3 -2.15
stack 1 3 -36.2 28 -34.7 30
rect metal3 -36.2 28 22.5 30
stack 2 3 20.5 28 22.5 30

# Add feed resistor RDROP and parallel resistor RPAR
place rsil_w2_l55p4 -30 20
rect metal1 -30 17.5 -28 19.93
stack 1 3 -30 17.5 -28 19.5
pin VDD metal3 -30 17.5 -28 19.5
place rsil_w0p5_l20p5 -24 54
rect metal1 -30 75.4 -23.5 76.4
rect metal1 -24 74.6 -23.5 76.4
stack 1 4 -30 75.4 -28 77
rect metal4 -30 75.4 -28 97
rect metal1 -25 52 -23 53.93
stack 1 5 -25 52 -23 54
rect metal5 -25 52 -23 80

# Run OUT to CTANK on Metal5
rect metal5 -156 77 27 80
stack 3 5 25 78 27 80

# Place the capacitors in one row, all left of the right edge
place cmim_21p5 -158 100
place cmim_57p7 -130 100
place cmim_21p5 -66 100
place cmim_25p8 -38 100
place cmim_36p5 -6 100

# Wire CTANK, OUT on top and FEED below
rect metal5 -156 77 -153 94
stack 5 6 -156 91 -153 94
rect metal6 -156 91 -153 102
rect metal5 -140 91 -137 99.6
stack 3 5 -140 91 -137 94
pin FEED metal3 -140 91 -137 94

# Wire CFEED, FEED on top and VSS below
rect metal6 -128 91 -125 102
stack 3 6 -128 91 -125 94
rect metal4 -140 91 -137 97
rect metal4 -128 91 -125 97
rect metal4 -140 95 -28 97
rect metal5 -76 89 -73 99.6
stack 4 5 -76 89 -73 92
rect metal4 -76 -14 -73 92
stack 1 4 -76 -14 -73 -11

# Wire CDC, IN on top and base below
rect metal6 -64 91 -61 102
stack 3 6 -64 91 -61 94
pin IN metal3 -64 91 -61 94
rect metal5 -48 91 -45 99.6
stack 3 5 -48 91 -45 94
rect metal3 -48 82 -45 94
rect metal3 -48 82 -4 84

# Wire CEX, base on top and E below
rect metal6 -36 91 -33 102
stack 3 6 -36 91 -33 94
rect metal3 -36 82 -33 94
rect metal5 -16 91 -13 99.6
stack 2 5 -16 91 -13 94
rect metal2 -16 91 -7.5 94
pin E metal3 -16 91 -13 94

# Wire CCAS, VCAS on top and VSS below
rect metal6 -4 91 -1 102
stack 2 6 -4 91 -1 94
rect metal2 -3 76.5 -1.2 94
pin VCAS metal3 -4 91 -1 94
rect metal5 6 89 9 100
stack 4 5 6 89 9 92
rect metal4 6 -14 9 92

# Lay the VSS rail with substrate ties
stack 1 2 -160 -14 32 -11
foreach x {-150 -120 -90 -50 -20 10} {
    place ptap $x -13
}
stack 1 4 6 -14 9 -11
pin VSS metal3 6 -14 9 -11

finish lna_stage1
