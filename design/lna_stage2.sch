v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_stage2: npn13G2 cascode with an rsil load} 0 -420 0 0 0.4 0.4 {}
T {In low gain VB is pulled to VSS, so Q3 is off and the bleed alone holds Q4's emitter.} 0 -380 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=VB}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VCAS}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=base}
T {1.0 pF coupling: a few times Q3's input capacitance} 160 50 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5e-6 l=14.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=VB}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=base}
T {7.5 kohm base feed, replicated 40 times in lna_bias} 360 50 0 0 0.15 0.15 {}

C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=base}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=emitter}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 350 200 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 170 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 330 200 0 0 {name=l10 lab=base}
C {lab_pin.sym} 370 230 0 1 {name=l11 lab=emitter}
C {lab_pin.sym} 370 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=base}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=emitter}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 650 200 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 670 170 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 630 200 0 0 {name=l18 lab=base}
C {lab_pin.sym} 670 230 0 1 {name=l19 lab=emitter}
C {lab_pin.sym} 670 200 0 1 {name=l20 lab=VSS}
T {Q3: 4 x Nx = 10 at 2.0 mA, emitter area 40 times the reference device in lna_bias} 160 250 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 850 200 0 0 {name=RE w=4e-6 l=10.17e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 170 0 1 {name=l21 lab=emitter}
C {lab_pin.sym} 850 230 0 1 {name=l22 lab=VSS}
T {20 ohm degeneration: sets stage-2 gain, and with it the gain step, against beta and temperature} 810 250 0 0 0.15 0.15 {}

C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 370 0 1 {name=l23 lab=collector}
C {lab_pin.sym} 180 400 0 0 {name=l24 lab=VCAS}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=mid}
C {lab_pin.sym} 220 400 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 350 400 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 370 0 1 {name=l27 lab=collector}
C {lab_pin.sym} 330 400 0 0 {name=l28 lab=VCAS}
C {lab_pin.sym} 370 430 0 1 {name=l29 lab=mid}
C {lab_pin.sym} 370 400 0 1 {name=l30 lab=VSS}
T {Q4: 2 x Nx = 10, the cascode} 160 450 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 550 400 0 0 {name=CCAS model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 370 0 1 {name=l31 lab=VCAS}
C {lab_pin.sym} 550 430 0 1 {name=l32 lab=VSS}
T {2 pF: the cascode base is an RF ground} 510 450 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 750 400 0 0 {name=RBLEED w=0.5e-6 l=30.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 370 0 1 {name=l33 lab=mid}
C {lab_pin.sym} 750 430 0 1 {name=l34 lab=VSS}
T {90 kohm bleed, about 12 uA: Q4 stays on when Q3 is off in low gain} 710 450 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=RL w=2e-6 l=27.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 200 630 0 1 {name=l36 lab=collector}
T {100 ohm load: 0.2 V drop at 2 mA, output near 33 ohm with the 50 ohm load} 160 650 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=COUT model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l37 lab=collector}
C {lab_pin.sym} 400 630 0 1 {name=l38 lab=OUT}
T {3 pF output DC block: 22 ohm at 2.44 GHz} 360 650 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CMID model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l39 lab=mid}
C {lab_pin.sym} 600 630 0 1 {name=l40 lab=VSS}
T {0.5 pF on the cascode node: in low gain Q4 carries only the bleed, and the tank swing coupled through Q3's Cbc would pump this node up (1.6 V Vce on Q3 at -15 dBm without it). It costs 0.1 dB in high gain.} 560 650 0 0 0.15 0.15 {}
