# lna_bias layout
source [file join [file dirname [info script]] paint.tcl]
begin lna_bias

# Set the channel tracks above the device row
set y 82
foreach net {VSS VDD} {
    track $net $y 2
    set y [expr {$y + 3}]
}
foreach net {IREF S2_ON VB1 VB2 VCAS1 VCAS2 FEED1 MIR2 FEED2 S2_OFF SUP1 HGATE SUP2 HGATE2
             COLL1 BASE1 HELP1 COLL2 BASE2 EMIT2 HELP2 S2_BUF HPASS2 DIV1A DIV1B DIV2A DIV2B CLAMP1 CLAMP2} {
    track $net $y
    set y [expr {$y + 1.3}]
}
set channel_top $y

# Place devices left to right
set at 0
proc next_npn {collector base emitter} {
    npn1 [expr {$::at + 3.35}] 4 $collector $base $emitter
    set ::at [expr {$::at + 9.2}]
}
proc next_resistor {cell w l top bottom} {
    resistor $cell [expr {$::at + 0.2}] 2 $w $l $top $bottom
    set ::at [expr {$::at + $w + 3.7}]
}
proc next_mos {cell ng p l ws drain gate source} {
    mos $cell [expr {$::at + 1.2}] 3 $ng $p $l $ws $drain $gate $source
    set ::at [expr {$::at + $ng * $p + 5.8}]
}
proc next_tie {cell net} {
    tie $cell [expr {$::at + 0.3}] 2 $net
    set ::at [expr {$::at + 3.3}]
}

# Chain equal resistor segments in series, both ends at the top
proc next_chain {cell count l first last} {
    set pitch 2.0
    set x0 [expr {$::at + 0.2}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k == 0} {
            resistor $cell $x 2 0.5 $l $first ""
        } elseif {$k == $count - 1} {
            resistor $cell $x 2 0.5 $l $last ""
        } else {
            resistor $cell $x 2 0.5 $l "" ""
        }
        if {$k % 2 == 0} {
            rect metal1 $x 1.5 [expr {$x + $pitch + 0.5}] 1.95
        } elseif {$k < $count - 1} {
            rect metal1 $x [expr {2 + $l + 0.05}] [expr {$x + $pitch + 0.5}] [expr {2 + $l + 0.55}]
        }
    }
    set ::at [expr {$::at + $count * $pitch + 2.5}]
}

# Put the stage-1 reference and its replica resistor at the left edge, beside stage 1
next_npn COLL1 BASE1 VSS
next_chain rppd_l72p86 16 72.86 VB1 BASE1
next_resistor rhigh_l50p6 0.5 50.6 VB1 VSS
next_npn FEED1 FEED1 COLL1
next_npn HELP1 FEED1 VB1
next_npn SUP1 SUP1 HELP1
next_tie ptap VSS
# The far end of the 20 um HELP1 channel is 19.9 um from the tie before it, at the edge of the
# 20 um latch-up reach, so a tie under its middle, on its source strap, brings every part within 11 um
set help1_x [expr {$at + 1.2 + 0.07 + 20.38 / 2 - 0.5}]
next_mos nmos_w0p3_l20 1 20.38 20 0.3 HELP1 VDD VSS
place ptap $help1_x 0.3
rect metal1 [expr {$help1_x + 0.25}] 0.55 [expr {$help1_x + 0.75}] 2.1

# Add the stage-1 cascode divider
puts "VCAS1 divider at $at"
next_resistor rppd_w2_l13p6 2 13.6 VDD VCAS1
next_resistor rppd_w2_l6p9 2 6.9 VCAS1 DIV1A
next_npn DIV1A DIV1A DIV1B
next_npn DIV1B DIV1B VSS
next_tie ptap VSS

