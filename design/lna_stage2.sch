v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_stage2: npn13G2 cascode with an rsil load} -200 -420 0 0 0.4 0.4 {}
T {In low gain VB is pulled to VSS, so Q3 is off and the bleed alone holds Q4's emitter.} -200 -370 0 0 0.2 0.2 {}
C {iopin.sym} -200 290 0 1 {name=p1 lab=IN}
C {iopin.sym} 1200 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 150 0 1 {name=p3 lab=VB}
C {iopin.sym} -200 -40 0 1 {name=p4 lab=VCAS}
C {iopin.sym} -200 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 440 0 1 {name=p6 lab=VSS}

N -200 -200 520 -200 {lab=VDD}
N -200 440 1300 440 {lab=VSS}

N 520 -200 520 -110 {lab=VDD}
C {sg13g2_pr/rsil.sym} 520 -80 0 0 {name=RL w=2e-6 l=34.77e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {125 ohm load: 0.38 V drop at 3 mA, output near
36 ohm with the 50 ohm load, which buys back part
of the output switch's loss in high gain} 640 -120 0 0 0.15 0.15 {}
N 520 -50 520 0 {lab=collector}

N 320 0 570 0 {lab=collector}
C {lab_wire.sym} 500 0 0 0 {name=l1 lab=collector}
C {sg13g2_pr/cap_cmim.sym} 600 0 3 0 {name=COUT model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
N 630 0 1200 0 {lab=OUT}
T {3 pF output DC block:
22 ohm at 2.44 GHz} 660 20 0 0 0.15 0.15 {}

N -200 -40 420 -40 {lab=VCAS}
C {sg13g2_pr/cap_cmim.sym} 100 -10 0 0 {name=CCAS model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 100 20 100 50 {lab=VSS}
C {lab_pin.sym} 100 50 0 1 {name=l2 lab=VSS}
T {2 pF: the cascode base
is an RF ground} -10 60 0 0 0.15 0.15 {}

N 280 -40 280 60 {lab=VCAS}
N 420 -40 420 60 {lab=VCAS}
N 320 0 320 30 {lab=collector}
N 460 0 460 30 {lab=collector}
C {sg13g2_pr/npn13G2.sym} 300 60 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 440 60 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=10}
N 320 60 370 60 {lab=VSS}
C {lab_pin.sym} 370 60 0 1 {name=l3 lab=VSS}
N 460 60 510 60 {lab=VSS}
C {lab_pin.sym} 510 60 0 1 {name=l4 lab=VSS}
T {Q4: 2 x Nx = 10, the cascode} 660 70 0 0 0.15 0.15 {}
N 320 90 320 140 {lab=mid}
N 460 90 460 140 {lab=mid}

N 320 140 1300 140 {lab=mid}
C {lab_wire.sym} 860 140 0 0 {name=l5 lab=mid}

N 320 140 320 170 {lab=mid}
N 460 140 460 170 {lab=mid}
N 600 140 600 170 {lab=mid}
N 740 140 740 170 {lab=mid}
N 880 140 880 170 {lab=mid}
N 1020 140 1020 170 {lab=mid}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 440 200 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 580 200 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 860 200 0 0 {name=Q3E model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q3F model=npn13G2 spiceprefix=X Nx=10}
N 320 200 370 200 {lab=VSS}
C {lab_pin.sym} 370 200 0 1 {name=l6 lab=VSS}
N 460 200 510 200 {lab=VSS}
C {lab_pin.sym} 510 200 0 1 {name=l7 lab=VSS}
N 600 200 650 200 {lab=VSS}
C {lab_pin.sym} 650 200 0 1 {name=l8 lab=VSS}
N 740 200 790 200 {lab=VSS}
C {lab_pin.sym} 790 200 0 1 {name=l9 lab=VSS}
N 880 200 930 200 {lab=VSS}
C {lab_pin.sym} 930 200 0 1 {name=l12 lab=VSS}
N 1020 200 1070 200 {lab=VSS}
C {lab_pin.sym} 1070 200 0 1 {name=l13 lab=VSS}
N 320 230 320 260 {lab=emitter}
N 460 230 460 260 {lab=emitter}
N 600 230 600 260 {lab=emitter}
N 740 230 740 260 {lab=emitter}
N 880 230 880 260 {lab=emitter}
N 1020 230 1020 260 {lab=emitter}
N 280 200 280 290 {lab=base}
N 420 200 420 290 {lab=base}
N 560 200 560 290 {lab=base}
N 700 200 700 290 {lab=base}
N 840 200 840 290 {lab=base}
N 980 200 980 290 {lab=base}
T {Q3: 6 x Nx = 10 at 3.0 mA, emitter area
60 times the reference device in lna_bias.
1.5 times the current of four devices
raises HG IIP3 by about 1.3 dB} 300 320 0 0 0.15 0.15 {}

N 320 260 1120 260 {lab=emitter}
C {lab_wire.sym} 800 260 0 0 {name=l10 lab=emitter}
N 1120 260 1120 300 {lab=emitter}
C {sg13g2_pr/rsil.sym} 1120 330 0 0 {name=RE w=4e-6 l=10.17e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1120 360 1120 440 {lab=VSS}
T {20 ohm degeneration: sets stage-2 gain,
and with it the gain step, against beta
and temperature. 23 ohm raised IIP3 by
0.6 dB but left the step 14.8 dB at slow} 980 460 0 0 0.15 0.15 {}

N 1200 140 1200 240 {lab=mid}
C {sg13g2_pr/rhigh.sym} 1200 270 0 0 {name=RBLEED w=0.5e-6 l=30.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1200 300 1200 440 {lab=VSS}
T {90 kohm bleed, about 12 uA: Q4 stays on
when Q3 is off in low gain} 1180 540 0 0 0.15 0.15 {}

N 1300 140 1300 240 {lab=mid}
C {sg13g2_pr/cap_cmim.sym} 1300 270 0 0 {name=CMID model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
N 1300 300 1300 440 {lab=VSS}
T {0.5 pF on the cascode node: in low gain Q4 carries only the bleed,
and the tank swing coupled through Q3's Cbc would pump this node up
(1.6 V Vce on Q3 at -15 dBm without it). It costs 0.1 dB in high gain.} 1320 330 0 0 0.15 0.15 {}

N -200 290 70 290 {lab=IN}
C {sg13g2_pr/cap_cmim.sym} 100 290 3 0 {name=CIN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1.0 pF coupling: a few times
Q3's input capacitance} -150 310 0 0 0.15 0.15 {}
N 130 290 980 290 {lab=base}
C {lab_wire.sym} 250 290 0 0 {name=l11 lab=base}

N -200 150 200 150 {lab=VB}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=RB w=0.5e-6 l=14.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 210 200 290 {lab=base}
T {7.5 kohm base feed, replicated
60 times in lna_bias} 30 190 0 0 0.15 0.15 {}
