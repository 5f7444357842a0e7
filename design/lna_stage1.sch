v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_stage1: npn13G2 cascode, inductive emitter degeneration} -200 -540 0 0 0.4 0.4 {}
T {Q1 runs at about 50 uA per Nx, well inside the model's 3 mA per Nx, so rb is low (about 1.6 ohm) and C_pi large enough to tune with Lb.} -200 -490 0 0 0.2 0.2 {}
T {Le (0.38 nH in all, drawn emitter loop included) sits outside, between E and VSS. L1 sits outside, between FEED and OUT.} -200 -465 0 0 0.2 0.2 {}
C {iopin.sym} -200 300 0 1 {name=p1 lab=IN}
C {iopin.sym} 1500 -20 0 0 {name=p2 lab=OUT}
C {iopin.sym} 1500 240 0 0 {name=p3 lab=E}
C {iopin.sym} 1500 -220 0 0 {name=p4 lab=FEED}
C {iopin.sym} -200 190 0 1 {name=p5 lab=VB}
C {iopin.sym} -200 -80 0 1 {name=p6 lab=VCAS}
C {iopin.sym} -200 -360 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 440 0 1 {name=p8 lab=VSS}

N -200 -360 700 -360 {lab=VDD}
N -200 440 1380 440 {lab=VSS}

N 700 -360 700 -320 {lab=VDD}
C {sg13g2_pr/rsil.sym} 700 -290 0 0 {name=RDROP w=2e-6 l=34.77e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {125 ohm drop: 0.5 V at 3.8 mA leaves Q2
room for the largest low-gain input} 440 -310 0 0 0.15 0.15 {}
N 700 -260 700 -220 {lab=FEED}
N 700 -220 1500 -220 {lab=FEED}

N 820 -220 820 -190 {lab=FEED}
C {sg13g2_pr/cap_cmim.sym} 820 -160 0 0 {name=CFEED model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
N 820 -130 820 -100 {lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l1 lab=VSS}
T {5 pF: decouples the
tank's supply end} 835 -105 0 0 0.15 0.15 {}

N 1000 -220 1000 -180 {lab=FEED}
C {sg13g2_pr/rsil.sym} 1000 -150 2 1 {name=RPAR w=0.5e-6 l=9.07e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1000 -120 1000 -20 {lab=OUT}
T {140 ohm across L1: loaded Q
near 1.5, so the corners detune
the gain little. It takes stage-1
gain back to hold HG IIP3} 1015 -95 0 0 0.15 0.15 {}

N 1200 -220 1200 -180 {lab=FEED}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 2 1 {name=CTANK model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
N 1200 -120 1200 -20 {lab=OUT}
T {0.70 pF tank capacitor: with the
device and stage-2 loading it
tunes 4 nH to 2.44 GHz} 1215 -95 0 0 0.15 0.15 {}

N 320 -20 1500 -20 {lab=OUT}

N -200 -80 560 -80 {lab=VCAS}
C {sg13g2_pr/cap_cmim.sym} 60 -50 0 0 {name=CCAS model=cap_cmim w=36.5e-6 l=73e-6 m=1 spiceprefix=X}
N 60 -20 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l2 lab=VSS}
T {4 pF: the cascode base is an RF
ground. Under a -5 dBm blocker Q2's
base draws mA pulses, and with 2 pF
VCAS ripple took Q1 to 1.50 V at fast} -180 -40 0 0 0.15 0.15 {}

N 280 -80 280 40 {lab=VCAS}
N 420 -80 420 40 {lab=VCAS}
N 560 -80 560 40 {lab=VCAS}
N 320 -20 320 10 {lab=OUT}
N 460 -20 460 10 {lab=OUT}
N 600 -20 600 10 {lab=OUT}
C {sg13g2_pr/npn13G2.sym} 300 40 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 440 40 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 580 40 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=10}
N 320 40 370 40 {lab=VSS}
C {lab_pin.sym} 370 40 0 1 {name=l3 lab=VSS}
N 460 40 510 40 {lab=VSS}
C {lab_pin.sym} 510 40 0 1 {name=l4 lab=VSS}
N 600 40 650 40 {lab=VSS}
C {lab_pin.sym} 650 40 0 1 {name=l5 lab=VSS}
T {Q2: 3 x Nx = 10, smaller than Q1 to
keep the mid-node capacitance low} 720 30 0 0 0.15 0.15 {}
N 320 70 320 120 {lab=mid}
N 460 70 460 120 {lab=mid}
N 600 70 600 120 {lab=mid}

N 320 120 1380 120 {lab=mid}
C {lab_wire.sym} 1160 120 0 0 {name=l6 lab=mid}

N 320 120 320 150 {lab=mid}
N 460 120 460 150 {lab=mid}
N 600 120 600 150 {lab=mid}
N 740 120 740 150 {lab=mid}
N 880 120 880 150 {lab=mid}
N 1020 120 1020 150 {lab=mid}
N 1160 120 1160 150 {lab=mid}
N 1300 120 1300 150 {lab=mid}
C {sg13g2_pr/npn13G2.sym} 300 180 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 440 180 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 580 180 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 720 180 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 860 180 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1000 180 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1140 180 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1280 180 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=10}
N 320 180 370 180 {lab=VSS}
C {lab_pin.sym} 370 180 0 1 {name=l7 lab=VSS}
N 460 180 510 180 {lab=VSS}
C {lab_pin.sym} 510 180 0 1 {name=l8 lab=VSS}
N 600 180 650 180 {lab=VSS}
C {lab_pin.sym} 650 180 0 1 {name=l9 lab=VSS}
N 740 180 790 180 {lab=VSS}
C {lab_pin.sym} 790 180 0 1 {name=l10 lab=VSS}
N 880 180 930 180 {lab=VSS}
C {lab_pin.sym} 930 180 0 1 {name=l11 lab=VSS}
N 1020 180 1070 180 {lab=VSS}
C {lab_pin.sym} 1070 180 0 1 {name=l14 lab=VSS}
N 1160 180 1210 180 {lab=VSS}
C {lab_pin.sym} 1210 180 0 1 {name=l15 lab=VSS}
N 1300 180 1350 180 {lab=VSS}
C {lab_pin.sym} 1350 180 0 1 {name=l16 lab=VSS}
N 320 210 320 240 {lab=E}
N 460 210 460 240 {lab=E}
N 600 210 600 240 {lab=E}
N 740 210 740 240 {lab=E}
N 880 210 880 240 {lab=E}
N 1020 210 1020 240 {lab=E}
N 1160 210 1160 240 {lab=E}
N 1300 210 1300 240 {lab=E}
N 280 180 280 300 {lab=base}
N 420 180 420 300 {lab=base}
N 560 180 560 300 {lab=base}
N 700 180 700 300 {lab=base}
N 840 180 840 300 {lab=base}
N 980 180 980 300 {lab=base}
N 1120 180 1120 300 {lab=base}
N 1260 180 1260 300 {lab=base}
T {Q1: 8 x Nx = 10 at 3.8 mA, emitter area
80 times the reference device in lna_bias.
Eight devices instead of five, at the same
current density, give 1.6 times the gm, which
lowers the input-referred collector shot
noise, for about 3 mW more in HG} 300 320 0 0 0.15 0.15 {}

N 320 240 1500 240 {lab=E}

N 1420 240 1420 270 {lab=E}
C {sg13g2_pr/npn13G2.sym} 1440 270 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
N 1460 270 1510 270 {lab=VSS}
C {lab_pin.sym} 1510 270 0 1 {name=l12 lab=VSS}
T {Clamp diode, anode at E: holds Q1's
reverse Vbe near one diode drop under
the ND pulse. Nx = 1 keeps its
capacitance small.} 1540 300 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 1180 270 2 1 {name=CEX model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X}
T {0.75 pF across Vbe: with the eight
devices' C_pi it lets Lb near 9.8 nH
tune the input. More CEX lowers the
stage's fT and costs NF (1.3 pF:
+0.6 dB at tt)} 1130 320 0 0 0.15 0.15 {}

N 1380 120 1380 150 {lab=mid}
C {sg13g2_pr/rhigh.sym} 1380 180 0 0 {name=RBLEED w=0.5e-6 l=30.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1380 210 1380 440 {lab=VSS}
T {90 kohm bleed, about 12 uA:
keeps Q2 conducting and both
Vce defined with no bias current} 1395 300 0 0 0.15 0.15 {}

N -200 300 30 300 {lab=IN}
C {sg13g2_pr/cap_cmim.sym} 60 300 3 0 {name=CDC model=cap_cmim w=22.0e-6 l=22.0e-6 m=1 spiceprefix=X}
T {0.73 pF DC block, sized from the PS
pulse's base current C x dV/dt: 1.66 mA
at slow with 0.78 pF, over the 1.6 mA aim} -180 320 0 0 0.15 0.15 {}
N 90 300 1180 300 {lab=base}
N 1180 300 1460 300 {lab=base}
C {lab_wire.sym} 240 300 0 0 {name=l13 lab=base}

N -200 190 180 190 {lab=VB}
C {sg13g2_pr/rppd.sym} 180 220 0 0 {name=RB w=0.5e-6 l=14.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 180 250 180 300 {lab=base}
T {7.5 kohm: its noise current is small
against the 40 ohm source loop} -20 210 0 0 0.15 0.15 {}
