v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: beta-helper bias and cascode dividers} -400 -560 0 0 0.6 0.6 {}
T {MOS junction areas: as, ad, ps and pd are left out, so the PDK subcircuits compute them from w and ng.} -400 -480 0 0 0.25 0.25 {}
T {Every npn13G2 substrate pin and every resistor body is tied to VSS. cap_cmim is about 1.5 fF/um2.} -400 -450 0 0 0.25 0.25 {}
T {Self-heating is off (selft=0) in the eight reference-chain devices. They dissipate under 0.1 mW, and with it on, ngspice stops
with timestep too small at 105 C while they carry only leakage during a supply ramp.} -400 -420 0 0 0.25 0.25 {}
T {The helper supplies MHELP1 and MHELP2 turn on over about 0.5 us. A supply that came up at once would put VDD less one Vbe
on a helper collector while its emitter, VB1 or VB2, is still near 0 V (1.93 V Vce at 2.625 V in the powerup bench).} -400 -370 0 0 0.25 0.25 {}
T {IREF, S2_OFF and HGATE reach the far gates through net labels, and VB1, VB2 and VCAS1 reach their ports at the right edge the same way.} -400 -320 0 0 0.25 0.25 {}
C {iopin.sym} -400 220 0 1 {name=p1 lab=IREF}
C {iopin.sym} -400 1000 0 1 {name=p2 lab=S2_ON}
C {iopin.sym} 6800 490 0 0 {name=p3 lab=VB1}
C {iopin.sym} 6800 410 0 0 {name=p4 lab=VB2}
C {iopin.sym} 6800 330 0 0 {name=p5 lab=VCAS1}
C {iopin.sym} 6800 250 0 0 {name=p6 lab=VCAS2}
C {iopin.sym} -400 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 1200 0 1 {name=p8 lab=VSS}
N -400 0 6560 0 {lab=VDD}
N -400 1200 6460 1200 {lab=VSS}
T {IREF mirror and helper turn-on} -300 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 0 20 90 {lab=VDD}
N 20 90 20 120 {lab=VDD}
N -20 120 -60 120 {lab=IREF}
N -60 120 -60 220 {lab=IREF}
N -400 220 20 220 {lab=IREF}
N 20 150 20 220 {lab=IREF}
T {takes IREF, about 1.0 V
Vsg at 50 uA, L = 1u
for output resistance} 110 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 310 0 0 {name=RHGATE w=0.5e-6 l=67.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 20 220 20 280 {lab=IREF}
N 20 340 20 400 {lab=HGATE}
N 20 400 980 400 {lab=HGATE}
C {lab_wire.sym} 480 400 0 0 {name=l1 lab=HGATE}
T {200 kohm, 0.5 us with
CHGATE, carries no
DC current} -20 285 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 120 0 0 {name=CHGATE model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
N 320 0 320 90 {lab=VDD}
N 320 150 320 400 {lab=HGATE}
T {2.5 pF to VDD holds the
helper PMOS off as the
supply ramps} 450 95 0 0 0.2 0.2 {}
T {Stage-1 reference} 600 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MHELP1 l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 0 1020 370 {lab=VDD}
N 1020 370 1020 400 {lab=VDD}
N 1020 430 1020 510 {lab=SUP1}
C {lab_pin.sym} 1020 450 0 0 {name=l2 lab=SUP1}
T {helper supply, about 400 uA
capability so that QHELP1
does not saturate at turn-on,
triode when settled} 1100 365 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 540 0 0 {name=QDROP1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 980 540 960 540 {lab=SUP1}
N 960 540 960 470 {lab=SUP1}
N 960 470 1020 470 {lab=SUP1}
N 1020 540 1060 540 {lab=VSS}
C {lab_pin.sym} 1060 540 0 1 {name=l3 lab=VSS}
T {drops one Vbe so that
QHELP1 stays under 1.5 V Vce} 1100 515 0 0 0.2 0.2 {}
N 1020 570 1020 670 {lab=HELP1}
N 580 610 1020 610 {lab=HELP1}
N 580 610 580 630 {lab=HELP1}
C {lab_wire.sym} 820 610 0 0 {name=l4 lab=HELP1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 660 0 0 {name=MPULL1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 660 580 690 {lab=VSS}
N 580 690 580 1200 {lab=VSS}
C {lab_pin.sym} 540 660 0 0 {name=l5 lab=VDD}
T {weak pull-down, about 2 uA,
holds HELP1 low when IREF
is absent} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 700 0 1 {name=QHELP1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 1020 700 980 700 {lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l6 lab=VSS}
N 1060 700 1260 700 {lab=FEED1}
N 1260 700 1260 250 {lab=FEED1}
N 1260 250 1720 250 {lab=FEED1}
C {lab_wire.sym} 1500 250 0 0 {name=l7 lab=FEED1}
T {beta helper, drives VB1} 1100 712 0 0 0.2 0.2 {}
N 1020 730 1020 910 {lab=VB1}
N 880 820 1020 820 {lab=VB1}
N 1020 820 1340 820 {lab=VB1}
C {lab_wire.sym} 1200 820 0 0 {name=l8 lab=VB1}
C {sg13g2_pr/rhigh.sym} 1020 940 0 0 {name=RBLEED1 w=0.5e-6 l=50.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1020 970 1020 1200 {lab=VSS}
T {150 kohm, about 5 uA so that
QHELP1 runs at a defined
current} 1180 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 940 0 0 {name=CVB1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 880 820 880 910 {lab=VB1}
N 880 970 880 1200 {lab=VSS}
T {2 pF, VB1 decoupling,
larger values erode the
loop phase margin} 800 915 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=MMIR1 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1720 0 1720 170 {lab=VDD}
N 1720 170 1720 200 {lab=VDD}
N 1680 200 1640 200 {lab=IREF}
C {lab_pin.sym} 1640 200 0 0 {name=l9 lab=IREF}
N 1720 230 1720 310 {lab=FEED1}
T {copy of MDIODE, 50 uA into
the stage-1 reference} 1800 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 340 0 0 {name=QSHIFT1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 1680 340 1660 340 {lab=FEED1}
N 1660 340 1660 280 {lab=FEED1}
N 1660 280 1720 280 {lab=FEED1}
N 1720 340 1760 340 {lab=VSS}
C {lab_pin.sym} 1760 340 0 1 {name=l10 lab=VSS}
T {drops one Vbe so that QREF1
sees about 0.8 V, not 2 Vbe} 1800 315 0 0 0.2 0.2 {}
N 1720 370 1720 450 {lab=COLL1}
C {lab_pin.sym} 1720 410 0 0 {name=l11 lab=COLL1}
C {sg13g2_pr/npn13G2.sym} 1700 480 0 0 {name=QREF1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 1720 480 1720 510 {lab=VSS}
N 1720 510 1720 1200 {lab=VSS}
T {Nx = 1 against 8 x Nx = 10
in Q1, ratio 80} 1800 455 0 0 0.2 0.2 {}
N 1340 480 1680 480 {lab=BASE1}
C {lab_wire.sym} 1540 480 0 0 {name=l12 lab=BASE1}
C {sg13g2_pr/cap_cmim.sym} 1340 400 0 0 {name=CMIL1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 1340 250 1340 370 {lab=FEED1}
N 1340 430 1340 480 {lab=BASE1}
T {0.15 pF Miller cap, sets
the dominant pole of the
helper loop} 1460 375 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 600 2 1 {name=RREP1 w=0.5e-6 l=1165.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1340 480 1340 570 {lab=BASE1}
N 1340 630 1340 820 {lab=VB1}
T {592 kohm, 80 x R_B1 in the
same rppd width, so its
drop tracks R_B1} 1500 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CFEED1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 1720 250 2000 250 {lab=FEED1}
N 2000 250 2000 570 {lab=FEED1}
N 2000 630 2000 1200 {lab=VSS}
T {1 pF, limits the FEED1
slew when IREF steps on} 2100 575 0 0 0.2 0.2 {}
T {Stage-2 enable and helper turn-on} 2300 -90 0 0 0.4 0.4 {}
N 2300 970 2340 970 {lab=S2_ON}
C {lab_pin.sym} 2300 970 0 0 {name=l13 lab=S2_ON}
N 2340 900 2380 900 {lab=S2_ON}
N 2340 900 2340 1040 {lab=S2_ON}
N 2340 1040 2380 1040 {lab=S2_ON}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=MINVP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 0 2420 870 {lab=VDD}
N 2420 870 2420 900 {lab=VDD}
T {minimum-size inverter,
light load} 2510 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1040 0 0 {name=MINVN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 1040 2420 1070 {lab=VSS}
N 2420 1070 2420 1200 {lab=VSS}
T {S2_OFF is the complement
of S2_ON} 2510 1010 0 0 0.2 0.2 {}
N 2420 930 2420 1010 {lab=S2_OFF}
N 2420 970 2660 970 {lab=S2_OFF}
C {lab_wire.sym} 2580 970 0 0 {name=l14 lab=S2_OFF}
N 2660 900 2700 900 {lab=S2_OFF}
N 2660 900 2660 1040 {lab=S2_OFF}
N 2660 1040 2700 1040 {lab=S2_OFF}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 900 0 0 {name=MINVP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2740 0 2740 870 {lab=VDD}
N 2740 870 2740 900 {lab=VDD}
T {drives the gate of MPUP2} 2830 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1040 0 0 {name=MINVN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2740 1040 2740 1070 {lab=VSS}
N 2740 1070 2740 1200 {lab=VSS}
T {S2_BUF follows S2_ON} 2830 1010 0 0 0.2 0.2 {}
N 2740 930 2740 1010 {lab=S2_BUF}
N 2740 970 2800 970 {lab=S2_BUF}
N 2800 970 2800 200 {lab=S2_BUF}
N 2800 200 2860 200 {lab=S2_BUF}
C {lab_pin.sym} 2800 600 0 1 {name=l15 lab=S2_BUF}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 200 0 0 {name=MPUP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2900 0 2900 170 {lab=VDD}
N 2900 170 2900 200 {lab=VDD}
N 2900 230 2900 400 {lab=HGATE2}
T {holds MHELP2 off while
stage 2 is off} 2990 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 200 0 0 {name=CHGATE2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
N 3200 0 3200 170 {lab=VDD}
N 3200 230 3200 400 {lab=HGATE2}
T {2.5 pF} 3215 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 220 0 0 {name=MPASS2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3440 190 3440 140 {lab=HGATE}
N 3440 140 3380 140 {lab=HGATE}
C {lab_pin.sym} 3380 140 0 0 {name=l16 lab=HGATE}
N 3400 220 3370 220 {lab=S2_OFF}
C {lab_pin.sym} 3370 220 0 0 {name=l17 lab=S2_OFF}
N 3440 220 3500 220 {lab=VDD}
C {lab_pin.sym} 3500 220 0 1 {name=l18 lab=VDD}
N 3440 250 3440 310 {lab=HPASS2}
C {lab_pin.sym} 3440 280 0 0 {name=l19 lab=HPASS2}
T {passes HGATE to the stage-2
helper gate while stage 2
is on} 3550 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3440 340 0 0 {name=RHGATE2 w=0.5e-6 l=67.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 3440 370 3440 400 {lab=HGATE2}
T {200 kohm, 0.5 us with
CHGATE2 at every
stage-2 turn-on} 3410 315 0 1 0.2 0.2 {}
N 2900 400 3680 400 {lab=HGATE2}
C {lab_wire.sym} 3600 400 0 0 {name=l20 lab=HGATE2}
T {Stage-2 reference} 3600 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 400 0 0 {name=MHELP2 l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3720 0 3720 370 {lab=VDD}
N 3720 370 3720 400 {lab=VDD}
N 3720 430 3720 510 {lab=SUP2}
C {lab_pin.sym} 3720 450 0 0 {name=l21 lab=SUP2}
T {as MHELP1, its gate on
HGATE2 so that it turns off
with stage 2 and on slowly} 3800 365 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3700 540 0 0 {name=QDROP2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 3680 540 3660 540 {lab=SUP2}
N 3660 540 3660 470 {lab=SUP2}
N 3660 470 3720 470 {lab=SUP2}
N 3720 540 3760 540 {lab=VSS}
C {lab_pin.sym} 3760 540 0 1 {name=l22 lab=VSS}
T {drops one Vbe so that
QHELP2 stays under 1.5 V Vce} 3800 515 0 0 0.2 0.2 {}
N 3720 570 3720 670 {lab=HELP2}
N 3120 610 3720 610 {lab=HELP2}
N 3120 610 3120 630 {lab=HELP2}
C {lab_wire.sym} 3540 610 0 0 {name=l23 lab=HELP2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 660 0 0 {name=MPULL2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3120 660 3120 690 {lab=VSS}
N 3120 690 3120 1200 {lab=VSS}
C {lab_pin.sym} 3080 660 0 0 {name=l24 lab=VDD}
T {weak pull-down, about 2 uA,
holds HELP2 low when stage 2
or IREF is off} 3200 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3740 700 0 1 {name=QHELP2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 3720 700 3680 700 {lab=VSS}
C {lab_pin.sym} 3680 700 0 0 {name=l25 lab=VSS}
N 3760 700 4000 700 {lab=FEED2}
N 4000 700 4000 380 {lab=FEED2}
N 4000 380 4420 380 {lab=FEED2}
C {lab_wire.sym} 4240 380 0 0 {name=l26 lab=FEED2}
T {beta helper, drives VB2} 3800 712 0 0 0.2 0.2 {}
N 3720 730 3720 910 {lab=VB2}
N 3440 820 3720 820 {lab=VB2}
N 3720 820 4080 820 {lab=VB2}
C {lab_wire.sym} 3900 820 0 0 {name=l27 lab=VB2}
C {sg13g2_pr/rhigh.sym} 3720 940 0 0 {name=RBLEED2 w=0.5e-6 l=50.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 3720 970 3720 1200 {lab=VSS}
T {150 kohm, about 5 uA
through QHELP2} 3880 915 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 940 0 0 {name=CVB2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 3600 820 3600 910 {lab=VB2}
N 3600 970 3600 1200 {lab=VSS}
T {2 pF, VB2
decoupling} 3610 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 940 0 0 {name=MOFF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3440 820 3440 910 {lab=VB2}
N 3440 940 3440 970 {lab=VSS}
N 3440 970 3440 1200 {lab=VSS}
N 3400 940 3370 940 {lab=S2_OFF}
C {lab_pin.sym} 3370 940 0 0 {name=l28 lab=S2_OFF}
T {pulls VB2 to VSS in LG,
sinks only the charge
of CVB2} 3420 1000 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 200 0 0 {name=MMIR2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4420 0 4420 170 {lab=VDD}
N 4420 170 4420 200 {lab=VDD}
N 4380 200 4340 200 {lab=IREF}
C {lab_pin.sym} 4340 200 0 0 {name=l29 lab=IREF}
N 4420 230 4420 290 {lab=MIR2}
C {lab_pin.sym} 4420 260 0 0 {name=l30 lab=MIR2}
T {copy of MDIODE, 50 uA into
the stage-2 reference} 4520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 320 0 0 {name=MSW2 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4380 320 4340 320 {lab=S2_OFF}
C {lab_pin.sym} 4340 320 0 0 {name=l31 lab=S2_OFF}
N 4420 320 4480 320 {lab=VDD}
C {lab_pin.sym} 4480 320 0 1 {name=l32 lab=VDD}
N 4420 350 4420 430 {lab=FEED2}
T {series switch, wide so that
its drop costs no headroom} 4530 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4400 460 0 0 {name=QSHIFT2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 4380 460 4360 460 {lab=FEED2}
N 4360 460 4360 400 {lab=FEED2}
N 4360 400 4420 400 {lab=FEED2}
N 4420 460 4460 460 {lab=VSS}
C {lab_pin.sym} 4460 460 0 1 {name=l33 lab=VSS}
T {drops one Vbe so that QREF2
sees about 0.8 V} 4520 435 0 0 0.2 0.2 {}
N 4420 490 4420 570 {lab=COLL2}
C {lab_pin.sym} 4420 530 0 0 {name=l34 lab=COLL2}
C {sg13g2_pr/npn13G2.sym} 4400 600 0 0 {name=QREF2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
N 4420 600 4460 600 {lab=VSS}
C {lab_pin.sym} 4460 600 0 1 {name=l35 lab=VSS}
T {Nx = 1 against 6 x Nx = 10
in Q3, ratio 60} 4520 575 0 0 0.2 0.2 {}
N 4080 600 4380 600 {lab=BASE2}
C {lab_wire.sym} 4260 600 0 0 {name=l36 lab=BASE2}
N 4420 630 4420 690 {lab=EMIT2}
C {lab_pin.sym} 4420 660 0 0 {name=l37 lab=EMIT2}
C {sg13g2_pr/rsil.sym} 4420 720 0 0 {name=REMIT2 w=1e-6 l=173.55e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 4420 750 4420 1200 {lab=VSS}
T {1.2 kohm, 60 x Re3 in rsil} 4580 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4080 500 0 0 {name=CMIL2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 4080 380 4080 470 {lab=FEED2}
N 4080 530 4080 600 {lab=BASE2}
T {0.15 pF Miller cap,
as CMIL1} 4200 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4080 720 2 1 {name=RREP2 w=0.5e-6 l=874.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4080 600 4080 690 {lab=BASE2}
N 4080 750 4080 820 {lab=VB2}
T {444 kohm, 60 x R_B2 in
the same rppd width} 4240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 720 0 0 {name=CFEED2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 4420 380 4800 380 {lab=FEED2}
N 4800 380 4800 690 {lab=FEED2}
N 4800 750 4800 1200 {lab=VSS}
T {1 pF, as CFEED1} 4900 695 0 0 0.2 0.2 {}
T {Cascode dividers} 5300 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 5400 160 0 0 {name=RTOP1 w=2e-6 l=13.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5400 0 5400 130 {lab=VDD}
N 5400 190 5400 320 {lab=VCAS1}
T {1.8 kohm, about 300 uA: a stiff
divider holds VCAS1 under Q2's base
current at blockers that the clamp
barely meets (-12 to -7 dBm at cold)} 5550 115 0 0 0.2 0.2 {}
N 5400 250 5740 250 {lab=VCAS1}
N 5740 250 5740 370 {lab=VCAS1}
C {lab_wire.sym} 5640 250 0 0 {name=l38 lab=VCAS1}
C {sg13g2_pr/rppd.sym} 5400 350 0 0 {name=RMID1 w=2e-6 l=6.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5400 380 5400 500 {lab=DIV1A}
C {lab_pin.sym} 5400 440 0 1 {name=l39 lab=DIV1A}
T {0.93 kohm, sets VCAS1 near
1.9 V at 2.5 V} 5550 325 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5380 530 0 0 {name=QCAS1A model=npn13G2 spiceprefix=X Nx=1}
N 5360 530 5340 530 {lab=DIV1A}
N 5340 530 5340 470 {lab=DIV1A}
N 5340 470 5400 470 {lab=DIV1A}
N 5400 530 5440 530 {lab=VSS}
C {lab_pin.sym} 5440 530 0 1 {name=l40 lab=VSS}
T {two diodes, so VCAS1 falls
about 1.3 mV/K with the
cascode Vbe} 5500 505 0 0 0.2 0.2 {}
N 5400 560 5400 680 {lab=DIV1B}
C {lab_pin.sym} 5400 620 0 1 {name=l41 lab=DIV1B}
C {sg13g2_pr/npn13G2.sym} 5380 710 0 0 {name=QCAS1B model=npn13G2 spiceprefix=X Nx=1}
N 5360 710 5340 710 {lab=DIV1B}
N 5340 710 5340 650 {lab=DIV1B}
N 5340 650 5400 650 {lab=DIV1B}
N 5400 710 5400 740 {lab=VSS}
N 5400 740 5400 1200 {lab=VSS}
T {second diode of the
VCAS1 divider} 5500 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5740 400 0 0 {name=CCAS1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
N 5740 430 5740 1200 {lab=VSS}
T {4 pF: about 30 ohm of drawn
wiring from the Q2 bases, so
CCAS of lna_stage1 is their
RF ground} 5840 375 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6100 160 0 0 {name=RTOP2 w=1e-6 l=13.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 6100 0 6100 130 {lab=VDD}
N 6100 190 6100 320 {lab=VCAS2}
T {3.6 kohm, about 150 uA: VCAS2
recovers in about 10 ns when a
blocker's base current stops at
the change to LG} 6250 115 0 0 0.2 0.2 {}
N 6100 250 6440 250 {lab=VCAS2}
N 6440 250 6440 370 {lab=VCAS2}
N 6440 250 6560 250 {lab=VCAS2}
N 6560 250 6800 250 {lab=VCAS2}
C {sg13g2_pr/rppd.sym} 6100 350 0 0 {name=RMID2 w=1e-6 l=6.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 6100 380 6100 500 {lab=DIV2A}
C {lab_pin.sym} 6100 440 0 1 {name=l42 lab=DIV2A}
T {1.85 kohm, the ratio of RMID1
to RTOP1} 6250 325 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6080 530 0 0 {name=QCAS2A model=npn13G2 spiceprefix=X Nx=1}
N 6060 530 6040 530 {lab=DIV2A}
N 6040 530 6040 470 {lab=DIV2A}
N 6040 470 6100 470 {lab=DIV2A}
N 6100 530 6140 530 {lab=VSS}
C {lab_pin.sym} 6140 530 0 1 {name=l43 lab=VSS}
T {as QCAS1A} 6200 505 0 0 0.2 0.2 {}
N 6100 560 6100 680 {lab=DIV2B}
C {lab_pin.sym} 6100 620 0 1 {name=l44 lab=DIV2B}
C {sg13g2_pr/npn13G2.sym} 6080 710 0 0 {name=QCAS2B model=npn13G2 spiceprefix=X Nx=1}
N 6060 710 6040 710 {lab=DIV2B}
N 6040 710 6040 650 {lab=DIV2B}
N 6040 650 6100 650 {lab=DIV2B}
N 6100 710 6100 740 {lab=VSS}
N 6100 740 6100 1200 {lab=VSS}
T {as QCAS1B} 6200 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6440 400 0 0 {name=CCAS2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
N 6440 430 6440 1200 {lab=VSS}
T {4 pF: CCAS of lna_stage2
is the Q4 bases' RF ground} 6540 375 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5840 190 0 0 {name=QCLAMP1[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 5860 0 5860 20 {lab=VDD}
C {sg13g2_pr/rsil.sym} 5860 50 0 0 {name=RCLAMP1 w=2e-6 l=3e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
N 5860 80 5860 130 {lab=CLAMP1}
N 5860 130 5860 160 {lab=CLAMP1}
N 5800 130 5860 130 {lab=CLAMP1}
N 5800 130 5800 190 {lab=CLAMP1}
N 5800 190 5820 190 {lab=CLAMP1}
C {lab_wire.sym} 5830 130 0 0 {name=l50 lab=CLAMP1}
N 5860 190 5900 190 {lab=VSS}
C {lab_pin.sym} 5900 190 0 1 {name=l45 lab=VSS}
N 5860 220 5860 250 {lab=VCAS1}
N 5740 250 5860 250 {lab=VCAS1}
T {eight: hold VCAS1 when Q2's base
draws mA under a blocker; four left
Q2 at 1.505 V at cold, eight 1.483 V} 5920 120 0 0 0.2 0.2 {}
T {10 ohm: without it the
operating point fails to
converge in mismatch runs} 5920 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6540 70 0 0 {name=MCLAMP2 l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6560 0 6560 40 {lab=VDD}
N 6560 70 6600 70 {lab=VDD}
C {lab_pin.sym} 6600 70 0 1 {name=l46 lab=VDD}
N 6480 70 6520 70 {lab=S2_OFF}
C {lab_pin.sym} 6480 70 0 0 {name=l47 lab=S2_OFF}
N 6560 100 6560 130 {lab=CLAMP2}
C {sg13g2_pr/npn13G2.sym} 6540 190 0 0 {name=QCLAMP2[3:0] model=npn13G2 spiceprefix=X Nx=1}
N 6560 130 6560 160 {lab=CLAMP2}
N 6500 130 6560 130 {lab=CLAMP2}
N 6500 130 6500 190 {lab=CLAMP2}
N 6500 190 6520 190 {lab=CLAMP2}
C {lab_wire.sym} 6530 130 0 0 {name=l48 lab=CLAMP2}
N 6560 190 6600 190 {lab=VSS}
C {lab_pin.sym} 6600 190 0 1 {name=l49 lab=VSS}
N 6560 220 6560 250 {lab=VCAS2}
T {four for Q4, fewer than for Q2
(two devices, not three); MCLAMP2
40 um (about 140 ohm) keeps VCAS2
at 1.6 V with 1 mA at cold, and
is off with stage 2: in LG the clamp
would lift VCAS2 and Q3 at 105 C} 6620 100 0 0 0.2 0.2 {}
