v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, NMOS input, output from the INN side, tail servoed by the INP side} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {opin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode, 1 uA in; the VCO copies its gate voltage} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MS l=1u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=X1}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {tail, set by the F1 branch; thick oxide puts X1 at 0.5 to 0.7 V with 3 fF of gate} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1 l=5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=F1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=S1}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {100 um2 for 0.55 mV pair sigma; 5 um long for a fast common-mode pole} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M2 l=5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=F2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=S2}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {matched to M1; about 140 fF on INN} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1 l=21u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=F1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
T {fold 0.34 uA, above the tail at every corner; 189 um2 for offset} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP2 l=21u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=F2}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {matched to MP1} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPB l=4u w=2.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
T {fold reference, small and on 0.96 uA so that PB settles soon after the supply ramp} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MNPB l=10u w=2.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
T {0.96 uA into the PB diode} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=F1}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDD}
T {cascode, weak inversion for a low vdss} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=F2}
C {lab_pin.sym} 240 260 0 0 {name=l38 lab=VCP}
C {lab_pin.sym} 280 290 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 280 260 0 0 {name=l40 lab=VDD}
T {matched to MC1} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=X1}
C {lab_pin.sym} 500 260 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 540 290 0 0 {name=l43 lab=Y1}
C {lab_pin.sym} 540 260 0 0 {name=l44 lab=VSS}
T {cascode, 8 um long for gain at fast_hot} 480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MN4 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 760 260 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 800 290 0 0 {name=l47 lab=Y2}
C {lab_pin.sym} 800 260 0 0 {name=l48 lab=VSS}
T {matched to MN3} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MN1 l=38u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l49 lab=Y1}
C {lab_pin.sym} 1020 260 0 0 {name=l50 lab=VNB}
C {lab_pin.sym} 1060 290 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1060 260 0 0 {name=l52 lab=VSS}
T {sink 0.2 uA, 137 um2 for offset} 1000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MN2 l=38u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l53 lab=Y2}
C {lab_pin.sym} 1280 260 0 0 {name=l54 lab=VNB}
C {lab_pin.sym} 1320 290 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 260 0 0 {name=l56 lab=VSS}
T {matched to MN1} 1260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MPX l=21u w=4.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1540 260 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1580 290 0 0 {name=l59 lab=VNB}
C {lab_pin.sym} 1580 260 0 0 {name=l60 lab=VDD}
T {two folds into the sink diode, so the sinks track the folds and VNB settles with PB} 1520 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=MNX l=38u w=3.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l61 lab=VNB}
C {lab_pin.sym} 1800 260 0 0 {name=l62 lab=VNB}
C {lab_pin.sym} 1840 290 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1840 260 0 0 {name=l64 lab=VSS}
T {sink diode, same L as MN1 and MN2} 1780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=G}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=VNB}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
T {start-up follower: pulls VNB up to about H, then carries about 25 nA} -40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MKD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l69 lab=G}
C {lab_pin.sym} 240 520 0 0 {name=l70 lab=G}
C {lab_pin.sym} 280 550 0 0 {name=l71 lab=H}
C {lab_pin.sym} 280 520 0 0 {name=l72 lab=VSS}
T {diode matched to MSU} 220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MKP l=4u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 500 520 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 540 550 0 0 {name=l75 lab=G}
C {lab_pin.sym} 540 520 0 0 {name=l76 lab=VDD}
T {about 0.14 uA into the start-up stack} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=MKR l=8u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l125 lab=H}
C {lab_pin.sym} 1800 520 0 0 {name=l126 lab=H}
C {lab_pin.sym} 1840 550 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1840 520 0 0 {name=l128 lab=VSS}
T {short, so H is up within the supply ramp; 45 to 100 mV below VNB over the corners} 1780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MNCP l=10u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l77 lab=VCP}
C {lab_pin.sym} 760 520 0 0 {name=l78 lab=IBIAS}
C {lab_pin.sym} 800 550 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 800 520 0 0 {name=l80 lab=VSS}
T {0.21 uA to the cascode bias} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MPCP l=18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1020 520 0 0 {name=l82 lab=VCP}
C {lab_pin.sym} 1060 550 0 0 {name=l83 lab=VCP}
C {lab_pin.sym} 1060 520 0 0 {name=l84 lab=VDD}
T {long diode: 50 mV over vdss for MP1 and MP2 at slow_cold} 1000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MPCN l=12u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1280 520 0 0 {name=l86 lab=VCP}
C {lab_pin.sym} 1320 550 0 0 {name=l87 lab=VCN}
C {lab_pin.sym} 1320 520 0 0 {name=l88 lab=VDD}
T {0.12 uA to the NMOS cascode bias} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MNCN l=35u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l89 lab=VCN}
C {lab_pin.sym} 1540 520 0 0 {name=l90 lab=VCN}
C {lab_pin.sym} 1580 550 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l92 lab=VSS}
T {long diode: Y1 and Y2 about 60 mV over the sinks vdss} 1520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l93 lab=S1}
C {lab_pin.sym} 0 810 0 0 {name=l94 lab=TAIL}
T {78 kOhm degeneration holds Gm within 10% over the corners} -40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 750 0 0 {name=l95 lab=S2}
C {lab_pin.sym} 260 810 0 0 {name=l96 lab=TAIL}
T {matched to R1} 220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=CC model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l97 lab=X1}
C {lab_pin.sym} 520 810 0 0 {name=l98 lab=VSS}
T {54 fF on X1 sets the servo loop phase margin} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 780 0 0 {name=CFF model=cap_cmim w=6.6e-6 l=6.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l129 lab=INN}
C {lab_pin.sym} 780 810 0 0 {name=l130 lab=X1}
T {66 fF feed-forward: INN steps the tail at once instead of through the servo} 740 840 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 1010 0 0 {name=l99 lab=TAIL}
C {lab_pin.sym} 0 1070 0 0 {name=l100 lab=VSS}
C {capa.sym} 260 1040 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 260 1010 0 0 {name=l101 lab=PB}
C {lab_pin.sym} 260 1070 0 0 {name=l102 lab=VSS}
C {capa.sym} 520 1040 0 0 {name=CW3 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 1010 0 0 {name=l103 lab=VCP}
C {lab_pin.sym} 520 1070 0 0 {name=l104 lab=VSS}
C {capa.sym} 780 1040 0 0 {name=CW4 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 780 1010 0 0 {name=l105 lab=VCN}
C {lab_pin.sym} 780 1070 0 0 {name=l106 lab=VSS}
C {capa.sym} 1040 1040 0 0 {name=CW5 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1040 1010 0 0 {name=l107 lab=S1}
C {lab_pin.sym} 1040 1070 0 0 {name=l108 lab=VSS}
C {capa.sym} 1300 1040 0 0 {name=CW6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 1010 0 0 {name=l109 lab=S2}
C {lab_pin.sym} 1300 1070 0 0 {name=l110 lab=VSS}
C {capa.sym} 1560 1040 0 0 {name=CW7 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1560 1010 0 0 {name=l111 lab=F1}
C {lab_pin.sym} 1560 1070 0 0 {name=l112 lab=VSS}
C {capa.sym} 1820 1040 0 0 {name=CW8 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1820 1010 0 0 {name=l113 lab=F2}
C {lab_pin.sym} 1820 1070 0 0 {name=l114 lab=VSS}
C {capa.sym} 0 1300 0 0 {name=CW9 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 1270 0 0 {name=l115 lab=X1}
C {lab_pin.sym} 0 1330 0 0 {name=l116 lab=VSS}
C {capa.sym} 260 1300 0 0 {name=CW10 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 260 1270 0 0 {name=l117 lab=Y1}
C {lab_pin.sym} 260 1330 0 0 {name=l118 lab=VSS}
C {capa.sym} 520 1300 0 0 {name=CW11 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 1270 0 0 {name=l119 lab=Y2}
C {lab_pin.sym} 520 1330 0 0 {name=l120 lab=VSS}
C {capa.sym} 780 1300 0 0 {name=CW12 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 780 1270 0 0 {name=l121 lab=VNB}
C {lab_pin.sym} 780 1330 0 0 {name=l122 lab=VSS}
C {capa.sym} 1040 1300 0 0 {name=CW13 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1040 1270 0 0 {name=l123 lab=G}
C {lab_pin.sym} 1040 1330 0 0 {name=l124 lab=VSS}
