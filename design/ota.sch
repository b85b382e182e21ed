v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA, NMOS input, simple cascode mirror} 0 -260 0 0 0.4 0.4 {}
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
T {bias diode, 1 uA in} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MT l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {tail 0.8 uA} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNPB l=10u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {0.5 uA to PMOS bias} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNCP l=10u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VCP}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {0.25 uA to cascode bias} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPB l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
T {PMOS bias diode} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPCP l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {strong inversion, leaves 60 mV spare on MP1/MP2 at slow_cold} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M1 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=F1}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=S1}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {100 um2 for 0.55 mV pair sigma} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M2 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=F2}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=S2}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
T {matched to M1} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 0 290 0 0 {name=l34 lab=TAIL}
T {about 75 k, halves the pair's gm spread} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=R2 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 230 0 0 {name=l35 lab=S2}
C {lab_pin.sym} 260 290 0 0 {name=l36 lab=TAIL}
T {matched to R1} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MP1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l37 lab=F1}
C {lab_pin.sym} 500 260 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 540 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 540 260 0 0 {name=l40 lab=VDD}
T {fold 0.5 uA, large area for offset} 480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MP2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l41 lab=F2}
C {lab_pin.sym} 760 260 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 800 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 800 260 0 0 {name=l44 lab=VDD}
T {matched to MP1} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MC1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l45 lab=X}
C {lab_pin.sym} 1020 260 0 0 {name=l46 lab=VCP}
C {lab_pin.sym} 1060 230 0 0 {name=l47 lab=F1}
C {lab_pin.sym} 1060 260 0 0 {name=l48 lab=VDD}
T {wide cascode, low Vdsat} 1000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MC2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 1280 260 0 0 {name=l50 lab=VCP}
C {lab_pin.sym} 1320 230 0 0 {name=l51 lab=F2}
C {lab_pin.sym} 1320 260 0 0 {name=l52 lab=VDD}
T {matched to MC1} 1260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MN3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l53 lab=X}
C {lab_pin.sym} 1540 260 0 0 {name=l54 lab=X}
C {lab_pin.sym} 1580 290 0 0 {name=l55 lab=Y1}
C {lab_pin.sym} 1580 260 0 0 {name=l56 lab=VSS}
T {narrow so the diode stays saturated at fast_hot} 1520 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=MN4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 1800 260 0 0 {name=l58 lab=X}
C {lab_pin.sym} 1840 290 0 0 {name=l59 lab=Y2}
C {lab_pin.sym} 1840 260 0 0 {name=l60 lab=VSS}
T {matched to MN3} 1780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN1 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l61 lab=Y1}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=Y1}
C {lab_pin.sym} 20 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l64 lab=VSS}
T {strong inversion, low gm for offset} -40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MN2 l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l65 lab=Y2}
C {lab_pin.sym} 240 520 0 0 {name=l66 lab=Y1}
C {lab_pin.sym} 280 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 280 520 0 0 {name=l68 lab=VSS}
T {matched to MN1} 220 580 0 0 0.2 0.2 {}
C {capa.sym} 520 520 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 490 0 0 {name=l69 lab=TAIL}
C {lab_pin.sym} 520 550 0 0 {name=l70 lab=VSS}
C {capa.sym} 780 520 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 780 490 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 780 550 0 0 {name=l72 lab=VSS}
C {capa.sym} 1040 520 0 0 {name=CW3 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1040 490 0 0 {name=l73 lab=VCP}
C {lab_pin.sym} 1040 550 0 0 {name=l74 lab=VSS}
C {capa.sym} 1300 520 0 0 {name=CW4 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 490 0 0 {name=l75 lab=S1}
C {lab_pin.sym} 1300 550 0 0 {name=l76 lab=VSS}
C {capa.sym} 1560 520 0 0 {name=CW5 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1560 490 0 0 {name=l77 lab=S2}
C {lab_pin.sym} 1560 550 0 0 {name=l78 lab=VSS}
C {capa.sym} 1820 520 0 0 {name=CW6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1820 490 0 0 {name=l79 lab=F1}
C {lab_pin.sym} 1820 550 0 0 {name=l80 lab=VSS}
C {capa.sym} 0 780 0 0 {name=CW7 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 750 0 0 {name=l81 lab=F2}
C {lab_pin.sym} 0 810 0 0 {name=l82 lab=VSS}
C {capa.sym} 260 780 0 0 {name=CW8 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 260 750 0 0 {name=l83 lab=X}
C {lab_pin.sym} 260 810 0 0 {name=l84 lab=VSS}
C {capa.sym} 520 780 0 0 {name=CW9 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 520 750 0 0 {name=l85 lab=Y1}
C {lab_pin.sym} 520 810 0 0 {name=l86 lab=VSS}
C {capa.sym} 780 780 0 0 {name=CW10 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 780 750 0 0 {name=l87 lab=Y2}
C {lab_pin.sym} 780 810 0 0 {name=l88 lab=VSS}
