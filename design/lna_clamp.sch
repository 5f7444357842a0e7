v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Rail clamp, RC triggered} -300 -660 0 0 0.6 0.6 {}
T {The sg13_hv subcircuits compute as, ad, ps and pd from w and ng when none are given, so none are set here.} -300 -580 0 0 0.3 0.3 {}
T {M1 and M2 trip at 0.86 V with VDD at 2.5 V in a DC sweep at tt, about VDD/3. A trip at VDD/4 would sit at the threshold of M2.} -300 -550 0 0 0.3 0.3 {}
T {The clamp alone, held at 0.5 A, turned off after 0.5 us (fast) to 0.8 us (cold), well beyond the 100 ns pulse.} -300 -520 0 0 0.3 0.3 {}
T {The clamp_ramp bench reads 4.6 to 6.6 uA over the four corners, mostly the charging current of C1, M2 and M3.} -300 -490 0 0 0.3 0.3 {}
C {iopin.sym} -300 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 420 0 1 {name=p2 lab=VSS}
N -300 -320 520 -320 {lab=VDD}
N -300 420 520 420 {lab=VSS}
T {RC timer} -40 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R1 w=0.5e-6 l=175e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -320 0 -190 {lab=VDD}
N 0 -130 0 220 {lab=trigger}
T {90 kohm with C1 and the
gate of M2 gives tau =
1.0 us at tt (ramp lag)} -30 -180 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1 model=cap_cmim w=67e-6 l=67e-6 m=1 spiceprefix=X}
N 0 280 0 420 {lab=VSS}
T {6.7 pF, since M2 adds
about 3.5 pF once it
conducts} -30 230 0 1 0.2 0.2 {}
N 0 40 140 40 {lab=trigger}
C {lab_wire.sym} 80 40 0 0 {name=l1 lab=trigger}
T {Trigger inverter} 160 -280 0 0 0.3 0.3 {}
N 140 -80 180 -80 {lab=trigger}
N 140 -80 140 160 {lab=trigger}
N 140 160 180 160 {lab=trigger}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=M1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -320 220 -110 {lab=VDD}
N 220 -110 220 -80 {lab=VDD}
T {500 um to charge the
gate of M3 within a
few ns} 310 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=M2 l=0.45u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 160 220 190 {lab=VSS}
N 220 190 220 420 {lab=VSS}
T {4 times M1 to hold the
gate low while the
supply ramps} 310 160 0 0 0.2 0.2 {}
N 220 -50 220 130 {lab=gate}
N 220 40 460 40 {lab=gate}
C {lab_wire.sym} 400 40 0 0 {name=l2 lab=gate}
T {Clamp device} 440 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=M3 l=0.45u w=1000u ng=100 m=12 model=sg13_hv_nmos spiceprefix=X}
N 500 -320 500 10 {lab=VDD}
N 500 40 500 70 {lab=VSS}
N 500 70 500 420 {lab=VSS}
T {12 mm in 1200 fingers of
10 um for 1.28 V at 0.5 A
at slow (clamp alone)} 590 60 0 0 0.2 0.2 {}
