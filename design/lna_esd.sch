v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Input ESD, dual stacked diodes} -200 -640 0 0 0.6 0.6 {}
T {Each diode is 6 npn13G2 of Nx = 10 with base and collector tied as the anode, the smallest array that keeps the pad at or below 4.0 V at every corner. At 0.52 A that is 8.7 mA per Nx, about three times the model's stated 3 mA per Nx, so the pulse figures are compact-model estimates.} -200 -560 0 0 0.2 0.2 {}
T {R1 and R2 hold up_mid at 0.479 VDD (1.258 V at 2.625 V), so QUP2 holds 1.367 V in reverse and QUP1 1.258 V.} -200 -535 0 0 0.2 0.2 {}
T {The esd_cap bench reads 209 fF and 199 uS added at the pad at 2.44 GHz at tt, and 246 fF and 301 uS at slow (schematic).} -200 -510 0 0 0.2 0.2 {}
T {Most of the conductance is the substrate resistance behind the collector-substrate capacitance of QUP1.} -200 -485 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=PAD}
C {iopin.sym} -200 -400 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p3 lab=VSS}

N -200 -400 480 -400 {lab=VDD}
N -200 400 480 400 {lab=VSS}
N -200 0 220 0 {lab=PAD}

N 220 -400 220 -330 {lab=VDD}
C {sg13g2_pr/npn13G2.sym} 200 -300 2 1 {name=QUP2[5:0] model=npn13G2 spiceprefix=X Nx=10}
N 180 -300 180 -270 {lab=up_mid}
N 180 -270 220 -270 {lab=up_mid}
N 220 -300 320 -300 {lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l1 lab=VSS}
T {up stack, VDD side: 6 in parallel
carry 0.52 A at 8.7 mA per Nx} -120 -320 0 0 0.15 0.15 {}
N 220 -270 220 -130 {lab=up_mid}
C {sg13g2_pr/npn13G2.sym} 200 -100 2 1 {name=QUP1[5:0] model=npn13G2 spiceprefix=X Nx=10}
N 180 -100 180 -70 {lab=PAD}
N 180 -70 220 -70 {lab=PAD}
N 220 -100 320 -100 {lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l2 lab=VSS}
T {up stack, pad side: 6 in parallel
carry 0.52 A at 8.7 mA per Nx} -120 -120 0 0 0.15 0.15 {}
N 220 -70 220 0 {lab=PAD}

N 220 -200 480 -200 {lab=up_mid}
C {lab_wire.sym} 320 -200 0 0 {name=l3 lab=up_mid}
N 480 -400 480 -330 {lab=VDD}
C {sg13g2_pr/rhigh.sym} 480 -300 0 0 {name=R1 w=0.5e-6 l=437.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 480 -270 480 -130 {lab=up_mid}
T {Carries 0.9 uA, over 700 times the 105 C
collector-substrate leakage of QUP2 (1.2 nA).
Drawn as six segments of 72.9 um.} 640 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 480 -100 0 0 {name=R2 w=0.5e-6 l=402.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 480 -70 480 400 {lab=VSS}
T {Six segments of 67.1 um, shorter than R1 (ratio 1.086)
to set up_mid 54 mV below VDD/2. With equal halves, 0 dBm
held in LG at fast and 2.625 V read 1.567 V on QUP1 and
1.456 V on QUP2, and the shift is half that split.
The total length, and so the current, is unchanged.} 640 -120 0 0 0.15 0.15 {}

N 220 0 220 70 {lab=PAD}
C {sg13g2_pr/npn13G2.sym} 200 100 2 1 {name=QDN1[5:0] model=npn13G2 spiceprefix=X Nx=10}
N 180 100 180 130 {lab=down_mid}
N 180 130 220 130 {lab=down_mid}
N 220 100 320 100 {lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=VSS}
T {down stack, pad side: 6 in parallel
carry 0.52 A at 8.7 mA per Nx} -120 80 0 0 0.15 0.15 {}
N 220 130 220 270 {lab=down_mid}
C {lab_wire.sym} 220 200 0 0 {name=l5 lab=down_mid}
C {sg13g2_pr/npn13G2.sym} 200 300 2 1 {name=QDN2[5:0] model=npn13G2 spiceprefix=X Nx=10}
N 180 300 180 330 {lab=VSS}
N 180 330 220 330 {lab=VSS}
N 220 300 320 300 {lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l6 lab=VSS}
T {down stack, VSS side: 6 in parallel
carry 0.52 A at 8.7 mA per Nx} -120 280 0 0 0.15 0.15 {}
N 220 330 220 400 {lab=VSS}