# Put the PMOS mirrors, helpers and S2_ON inverters in one well
set well_start $at
next_tie ntap VDD
next_mos pmos_w20_l1_ng4 4 1.38 1 5 IREF IREF VDD
next_mos pmos_w20_l1_ng4 4 1.38 1 5 FEED1 IREF VDD
next_tie ntap VDD
next_mos pmos_w20_l1_ng4 4 1.38 1 5 MIR2 IREF VDD
next_mos pmos_w10_l0p4_ng2 2 0.78 0.4 5 FEED2 S2_OFF MIR2
next_tie ntap VDD
next_mos pmos_w80_l0p5_ng16 16 0.88 0.5 5 SUP1 HGATE VDD
next_tie ntap VDD
next_mos pmos_w80_l0p5_ng16 16 0.88 0.5 5 SUP2 HGATE2 VDD
next_tie ntap VDD
next_mos pmos_w2_l0p4 1 0.78 0.4 2 S2_OFF S2_ON VDD
next_mos pmos_w4_l0p4 1 0.78 0.4 4 S2_BUF S2_OFF VDD
next_mos pmos_w2_l0p4 1 0.78 0.4 2 HPASS2 S2_OFF HGATE
next_mos pmos_w1_l0p4 1 0.78 0.4 1 HGATE2 S2_BUF VDD
next_tie ntap VDD
rect nwell [expr {$well_start - 1}] -0.5 [expr {$at - 1}] 11.5

# Add the NMOS switches and the stage-2 pull-down
set at [expr {$at + 2}]
next_tie ptap VSS
next_mos nmos_w2_l0p45 1 0.83 0.45 2 VB2 S2_OFF VSS
next_mos nmos_w1_l0p45 1 0.83 0.45 1 S2_OFF S2_ON VSS
next_mos nmos_w1_l0p45 1 0.83 0.45 1 S2_BUF S2_OFF VSS
# The 20 um HELP2 channel reaches past the 20 um latch-up reach of the ties beside it, so a tie under
# its middle, on its source strap, brings every part within 11 um
set help2_x [expr {$at + 1.2 + 0.07 + 20.38 / 2 - 0.5}]
next_mos nmos_w0p3_l20 1 20.38 20 0.3 HELP2 VDD VSS
place ptap $help2_x 0.3
rect metal1 [expr {$help2_x + 0.25}] 0.55 [expr {$help2_x + 0.75}] 2.1

# Add the helper gate filters
next_resistor rhigh_l67p5 0.5 67.5 IREF HGATE
next_resistor rhigh_l67p5 0.5 67.5 HPASS2 HGATE2

# Add the stage-2 reference, replica and emitter resistors
next_npn COLL2 BASE2 EMIT2
set x [expr {$at + 0.2}]
resistor rsil_w1_l57p85 $x 2 1 57.85 EMIT2 ""
resistor rsil_w1_l57p85 [expr {$x + 3}] 2 1 57.85 "" ""
resistor rsil_w1_l57p85 [expr {$x + 6}] 2 1 57.85 "" VSS
rect metal1 $x 1.5 [expr {$x + 4}] 1.95
rect metal1 [expr {$x + 3}] 59.9 [expr {$x + 7}] 60.4
set at [expr {$at + 10.5}]
next_chain rppd_l72p86 12 72.86 VB2 BASE2
next_resistor rhigh_l50p6 0.5 50.6 VB2 VSS
next_npn FEED2 FEED2 COLL2
next_npn HELP2 FEED2 VB2
next_npn SUP2 SUP2 HELP2

# Add the stage-2 cascode divider
puts "VCAS2 divider at $at"
next_resistor rppd_w1_l13p6 1 13.6 VDD VCAS2
next_resistor rppd_w1_l6p9 1 6.9 VCAS2 DIV2A
next_npn DIV2A DIV2A DIV2B
next_npn DIV2B DIV2B VSS
next_tie ptap VSS
puts "device row ends at $at"

# Place the capacitor row above the channel
set tabs {}
set y [expr {$channel_top + 12}]
set x 2
foreach {cell w top bottom} {
    cmim_10 10 FEED1 BASE1
    cmim_36p5 36.5 VB1 VSS
    cmim_26 26 FEED1 VSS
    cmim_51p6 51.6 VCAS1 VSS
    cmim_40p8 40.8 VDD HGATE
    cmim_40p8 40.8 VDD HGATE2
    cmim_10 10 FEED2 BASE2
    cmim_36p5 36.5 VB2 VSS
    cmim_26 26 FEED2 VSS
    cmim_51p6 51.6 VCAS2 VSS
} {
    # Slide the capacitor right until both its columns miss the device columns
    while {![clear $top [expr {$x + 1.75}] [expr {$y - 9}] 0.5 0.6 1] || ![clear $bottom [expr {$x + $w - 2.25}] [expr {$y - 9}] 0.5 0.6 1]} {
        set x [expr {$x + 0.5}]
    }
    capacitor $cell $x $y $w $top $bottom
    puts "capacitor $top over $bottom at $x"
    lappend tabs [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + 6}]
}
puts "capacitor row ends at $x"

