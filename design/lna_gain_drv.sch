v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_gain_drv: gain-switch level shifters} -300 -420 0 0 0.6 0.6 {}
T {MOS junction areas: as, ad, ps and pd are left out, so the PDK subcircuits compute them from w and ng.} -300 -340 0 0 0.25 0.25 {}
T {In each level shifter the pull-downs must overpower the cross-coupled PMOS at VDDD = 1.08 V, ss, -40 C.} -300 -310 0 0 0.25 0.25 {}
C {iopin.sym} -300 210 0 1 {name=p1 lab=S2_EN}
C {iopin.sym} -300 910 0 1 {name=p2 lab=BYP_EN}
C {iopin.sym} 1960 210 0 0 {name=p3 lab=S2_ON}
C {iopin.sym} 1960 660 0 0 {name=p4 lab=BYP_ON}
C {iopin.sym} 1960 910 0 0 {name=p5 lab=BYP_ONB}
C {iopin.sym} -300 50 0 1 {name=p6 lab=VDDD}
C {iopin.sym} -300 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 420 0 1 {name=p8 lab=VSS}
T {Stage-2 enable} -300 -120 0 0 0.4 0.4 {}
N -300 0 1440 0 {lab=VDD}
N -300 50 360 50 {lab=VDDD}
N -300 420 1440 420 {lab=VSS}
T {VDDD inverters} -40 -60 0 0 0.3 0.3 {}
T {Level shifter} 700 -60 0 0 0.3 0.3 {}
T {Output driver} 1360 -60 0 0 0.3 0.3 {}
N -300 210 -60 210 {lab=S2_EN}
N -60 140 -20 140 {lab=S2_EN}
N -60 140 -60 280 {lab=S2_EN}
N -60 280 -20 280 {lab=S2_EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MS2INVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 50 20 110 {lab=VDDD}
N 20 110 20 140 {lab=VDDD}
T {PMOS twice the NMOS for
a centred trip point} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MS2INVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 280 20 310 {lab=VSS}
N 20 310 20 420 {lab=VSS}
T {S2_EN inverted on VDDD,
minimum-size, drives two
gates} 110 250 0 0 0.2 0.2 {}
N 20 170 20 250 {lab=S2_ENB}
N 20 210 280 210 {lab=S2_ENB}
C {lab_wire.sym} 180 210 0 0 {name=l1 lab=S2_ENB}
N 280 140 320 140 {lab=S2_ENB}
N 280 140 280 280 {lab=S2_ENB}
N 280 280 320 280 {lab=S2_ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 140 0 0 {name=MS2BUFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 360 50 360 110 {lab=VDDD}
N 360 110 360 140 {lab=VDDD}
T {as the first inverter} 450 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 280 0 0 {name=MS2BUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 280 360 310 {lab=VSS}
N 360 310 360 420 {lab=VSS}
T {second inverter, true
copy of the input} 450 250 0 0 0.2 0.2 {}
N 360 170 360 250 {lab=S2_ENBUF}
N 360 210 640 210 {lab=S2_ENBUF}
C {lab_wire.sym} 560 210 0 0 {name=l2 lab=S2_ENBUF}
N 640 210 640 300 {lab=S2_ENBUF}
N 640 300 700 300 {lab=S2_ENBUF}
N 280 280 280 360 {lab=S2_ENB}
N 280 360 1000 360 {lab=S2_ENB}
N 1000 360 1000 300 {lab=S2_ENB}
N 1000 300 1040 300 {lab=S2_ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 140 0 0 {name=MS2LOADA l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 0 740 110 {lab=VDD}
N 740 110 740 140 {lab=VDD}
T {weak cross-coupled load} 830 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MS2PULLA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 300 740 330 {lab=VSS}
N 740 330 740 420 {lab=VSS}
T {four times the PMOS width,
wins at 1.08 V gate drive} 830 270 0 0 0.2 0.2 {}
N 740 170 740 270 {lab=S2_LSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 140 0 0 {name=MS2LOADB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 0 1080 110 {lab=VDD}
N 1080 110 1080 140 {lab=VDD}
T {weak cross-coupled load} 1180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 300 0 0 {name=MS2PULLB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 300 1080 330 {lab=VSS}
N 1080 330 1080 420 {lab=VSS}
T {as the other pull-down} 1180 270 0 0 0.2 0.2 {}
N 1080 170 1080 270 {lab=S2_LSB}
N 740 200 1020 200 {lab=S2_LSA}
N 1020 200 1020 140 {lab=S2_LSA}
N 1020 140 1040 140 {lab=S2_LSA}
C {lab_wire.sym} 900 200 0 0 {name=l3 lab=S2_LSA}
N 1080 240 680 240 {lab=S2_LSB}
N 680 240 680 140 {lab=S2_LSB}
N 680 140 700 140 {lab=S2_LSB}
C {lab_wire.sym} 940 240 0 0 {name=l4 lab=S2_LSB}
N 1020 200 1360 200 {lab=S2_LSA}
N 1360 140 1380 140 {lab=S2_LSA}
N 1360 140 1360 280 {lab=S2_LSA}
N 1360 280 1380 280 {lab=S2_LSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 140 0 0 {name=MS2ONP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 0 1420 110 {lab=VDD}
N 1420 110 1420 140 {lab=VDD}
T {edges near 1 ns into
50 fF} 1520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 280 0 0 {name=MS2ONN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 280 1420 310 {lab=VSS}
N 1420 310 1420 420 {lab=VSS}
T {S2_ON driver, 50 fF of
gates in lna_bias} 1520 250 0 0 0.2 0.2 {}
N 1420 170 1420 250 {lab=S2_ON}
N 1420 210 1960 210 {lab=S2_ON}
T {Bypass enable} -300 580 0 0 0.4 0.4 {}
C {lab_pin.sym} -300 700 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -300 750 0 0 {name=l6 lab=VDDD}
C {lab_pin.sym} -300 1120 0 0 {name=l7 lab=VSS}
N -300 700 1760 700 {lab=VDD}
N -300 750 360 750 {lab=VDDD}
N -300 1120 1760 1120 {lab=VSS}
N -300 910 -60 910 {lab=BYP_EN}
N -60 840 -20 840 {lab=BYP_EN}
N -60 840 -60 980 {lab=BYP_EN}
N -60 980 -20 980 {lab=BYP_EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MBYPINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 750 20 810 {lab=VDDD}
N 20 810 20 840 {lab=VDDD}
T {PMOS twice the NMOS for
a centred trip point} 110 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MBYPINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 980 20 1010 {lab=VSS}
N 20 1010 20 1120 {lab=VSS}
T {BYP_EN inverted on VDDD,
minimum-size, drives two
gates} 110 950 0 0 0.2 0.2 {}
N 20 870 20 950 {lab=BYP_ENB}
N 20 910 280 910 {lab=BYP_ENB}
C {lab_wire.sym} 180 910 0 0 {name=l8 lab=BYP_ENB}
N 280 840 320 840 {lab=BYP_ENB}
N 280 840 280 980 {lab=BYP_ENB}
N 280 980 320 980 {lab=BYP_ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 840 0 0 {name=MBYPBUFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 360 750 360 810 {lab=VDDD}
N 360 810 360 840 {lab=VDDD}
T {as the first inverter} 450 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 980 0 0 {name=MBYPBUFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 980 360 1010 {lab=VSS}
N 360 1010 360 1120 {lab=VSS}
T {second inverter, true
copy of the input} 450 950 0 0 0.2 0.2 {}
N 360 870 360 950 {lab=BYP_ENBUF}
N 360 910 640 910 {lab=BYP_ENBUF}
C {lab_wire.sym} 560 910 0 0 {name=l9 lab=BYP_ENBUF}
N 640 910 640 1000 {lab=BYP_ENBUF}
N 640 1000 700 1000 {lab=BYP_ENBUF}
N 280 980 280 1060 {lab=BYP_ENB}
N 280 1060 1000 1060 {lab=BYP_ENB}
N 1000 1060 1000 1000 {lab=BYP_ENB}
N 1000 1000 1040 1000 {lab=BYP_ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 840 0 0 {name=MBYPLOADA l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 700 740 810 {lab=VDD}
N 740 810 740 840 {lab=VDD}
T {weak cross-coupled load} 830 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MBYPPULLA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 1000 740 1030 {lab=VSS}
N 740 1030 740 1120 {lab=VSS}
T {four times the PMOS width,
wins at 1.08 V gate drive} 830 970 0 0 0.2 0.2 {}
N 740 870 740 970 {lab=BYP_LSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 840 0 0 {name=MBYPLOADB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 700 1080 810 {lab=VDD}
N 1080 810 1080 840 {lab=VDD}
T {weak cross-coupled load} 1180 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1000 0 0 {name=MBYPPULLB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 1000 1080 1030 {lab=VSS}
N 1080 1030 1080 1120 {lab=VSS}
T {as the other pull-down} 1180 970 0 0 0.2 0.2 {}
N 1080 870 1080 970 {lab=BYP_LSB}
N 740 900 1020 900 {lab=BYP_LSA}
N 1020 900 1020 840 {lab=BYP_LSA}
N 1020 840 1040 840 {lab=BYP_LSA}
C {lab_wire.sym} 900 900 0 0 {name=l10 lab=BYP_LSA}
N 1080 940 680 940 {lab=BYP_LSB}
N 680 940 680 840 {lab=BYP_LSB}
N 680 840 700 840 {lab=BYP_LSB}
C {lab_wire.sym} 940 940 0 0 {name=l11 lab=BYP_LSB}
N 1020 900 1360 900 {lab=BYP_LSA}
N 1360 840 1380 840 {lab=BYP_LSA}
N 1360 840 1360 980 {lab=BYP_LSA}
N 1360 980 1380 980 {lab=BYP_LSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 840 0 0 {name=MBYPONP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 700 1420 810 {lab=VDD}
N 1420 810 1420 840 {lab=VDD}
T {edges under 5 ns
into 1 pF} 1520 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 980 0 0 {name=MBYPONN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 980 1420 1010 {lab=VSS}
N 1420 1010 1420 1120 {lab=VSS}
T {BYP_ON driver, 1 pF
of switch gates} 1520 950 0 0 0.2 0.2 {}
N 1420 870 1420 950 {lab=BYP_ON}
N 1420 910 1500 910 {lab=BYP_ON}
N 1500 910 1500 660 {lab=BYP_ON}
N 1500 660 1960 660 {lab=BYP_ON}
N 1080 940 1160 940 {lab=BYP_LSB}
N 1160 940 1160 1090 {lab=BYP_LSB}
N 1160 1090 1680 1090 {lab=BYP_LSB}
N 1680 1090 1680 980 {lab=BYP_LSB}
N 1680 840 1700 840 {lab=BYP_LSB}
N 1680 840 1680 980 {lab=BYP_LSB}
N 1680 980 1700 980 {lab=BYP_LSB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 840 0 0 {name=MBYPONBP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1740 700 1740 810 {lab=VDD}
N 1740 810 1740 840 {lab=VDD}
T {edges under 5 ns
into 1 pF} 1840 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 980 0 0 {name=MBYPONBN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 980 1740 1010 {lab=VSS}
N 1740 1010 1740 1120 {lab=VSS}
T {BYP_ONB driver, 1 pF
of shunt gates} 1840 950 0 0 0.2 0.2 {}
N 1740 870 1740 950 {lab=BYP_ONB}
N 1740 910 1960 910 {lab=BYP_ONB}
