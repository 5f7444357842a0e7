v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/draw_lna_bias.py from its device table; edit the table and run it again.} -40 -720 0 0 0.2 0.2 {}
T {lna_bias: beta-helper bias and cascode dividers} -40 -680 0 0 0.6 0.6 {}
T {MOS junction areas: as, ad, ps and pd are left out, so the PDK subcircuits
compute them from w and ng.} -40 -600 0 0 0.25 0.25 {}
T {Every npn13G2 substrate pin and every resistor body is tied to VSS.} -40 -545 0 0 0.25 0.25 {}
T {cap_cmim is about 1.5 fF/um2.} -40 -510 0 0 0.25 0.25 {}
T {Self-heating is off (selft=0) in the eight reference-chain devices. They
dissipate under 0.1 mW, and with it on, ngspice stops with timestep too small at
105 C while they carry only leakage during a supply ramp.} -40 -475 0 0 0.25 0.25 {}
T {The helper supplies MHELP1 and MHELP2 turn on over about 0.5 us. A supply that
came up at once would put VDD less one Vbe on a helper collector while its
emitter, VB1 or VB2, is still near 0 V (1.93 V Vce at 2.625 V in the powerup
bench).} -40 -400 0 0 0.25 0.25 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=IREF}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=S2_ON}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=VB1}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=VB2}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=VCAS1}
C {iopin.sym} 0 -50 0 0 {name=p6 lab=VCAS2}
C {iopin.sym} 0 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 10 0 0 {name=p8 lab=VSS}
T {IREF mirror} -40 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 160 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 180 160 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 160 0 1 {name=l4 lab=VDD}
T {takes IREF, about 1.0 V Vsg at 50 uA, L =
1u for output resistance} 180 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 160 0 0 {name=MMIR1 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l5 lab=FEED1}
C {lab_pin.sym} 740 160 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 780 130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 780 160 0 1 {name=l8 lab=VDD}
T {copy of MDIODE, 50 uA into the stage-1
reference} 740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 160 0 0 {name=MMIR2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 190 0 1 {name=l9 lab=MIR2}
C {lab_pin.sym} 1300 160 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 1340 130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1340 160 0 1 {name=l12 lab=VDD}
T {copy of MDIODE, 50 uA into the stage-2
reference} 1300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 160 0 0 {name=MSW2 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 190 0 1 {name=l13 lab=FEED2}
C {lab_pin.sym} 1860 160 0 0 {name=l14 lab=S2_OFF}
C {lab_pin.sym} 1900 130 0 1 {name=l15 lab=MIR2}
C {lab_pin.sym} 1900 160 0 1 {name=l16 lab=VDD}
T {series switch, wide so that its drop costs
no headroom} 1860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 460 0 0 {name=MHELP1 l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l17 lab=SUP1}
C {lab_pin.sym} 180 460 0 0 {name=l18 lab=HGATE}
C {lab_pin.sym} 220 430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 460 0 1 {name=l20 lab=VDD}
T {helper supply, about 400 uA capability so
that QHELP1 does not saturate at turn-on,
triode when settled} 180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 460 0 0 {name=MHELP2 l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 490 0 1 {name=l21 lab=SUP2}
C {lab_pin.sym} 740 460 0 0 {name=l22 lab=HGATE2}
C {lab_pin.sym} 780 430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 780 460 0 1 {name=l24 lab=VDD}
T {as MHELP1, its gate on HGATE2 so that it
turns off with stage 2 and on slowly} 740 510 0 0 0.2 0.2 {}
T {Stage-1 reference} -40 970 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 200 1060 0 0 {name=QREF1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 1030 0 1 {name=l25 lab=COLL1}
C {lab_pin.sym} 180 1060 0 0 {name=l26 lab=BASE1}
C {lab_pin.sym} 220 1090 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 1060 0 1 {name=l28 lab=VSS}
T {Nx = 1 against 5 x Nx = 10 in Q1, ratio 50} 180 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 1060 0 0 {name=QHELP1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 780 1030 0 1 {name=l29 lab=HELP1}
C {lab_pin.sym} 740 1060 0 0 {name=l30 lab=FEED1}
C {lab_pin.sym} 780 1090 0 1 {name=l31 lab=VB1}
C {lab_pin.sym} 780 1060 0 1 {name=l32 lab=VSS}
T {beta helper, drives VB1} 740 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1320 1060 0 0 {name=QSHIFT1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1340 1030 0 1 {name=l33 lab=FEED1}
C {lab_pin.sym} 1300 1060 0 0 {name=l34 lab=FEED1}
C {lab_pin.sym} 1340 1090 0 1 {name=l35 lab=COLL1}
C {lab_pin.sym} 1340 1060 0 1 {name=l36 lab=VSS}
T {drops one Vbe so that QREF1 sees about 0.8
V, not 2 Vbe} 1300 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 1060 0 0 {name=QDROP1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1900 1030 0 1 {name=l37 lab=SUP1}
C {lab_pin.sym} 1860 1060 0 0 {name=l38 lab=SUP1}
C {lab_pin.sym} 1900 1090 0 1 {name=l39 lab=HELP1}
C {lab_pin.sym} 1900 1060 0 1 {name=l40 lab=VSS}
T {drops one Vbe so that QHELP1 stays under
1.5 V Vce} 1860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1360 0 0 {name=RREP1 w=0.5e-6 l=729.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1330 0 1 {name=l41 lab=VB1}
C {lab_pin.sym} 200 1390 0 1 {name=l42 lab=BASE1}
T {375 kohm, 50 x R_B1 in the same rppd
width, so its drop tracks R_B1} 180 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 760 1360 0 0 {name=RBLEED1 w=0.5e-6 l=50.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 1330 0 1 {name=l43 lab=VB1}
C {lab_pin.sym} 760 1390 0 1 {name=l44 lab=VSS}
T {150 kohm, about 5 uA so that QHELP1 runs
at a defined current} 740 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1360 0 0 {name=MPULL1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1330 0 1 {name=l45 lab=HELP1}
C {lab_pin.sym} 1300 1360 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1340 1390 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1340 1360 0 1 {name=l48 lab=VSS}
T {weak pull-down, about 2 uA, holds HELP1
low when IREF is absent} 1300 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1360 0 0 {name=CMIL1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1330 0 1 {name=l49 lab=FEED1}
C {lab_pin.sym} 1880 1390 0 1 {name=l50 lab=BASE1}
T {0.15 pF Miller cap, sets the dominant pole
of the helper loop} 1860 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1660 0 0 {name=CVB1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1630 0 1 {name=l51 lab=VB1}
C {lab_pin.sym} 200 1690 0 1 {name=l52 lab=VSS}
T {2 pF, VB1 decoupling, larger values erode
the loop phase margin} 180 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 1660 0 0 {name=CFEED1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 1630 0 1 {name=l53 lab=FEED1}
C {lab_pin.sym} 760 1690 0 1 {name=l54 lab=VSS}
T {1 pF, limits the FEED1 slew when IREF
steps on} 740 1710 0 0 0.2 0.2 {}
T {Stage-2 reference} -40 2170 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 200 2260 0 0 {name=QREF2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 2230 0 1 {name=l55 lab=COLL2}
C {lab_pin.sym} 180 2260 0 0 {name=l56 lab=BASE2}
C {lab_pin.sym} 220 2290 0 1 {name=l57 lab=EMIT2}
C {lab_pin.sym} 220 2260 0 1 {name=l58 lab=VSS}
T {Nx = 1 against 4 x Nx = 10 in Q3, ratio 40} 180 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 760 2260 0 0 {name=QHELP2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 780 2230 0 1 {name=l59 lab=HELP2}
C {lab_pin.sym} 740 2260 0 0 {name=l60 lab=FEED2}
C {lab_pin.sym} 780 2290 0 1 {name=l61 lab=VB2}
C {lab_pin.sym} 780 2260 0 1 {name=l62 lab=VSS}
T {beta helper, drives VB2} 740 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1320 2260 0 0 {name=QSHIFT2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1340 2230 0 1 {name=l63 lab=FEED2}
C {lab_pin.sym} 1300 2260 0 0 {name=l64 lab=FEED2}
C {lab_pin.sym} 1340 2290 0 1 {name=l65 lab=COLL2}
C {lab_pin.sym} 1340 2260 0 1 {name=l66 lab=VSS}
T {drops one Vbe so that QREF2 sees about 0.8
V} 1300 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 2260 0 0 {name=QDROP2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1900 2230 0 1 {name=l67 lab=SUP2}
C {lab_pin.sym} 1860 2260 0 0 {name=l68 lab=SUP2}
C {lab_pin.sym} 1900 2290 0 1 {name=l69 lab=HELP2}
C {lab_pin.sym} 1900 2260 0 1 {name=l70 lab=VSS}
T {drops one Vbe so that QHELP2 stays under
1.5 V Vce} 1860 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 2560 0 0 {name=REMIT2 w=1e-6 l=114.1e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2530 0 1 {name=l71 lab=EMIT2}
C {lab_pin.sym} 200 2590 0 1 {name=l72 lab=VSS}
T {800 ohm, 40 x Re3 in rsil} 180 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 2560 0 0 {name=RREP2 w=0.5e-6 l=583.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 2530 0 1 {name=l73 lab=VB2}
C {lab_pin.sym} 760 2590 0 1 {name=l74 lab=BASE2}
T {300 kohm, 40 x R_B2 in the same rppd width} 740 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1320 2560 0 0 {name=RBLEED2 w=0.5e-6 l=50.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2530 0 1 {name=l75 lab=VB2}
C {lab_pin.sym} 1320 2590 0 1 {name=l76 lab=VSS}
T {150 kohm, about 5 uA through QHELP2} 1300 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 2560 0 0 {name=MPULL2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2530 0 1 {name=l77 lab=HELP2}
C {lab_pin.sym} 1860 2560 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1900 2590 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1900 2560 0 1 {name=l80 lab=VSS}
T {weak pull-down, about 2 uA, holds HELP2
low when stage 2 or IREF is off} 1860 2610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2860 0 0 {name=MOFF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l81 lab=VB2}
C {lab_pin.sym} 180 2860 0 0 {name=l82 lab=S2_OFF}
C {lab_pin.sym} 220 2890 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 220 2860 0 1 {name=l84 lab=VSS}
T {pulls VB2 to VSS in LG, sinks only the
charge of CVB2} 180 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 2860 0 0 {name=CMIL2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 2830 0 1 {name=l85 lab=FEED2}
C {lab_pin.sym} 760 2890 0 1 {name=l86 lab=BASE2}
T {0.15 pF Miller cap, as CMIL1} 740 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 2860 0 0 {name=CVB2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 2830 0 1 {name=l87 lab=VB2}
C {lab_pin.sym} 1320 2890 0 1 {name=l88 lab=VSS}
T {2 pF, VB2 decoupling} 1300 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 2860 0 0 {name=CFEED2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 2830 0 1 {name=l89 lab=FEED2}
C {lab_pin.sym} 1880 2890 0 1 {name=l90 lab=VSS}
T {1 pF, as CFEED1} 1860 2910 0 0 0.2 0.2 {}
T {Stage-2 enable} -40 3370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3460 0 0 {name=MINVN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3430 0 1 {name=l91 lab=S2_OFF}
C {lab_pin.sym} 180 3460 0 0 {name=l92 lab=S2_ON}
C {lab_pin.sym} 220 3490 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 220 3460 0 1 {name=l94 lab=VSS}
T {S2_OFF is the complement of S2_ON} 180 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 3460 0 0 {name=MINVP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3490 0 1 {name=l95 lab=S2_OFF}
C {lab_pin.sym} 740 3460 0 0 {name=l96 lab=S2_ON}
C {lab_pin.sym} 780 3430 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 3460 0 1 {name=l98 lab=VDD}
T {minimum-size inverter, light load} 740 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 3460 0 0 {name=MINVN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3430 0 1 {name=l99 lab=S2_BUF}
C {lab_pin.sym} 1300 3460 0 0 {name=l100 lab=S2_OFF}
C {lab_pin.sym} 1340 3490 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1340 3460 0 1 {name=l102 lab=VSS}
T {S2_BUF follows S2_ON} 1300 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 3460 0 0 {name=MINVP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3490 0 1 {name=l103 lab=S2_BUF}
C {lab_pin.sym} 1860 3460 0 0 {name=l104 lab=S2_OFF}
C {lab_pin.sym} 1900 3430 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1900 3460 0 1 {name=l106 lab=VDD}
T {drives the gate of MPUP2} 1860 3510 0 0 0.2 0.2 {}
T {Helper turn-on} -40 3970 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 200 4060 0 0 {name=RHGATE w=0.5e-6 l=67.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 4030 0 1 {name=l107 lab=IREF}
C {lab_pin.sym} 200 4090 0 1 {name=l108 lab=HGATE}
T {200 kohm, 0.5 us with CHGATE; carries no
DC current} 180 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 4060 0 0 {name=CHGATE model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 4030 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 760 4090 0 1 {name=l110 lab=HGATE}
T {2.5 pF to VDD holds the helper PMOS off as
the supply ramps} 740 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 4060 0 0 {name=MPASS2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 4090 0 1 {name=l111 lab=HPASS2}
C {lab_pin.sym} 1300 4060 0 0 {name=l112 lab=S2_OFF}
C {lab_pin.sym} 1340 4030 0 1 {name=l113 lab=HGATE}
C {lab_pin.sym} 1340 4060 0 1 {name=l114 lab=VDD}
T {passes HGATE to the stage-2 helper gate
while stage 2 is on} 1300 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1880 4060 0 0 {name=RHGATE2 w=0.5e-6 l=67.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 4030 0 1 {name=l115 lab=HPASS2}
C {lab_pin.sym} 1880 4090 0 1 {name=l116 lab=HGATE2}
T {200 kohm, 0.5 us with CHGATE2 at every
stage-2 turn-on} 1860 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 4360 0 0 {name=CHGATE2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 4330 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 200 4390 0 1 {name=l118 lab=HGATE2}
T {2.5 pF} 180 4410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 4360 0 0 {name=MPUP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4390 0 1 {name=l119 lab=HGATE2}
C {lab_pin.sym} 740 4360 0 0 {name=l120 lab=S2_BUF}
C {lab_pin.sym} 780 4330 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 780 4360 0 1 {name=l122 lab=VDD}
T {holds MHELP2 off while stage 2 is off} 740 4410 0 0 0.2 0.2 {}
T {Cascode dividers} -40 4870 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 4960 0 0 {name=RTOP1 w=0.5e-6 l=24.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 4930 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 200 4990 0 1 {name=l124 lab=VCAS1}
T {12.9 kohm, sets about 45 uA in the divider} 180 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 4960 0 0 {name=RMID1 w=0.5e-6 l=16.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 4930 0 1 {name=l125 lab=VCAS1}
C {lab_pin.sym} 760 4990 0 1 {name=l126 lab=DIV1A}
T {8.5 kohm, sets VCAS1 near 1.9 V at 2.5 V} 740 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1320 4960 0 0 {name=QCAS1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 4930 0 1 {name=l127 lab=DIV1A}
C {lab_pin.sym} 1300 4960 0 0 {name=l128 lab=DIV1A}
C {lab_pin.sym} 1340 4990 0 1 {name=l129 lab=DIV1B}
C {lab_pin.sym} 1340 4960 0 1 {name=l130 lab=VSS}
T {two diodes, so VCAS1 falls about 1.3 mV/K
with the cascode Vbe} 1300 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 4960 0 0 {name=QCAS1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 4930 0 1 {name=l131 lab=DIV1B}
C {lab_pin.sym} 1860 4960 0 0 {name=l132 lab=DIV1B}
C {lab_pin.sym} 1900 4990 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1900 4960 0 1 {name=l134 lab=VSS}
T {second diode of the VCAS1 divider} 1860 5010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 5260 0 0 {name=CCAS1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 5230 0 1 {name=l135 lab=VCAS1}
C {lab_pin.sym} 200 5290 0 1 {name=l136 lab=VSS}
T {4 pF, RF ground at the Q2 bases, 16 ohm at
2.44 GHz} 180 5310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 5260 0 0 {name=RTOP2 w=0.5e-6 l=24.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 5230 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 760 5290 0 1 {name=l138 lab=VCAS2}
T {12.9 kohm, as RTOP1} 740 5310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 5260 0 0 {name=RMID2 w=0.5e-6 l=16.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 5230 0 1 {name=l139 lab=VCAS2}
C {lab_pin.sym} 1320 5290 0 1 {name=l140 lab=DIV2A}
T {8.5 kohm, as RMID1} 1300 5310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 5260 0 0 {name=QCAS2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 5230 0 1 {name=l141 lab=DIV2A}
C {lab_pin.sym} 1860 5260 0 0 {name=l142 lab=DIV2A}
C {lab_pin.sym} 1900 5290 0 1 {name=l143 lab=DIV2B}
C {lab_pin.sym} 1900 5260 0 1 {name=l144 lab=VSS}
T {as QCAS1A} 1860 5310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 5560 0 0 {name=QCAS2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 5530 0 1 {name=l145 lab=DIV2B}
C {lab_pin.sym} 180 5560 0 0 {name=l146 lab=DIV2B}
C {lab_pin.sym} 220 5590 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 220 5560 0 1 {name=l148 lab=VSS}
T {as QCAS1B} 180 5610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 5560 0 0 {name=CCAS2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 5530 0 1 {name=l149 lab=VCAS2}
C {lab_pin.sym} 760 5590 0 1 {name=l150 lab=VSS}
T {4 pF, RF ground at the Q4 bases} 740 5610 0 0 0.2 0.2 {}