# Put the cascode clamps between the capacitors, below the plates
# Each one slides right until its columns reach their tracks clear of the others.
set clamp_y [expr {$channel_top + 5}]
set x 4
foreach {anode emitter} {CLAMP1 VCAS1 CLAMP1 VCAS1 CLAMP1 VCAS1 CLAMP1 VCAS1 CLAMP1 VCAS1 CLAMP1 VCAS1 CLAMP1 VCAS1 CLAMP1 VCAS1 CLAMP2 VCAS2 CLAMP2 VCAS2 CLAMP2 VCAS2 CLAMP2 VCAS2} {
    while {1} {
        set free [expr {[clear $anode [expr {$x - 1.65}] [expr {$clamp_y - 2.3}] 0.4 0.6 1] && [clear $anode [expr {$x - 0.25}] [expr {$clamp_y - 1.7}] 0.5 0.6 1] && [clear $emitter [expr {$x + 1.15}] [expr {$clamp_y - 0.77}] 0.4 0.6 1]}]
        foreach tab $tabs {
            if {$x + 2.5 > [lindex $tab 0] && $x - 2.5 < [lindex $tab 1]} { set free 0 }
        }
        if {$free} { break }
        set x [expr {$x + 0.5}]
    }
    npn1_down $x $clamp_y $anode $anode $emitter
    puts "clamp on $emitter at $x"
    lappend tabs [list [expr {$x - 4.6}] [expr {$x + 4.6}]]
    set x [expr {$x + 9.2}]
}

# Feed the VCAS1 clamp through its 10 ohm, past the last capacitor
set x [expr {max($x, 406)}]
while {![clear VDD $x [expr {$clamp_y + 3.05}] 0.5 0.6 1] || ![clear CLAMP1 [expr {$x + 2.5}] [expr {$clamp_y - 0.5}] 0.5 0.6 1]} {
    set x [expr {$x + 0.5}]
}
resistor rsil_w2_l3 $x $clamp_y 2 3 VDD CLAMP1
set x [expr {$x + 6}]

# Put the VCAS2 clamp's switch past the last capacitor, in its own well
set y $clamp_y
while {1} {
    set xs [expr {$x + 0.07 + 8 * 0.78 + 0.66}]
    set xd [expr {$xs + 0.9}]
    if {[clear VDD $xs [expr {$y - 1.3}] 0.5 0.6 1] && [clear CLAMP2 $xd [expr {$y + 5.9}] 0.5 0.6 1] && [clear S2_OFF [expr {$x - 1.1}] [expr {$y + 6.1}] 0.5 0.6 1]} { break }
    set x [expr {$x + 0.5}]
}
mos pmos_w40_l0p4_ng8 $x $y 8 0.78 0.4 5 CLAMP2 S2_OFF VDD
tie ntap [expr {$xd + 1.5}] [expr {$y + 1}] VDD
rect nwell [expr {$x - 2.2}] [expr {$y - 3.5}] [expr {$xd + 3.5}] [expr {$y + 8.5}]
puts "clamp switch at $x"

# Label the ports at the left end of their tracks
set spans {}
foreach net {IREF S2_ON VB1 VB2 VCAS1 VCAS2 VDD VSS} {
    dict set spans $net [list -4 -2]
}
tracks $spans
foreach net {IREF S2_ON VB1 VB2 VCAS1 VCAS2 VDD VSS} {
    set ty $::track_y($net)
    box -4um ${ty}um -2um [expr {$ty + $::track_w($net)}]um
    label $net FreeSans 0.5um 0 0 0 c metal3
    port make
}

finish lna_bias
