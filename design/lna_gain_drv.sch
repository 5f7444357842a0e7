v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/draw_lna_gain_drv.py from its device table; edit the table and run it again.} -40 -720 0 0 0.2 0.2 {}
T {lna_gain_drv: gain-switch level shifters} -40 -680 0 0 0.6 0.6 {}
T {MOS junction areas: as, ad, ps and pd are left out, so the PDK subcircuits
compute them from w and ng.} -40 -600 0 0 0.25 0.25 {}
T {In each level shifter the pull-downs must overpower the cross-coupled PMOS at
VDDD = 1.08 V, ss, -40 C.} -40 -545 0 0 0.25 0.25 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=S2_EN}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=BYP_EN}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=S2_ON}
C {iopin.sym} 0 -110 0 0 {name=p4 lab=BYP_ON}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=BYP_ONB}
C {iopin.sym} 0 -50 0 0 {name=p6 lab=VDDD}
C {iopin.sym} 0 -20 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 10 0 0 {name=p8 lab=VSS}
T {Stage-2 enable} -40 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MS2INVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l1 lab=S2_ENB}
C {lab_pin.sym} 180 160 0 0 {name=l2 lab=S2_EN}
C {lab_pin.sym} 220 190 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l4 lab=VSS}
T {S2_EN inverted on VDDD, minimum-size,
drives two gates} 180 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 160 0 0 {name=MS2INVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l5 lab=S2_ENB}
C {lab_pin.sym} 740 160 0 0 {name=l6 lab=S2_EN}
C {lab_pin.sym} 780 130 0 1 {name=l7 lab=VDDD}
C {lab_pin.sym} 780 160 0 1 {name=l8 lab=VDDD}
T {PMOS twice the NMOS for a centred trip
point} 740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 160 0 0 {name=MS2BUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 130 0 1 {name=l9 lab=S2_ENBUF}
C {lab_pin.sym} 1300 160 0 0 {name=l10 lab=S2_ENB}
C {lab_pin.sym} 1340 190 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1340 160 0 1 {name=l12 lab=VSS}
T {second inverter, true copy of the input} 1300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 160 0 0 {name=MS2BUFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 190 0 1 {name=l13 lab=S2_ENBUF}
C {lab_pin.sym} 1860 160 0 0 {name=l14 lab=S2_ENB}
C {lab_pin.sym} 1900 130 0 1 {name=l15 lab=VDDD}
C {lab_pin.sym} 1900 160 0 1 {name=l16 lab=VDDD}
T {as the first inverter} 1860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=MS2PULLA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l17 lab=S2_LSA}
C {lab_pin.sym} 180 460 0 0 {name=l18 lab=S2_ENBUF}
C {lab_pin.sym} 220 490 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l20 lab=VSS}
T {four times the PMOS width, wins at 1.08 V
gate drive} 180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 460 0 0 {name=MS2PULLB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 430 0 1 {name=l21 lab=S2_LSB}
C {lab_pin.sym} 740 460 0 0 {name=l22 lab=S2_ENB}
C {lab_pin.sym} 780 490 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 780 460 0 1 {name=l24 lab=VSS}
T {as the other pull-down} 740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 460 0 0 {name=MS2LOADA l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 490 0 1 {name=l25 lab=S2_LSA}
C {lab_pin.sym} 1300 460 0 0 {name=l26 lab=S2_LSB}
C {lab_pin.sym} 1340 430 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1340 460 0 1 {name=l28 lab=VDD}
T {weak cross-coupled load} 1300 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 460 0 0 {name=MS2LOADB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l29 lab=S2_LSB}
C {lab_pin.sym} 1860 460 0 0 {name=l30 lab=S2_LSA}
C {lab_pin.sym} 1900 430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1900 460 0 1 {name=l32 lab=VDD}
T {weak cross-coupled load} 1860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 760 0 0 {name=MS2ONN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l33 lab=S2_ON}
C {lab_pin.sym} 180 760 0 0 {name=l34 lab=S2_LSA}
C {lab_pin.sym} 220 790 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l36 lab=VSS}
T {S2_ON driver, 50 fF of gates in lna_bias} 180 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 760 0 0 {name=MS2ONP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 790 0 1 {name=l37 lab=S2_ON}
C {lab_pin.sym} 740 760 0 0 {name=l38 lab=S2_LSA}
C {lab_pin.sym} 780 730 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 780 760 0 1 {name=l40 lab=VDD}
T {edges near 1 ns into 50 fF} 740 810 0 0 0.2 0.2 {}
T {Bypass enable} -40 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=MBYPINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l41 lab=BYP_ENB}
C {lab_pin.sym} 180 1360 0 0 {name=l42 lab=BYP_EN}
C {lab_pin.sym} 220 1390 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 1360 0 1 {name=l44 lab=VSS}
T {BYP_EN inverted on VDDD, minimum-size,
drives two gates} 180 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1360 0 0 {name=MBYPINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1390 0 1 {name=l45 lab=BYP_ENB}
C {lab_pin.sym} 740 1360 0 0 {name=l46 lab=BYP_EN}
C {lab_pin.sym} 780 1330 0 1 {name=l47 lab=VDDD}
C {lab_pin.sym} 780 1360 0 1 {name=l48 lab=VDDD}
T {PMOS twice the NMOS for a centred trip
point} 740 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1360 0 0 {name=MBYPBUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1330 0 1 {name=l49 lab=BYP_ENBUF}
C {lab_pin.sym} 1300 1360 0 0 {name=l50 lab=BYP_ENB}
C {lab_pin.sym} 1340 1390 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1340 1360 0 1 {name=l52 lab=VSS}
T {second inverter, true copy of the input} 1300 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1360 0 0 {name=MBYPBUFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 1 {name=l53 lab=BYP_ENBUF}
C {lab_pin.sym} 1860 1360 0 0 {name=l54 lab=BYP_ENB}
C {lab_pin.sym} 1900 1330 0 1 {name=l55 lab=VDDD}
C {lab_pin.sym} 1900 1360 0 1 {name=l56 lab=VDDD}
T {as the first inverter} 1860 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1660 0 0 {name=MBYPPULLA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l57 lab=BYP_LSA}
C {lab_pin.sym} 180 1660 0 0 {name=l58 lab=BYP_ENBUF}
C {lab_pin.sym} 220 1690 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 1660 0 1 {name=l60 lab=VSS}
T {four times the PMOS width, wins at 1.08 V
gate drive} 180 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1660 0 0 {name=MBYPPULLB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1630 0 1 {name=l61 lab=BYP_LSB}
C {lab_pin.sym} 740 1660 0 0 {name=l62 lab=BYP_ENB}
C {lab_pin.sym} 780 1690 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 780 1660 0 1 {name=l64 lab=VSS}
T {as the other pull-down} 740 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1660 0 0 {name=MBYPLOADA l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1690 0 1 {name=l65 lab=BYP_LSA}
C {lab_pin.sym} 1300 1660 0 0 {name=l66 lab=BYP_LSB}
C {lab_pin.sym} 1340 1630 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1340 1660 0 1 {name=l68 lab=VDD}
T {weak cross-coupled load} 1300 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1660 0 0 {name=MBYPLOADB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1690 0 1 {name=l69 lab=BYP_LSB}
C {lab_pin.sym} 1860 1660 0 0 {name=l70 lab=BYP_LSA}
C {lab_pin.sym} 1900 1630 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1900 1660 0 1 {name=l72 lab=VDD}
T {weak cross-coupled load} 1860 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1960 0 0 {name=MBYPONN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1930 0 1 {name=l73 lab=BYP_ON}
C {lab_pin.sym} 180 1960 0 0 {name=l74 lab=BYP_LSA}
C {lab_pin.sym} 220 1990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 220 1960 0 1 {name=l76 lab=VSS}
T {BYP_ON driver, 1 pF of switch gates} 180 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1960 0 0 {name=MBYPONP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1990 0 1 {name=l77 lab=BYP_ON}
C {lab_pin.sym} 740 1960 0 0 {name=l78 lab=BYP_LSA}
C {lab_pin.sym} 780 1930 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 780 1960 0 1 {name=l80 lab=VDD}
T {edges under 5 ns into 1 pF} 740 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1960 0 0 {name=MBYPONBN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1930 0 1 {name=l81 lab=BYP_ONB}
C {lab_pin.sym} 1300 1960 0 0 {name=l82 lab=BYP_LSB}
C {lab_pin.sym} 1340 1990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1340 1960 0 1 {name=l84 lab=VSS}
T {BYP_ONB driver, 1 pF of shunt gates} 1300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1960 0 0 {name=MBYPONBP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1990 0 1 {name=l85 lab=BYP_ONB}
C {lab_pin.sym} 1860 1960 0 0 {name=l86 lab=BYP_LSB}
C {lab_pin.sym} 1900 1930 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1900 1960 0 1 {name=l88 lab=VDD}
T {edges under 5 ns into 1 pF} 1860 2010 0 0 0.2 0.2 {}
