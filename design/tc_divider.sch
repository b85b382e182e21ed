v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=VR}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=TC0}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=TC1}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=TC2}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=TC3}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R1 w=1e-6 l=388.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=VR}
T {R1, 100 k} 30 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R2A w=1e-6 l=346.94e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=VR}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=r2a}
T {fixed rppd of R2} 30 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -150 0 0 {name=R2S w=1e-6 l=862e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l5 lab=r2a}
C {lab_pin.sym} 0 -120 0 0 {name=l6 lab=tap4}
T {fixed rsil of R2, sets code 8 near zero TC} 30 -160 0 0 0.2 0.2 {}
C {capa.sym} 100 -300 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 -330 0 0 {name=l7 lab=r2a}
C {lab_pin.sym} 100 -270 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rsil.sym} 300 -300 0 0 {name=RS3 w=1e-6 l=371.71e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l9 lab=tap4}
C {lab_pin.sym} 300 -270 0 0 {name=l10 lab=sil3}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=RP3 w=2e-6 l=19.536e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=tap4}
C {lab_pin.sym} 420 -270 0 0 {name=l12 lab=ppd3}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=MS3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l13 lab=sil3}
C {lab_pin.sym} 260 -150 0 0 {name=l14 lab=TC3}
C {lab_pin.sym} 300 -120 0 0 {name=l15 lab=tap3}
C {lab_pin.sym} 300 -150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MP3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=ppd3}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=tcb3}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=tap3}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 50 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 260 50 0 0 {name=l22 lab=TC3}
C {lab_pin.sym} 300 80 0 0 {name=l23 lab=tcb3}
C {lab_pin.sym} 300 50 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l25 lab=tcb3}
C {lab_pin.sym} 260 150 0 0 {name=l26 lab=TC3}
C {lab_pin.sym} 300 180 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 300 150 0 0 {name=l28 lab=VSS}
C {capa.sym} 500 -300 0 0 {name=CW30 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 -330 0 0 {name=l29 lab=tap4}
C {lab_pin.sym} 500 -270 0 0 {name=l30 lab=VSS}
C {capa.sym} 500 -200 0 0 {name=CW31 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 -230 0 0 {name=l31 lab=sil3}
C {lab_pin.sym} 500 -170 0 0 {name=l32 lab=VSS}
C {capa.sym} 500 -100 0 0 {name=CW32 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 -130 0 0 {name=l33 lab=ppd3}
C {lab_pin.sym} 500 -70 0 0 {name=l34 lab=VSS}
C {capa.sym} 500 0 0 0 {name=CW33 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 -30 0 0 {name=l35 lab=tcb3}
C {lab_pin.sym} 500 30 0 0 {name=l36 lab=VSS}
T {TC bit b swaps an rsil segment for an rppd one of 2^b x 0.32 k} 300 -400 0 0 0.2 0.2 {}
T {selects, 0.02% of R2 each} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -300 0 0 {name=RS2 w=1e-6 l=185.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l37 lab=tap3}
C {lab_pin.sym} 600 -270 0 0 {name=l38 lab=sil2}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=RP2 w=2e-6 l=9.631e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -330 0 0 {name=l39 lab=tap3}
C {lab_pin.sym} 720 -270 0 0 {name=l40 lab=ppd2}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -150 0 0 {name=MS2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l41 lab=sil2}
C {lab_pin.sym} 560 -150 0 0 {name=l42 lab=TC2}
C {lab_pin.sym} 600 -120 0 0 {name=l43 lab=tap2}
C {lab_pin.sym} 600 -150 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MP2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l45 lab=ppd2}
C {lab_pin.sym} 680 -150 0 0 {name=l46 lab=tcb2}
C {lab_pin.sym} 720 -120 0 0 {name=l47 lab=tap2}
C {lab_pin.sym} 720 -150 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 50 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 20 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 560 50 0 0 {name=l50 lab=TC2}
C {lab_pin.sym} 600 80 0 0 {name=l51 lab=tcb2}
C {lab_pin.sym} 600 50 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 150 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l53 lab=tcb2}
C {lab_pin.sym} 560 150 0 0 {name=l54 lab=TC2}
C {lab_pin.sym} 600 180 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 600 150 0 0 {name=l56 lab=VSS}
C {capa.sym} 800 -300 0 0 {name=CW20 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 -330 0 0 {name=l57 lab=tap3}
C {lab_pin.sym} 800 -270 0 0 {name=l58 lab=VSS}
C {capa.sym} 800 -200 0 0 {name=CW21 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 -230 0 0 {name=l59 lab=sil2}
C {lab_pin.sym} 800 -170 0 0 {name=l60 lab=VSS}
C {capa.sym} 800 -100 0 0 {name=CW22 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 -130 0 0 {name=l61 lab=ppd2}
C {lab_pin.sym} 800 -70 0 0 {name=l62 lab=VSS}
C {capa.sym} 800 0 0 0 {name=CW23 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 -30 0 0 {name=l63 lab=tcb2}
C {lab_pin.sym} 800 30 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rsil.sym} 900 -300 0 0 {name=RS1 w=1e-6 l=91.94e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l65 lab=tap2}
C {lab_pin.sym} 900 -270 0 0 {name=l66 lab=sil1}
C {sg13g2_pr/rppd.sym} 1020 -300 0 0 {name=RP1 w=2e-6 l=4.678e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -330 0 0 {name=l67 lab=tap2}
C {lab_pin.sym} 1020 -270 0 0 {name=l68 lab=ppd1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -150 0 0 {name=MS1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l69 lab=sil1}
C {lab_pin.sym} 860 -150 0 0 {name=l70 lab=TC1}
C {lab_pin.sym} 900 -120 0 0 {name=l71 lab=tap1}
C {lab_pin.sym} 900 -150 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MP1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l73 lab=ppd1}
C {lab_pin.sym} 980 -150 0 0 {name=l74 lab=tcb1}
C {lab_pin.sym} 1020 -120 0 0 {name=l75 lab=tap1}
C {lab_pin.sym} 1020 -150 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 50 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 20 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 860 50 0 0 {name=l78 lab=TC1}
C {lab_pin.sym} 900 80 0 0 {name=l79 lab=tcb1}
C {lab_pin.sym} 900 50 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 150 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 120 0 0 {name=l81 lab=tcb1}
C {lab_pin.sym} 860 150 0 0 {name=l82 lab=TC1}
C {lab_pin.sym} 900 180 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 900 150 0 0 {name=l84 lab=VSS}
C {capa.sym} 1100 -300 0 0 {name=CW10 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1100 -330 0 0 {name=l85 lab=tap2}
C {lab_pin.sym} 1100 -270 0 0 {name=l86 lab=VSS}
C {capa.sym} 1100 -200 0 0 {name=CW11 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1100 -230 0 0 {name=l87 lab=sil1}
C {lab_pin.sym} 1100 -170 0 0 {name=l88 lab=VSS}
C {capa.sym} 1100 -100 0 0 {name=CW12 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1100 -130 0 0 {name=l89 lab=ppd1}
C {lab_pin.sym} 1100 -70 0 0 {name=l90 lab=VSS}
C {capa.sym} 1100 0 0 0 {name=CW13 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1100 -30 0 0 {name=l91 lab=tcb1}
C {lab_pin.sym} 1100 30 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/rsil.sym} 1200 -300 0 0 {name=RS0 w=1e-6 l=45.32e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l93 lab=tap1}
C {lab_pin.sym} 1200 -270 0 0 {name=l94 lab=sil0}
C {sg13g2_pr/rppd.sym} 1320 -300 0 0 {name=RP0 w=2e-6 l=2.202e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -330 0 0 {name=l95 lab=tap1}
C {lab_pin.sym} 1320 -270 0 0 {name=l96 lab=ppd0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -150 0 0 {name=MS0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l97 lab=sil0}
C {lab_pin.sym} 1160 -150 0 0 {name=l98 lab=TC0}
C {lab_pin.sym} 1200 -120 0 0 {name=l99 lab=tap0}
C {lab_pin.sym} 1200 -150 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MP0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l101 lab=ppd0}
C {lab_pin.sym} 1280 -150 0 0 {name=l102 lab=tcb0}
C {lab_pin.sym} 1320 -120 0 0 {name=l103 lab=tap0}
C {lab_pin.sym} 1320 -150 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 50 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1160 50 0 0 {name=l106 lab=TC0}
C {lab_pin.sym} 1200 80 0 0 {name=l107 lab=tcb0}
C {lab_pin.sym} 1200 50 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 150 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l109 lab=tcb0}
C {lab_pin.sym} 1160 150 0 0 {name=l110 lab=TC0}
C {lab_pin.sym} 1200 180 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1200 150 0 0 {name=l112 lab=VSS}
C {capa.sym} 1400 -300 0 0 {name=CW00 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 -330 0 0 {name=l113 lab=tap1}
C {lab_pin.sym} 1400 -270 0 0 {name=l114 lab=VSS}
C {capa.sym} 1400 -200 0 0 {name=CW01 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 -230 0 0 {name=l115 lab=sil0}
C {lab_pin.sym} 1400 -170 0 0 {name=l116 lab=VSS}
C {capa.sym} 1400 -100 0 0 {name=CW02 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 -130 0 0 {name=l117 lab=ppd0}
C {lab_pin.sym} 1400 -70 0 0 {name=l118 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=CW03 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 -30 0 0 {name=l119 lab=tcb0}
C {lab_pin.sym} 1400 30 0 0 {name=l120 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=CW9 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1600 -30 0 0 {name=l121 lab=tap0}
C {lab_pin.sym} 1600 30 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MREP l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l123 lab=tap0}
C {lab_pin.sym} 1480 0 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l126 lab=VSS}
T {replica of the discharge switch, R_on2 = R_on R2 / (0.721 R0)} 1550 -10 0 0 0.2 0.2 {}
