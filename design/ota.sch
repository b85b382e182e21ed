v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, PMOS input, regulated NMOS cascode} 0 -260 0 0 0.4 0.4 {}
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
T {bias diode, 1 uA in; the VCO mirrors it too} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNB l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {1:1 copy into the PMOS bias} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPB l=10u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {16 fingers of 4/10, the unit of every PMOS copy} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPR l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VNB}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {one unit into the sink reference} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNR l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VNB}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VNB}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {one sink finger} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPC l=10u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VCN}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {eight units for the cascode bias} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNCB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VCN}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=NCB}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {16 times the cascode current density} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RCB w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=NCB}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=VSS}
T {90 mV over the density step, so F1 and F2 keep 52 to 74 mV over the sinks' vdss} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPT l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=PT}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=PT}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=VDD}
T {tail reference} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MCR l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l35 lab=PT}
C {lab_pin.sym} 240 260 0 0 {name=l36 lab=VCN}
C {lab_pin.sym} 280 290 0 0 {name=l37 lab=FT}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=VSS}
T {replica cascode, same density as MC1} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MNT l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l39 lab=FT}
C {lab_pin.sym} 500 260 0 0 {name=l40 lab=VNB}
C {lab_pin.sym} 540 290 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 540 260 0 0 {name=l42 lab=VSS}
T {replica sink finger at the fold voltage sets the tail} 480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MT l=10u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 760 260 0 0 {name=l44 lab=PT}
C {lab_pin.sym} 800 290 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 800 260 0 0 {name=l46 lab=VDD}
T {eight units, so each output branch carries 3/7 of a sink} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MCAP l=18u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 1020 260 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1060 290 0 0 {name=l49 lab=TAIL}
C {lab_pin.sym} 1060 260 0 0 {name=l50 lab=TAIL}
T {about 1 pF in accumulation; holds the tail during INT} 1000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=M1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l51 lab=TAIL}
C {lab_pin.sym} 1280 260 0 0 {name=l52 lab=INP}
C {lab_pin.sym} 1320 290 0 0 {name=l53 lab=F1}
C {lab_pin.sym} 1320 260 0 0 {name=l54 lab=TAIL}
T {5 um fingers keep Vsg low for the tail at slow_cold} 1260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=M2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 1540 260 0 0 {name=l56 lab=INN}
C {lab_pin.sym} 1580 290 0 0 {name=l57 lab=F2}
C {lab_pin.sym} 1580 260 0 0 {name=l58 lab=TAIL}
T {matched to M1, 80 um2 each for offset} 1520 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=MN1 l=20u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l59 lab=F1}
C {lab_pin.sym} 1800 260 0 0 {name=l60 lab=VNB}
C {lab_pin.sym} 1840 290 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1840 260 0 0 {name=l62 lab=VSS}
T {280 um2 for offset, W/L 0.7 keeps vdss near its floor} 1780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN2 l=20u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l63 lab=F2}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=VNB}
C {lab_pin.sym} 20 550 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l66 lab=VSS}
T {matched to MN1} -40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MC1 l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l67 lab=X}
C {lab_pin.sym} 240 520 0 0 {name=l68 lab=VCN}
C {lab_pin.sym} 280 550 0 0 {name=l69 lab=F1}
C {lab_pin.sym} 280 520 0 0 {name=l70 lab=VSS}
T {short and wide: low vdss, light fold node} 220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MC2 l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l71 lab=OUT}
C {lab_pin.sym} 500 520 0 0 {name=l72 lab=G2}
C {lab_pin.sym} 540 550 0 0 {name=l73 lab=F2}
C {lab_pin.sym} 540 520 0 0 {name=l74 lab=VSS}
T {matched to MC1, gate from MA2} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=MPD l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 760 520 0 0 {name=l76 lab=X}
C {lab_pin.sym} 800 550 0 0 {name=l77 lab=X}
C {lab_pin.sym} 800 520 0 0 {name=l78 lab=VDD}
T {one device above OUT for range; L = 8 um keeps the mirror pole near 2 MHz and 66 dB} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MPO l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1020 520 0 0 {name=l80 lab=X}
C {lab_pin.sym} 1060 550 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 1060 520 0 0 {name=l82 lab=VDD}
T {matched to MPD} 1000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MTA l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1280 520 0 0 {name=l84 lab=PB}
C {lab_pin.sym} 1320 550 0 0 {name=l85 lab=TA}
C {lab_pin.sym} 1320 520 0 0 {name=l86 lab=VDD}
T {one unit} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=MA1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l87 lab=TA}
C {lab_pin.sym} 1540 520 0 0 {name=l88 lab=FT}
C {lab_pin.sym} 1580 550 0 0 {name=l89 lab=DA}
C {lab_pin.sym} 1580 520 0 0 {name=l90 lab=TA}
T {narrow for a high Vsg, keeps MA2 saturated} 1520 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 520 0 0 {name=MA2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l91 lab=TA}
C {lab_pin.sym} 1800 520 0 0 {name=l92 lab=F2}
C {lab_pin.sym} 1840 550 0 0 {name=l93 lab=G2}
C {lab_pin.sym} 1840 520 0 0 {name=l94 lab=TA}
T {holds F2 at FT, raises the NMOS side's resistance} 1780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MA3 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l95 lab=DA}
C {lab_pin.sym} -20 780 0 0 {name=l96 lab=DA}
C {lab_pin.sym} 20 810 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l98 lab=VSS}
T {long and narrow, so DA sits near G2} -40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=MA4 l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l99 lab=G2}
C {lab_pin.sym} 240 780 0 0 {name=l100 lab=DA}
C {lab_pin.sym} 280 810 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 280 780 0 0 {name=l102 lab=VSS}
T {matched to MA3} 220 840 0 0 0.2 0.2 {}
C {capa.sym} 520 780 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 750 0 0 {name=l103 lab=PB}
C {lab_pin.sym} 520 810 0 0 {name=l104 lab=VSS}
C {capa.sym} 780 780 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 780 750 0 0 {name=l105 lab=VNB}
C {lab_pin.sym} 780 810 0 0 {name=l106 lab=VSS}
C {capa.sym} 1040 780 0 0 {name=CW3 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1040 750 0 0 {name=l107 lab=VCN}
C {lab_pin.sym} 1040 810 0 0 {name=l108 lab=VSS}
C {capa.sym} 1300 780 0 0 {name=CW4 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 750 0 0 {name=l109 lab=NCB}
C {lab_pin.sym} 1300 810 0 0 {name=l110 lab=VSS}
C {capa.sym} 1560 780 0 0 {name=CW5 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1560 750 0 0 {name=l111 lab=PT}
C {lab_pin.sym} 1560 810 0 0 {name=l112 lab=VSS}
C {capa.sym} 1820 780 0 0 {name=CW6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1820 750 0 0 {name=l113 lab=FT}
C {lab_pin.sym} 1820 810 0 0 {name=l114 lab=VSS}
C {capa.sym} 0 1040 0 0 {name=CW7 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 1010 0 0 {name=l115 lab=TAIL}
C {lab_pin.sym} 0 1070 0 0 {name=l116 lab=VSS}
C {capa.sym} 260 1040 0 0 {name=CW8 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 260 1010 0 0 {name=l117 lab=F1}
C {lab_pin.sym} 260 1070 0 0 {name=l118 lab=VSS}
C {capa.sym} 520 1040 0 0 {name=CW9 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 1010 0 0 {name=l119 lab=F2}
C {lab_pin.sym} 520 1070 0 0 {name=l120 lab=VSS}
C {capa.sym} 780 1040 0 0 {name=CW10 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 780 1010 0 0 {name=l121 lab=X}
C {lab_pin.sym} 780 1070 0 0 {name=l122 lab=VSS}
C {capa.sym} 1040 1040 0 0 {name=CW11 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1040 1010 0 0 {name=l123 lab=G2}
C {lab_pin.sym} 1040 1070 0 0 {name=l124 lab=VSS}
C {capa.sym} 1300 1040 0 0 {name=CW12 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 1010 0 0 {name=l125 lab=TA}
C {lab_pin.sym} 1300 1070 0 0 {name=l126 lab=VSS}
C {capa.sym} 1560 1040 0 0 {name=CW13 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1560 1010 0 0 {name=l127 lab=DA}
C {lab_pin.sym} 1560 1070 0 0 {name=l128 lab=VSS}
