v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_atten: switched rsil pi that bypasses stage 2} 0 -420 0 0 0.4 0.4 {}
T {The switch channels sit at 0 V DC through the shunt resistors and RHOLD, so BYP_ON at VDD gives the full gate drive.} 0 -380 0 0 0.2 0.2 {}
T {The sg13_hv subcircuits compute as, ad, ps and pd from w and ng when none are given.} 0 -355 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=BYP_ON}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=BYP_ONB}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CIN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=inner}
T {2 pF: 33 ohm at 2.44 GHz, small against the path} 160 50 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RHOLDIN w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=inner}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=VSS}
T {20 kohm: holds the switch at 0 V DC when it is off} 360 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSIN l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=inner}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=BYP_ON}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=pi_in}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {80 um series switch: wider adds off capacitance on the tank and gains little low-gain S21} 560 50 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSHIN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=pi_in}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=BYP_ONB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {20 um shunt: grounds what leaks through the off switch in high gain} 760 50 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 200 200 0 0 {name=RSHIN w=0.5e-6 l=290e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l13 lab=pi_in}
C {lab_pin.sym} 200 230 0 1 {name=l14 lab=VSS}
T {pi shunt, about 4 kohm: light, since the tank loading sets most of the low-gain loss} 160 250 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 400 200 0 0 {name=RSER w=2e-6 l=4.0e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l15 lab=pi_in}
C {lab_pin.sym} 400 230 0 1 {name=l16 lab=pi_out}
T {pi series arm, trims the gain step} 360 250 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 600 200 0 0 {name=RSHOUT w=0.5e-6 l=290e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l17 lab=pi_out}
C {lab_pin.sym} 600 230 0 1 {name=l18 lab=VSS}
T {pi shunt, about 4 kohm} 560 250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MSOUT l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=outer}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=BYP_ON}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=pi_out}
C {lab_pin.sym} 820 200 0 1 {name=l22 lab=VSS}
T {80 um series switch at the output} 760 250 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MSHOUT l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l23 lab=pi_out}
C {lab_pin.sym} 980 200 0 0 {name=l24 lab=BYP_ONB}
C {lab_pin.sym} 1020 230 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l26 lab=VSS}
T {20 um output shunt} 960 250 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RHOLDOUT w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l27 lab=outer}
C {lab_pin.sym} 200 430 0 1 {name=l28 lab=VSS}
T {20 kohm DC hold} 160 450 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=COUT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l29 lab=outer}
C {lab_pin.sym} 400 430 0 1 {name=l30 lab=OUT}
T {2 pF output coupling} 360 450 0 0 0.15 0.15 {}
