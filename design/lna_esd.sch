v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/draw_lna_esd.py from its own lists; edit the script and run it again.} -400 -640 0 0 0.2 0.2 {}
T {Input ESD, dual stacked diodes} -400 -580 0 0 0.6 0.6 {}
T {Each diode is 17 npn13G2 of Nx = 10 with base and collector tied as the anode, which keeps 0.5 A within the model's 3 mA per Nx.} -400 -490 0 0 0.3 0.3 {}
T {R1 and R2 hold up_mid at VDD/2 to give each up diode half the supply in reverse (1.31 V at 2.625 V).} -400 -460 0 0 0.3 0.3 {}
T {The esd_cap bench reads 581 fF and 563 uS added at the pad at 2.44 GHz at tt, and 686 fF and 854 uS at slow.} -400 -430 0 0 0.3 0.3 {}
T {Most of the conductance is the substrate resistance behind the collector-substrate capacitance of QUP1.} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=PAD}
C {iopin.sym} -380 -230 0 0 {name=p2 lab=VDD}
C {iopin.sym} -380 -200 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} -300 0 0 0 {name=R1 w=0.5e-6 l=420e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -300 30 0 1 {name=l2 lab=up_mid}
T {Carries 0.9 uA, over 700 times the 105 C} -200 -20 0 0 0.2 0.2 {}
T {collector-substrate leakage of QUP2 (1.2 nA)} -200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 160 0 0 {name=R2 w=0.5e-6 l=420e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 130 0 1 {name=l3 lab=up_mid}
C {lab_pin.sym} -300 190 0 1 {name=l4 lab=VSS}
T {Equal to R1 to hold up_mid at VDD/2} -200 150 0 0 0.2 0.2 {}
T {up stack, pad side} 140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QUP1A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=PAD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PAD}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=up_mid}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=QUP1B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=PAD}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=PAD}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=up_mid}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QUP1C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=PAD}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=PAD}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=up_mid}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QUP1D model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=PAD}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=PAD}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=up_mid}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QUP1E model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=PAD}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=PAD}
C {lab_pin.sym} 220 430 0 1 {name=l23 lab=up_mid}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QUP1F model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=PAD}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=PAD}
C {lab_pin.sym} 220 530 0 1 {name=l27 lab=up_mid}
C {lab_pin.sym} 220 500 0 1 {name=l28 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QUP1G model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 570 0 1 {name=l29 lab=PAD}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=PAD}
C {lab_pin.sym} 220 630 0 1 {name=l31 lab=up_mid}
C {lab_pin.sym} 220 600 0 1 {name=l32 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 700 0 0 {name=QUP1H model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 670 0 1 {name=l33 lab=PAD}
C {lab_pin.sym} 180 700 0 0 {name=l34 lab=PAD}
C {lab_pin.sym} 220 730 0 1 {name=l35 lab=up_mid}
C {lab_pin.sym} 220 700 0 1 {name=l36 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QUP1I model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 770 0 1 {name=l37 lab=PAD}
C {lab_pin.sym} 180 800 0 0 {name=l38 lab=PAD}
C {lab_pin.sym} 220 830 0 1 {name=l39 lab=up_mid}
C {lab_pin.sym} 220 800 0 1 {name=l40 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 900 0 0 {name=QUP1J model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 870 0 1 {name=l41 lab=PAD}
C {lab_pin.sym} 180 900 0 0 {name=l42 lab=PAD}
C {lab_pin.sym} 220 930 0 1 {name=l43 lab=up_mid}
C {lab_pin.sym} 220 900 0 1 {name=l44 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QUP1K model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 970 0 1 {name=l45 lab=PAD}
C {lab_pin.sym} 180 1000 0 0 {name=l46 lab=PAD}
C {lab_pin.sym} 220 1030 0 1 {name=l47 lab=up_mid}
C {lab_pin.sym} 220 1000 0 1 {name=l48 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1100 0 0 {name=QUP1L model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 1070 0 1 {name=l49 lab=PAD}
C {lab_pin.sym} 180 1100 0 0 {name=l50 lab=PAD}
C {lab_pin.sym} 220 1130 0 1 {name=l51 lab=up_mid}
C {lab_pin.sym} 220 1100 0 1 {name=l52 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QUP1M model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 1170 0 1 {name=l53 lab=PAD}
C {lab_pin.sym} 180 1200 0 0 {name=l54 lab=PAD}
C {lab_pin.sym} 220 1230 0 1 {name=l55 lab=up_mid}
C {lab_pin.sym} 220 1200 0 1 {name=l56 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1300 0 0 {name=QUP1N model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 1270 0 1 {name=l57 lab=PAD}
C {lab_pin.sym} 180 1300 0 0 {name=l58 lab=PAD}
C {lab_pin.sym} 220 1330 0 1 {name=l59 lab=up_mid}
C {lab_pin.sym} 220 1300 0 1 {name=l60 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1400 0 0 {name=QUP1O model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 1370 0 1 {name=l61 lab=PAD}
C {lab_pin.sym} 180 1400 0 0 {name=l62 lab=PAD}
C {lab_pin.sym} 220 1430 0 1 {name=l63 lab=up_mid}
C {lab_pin.sym} 220 1400 0 1 {name=l64 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=QUP1P model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 1470 0 1 {name=l65 lab=PAD}
C {lab_pin.sym} 180 1500 0 0 {name=l66 lab=PAD}
C {lab_pin.sym} 220 1530 0 1 {name=l67 lab=up_mid}
C {lab_pin.sym} 220 1500 0 1 {name=l68 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1600 0 0 {name=QUP1Q model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 1570 0 1 {name=l69 lab=PAD}
C {lab_pin.sym} 180 1600 0 0 {name=l70 lab=PAD}
C {lab_pin.sym} 220 1630 0 1 {name=l71 lab=up_mid}
C {lab_pin.sym} 220 1600 0 1 {name=l72 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 350 1590 0 0 0.2 0.2 {}
T {up stack, VDD side} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QUP2A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 -30 0 1 {name=l73 lab=up_mid}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=up_mid}
C {lab_pin.sym} 820 30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l76 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 100 0 0 {name=QUP2B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 70 0 1 {name=l77 lab=up_mid}
C {lab_pin.sym} 780 100 0 0 {name=l78 lab=up_mid}
C {lab_pin.sym} 820 130 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 820 100 0 1 {name=l80 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QUP2C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 170 0 1 {name=l81 lab=up_mid}
C {lab_pin.sym} 780 200 0 0 {name=l82 lab=up_mid}
C {lab_pin.sym} 820 230 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l84 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QUP2D model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 270 0 1 {name=l85 lab=up_mid}
C {lab_pin.sym} 780 300 0 0 {name=l86 lab=up_mid}
C {lab_pin.sym} 820 330 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l88 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QUP2E model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 370 0 1 {name=l89 lab=up_mid}
C {lab_pin.sym} 780 400 0 0 {name=l90 lab=up_mid}
C {lab_pin.sym} 820 430 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l92 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 500 0 0 {name=QUP2F model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 470 0 1 {name=l93 lab=up_mid}
C {lab_pin.sym} 780 500 0 0 {name=l94 lab=up_mid}
C {lab_pin.sym} 820 530 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l96 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QUP2G model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 570 0 1 {name=l97 lab=up_mid}
C {lab_pin.sym} 780 600 0 0 {name=l98 lab=up_mid}
C {lab_pin.sym} 820 630 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l100 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 700 0 0 {name=QUP2H model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 670 0 1 {name=l101 lab=up_mid}
C {lab_pin.sym} 780 700 0 0 {name=l102 lab=up_mid}
C {lab_pin.sym} 820 730 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 820 700 0 1 {name=l104 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QUP2I model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=up_mid}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=up_mid}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QUP2J model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 870 0 1 {name=l109 lab=up_mid}
C {lab_pin.sym} 780 900 0 0 {name=l110 lab=up_mid}
C {lab_pin.sym} 820 930 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l112 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QUP2K model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 970 0 1 {name=l113 lab=up_mid}
C {lab_pin.sym} 780 1000 0 0 {name=l114 lab=up_mid}
C {lab_pin.sym} 820 1030 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 820 1000 0 1 {name=l116 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1100 0 0 {name=QUP2L model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1070 0 1 {name=l117 lab=up_mid}
C {lab_pin.sym} 780 1100 0 0 {name=l118 lab=up_mid}
C {lab_pin.sym} 820 1130 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 820 1100 0 1 {name=l120 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QUP2M model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1170 0 1 {name=l121 lab=up_mid}
C {lab_pin.sym} 780 1200 0 0 {name=l122 lab=up_mid}
C {lab_pin.sym} 820 1230 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 820 1200 0 1 {name=l124 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1300 0 0 {name=QUP2N model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1270 0 1 {name=l125 lab=up_mid}
C {lab_pin.sym} 780 1300 0 0 {name=l126 lab=up_mid}
C {lab_pin.sym} 820 1330 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 820 1300 0 1 {name=l128 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1400 0 0 {name=QUP2O model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1370 0 1 {name=l129 lab=up_mid}
C {lab_pin.sym} 780 1400 0 0 {name=l130 lab=up_mid}
C {lab_pin.sym} 820 1430 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 820 1400 0 1 {name=l132 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1500 0 0 {name=QUP2P model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1470 0 1 {name=l133 lab=up_mid}
C {lab_pin.sym} 780 1500 0 0 {name=l134 lab=up_mid}
C {lab_pin.sym} 820 1530 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 820 1500 0 1 {name=l136 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1600 0 0 {name=QUP2Q model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1570 0 1 {name=l137 lab=up_mid}
C {lab_pin.sym} 780 1600 0 0 {name=l138 lab=up_mid}
C {lab_pin.sym} 820 1630 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 820 1600 0 1 {name=l140 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 950 1590 0 0 0.2 0.2 {}
T {down stack, pad side} 1340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QDN1A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 -30 0 1 {name=l141 lab=down_mid}
C {lab_pin.sym} 1380 0 0 0 {name=l142 lab=down_mid}
C {lab_pin.sym} 1420 30 0 1 {name=l143 lab=PAD}
C {lab_pin.sym} 1420 0 0 1 {name=l144 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 100 0 0 {name=QDN1B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 70 0 1 {name=l145 lab=down_mid}
C {lab_pin.sym} 1380 100 0 0 {name=l146 lab=down_mid}
C {lab_pin.sym} 1420 130 0 1 {name=l147 lab=PAD}
C {lab_pin.sym} 1420 100 0 1 {name=l148 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QDN1C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 170 0 1 {name=l149 lab=down_mid}
C {lab_pin.sym} 1380 200 0 0 {name=l150 lab=down_mid}
C {lab_pin.sym} 1420 230 0 1 {name=l151 lab=PAD}
C {lab_pin.sym} 1420 200 0 1 {name=l152 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QDN1D model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 270 0 1 {name=l153 lab=down_mid}
C {lab_pin.sym} 1380 300 0 0 {name=l154 lab=down_mid}
C {lab_pin.sym} 1420 330 0 1 {name=l155 lab=PAD}
C {lab_pin.sym} 1420 300 0 1 {name=l156 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QDN1E model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 370 0 1 {name=l157 lab=down_mid}
C {lab_pin.sym} 1380 400 0 0 {name=l158 lab=down_mid}
C {lab_pin.sym} 1420 430 0 1 {name=l159 lab=PAD}
C {lab_pin.sym} 1420 400 0 1 {name=l160 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 500 0 0 {name=QDN1F model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 470 0 1 {name=l161 lab=down_mid}
C {lab_pin.sym} 1380 500 0 0 {name=l162 lab=down_mid}
C {lab_pin.sym} 1420 530 0 1 {name=l163 lab=PAD}
C {lab_pin.sym} 1420 500 0 1 {name=l164 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QDN1G model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 570 0 1 {name=l165 lab=down_mid}
C {lab_pin.sym} 1380 600 0 0 {name=l166 lab=down_mid}
C {lab_pin.sym} 1420 630 0 1 {name=l167 lab=PAD}
C {lab_pin.sym} 1420 600 0 1 {name=l168 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 700 0 0 {name=QDN1H model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 670 0 1 {name=l169 lab=down_mid}
C {lab_pin.sym} 1380 700 0 0 {name=l170 lab=down_mid}
C {lab_pin.sym} 1420 730 0 1 {name=l171 lab=PAD}
C {lab_pin.sym} 1420 700 0 1 {name=l172 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=QDN1I model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 770 0 1 {name=l173 lab=down_mid}
C {lab_pin.sym} 1380 800 0 0 {name=l174 lab=down_mid}
C {lab_pin.sym} 1420 830 0 1 {name=l175 lab=PAD}
C {lab_pin.sym} 1420 800 0 1 {name=l176 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=QDN1J model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 870 0 1 {name=l177 lab=down_mid}
C {lab_pin.sym} 1380 900 0 0 {name=l178 lab=down_mid}
C {lab_pin.sym} 1420 930 0 1 {name=l179 lab=PAD}
C {lab_pin.sym} 1420 900 0 1 {name=l180 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1000 0 0 {name=QDN1K model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 970 0 1 {name=l181 lab=down_mid}
C {lab_pin.sym} 1380 1000 0 0 {name=l182 lab=down_mid}
C {lab_pin.sym} 1420 1030 0 1 {name=l183 lab=PAD}
C {lab_pin.sym} 1420 1000 0 1 {name=l184 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1100 0 0 {name=QDN1L model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 1070 0 1 {name=l185 lab=down_mid}
C {lab_pin.sym} 1380 1100 0 0 {name=l186 lab=down_mid}
C {lab_pin.sym} 1420 1130 0 1 {name=l187 lab=PAD}
C {lab_pin.sym} 1420 1100 0 1 {name=l188 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=QDN1M model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 1170 0 1 {name=l189 lab=down_mid}
C {lab_pin.sym} 1380 1200 0 0 {name=l190 lab=down_mid}
C {lab_pin.sym} 1420 1230 0 1 {name=l191 lab=PAD}
C {lab_pin.sym} 1420 1200 0 1 {name=l192 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1300 0 0 {name=QDN1N model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 1270 0 1 {name=l193 lab=down_mid}
C {lab_pin.sym} 1380 1300 0 0 {name=l194 lab=down_mid}
C {lab_pin.sym} 1420 1330 0 1 {name=l195 lab=PAD}
C {lab_pin.sym} 1420 1300 0 1 {name=l196 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1400 0 0 {name=QDN1O model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 1370 0 1 {name=l197 lab=down_mid}
C {lab_pin.sym} 1380 1400 0 0 {name=l198 lab=down_mid}
C {lab_pin.sym} 1420 1430 0 1 {name=l199 lab=PAD}
C {lab_pin.sym} 1420 1400 0 1 {name=l200 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1500 0 0 {name=QDN1P model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 1470 0 1 {name=l201 lab=down_mid}
C {lab_pin.sym} 1380 1500 0 0 {name=l202 lab=down_mid}
C {lab_pin.sym} 1420 1530 0 1 {name=l203 lab=PAD}
C {lab_pin.sym} 1420 1500 0 1 {name=l204 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1600 0 0 {name=QDN1Q model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1420 1570 0 1 {name=l205 lab=down_mid}
C {lab_pin.sym} 1380 1600 0 0 {name=l206 lab=down_mid}
C {lab_pin.sym} 1420 1630 0 1 {name=l207 lab=PAD}
C {lab_pin.sym} 1420 1600 0 1 {name=l208 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 1550 1590 0 0 0.2 0.2 {}
T {down stack, VSS side} 1940 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QDN2A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 -30 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 2020 30 0 1 {name=l211 lab=down_mid}
C {lab_pin.sym} 2020 0 0 1 {name=l212 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 100 0 0 {name=QDN2B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 70 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2020 130 0 1 {name=l215 lab=down_mid}
C {lab_pin.sym} 2020 100 0 1 {name=l216 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=QDN2C model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 170 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 2020 230 0 1 {name=l219 lab=down_mid}
C {lab_pin.sym} 2020 200 0 1 {name=l220 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=QDN2D model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 270 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 2020 330 0 1 {name=l223 lab=down_mid}
C {lab_pin.sym} 2020 300 0 1 {name=l224 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=QDN2E model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 370 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 2020 430 0 1 {name=l227 lab=down_mid}
C {lab_pin.sym} 2020 400 0 1 {name=l228 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 500 0 0 {name=QDN2F model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 470 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1980 500 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 2020 530 0 1 {name=l231 lab=down_mid}
C {lab_pin.sym} 2020 500 0 1 {name=l232 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QDN2G model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 570 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 2020 630 0 1 {name=l235 lab=down_mid}
C {lab_pin.sym} 2020 600 0 1 {name=l236 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 700 0 0 {name=QDN2H model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 670 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1980 700 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 2020 730 0 1 {name=l239 lab=down_mid}
C {lab_pin.sym} 2020 700 0 1 {name=l240 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=QDN2I model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 770 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1980 800 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 2020 830 0 1 {name=l243 lab=down_mid}
C {lab_pin.sym} 2020 800 0 1 {name=l244 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=QDN2J model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 870 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2020 930 0 1 {name=l247 lab=down_mid}
C {lab_pin.sym} 2020 900 0 1 {name=l248 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1000 0 0 {name=QDN2K model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 970 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1980 1000 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 2020 1030 0 1 {name=l251 lab=down_mid}
C {lab_pin.sym} 2020 1000 0 1 {name=l252 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1100 0 0 {name=QDN2L model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 1070 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1980 1100 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 2020 1130 0 1 {name=l255 lab=down_mid}
C {lab_pin.sym} 2020 1100 0 1 {name=l256 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=QDN2M model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 1170 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 2020 1230 0 1 {name=l259 lab=down_mid}
C {lab_pin.sym} 2020 1200 0 1 {name=l260 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1300 0 0 {name=QDN2N model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 1270 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 1980 1300 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 2020 1330 0 1 {name=l263 lab=down_mid}
C {lab_pin.sym} 2020 1300 0 1 {name=l264 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1400 0 0 {name=QDN2O model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 1370 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 1980 1400 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 2020 1430 0 1 {name=l267 lab=down_mid}
C {lab_pin.sym} 2020 1400 0 1 {name=l268 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1500 0 0 {name=QDN2P model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 1470 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 1980 1500 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 2020 1530 0 1 {name=l271 lab=down_mid}
C {lab_pin.sym} 2020 1500 0 1 {name=l272 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1600 0 0 {name=QDN2Q model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 1570 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 1980 1600 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 2020 1630 0 1 {name=l275 lab=down_mid}
C {lab_pin.sym} 2020 1600 0 1 {name=l276 lab=VSS}
T {17 in parallel carry 0.5 A at 2.9 mA per Nx} 2150 1590 0 0 0.2 0.2 {}
