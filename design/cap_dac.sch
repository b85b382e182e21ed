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
C {iopin.sym} -300 -380 0 0 {name=p14 lab=RST_B}
T {coarse, F[10:5]: bit 5 is one 1-LSB cell, bit 5+b is 2^(b-1) 2-LSB cells on one bottom plate} 0 -1120 0 0 0.2 0.2 {}
T {per cell: one 0.15 um finger in each device on the plate and 2 fF of wire load, so the load follows the weight at every cap corner} 0 -1090 0 0 0.2 0.2 {}
T {cells stay separate unit instances, because the MIM edge term does not scale with area or corner} 0 -1060 0 0 0.2 0.2 {}
T {CWC7 to CWC9 trim the plate load for the diffusion that the fingers share, so each cell keeps the load of a single finger} 0 -1030 0 0 0.2 0.2 {}
T {off bit: MT and MR short the cell to VC while RST_B is low, so the plate starts every frame at V_C and never swings below VSS} 0 -1000 0 0 0.2 0.2 {}
T {MT and MR share their middle diffusion, so the t nets carry no wire load; their n-wells sit on the top-plate net} 0 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -800 0 0 {name=CC5 model=cap_cmim w=2.868e-6 l=2.868e-6 m=1 spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -560 0 0 {name=MTC5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -590 0 0 {name=l9 lab=VC}
C {lab_pin.sym} -40 -560 0 0 {name=l10 lab=F5}
C {lab_pin.sym} 0 -530 0 0 {name=l11 lab=tc5}
C {lab_pin.sym} 0 -560 0 0 {name=l12 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -440 0 0 {name=MRC5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l13 lab=tc5}
C {lab_pin.sym} -40 -440 0 0 {name=l14 lab=RST_B}
C {lab_pin.sym} 0 -410 0 0 {name=l15 lab=cb5}
C {lab_pin.sym} 0 -440 0 0 {name=l16 lab=VC}
C {sg13g2_pr/cap_cmim.sym} 420 -800 0 0 {name=CC6_0 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l17 lab=VC}
C {lab_pin.sym} 420 -770 0 0 {name=l18 lab=cb6}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -680 0 0 {name=MC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -710 0 0 {name=l19 lab=cb6}
C {lab_pin.sym} 380 -680 0 0 {name=l20 lab=F6}
C {lab_pin.sym} 420 -650 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -680 0 0 {name=l22 lab=VSS}
C {capa.sym} 480 -680 0 0 {name=CWC6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 480 -710 0 0 {name=l23 lab=cb6}
C {lab_pin.sym} 480 -650 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MTC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -590 0 0 {name=l25 lab=VC}
C {lab_pin.sym} 380 -560 0 0 {name=l26 lab=F6}
C {lab_pin.sym} 420 -530 0 0 {name=l27 lab=tc6}
C {lab_pin.sym} 420 -560 0 0 {name=l28 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=MRC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l29 lab=tc6}
C {lab_pin.sym} 380 -440 0 0 {name=l30 lab=RST_B}
C {lab_pin.sym} 420 -410 0 0 {name=l31 lab=cb6}
C {lab_pin.sym} 420 -440 0 0 {name=l32 lab=VC}
C {sg13g2_pr/cap_cmim.sym} 840 -800 0 0 {name=CC7_0 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -830 0 0 {name=l33 lab=VC}
C {lab_pin.sym} 840 -770 0 0 {name=l34 lab=cb7}
C {sg13g2_pr/cap_cmim.sym} 1000 -800 0 0 {name=CC7_1 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 0 {name=l35 lab=VC}
C {lab_pin.sym} 1000 -770 0 0 {name=l36 lab=cb7}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -680 0 0 {name=MC7 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -710 0 0 {name=l37 lab=cb7}
C {lab_pin.sym} 800 -680 0 0 {name=l38 lab=F7}
C {lab_pin.sym} 840 -650 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 840 -680 0 0 {name=l40 lab=VSS}
C {capa.sym} 900 -680 0 0 {name=CWC7 m=1 value=4.064f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 900 -710 0 0 {name=l41 lab=cb7}
C {lab_pin.sym} 900 -650 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -560 0 0 {name=MTC7 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -590 0 0 {name=l43 lab=VC}
C {lab_pin.sym} 800 -560 0 0 {name=l44 lab=F7}
C {lab_pin.sym} 840 -530 0 0 {name=l45 lab=tc7}
C {lab_pin.sym} 840 -560 0 0 {name=l46 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -440 0 0 {name=MRC7 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -470 0 0 {name=l47 lab=tc7}
C {lab_pin.sym} 800 -440 0 0 {name=l48 lab=RST_B}
C {lab_pin.sym} 840 -410 0 0 {name=l49 lab=cb7}
C {lab_pin.sym} 840 -440 0 0 {name=l50 lab=VC}
C {sg13g2_pr/cap_cmim.sym} 1260 -800 0 0 {name=CC8_0 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -830 0 0 {name=l51 lab=VC}
C {lab_pin.sym} 1260 -770 0 0 {name=l52 lab=cb8}
C {sg13g2_pr/cap_cmim.sym} 1420 -800 0 0 {name=CC8_1 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 0 {name=l53 lab=VC}
C {lab_pin.sym} 1420 -770 0 0 {name=l54 lab=cb8}
C {sg13g2_pr/cap_cmim.sym} 1580 -800 0 0 {name=CC8_2 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 -830 0 0 {name=l55 lab=VC}
C {lab_pin.sym} 1580 -770 0 0 {name=l56 lab=cb8}
C {sg13g2_pr/cap_cmim.sym} 1740 -800 0 0 {name=CC8_3 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -830 0 0 {name=l57 lab=VC}
C {lab_pin.sym} 1740 -770 0 0 {name=l58 lab=cb8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -680 0 0 {name=MC8 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -710 0 0 {name=l59 lab=cb8}
C {lab_pin.sym} 1220 -680 0 0 {name=l60 lab=F8}
C {lab_pin.sym} 1260 -650 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1260 -680 0 0 {name=l62 lab=VSS}
C {capa.sym} 1320 -680 0 0 {name=CWC8 m=1 value=8.19f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1320 -710 0 0 {name=l63 lab=cb8}
C {lab_pin.sym} 1320 -650 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -560 0 0 {name=MTC8 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -590 0 0 {name=l65 lab=VC}
C {lab_pin.sym} 1220 -560 0 0 {name=l66 lab=F8}
C {lab_pin.sym} 1260 -530 0 0 {name=l67 lab=tc8}
C {lab_pin.sym} 1260 -560 0 0 {name=l68 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -440 0 0 {name=MRC8 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 0 {name=l69 lab=tc8}
C {lab_pin.sym} 1220 -440 0 0 {name=l70 lab=RST_B}
C {lab_pin.sym} 1260 -410 0 0 {name=l71 lab=cb8}
C {lab_pin.sym} 1260 -440 0 0 {name=l72 lab=VC}
C {sg13g2_pr/cap_cmim.sym} 2000 -800 0 0 {name=CC9_0 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -830 0 0 {name=l73 lab=VC}
C {lab_pin.sym} 2000 -770 0 0 {name=l74 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2160 -800 0 0 {name=CC9_1 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -830 0 0 {name=l75 lab=VC}
C {lab_pin.sym} 2160 -770 0 0 {name=l76 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2320 -800 0 0 {name=CC9_2 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 -830 0 0 {name=l77 lab=VC}
C {lab_pin.sym} 2320 -770 0 0 {name=l78 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2480 -800 0 0 {name=CC9_3 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2480 -830 0 0 {name=l79 lab=VC}
C {lab_pin.sym} 2480 -770 0 0 {name=l80 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2640 -800 0 0 {name=CC9_4 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 -830 0 0 {name=l81 lab=VC}
C {lab_pin.sym} 2640 -770 0 0 {name=l82 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2800 -800 0 0 {name=CC9_5 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -830 0 0 {name=l83 lab=VC}
C {lab_pin.sym} 2800 -770 0 0 {name=l84 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 2960 -800 0 0 {name=CC9_6 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2960 -830 0 0 {name=l85 lab=VC}
C {lab_pin.sym} 2960 -770 0 0 {name=l86 lab=cb9}
C {sg13g2_pr/cap_cmim.sym} 3120 -800 0 0 {name=CC9_7 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 -830 0 0 {name=l87 lab=VC}
C {lab_pin.sym} 3120 -770 0 0 {name=l88 lab=cb9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -680 0 0 {name=MC9 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -710 0 0 {name=l89 lab=cb9}
C {lab_pin.sym} 1960 -680 0 0 {name=l90 lab=F9}
C {lab_pin.sym} 2000 -650 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2000 -680 0 0 {name=l92 lab=VSS}
C {capa.sym} 2060 -680 0 0 {name=CWC9 m=1 value=16.45f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2060 -710 0 0 {name=l93 lab=cb9}
C {lab_pin.sym} 2060 -650 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -560 0 0 {name=MTC9 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -590 0 0 {name=l95 lab=VC}
C {lab_pin.sym} 1960 -560 0 0 {name=l96 lab=F9}
C {lab_pin.sym} 2000 -530 0 0 {name=l97 lab=tc9}
C {lab_pin.sym} 2000 -560 0 0 {name=l98 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -440 0 0 {name=MRC9 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -470 0 0 {name=l99 lab=tc9}
C {lab_pin.sym} 1960 -440 0 0 {name=l100 lab=RST_B}
C {lab_pin.sym} 2000 -410 0 0 {name=l101 lab=cb9}
C {lab_pin.sym} 2000 -440 0 0 {name=l102 lab=VC}
T {CC5 is matched to the 2-LSB cells at fast_hot, where the carry to F6 set the largest coarse step} 0 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CC10_0 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l103 lab=VC}
C {lab_pin.sym} 0 -270 0 0 {name=l104 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 160 -300 0 0 {name=CC10_1 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l105 lab=VC}
C {lab_pin.sym} 160 -270 0 0 {name=l106 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=CC10_2 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l107 lab=VC}
C {lab_pin.sym} 320 -270 0 0 {name=l108 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=CC10_3 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l109 lab=VC}
C {lab_pin.sym} 480 -270 0 0 {name=l110 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 640 -300 0 0 {name=CC10_4 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 0 {name=l111 lab=VC}
C {lab_pin.sym} 640 -270 0 0 {name=l112 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CC10_5 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l113 lab=VC}
C {lab_pin.sym} 800 -270 0 0 {name=l114 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 960 -300 0 0 {name=CC10_6 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l115 lab=VC}
C {lab_pin.sym} 960 -270 0 0 {name=l116 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1120 -300 0 0 {name=CC10_7 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l117 lab=VC}
C {lab_pin.sym} 1120 -270 0 0 {name=l118 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1280 -300 0 0 {name=CC10_8 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 0 {name=l119 lab=VC}
C {lab_pin.sym} 1280 -270 0 0 {name=l120 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1440 -300 0 0 {name=CC10_9 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 0 {name=l121 lab=VC}
C {lab_pin.sym} 1440 -270 0 0 {name=l122 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=CC10_10 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l123 lab=VC}
C {lab_pin.sym} 1600 -270 0 0 {name=l124 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1760 -300 0 0 {name=CC10_11 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -330 0 0 {name=l125 lab=VC}
C {lab_pin.sym} 1760 -270 0 0 {name=l126 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 1920 -300 0 0 {name=CC10_12 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l127 lab=VC}
C {lab_pin.sym} 1920 -270 0 0 {name=l128 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 2080 -300 0 0 {name=CC10_13 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -330 0 0 {name=l129 lab=VC}
C {lab_pin.sym} 2080 -270 0 0 {name=l130 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 2240 -300 0 0 {name=CC10_14 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -330 0 0 {name=l131 lab=VC}
C {lab_pin.sym} 2240 -270 0 0 {name=l132 lab=cb10}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=CC10_15 model=cap_cmim w=3.915e-6 l=3.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 0 {name=l133 lab=VC}
C {lab_pin.sym} 2400 -270 0 0 {name=l134 lab=cb10}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=MC10 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -210 0 0 {name=l135 lab=cb10}
C {lab_pin.sym} -40 -180 0 0 {name=l136 lab=F10}
C {lab_pin.sym} 0 -150 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 0 -180 0 0 {name=l138 lab=VSS}
C {capa.sym} 60 -180 0 0 {name=CWC10 m=1 value=32.97f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 60 -210 0 0 {name=l139 lab=cb10}
C {lab_pin.sym} 60 -150 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -60 0 0 {name=MTC10 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l141 lab=VC}
C {lab_pin.sym} -40 -60 0 0 {name=l142 lab=F10}
C {lab_pin.sym} 0 -30 0 0 {name=l143 lab=tc10}
C {lab_pin.sym} 0 -60 0 0 {name=l144 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 60 0 0 {name=MRC10 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l145 lab=tc10}
C {lab_pin.sym} -40 60 0 0 {name=l146 lab=RST_B}
C {lab_pin.sym} 0 90 0 0 {name=l147 lab=cb10}
C {lab_pin.sym} 0 60 0 0 {name=l148 lab=VC}
T {fine, F[4:0], same cell scheme on the coupling node fx, with the n-wells on fx} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCPL model=cap_cmim w=24.725e-6 l=24.725e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l149 lab=VC}
C {lab_pin.sym} 0 230 0 0 {name=l150 lab=fx}
T {coupling, a fine cell reaches VC scaled by about 0.41} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CSH model=cap_cmim w=17.375e-6 l=17.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l151 lab=fx}
C {lab_pin.sym} 300 230 0 0 {name=l152 lab=VSS}
T {shunt, large so that the fine steps stay within 7% of linear} 330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 200 0 0 {name=MPX l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l153 lab=VC}
C {lab_pin.sym} 560 200 0 0 {name=l154 lab=RST_B}
C {lab_pin.sym} 600 230 0 0 {name=l155 lab=fx}
C {lab_pin.sym} 600 200 0 0 {name=l156 lab=fx}
T {resets fx to VC; 8 um so that fx settles early in the reset, and its turn-off charge offsets most of the DAC's supply dependence at fast_hot} 630 190 0 0 0.2 0.2 {}
C {capa.sym} 750 200 0 0 {name=CWX m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 750 170 0 0 {name=l157 lab=fx}
C {lab_pin.sym} 750 230 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CF0 model=cap_cmim w=1.1797e-6 l=1.1797e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l159 lab=fx}
C {lab_pin.sym} 0 430 0 0 {name=l160 lab=fb0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 520 0 0 {name=MF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l161 lab=fb0}
C {lab_pin.sym} -40 520 0 0 {name=l162 lab=F0}
C {lab_pin.sym} 0 550 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 0 520 0 0 {name=l164 lab=VSS}
C {capa.sym} 60 520 0 0 {name=CWF0 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 60 490 0 0 {name=l165 lab=fb0}
C {lab_pin.sym} 60 550 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 640 0 0 {name=MTF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l167 lab=fx}
C {lab_pin.sym} -40 640 0 0 {name=l168 lab=F0}
C {lab_pin.sym} 0 670 0 0 {name=l169 lab=tf0}
C {lab_pin.sym} 0 640 0 0 {name=l170 lab=fx}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 760 0 0 {name=MRF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=l171 lab=tf0}
C {lab_pin.sym} -40 760 0 0 {name=l172 lab=RST_B}
C {lab_pin.sym} 0 790 0 0 {name=l173 lab=fb0}
C {lab_pin.sym} 0 760 0 0 {name=l174 lab=fx}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=CF1_0 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l175 lab=fx}
C {lab_pin.sym} 420 430 0 0 {name=l176 lab=fb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l177 lab=fb1}
C {lab_pin.sym} 380 520 0 0 {name=l178 lab=F1}
C {lab_pin.sym} 420 550 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 420 520 0 0 {name=l180 lab=VSS}
C {capa.sym} 480 520 0 0 {name=CWF1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 480 490 0 0 {name=l181 lab=fb1}
C {lab_pin.sym} 480 550 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MTF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l183 lab=fx}
C {lab_pin.sym} 380 640 0 0 {name=l184 lab=F1}
C {lab_pin.sym} 420 670 0 0 {name=l185 lab=tf1}
C {lab_pin.sym} 420 640 0 0 {name=l186 lab=fx}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 760 0 0 {name=MRF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l187 lab=tf1}
C {lab_pin.sym} 380 760 0 0 {name=l188 lab=RST_B}
C {lab_pin.sym} 420 790 0 0 {name=l189 lab=fb1}
C {lab_pin.sym} 420 760 0 0 {name=l190 lab=fx}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CF2_0 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l191 lab=fx}
C {lab_pin.sym} 840 430 0 0 {name=l192 lab=fb2}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CF2_1 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l193 lab=fx}
C {lab_pin.sym} 1000 430 0 0 {name=l194 lab=fb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 520 0 0 {name=MF2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 490 0 0 {name=l195 lab=fb2}
C {lab_pin.sym} 800 520 0 0 {name=l196 lab=F2}
C {lab_pin.sym} 840 550 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 840 520 0 0 {name=l198 lab=VSS}
C {capa.sym} 900 520 0 0 {name=CWF2 m=1 value=4.1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 900 490 0 0 {name=l199 lab=fb2}
C {lab_pin.sym} 900 550 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 640 0 0 {name=MTF2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l201 lab=fx}
C {lab_pin.sym} 800 640 0 0 {name=l202 lab=F2}
C {lab_pin.sym} 840 670 0 0 {name=l203 lab=tf2}
C {lab_pin.sym} 840 640 0 0 {name=l204 lab=fx}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 760 0 0 {name=MRF2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 730 0 0 {name=l205 lab=tf2}
C {lab_pin.sym} 800 760 0 0 {name=l206 lab=RST_B}
C {lab_pin.sym} 840 790 0 0 {name=l207 lab=fb2}
C {lab_pin.sym} 840 760 0 0 {name=l208 lab=fx}
C {sg13g2_pr/cap_cmim.sym} 1260 400 0 0 {name=CF3_0 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l209 lab=fx}
C {lab_pin.sym} 1260 430 0 0 {name=l210 lab=fb3}
C {sg13g2_pr/cap_cmim.sym} 1420 400 0 0 {name=CF3_1 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l211 lab=fx}
C {lab_pin.sym} 1420 430 0 0 {name=l212 lab=fb3}
C {sg13g2_pr/cap_cmim.sym} 1580 400 0 0 {name=CF3_2 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l213 lab=fx}
C {lab_pin.sym} 1580 430 0 0 {name=l214 lab=fb3}
C {sg13g2_pr/cap_cmim.sym} 1740 400 0 0 {name=CF3_3 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 370 0 0 {name=l215 lab=fx}
C {lab_pin.sym} 1740 430 0 0 {name=l216 lab=fb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=MF3 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l217 lab=fb3}
C {lab_pin.sym} 1220 520 0 0 {name=l218 lab=F3}
C {lab_pin.sym} 1260 550 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l220 lab=VSS}
C {capa.sym} 1320 520 0 0 {name=CWF3 m=1 value=8.22f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1320 490 0 0 {name=l221 lab=fb3}
C {lab_pin.sym} 1320 550 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 640 0 0 {name=MTF3 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 610 0 0 {name=l223 lab=fx}
C {lab_pin.sym} 1220 640 0 0 {name=l224 lab=F3}
C {lab_pin.sym} 1260 670 0 0 {name=l225 lab=tf3}
C {lab_pin.sym} 1260 640 0 0 {name=l226 lab=fx}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 760 0 0 {name=MRF3 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l227 lab=tf3}
C {lab_pin.sym} 1220 760 0 0 {name=l228 lab=RST_B}
C {lab_pin.sym} 1260 790 0 0 {name=l229 lab=fb3}
C {lab_pin.sym} 1260 760 0 0 {name=l230 lab=fx}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CF4_0 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l231 lab=fx}
C {lab_pin.sym} 2000 430 0 0 {name=l232 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2160 400 0 0 {name=CF4_1 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 370 0 0 {name=l233 lab=fx}
C {lab_pin.sym} 2160 430 0 0 {name=l234 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2320 400 0 0 {name=CF4_2 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l235 lab=fx}
C {lab_pin.sym} 2320 430 0 0 {name=l236 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2480 400 0 0 {name=CF4_3 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2480 370 0 0 {name=l237 lab=fx}
C {lab_pin.sym} 2480 430 0 0 {name=l238 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2640 400 0 0 {name=CF4_4 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 370 0 0 {name=l239 lab=fx}
C {lab_pin.sym} 2640 430 0 0 {name=l240 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=CF4_5 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l241 lab=fx}
C {lab_pin.sym} 2800 430 0 0 {name=l242 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 2960 400 0 0 {name=CF4_6 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2960 370 0 0 {name=l243 lab=fx}
C {lab_pin.sym} 2960 430 0 0 {name=l244 lab=fb4}
C {sg13g2_pr/cap_cmim.sym} 3120 400 0 0 {name=CF4_7 model=cap_cmim w=1.5025e-6 l=1.5025e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 370 0 0 {name=l245 lab=fx}
C {lab_pin.sym} 3120 430 0 0 {name=l246 lab=fb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 520 0 0 {name=MF4 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l247 lab=fb4}
C {lab_pin.sym} 1960 520 0 0 {name=l248 lab=F4}
C {lab_pin.sym} 2000 550 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 2000 520 0 0 {name=l250 lab=VSS}
C {capa.sym} 2060 520 0 0 {name=CWF4 m=1 value=16.47f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2060 490 0 0 {name=l251 lab=fb4}
C {lab_pin.sym} 2060 550 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 640 0 0 {name=MTF4 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 610 0 0 {name=l253 lab=fx}
C {lab_pin.sym} 1960 640 0 0 {name=l254 lab=F4}
C {lab_pin.sym} 2000 670 0 0 {name=l255 lab=tf4}
C {lab_pin.sym} 2000 640 0 0 {name=l256 lab=fx}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 760 0 0 {name=MRF4 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 730 0 0 {name=l257 lab=tf4}
C {lab_pin.sym} 1960 760 0 0 {name=l258 lab=RST_B}
C {lab_pin.sym} 2000 790 0 0 {name=l259 lab=fb4}
C {lab_pin.sym} 2000 760 0 0 {name=l260 lab=fx}
T {CF0 gives exactly half of F1 at slow_cold, where the fine steps are largest in % of f} 0 330 0 0 0.2 0.2 {}
