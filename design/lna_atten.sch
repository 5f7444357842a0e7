v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_atten: switched rsil pi that bypasses stage 2, and the stage-2 output switch} -240 -420 0 0 0.4 0.4 {}
T {Every switch channel sits at the HOLD level, a third of BYP_ON, so the low-gain swing never forward-biases a junction. In high gain HOLD falls to 0 V and MS2 gets the full gate drive.} -240 -370 0 0 0.2 0.2 {}
T {The sg13_hv subcircuits compute as, ad, ps and pd from w and ng when none are given.} -240 -345 0 0 0.2 0.2 {}
C {iopin.sym} -240 0 0 1 {name=p1 lab=IN}
C {iopin.sym} -240 -100 0 1 {name=p6 lab=S2}
C {iopin.sym} 1960 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -240 -200 0 1 {name=p3 lab=BYP_ON}
C {iopin.sym} -240 -160 0 1 {name=p4 lab=BYP_ONB}
C {iopin.sym} -240 240 0 1 {name=p5 lab=VSS}

N -240 240 1700 240 {lab=VSS}

N -240 -200 1460 -200 {lab=BYP_ON}
N 300 -200 300 -40 {lab=BYP_ON}
N 1460 -200 1460 -40 {lab=BYP_ON}

C {lab_pin.sym} -120 40 0 0 {name=l7 lab=BYP_ON}
C {sg13g2_pr/rppd.sym} -120 70 0 0 {name=RTOP w=0.5e-6 l=25.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -120 100 -120 160 {lab=HOLD}
C {sg13g2_pr/rppd.sym} -120 190 0 0 {name=RBOT w=0.5e-6 l=12.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -120 220 -120 240 {lab=VSS}
T {13.3k over 6.7k: HOLD is BYP_ON / 3,
0.83 V in low gain, 0 V in high gain} -600 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -40 190 0 0 {name=CHOLD model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
N -40 220 -40 240 {lab=VSS}
T {10 pF: HOLD is the RF
return of the pi shunts} -60 250 0 0 0.15 0.15 {}
N -120 160 -40 160 {lab=HOLD}
N -40 160 1700 160 {lab=HOLD}
C {lab_wire.sym} 20 160 0 0 {name=l8 lab=HOLD}

N -240 0 -30 0 {lab=IN}
C {sg13g2_pr/cap_cmim.sym} 0 0 3 0 {name=CIN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF: 33 ohm at 2.44 GHz,
small against the path} -60 -70 0 0 0.15 0.15 {}
N 30 0 270 0 {lab=inner}
N -190 0 -190 20 {lab=IN}
C {sg13g2_pr/cap_cmim.sym} -190 50 0 0 {name=CPULL model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF: 33 ohm at 2.44 GHz
against RPULL's 345 ohm,
and the pull draws no DC} -150 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} -190 110 0 0 {name=RPULL w=1e-6 l=48e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -210 170 0 0 {name=MPULL l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N -260 170 -230 170 {lab=gatep}
C {lab_wire.sym} -250 170 0 0 {name=l18 lab=gatep}
C {sg13g2_pr/rppd.sym} -290 170 1 0 {name=RGATEP w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 170 0 0 {name=l16 lab=BYP_ON}
T {20 kohm gate feed} -360 195 0 0 0.15 0.15 {}
C {lab_pin.sym} -190 170 0 1 {name=l17 lab=VSS}
N -190 200 -190 240 {lab=VSS}
T {Tank pull, about 400 ohm at RF to VSS in
low gain: it de-Qs the tank, so that Q2 and
stage 2 see less swing under a blocker} -620 20 0 0 0.15 0.15 {}

C {lab_wire.sym} 220 0 0 0 {name=l1 lab=inner}

N 100 0 100 30 {lab=inner}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=RHOLDIN w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 100 90 100 160 {lab=HOLD}
T {20 kohm: holds the
switch at HOLD} 115 100 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 3 1 {name=MSIN l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 300 0 300 240 {lab=VSS}
T {80 um series switch: wider adds off
capacitance on the tank and gains
little low-gain S21} 320 -150 0 0 0.15 0.15 {}

N 330 0 830 0 {lab=pi_in}
C {lab_wire.sym} 780 0 0 0 {name=l2 lab=pi_in}

N 540 0 540 50 {lab=pi_in}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 80 0 0 {name=MSHIN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 80 0 0 {name=l3 lab=BYP_ONB}
N 460 80 500 80 {lab=BYP_ONB}
C {lab_pin.sym} 540 80 0 1 {name=l9 lab=VSS}
N 540 110 540 160 {lab=HOLD}
T {20 um shunt: grounds what
leaks through the off switch
in high gain} 575 180 0 0 0.15 0.15 {}

N 700 0 700 30 {lab=pi_in}
C {sg13g2_pr/rsil.sym} 700 60 0 0 {name=RSHIN w=1e-6 l=40e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 700 90 700 160 {lab=HOLD}
T {pi shunt, about 290 ohm:
with the series arm it sets
the gain step} 715 80 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 860 0 3 0 {name=RSER w=2e-6 l=3e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {pi series arm,
about 15 ohm} 820 -90 0 0 0.15 0.15 {}

N 890 0 1430 0 {lab=pi_out}
C {lab_wire.sym} 950 0 0 0 {name=l4 lab=pi_out}

N 1000 0 1000 30 {lab=pi_out}
C {sg13g2_pr/rsil.sym} 1000 60 0 0 {name=RSHOUT w=1e-6 l=30e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1000 90 1000 160 {lab=HOLD}
T {pi shunt, about 220 ohm} 1015 80 0 0 0.15 0.15 {}

N 1280 0 1280 50 {lab=pi_out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 80 0 0 {name=MSHOUT l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 80 0 0 {name=l5 lab=BYP_ONB}
N 1200 80 1240 80 {lab=BYP_ONB}
C {lab_pin.sym} 1280 80 0 1 {name=l10 lab=VSS}
N 1280 110 1280 160 {lab=HOLD}
T {20 um output shunt} 1315 180 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -20 1 0 {name=MSOUT l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 0 1460 240 {lab=VSS}
T {80 um series switch
at the output} 1480 -190 0 0 0.15 0.15 {}

N -240 -100 1760 -100 {lab=S2}
N 1670 -100 1670 -90 {lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 -60 0 0 {name=MS2 l=0.45u w=240u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -60 0 1 {name=l11 lab=VSS}
N 1670 -30 1670 0 {lab=outer}
N 1610 -60 1630 -60 {lab=gate2}
C {lab_wire.sym} 1620 -60 0 0 {name=l14 lab=gate2}
C {sg13g2_pr/rppd.sym} 1580 -60 1 0 {name=RGATE2 w=0.5e-6 l=9.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 -60 0 0 {name=l12 lab=BYP_ONB}
T {240 um stage-2 switch, open in low gain
so the off cascode sees no output swing.
Wider costs more in its junction capacitance
than it saves in Ron.} 1700 -300 0 0 0.15 0.15 {}
T {5 kohm gate feed: the gate follows the channel
at RF, and MS2 closes within about 2 ns of BYP_ONB,
before MTERM lets go of stage 2} 1400 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 -70 0 0 {name=RHOLDS2 w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -40 0 0 {name=l13 lab=HOLD}
T {20 kohm hold} 1775 -80 0 0 0.15 0.15 {}

N 1760 -100 1940 -100 {lab=S2}
C {sg13g2_pr/rsil.sym} 1970 -100 1 0 {name=RTERM w=2e-6 l=7e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 2000 -100 2040 -100 {lab=term}
C {lab_wire.sym} 2020 -100 0 0 {name=l19 lab=term}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -70 0 0 {name=MTERM l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -70 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 2040 -40 0 1 {name=l21 lab=HOLD}
N 1970 -70 2000 -70 {lab=gatet}
C {lab_wire.sym} 1990 -70 0 0 {name=l23 lab=gatet}
C {sg13g2_pr/rppd.sym} 1940 -70 1 0 {name=RGATET w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1910 -70 0 0 {name=l22 lab=BYP_ON}
T {Stage-2 termination, on while MS2 is open:
30 ohm and a 40 um switch, about 100 ohm
to the RF return at tt, so that with both
enables high stage 2 swings no more than
in high gain and Q4 stays within 1.5 V
under a blocker} 2080 -210 0 0 0.15 0.15 {}
T {20 kohm gate feed} 1870 -30 0 0 0.15 0.15 {}

N 1490 0 1810 0 {lab=outer}
C {lab_wire.sym} 1550 0 0 0 {name=l6 lab=outer}

N 1600 0 1600 30 {lab=outer}
C {sg13g2_pr/rppd.sym} 1600 60 0 0 {name=RHOLDOUT w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 90 1600 160 {lab=HOLD}
T {20 kohm hold} 1615 100 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 1840 0 3 0 {name=COUT model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 1870 0 1960 0 {lab=OUT}
T {8 pF output coupling,
shared by both paths} 1800 20 0 0 0.15 0.15 {}
