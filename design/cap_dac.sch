v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=VC}
C {iopin.sym} -300 -860 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -820 0 0 {name=p3 lab=F0}
C {iopin.sym} -300 -780 0 0 {name=p4 lab=F1}
C {iopin.sym} -300 -740 0 0 {name=p5 lab=F2}
C {iopin.sym} -300 -700 0 0 {name=p6 lab=F3}
C {iopin.sym} -300 -660 0 0 {name=p7 lab=F4}
C {iopin.sym} -300 -620 0 0 {name=p8 lab=F5}
C {iopin.sym} -300 -580 0 0 {name=p9 lab=F6}
C {iopin.sym} -300 -540 0 0 {name=p10 lab=F7}
C {iopin.sym} -300 -500 0 0 {name=p11 lab=F8}
C {iopin.sym} -300 -460 0 0 {name=p12 lab=F9}
C {iopin.sym} -300 -420 0 0 {name=p13 lab=F10}
T {coarse, F[10:5]: bit 5 is one 1-LSB cell, bit 5+b is 2^(b-1) 2-LSB cells on one bottom plate} 0 -1000 0 0 0.2 0.2 {}
T {per cell: one 0.15 um switch finger and 2 fF of wire load, so the load follows the weight at every cap corner} 0 -970 0 0 0.2 0.2 {}
T {cells stay separate unit instances, because the MIM edge term does not scale with area or corner} 0 -940 0 0 0.2 0.2 {}
T {CWC7 to CWC10 add the drain junction that the switch fingers share, so each cell keeps the load of a single switch} 0 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -800 0 0 {name=CC5 model=cap_cmim w=2.83e-6 l=2.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l1 lab=VC}
C {lab_pin.sym} 0 -770 0 0 {name=l2 lab=cb5}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -680 0 0 {name=MC5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -710 0 0 {name=l3 lab=cb5}
C {lab_pin.sym} -40 -680 0 0 {name=l4 lab=F5}
C {lab_pin.sym} 0 -650 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 0 -680 0 0 {name=l6 lab=VSS}
C {capa.sym} 60 -680 0 0 {name=CWC5 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 60 -710 0 0 {name=l7 lab=cb5}
C {lab_pin.sym} 60 -650 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 -800 0 0 {name=CC6_0 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -830 0 0 {name=l9 lab=VC}
C {lab_pin.sym} 160 -770 0 0 {name=l10 lab=cb6}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -680 0 0 {name=MC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -710 0 0 {name=l11 lab=cb6}
C {lab_pin.sym} 120 -680 0 0 {name=l12 lab=F6}
C {lab_pin.sym} 160 -650 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 160 -680 0 0 {name=l14 lab=VSS}
C {capa.sym} 220 -680 0 0 {name=CWC6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 220 -710 0 0 {name=l15 lab=cb6}
C {lab_pin.sym} 220 -650 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -800 0 0 {name=CC7_0 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l17 lab=VC}
C {lab_pin.sym} 320 -770 0 0 {name=l18 lab=cb7}
C {sg13g2_pr/cap_cmim.sym} 480 -800 0 0 {name=CC7_1 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -830 0 0 {name=l19 lab=VC}
C {lab_pin.sym} 480 -770 0 0 {name=l20 lab=cb7}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -680 0 0 {name=MC7 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -710 0 0 {name=l21 lab=cb7}
C {lab_pin.sym} 280 -680 0 0 {name=l22 lab=F7}
C {lab_pin.sym} 320 -650 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -680 0 0 {name=l24 lab=VSS}
C {capa.sym} 380 -680 0 0 {name=CWC7 m=1 value=4.1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 380 -710 0 0 {name=l25 lab=cb7}
C {lab_pin.sym} 380 -650 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 -800 0 0 {name=CC8_0 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -830 0 0 {name=l27 lab=VC}
C {lab_pin.sym} 640 -770 0 0 {name=l28 lab=cb8}
C {sg13g2_pr/cap_cmim.sym} 800 -800 0 0 {name=CC8_1 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 0 {name=l29 lab=VC}
C {lab_pin.sym} 800 -770 0 0 {name=l30 lab=cb8}
C {sg13g2_pr/cap_cmim.sym} 960 -800 0 0 {name=CC8_2 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -830 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 960 -770 0 0 {name=l32 lab=cb8}
C {sg13g2_pr/cap_cmim.sym} 1120 -800 0 0 {name=CC8_3 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 0 {name=l33 lab=VC}
C {lab_pin.sym} 1120 -770 0 0 {name=l34 lab=cb8}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -680 0 0 {name=MC8 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -710 0 0 {name=l35 lab=cb8}
C {lab_pin.sym} 600 -680 0 0 {name=l36 lab=F8}
C {lab_pin.sym} 640 -650 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 640 -680 0 0 {name=l38 lab=VSS}
C {capa.sym} 700 -680 0 0 {name=CWC8 m=1 value=8.22f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 700 -710 0 0 {name=l39 lab=cb8}
C {lab_pin.sym} 700 -650 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 -800 0 0 {name=CC9_0 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -830 0 0 {name=l41 lab=VC}
C {lab_pin.sym} 1280 -770 0 0 {name=l42 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 1440 -800 0 0 {name=CC9_1 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -830 0 0 {name=l43 lab=VC}
C {lab_pin.sym} 1440 -770 0 0 {name=l44 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 1600 -800 0 0 {name=CC9_2 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 0 {name=l45 lab=VC}
C {lab_pin.sym} 1600 -770 0 0 {name=l46 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 1760 -800 0 0 {name=CC9_3 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -830 0 0 {name=l47 lab=VC}
C {lab_pin.sym} 1760 -770 0 0 {name=l48 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 1920 -800 0 0 {name=CC9_4 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 0 {name=l49 lab=VC}
C {lab_pin.sym} 1920 -770 0 0 {name=l50 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2080 -800 0 0 {name=CC9_5 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -830 0 0 {name=l51 lab=VC}
C {lab_pin.sym} 2080 -770 0 0 {name=l52 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2240 -800 0 0 {name=CC9_6 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -830 0 0 {name=l53 lab=VC}
C {lab_pin.sym} 2240 -770 0 0 {name=l54 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2400 -800 0 0 {name=CC9_7 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -830 0 0 {name=l55 lab=VC}
C {lab_pin.sym} 2400 -770 0 0 {name=l56 lab=cb9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -680 0 0 {name=MC9 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -710 0 0 {name=l57 lab=cb9}
C {lab_pin.sym} 1240 -680 0 0 {name=l58 lab=F9}
C {lab_pin.sym} 1280 -650 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1280 -680 0 0 {name=l60 lab=VSS}
C {capa.sym} 1340 -680 0 0 {name=CWC9 m=1 value=16.47f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1340 -710 0 0 {name=l61 lab=cb9}
C {lab_pin.sym} 1340 -650 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CC10_0 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l63 lab=VC}
C {lab_pin.sym} 0 -470 0 0 {name=l64 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 160 -500 0 0 {name=CC10_1 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -530 0 0 {name=l65 lab=VC}
C {lab_pin.sym} 160 -470 0 0 {name=l66 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 320 -500 0 0 {name=CC10_2 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l67 lab=VC}
C {lab_pin.sym} 320 -470 0 0 {name=l68 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 480 -500 0 0 {name=CC10_3 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -530 0 0 {name=l69 lab=VC}
C {lab_pin.sym} 480 -470 0 0 {name=l70 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 640 -500 0 0 {name=CC10_4 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -530 0 0 {name=l71 lab=VC}
C {lab_pin.sym} 640 -470 0 0 {name=l72 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=CC10_5 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l73 lab=VC}
C {lab_pin.sym} 800 -470 0 0 {name=l74 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 960 -500 0 0 {name=CC10_6 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -530 0 0 {name=l75 lab=VC}
C {lab_pin.sym} 960 -470 0 0 {name=l76 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1120 -500 0 0 {name=CC10_7 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l77 lab=VC}
C {lab_pin.sym} 1120 -470 0 0 {name=l78 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1280 -500 0 0 {name=CC10_8 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -530 0 0 {name=l79 lab=VC}
C {lab_pin.sym} 1280 -470 0 0 {name=l80 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1440 -500 0 0 {name=CC10_9 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -530 0 0 {name=l81 lab=VC}
C {lab_pin.sym} 1440 -470 0 0 {name=l82 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1600 -500 0 0 {name=CC10_10 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -530 0 0 {name=l83 lab=VC}
C {lab_pin.sym} 1600 -470 0 0 {name=l84 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1760 -500 0 0 {name=CC10_11 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -530 0 0 {name=l85 lab=VC}
C {lab_pin.sym} 1760 -470 0 0 {name=l86 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1920 -500 0 0 {name=CC10_12 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 0 {name=l87 lab=VC}
C {lab_pin.sym} 1920 -470 0 0 {name=l88 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 2080 -500 0 0 {name=CC10_13 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -530 0 0 {name=l89 lab=VC}
C {lab_pin.sym} 2080 -470 0 0 {name=l90 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 2240 -500 0 0 {name=CC10_14 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -530 0 0 {name=l91 lab=VC}
C {lab_pin.sym} 2240 -470 0 0 {name=l92 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 2400 -500 0 0 {name=CC10_15 model=cap_cmim w=3.88e-6 l=3.885e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -530 0 0 {name=l93 lab=VC}
C {lab_pin.sym} 2400 -470 0 0 {name=l94 lab=cb10}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -380 0 0 {name=MC10 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -410 0 0 {name=l95 lab=cb10}
C {lab_pin.sym} -40 -380 0 0 {name=l96 lab=F10}
C {lab_pin.sym} 0 -350 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 0 -380 0 0 {name=l98 lab=VSS}
C {capa.sym} 60 -380 0 0 {name=CWC10 m=1 value=32.97f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 60 -410 0 0 {name=l99 lab=cb10}
C {lab_pin.sym} 60 -350 0 0 {name=l100 lab=VSS}
T {fine, F[4:0], same cell scheme and junction make-up on the coupling node fx} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCPL model=cap_cmim w=24.725e-6 l=24.725e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l101 lab=VC}
C {lab_pin.sym} 0 230 0 0 {name=l102 lab=fx}
T {coupling, a fine cell reaches VC scaled by about 0.43} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CSH model=cap_cmim w=17.375e-6 l=17.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l103 lab=fx}
C {lab_pin.sym} 300 230 0 0 {name=l104 lab=VSS}
T {shunt, large so that the fine steps stay within 7% of linear} 330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=MKEEP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l105 lab=fx}
C {lab_pin.sym} 560 200 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 600 230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 600 200 0 0 {name=l108 lab=VSS}
T {DC level for fx, never on} 630 190 0 0 0.2 0.2 {}
C {capa.sym} 750 200 0 0 {name=CWX m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 750 170 0 0 {name=l109 lab=fx}
C {lab_pin.sym} 750 230 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CF0 model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l111 lab=fx}
C {lab_pin.sym} 0 430 0 0 {name=l112 lab=fb0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 520 0 0 {name=MF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l113 lab=fb0}
C {lab_pin.sym} -40 520 0 0 {name=l114 lab=F0}
C {lab_pin.sym} 0 550 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 0 520 0 0 {name=l116 lab=VSS}
C {capa.sym} 60 520 0 0 {name=CWF0 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 60 490 0 0 {name=l117 lab=fb0}
C {lab_pin.sym} 60 550 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 400 0 0 {name=CF1_0 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l119 lab=fx}
C {lab_pin.sym} 160 430 0 0 {name=l120 lab=fb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 520 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 490 0 0 {name=l121 lab=fb1}
C {lab_pin.sym} 120 520 0 0 {name=l122 lab=F1}
C {lab_pin.sym} 160 550 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 160 520 0 0 {name=l124 lab=VSS}
C {capa.sym} 220 520 0 0 {name=CWF1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 220 490 0 0 {name=l125 lab=fb1}
C {lab_pin.sym} 220 550 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CF2_0 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l127 lab=fx}
C {lab_pin.sym} 320 430 0 0 {name=l128 lab=fb2}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=CF2_1 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l129 lab=fx}
C {lab_pin.sym} 480 430 0 0 {name=l130 lab=fb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MF2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l131 lab=fb2}
C {lab_pin.sym} 280 520 0 0 {name=l132 lab=F2}
C {lab_pin.sym} 320 550 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l134 lab=VSS}
C {capa.sym} 380 520 0 0 {name=CWF2 m=1 value=4.1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 380 490 0 0 {name=l135 lab=fb2}
C {lab_pin.sym} 380 550 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=CF3_0 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l137 lab=fx}
C {lab_pin.sym} 640 430 0 0 {name=l138 lab=fb3}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CF3_1 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l139 lab=fx}
C {lab_pin.sym} 800 430 0 0 {name=l140 lab=fb3}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=CF3_2 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l141 lab=fx}
C {lab_pin.sym} 960 430 0 0 {name=l142 lab=fb3}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CF3_3 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l143 lab=fx}
C {lab_pin.sym} 1120 430 0 0 {name=l144 lab=fb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MF3 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l145 lab=fb3}
C {lab_pin.sym} 600 520 0 0 {name=l146 lab=F3}
C {lab_pin.sym} 640 550 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 640 520 0 0 {name=l148 lab=VSS}
C {capa.sym} 700 520 0 0 {name=CWF3 m=1 value=8.22f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 700 490 0 0 {name=l149 lab=fb3}
C {lab_pin.sym} 700 550 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 400 0 0 {name=CF4_0 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l151 lab=fx}
C {lab_pin.sym} 1280 430 0 0 {name=l152 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=CF4_1 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 370 0 0 {name=l153 lab=fx}
C {lab_pin.sym} 1440 430 0 0 {name=l154 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CF4_2 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l155 lab=fx}
C {lab_pin.sym} 1600 430 0 0 {name=l156 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 1760 400 0 0 {name=CF4_3 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l157 lab=fx}
C {lab_pin.sym} 1760 430 0 0 {name=l158 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 1920 400 0 0 {name=CF4_4 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l159 lab=fx}
C {lab_pin.sym} 1920 430 0 0 {name=l160 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2080 400 0 0 {name=CF4_5 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 370 0 0 {name=l161 lab=fx}
C {lab_pin.sym} 2080 430 0 0 {name=l162 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2240 400 0 0 {name=CF4_6 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 370 0 0 {name=l163 lab=fx}
C {lab_pin.sym} 2240 430 0 0 {name=l164 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CF4_7 model=cap_cmim w=1.485e-6 l=1.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l165 lab=fx}
C {lab_pin.sym} 2400 430 0 0 {name=l166 lab=fb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MF4 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l167 lab=fb4}
C {lab_pin.sym} 1240 520 0 0 {name=l168 lab=F4}
C {lab_pin.sym} 1280 550 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l170 lab=VSS}
C {capa.sym} 1340 520 0 0 {name=CWF4 m=1 value=16.47f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1340 490 0 0 {name=l171 lab=fb4}
C {lab_pin.sym} 1340 550 0 0 {name=l172 lab=VSS}
