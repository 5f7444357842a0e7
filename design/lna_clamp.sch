v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/draw_lna_clamp.py from its own lists; edit the script and run it again.} -400 -640 0 0 0.2 0.2 {}
T {Rail clamp, RC triggered} -300 -460 0 0 0.6 0.6 {}
T {The sg13_hv subcircuits compute as, ad, ps and pd from w and ng when none are given, so none are set here.} -300 -380 0 0 0.3 0.3 {}
T {M1 and M2 trip at 0.86 V with VDD at 2.5 V in a DC sweep at tt, about VDD/3. A trip at VDD/4 would sit at the threshold of M2.} -300 -350 0 0 0.3 0.3 {}
T {The clamp alone, held at 0.5 A, turned off after 0.5 us (fast) to 0.8 us (cold), well beyond the 100 ns pulse.} -300 -320 0 0 0.3 0.3 {}
T {The clamp_ramp bench reads 4.6 to 6.6 uA over the four corners, mostly the charging current of C1, M2 and M3.} -300 -290 0 0 0.3 0.3 {}
C {iopin.sym} -280 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -280 -110 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=175e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=trigger}
T {90 kohm with C1 and the gate of M2 gives tau = 1.0 us at tt (ramp lag)} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=67e-6 l=67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=trigger}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=VSS}
T {6.7 pF, since M2 adds about 3.5 pF once it conducts} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=trigger}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=gate}
T {500 um to charge the gate of M3 within a few ns} 700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M2 l=0.45u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l9 lab=trigger}
C {lab_pin.sym} 620 170 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 620 200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l12 lab=VSS}
T {4 times M1 to hold the gate low while the supply ramps} 700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=M3 l=0.45u w=1000u ng=100 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 420 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 620 390 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l16 lab=VSS}
T {12 mm in 1200 fingers of 10 um for 1.28 V at 0.5 A at slow (clamp alone)} 700 410 0 0 0.2 0.2 {}
