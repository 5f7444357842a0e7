v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_stage1: npn13G2 cascode, inductive emitter degeneration} 0 -420 0 0 0.4 0.4 {}
T {Q1 runs at 50 uA per Nx, well inside the model's 3 mA per Nx, so rb is low (about 2.5 ohm) and C_pi large enough to tune with Lb.} 0 -380 0 0 0.2 0.2 {}
T {Le (about 0.37 nH) sits outside, between E and VSS. L1 sits outside, between FEED and OUT.} 0 -355 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=E}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=FEED}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VB}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=VCAS}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p8 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CDC model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=base}
T {0.70 pF DC block: the pulse's base current C x dV/dt stays near 1.5 mA} 160 50 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5e-6 l=14.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=VB}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=base}
T {7.5 kohm: its noise current is small against the 40 ohm source loop} 360 50 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CEX model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=base}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=E}
T {1.0 pF across Vbe: adds to C_pi so that Lb near 10 nH tunes the input, and takes most of the pulse current} 560 50 0 0 0.15 0.15 {}

C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 180 200 0 0 {name=l8 lab=base}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=E}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 350 200 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 170 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 330 200 0 0 {name=l12 lab=base}
C {lab_pin.sym} 370 230 0 1 {name=l13 lab=E}
C {lab_pin.sym} 370 200 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 170 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 480 200 0 0 {name=l16 lab=base}
C {lab_pin.sym} 520 230 0 1 {name=l17 lab=E}
C {lab_pin.sym} 520 200 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 650 200 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 670 170 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 630 200 0 0 {name=l20 lab=base}
C {lab_pin.sym} 670 230 0 1 {name=l21 lab=E}
C {lab_pin.sym} 670 200 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=mid}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=base}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=E}
C {lab_pin.sym} 820 200 0 1 {name=l26 lab=VSS}
T {Q1: 5 x Nx = 10 at 2.5 mA, emitter area 50 times the reference device in lna_bias} 160 250 0 0 0.15 0.15 {}

C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 1 {name=l27 lab=E}
C {lab_pin.sym} 980 200 0 0 {name=l28 lab=E}
C {lab_pin.sym} 1020 230 0 1 {name=l29 lab=base}
C {lab_pin.sym} 1020 200 0 1 {name=l30 lab=VSS}
T {Clamp diode, anode at E: holds Q1's reverse Vbe near one diode drop under the ND pulse. Nx = 1 keeps its capacitance small.} 960 250 0 0 0.15 0.15 {}

C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 370 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 180 400 0 0 {name=l32 lab=VCAS}
C {lab_pin.sym} 220 430 0 1 {name=l33 lab=mid}
C {lab_pin.sym} 220 400 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 350 400 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 370 370 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 330 400 0 0 {name=l36 lab=VCAS}
C {lab_pin.sym} 370 430 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 370 400 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 370 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 480 400 0 0 {name=l40 lab=VCAS}
C {lab_pin.sym} 520 430 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 520 400 0 1 {name=l42 lab=VSS}
T {Q2: 3 x Nx = 10, smaller than Q1 to keep the mid-node capacitance low} 160 450 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CCAS model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l43 lab=VCAS}
C {lab_pin.sym} 700 430 0 1 {name=l44 lab=VSS}
T {2 pF: the cascode base is an RF ground} 660 450 0 0 0.15 0.15 {}

C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=RBLEED w=0.5e-6 l=30.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 900 430 0 1 {name=l46 lab=VSS}
T {90 kohm bleed, about 12 uA: keeps Q2 conducting and both Vce defined with no bias current} 860 450 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=RDROP w=2e-6 l=55.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 200 630 0 1 {name=l48 lab=FEED}
T {200 ohm drop: 0.5 V at 2.5 mA leaves Q2 room for the largest low-gain input} 160 650 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CFEED model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=FEED}
C {lab_pin.sym} 400 630 0 1 {name=l50 lab=VSS}
T {5 pF: decouples the tank's supply end} 360 650 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 600 600 0 0 {name=RPAR w=0.5e-6 l=20.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 600 630 0 1 {name=l52 lab=FEED}
T {300 ohm across L1: loaded Q near 3, so the corners detune the gain little} 560 650 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CTANK model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 800 630 0 1 {name=l54 lab=FEED}
T {0.70 pF tank capacitor: with the device and stage-2 loading it tunes 4 nH to 2.44 GHz} 760 650 0 0 0.15 0.15 {}
