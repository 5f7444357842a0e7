v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_atten: switched rsil pi that bypasses stage 2} -240 -380 0 0 0.4 0.4 {}
T {The switch channels sit at 0 V DC through the shunt resistors and RHOLD, so BYP_ON at VDD gives the full gate drive.} -240 -330 0 0 0.2 0.2 {}
T {The sg13_hv subcircuits compute as, ad, ps and pd from w and ng when none are given.} -240 -305 0 0 0.2 0.2 {}
C {iopin.sym} -240 0 0 1 {name=p1 lab=IN}
C {iopin.sym} 1880 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -240 -200 0 1 {name=p3 lab=BYP_ON}
C {iopin.sym} -240 -160 0 1 {name=p4 lab=BYP_ONB}
C {iopin.sym} -240 240 0 1 {name=p5 lab=VSS}

N -240 240 1600 240 {lab=VSS}

N -240 -200 1460 -200 {lab=BYP_ON}
N 300 -200 300 -40 {lab=BYP_ON}
N 1460 -200 1460 -40 {lab=BYP_ON}

N -240 0 -30 0 {lab=IN}
C {sg13g2_pr/cap_cmim.sym} 0 0 3 0 {name=CIN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF: 33 ohm at 2.44 GHz,
small against the path} -220 20 0 0 0.15 0.15 {}
N 30 0 270 0 {lab=inner}
C {lab_wire.sym} 220 0 0 0 {name=l1 lab=inner}

N 100 0 100 30 {lab=inner}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=RHOLDIN w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 100 90 100 240 {lab=VSS}
T {20 kohm: holds the switch
at 0 V DC when it is off} 115 150 0 0 0.15 0.15 {}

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
N 540 110 540 240 {lab=VSS}
N 540 80 540 110 {lab=VSS}
T {20 um shunt: grounds what
leaks through the off switch
in high gain} 575 150 0 0 0.15 0.15 {}

N 700 0 700 30 {lab=pi_in}
C {sg13g2_pr/rsil.sym} 700 60 0 0 {name=RSHIN w=0.5e-6 l=290e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 700 90 700 240 {lab=VSS}
T {pi shunt, about 4 kohm: light,
since the tank loading sets
most of the low-gain loss} 715 150 0 0 0.15 0.15 {}

C {sg13g2_pr/rsil.sym} 860 0 3 0 {name=RSER w=2e-6 l=4.0e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {pi series arm,
trims the gain step} 820 -90 0 0 0.15 0.15 {}

N 890 0 1430 0 {lab=pi_out}
C {lab_wire.sym} 950 0 0 0 {name=l4 lab=pi_out}

N 1000 0 1000 30 {lab=pi_out}
C {sg13g2_pr/rsil.sym} 1000 60 0 0 {name=RSHOUT w=0.5e-6 l=290e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1000 90 1000 240 {lab=VSS}
T {pi shunt, about 4 kohm} 1015 150 0 0 0.15 0.15 {}

N 1280 0 1280 50 {lab=pi_out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 80 0 0 {name=MSHOUT l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 80 0 0 {name=l5 lab=BYP_ONB}
N 1200 80 1240 80 {lab=BYP_ONB}
N 1280 110 1280 240 {lab=VSS}
N 1280 80 1280 110 {lab=VSS}
T {20 um output shunt} 1315 150 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -20 1 0 {name=MSOUT l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 0 1460 240 {lab=VSS}
T {80 um series switch
at the output} 1480 -150 0 0 0.15 0.15 {}

N 1490 0 1710 0 {lab=outer}
C {lab_wire.sym} 1550 0 0 0 {name=l6 lab=outer}

N 1600 0 1600 30 {lab=outer}
C {sg13g2_pr/rppd.sym} 1600 60 0 0 {name=RHOLDOUT w=0.5e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 90 1600 240 {lab=VSS}
T {20 kohm DC hold} 1615 150 0 0 0.15 0.15 {}

C {sg13g2_pr/cap_cmim.sym} 1740 0 3 0 {name=COUT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1770 0 1880 0 {lab=OUT}
T {2 pF output coupling} 1780 20 0 0 0.15 0.15 {}
