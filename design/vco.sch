v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=IBIAS}
C {opin.sym} -400 -200 0 0 {name=p6 lab=CK}
T {f rises with VCTRL, floor from IBIAS, ring fed from VDD through PMOS sources} -400 -100 0 0 0.2 0.2 {}
T {bias from IBIAS} 0 -300 0 0 0.2 0.2 {}
T {IBIAS is the gate of the OTA diode XMB (5/10 um, 1 uA) and sees gates only here.} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MBN1 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=bn1}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VSS}
T {five XMB units in series, 0.2 uA (narrower copies drift 20% over corners)} 50 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MBN2 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=bn1}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=bn2}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MBN3 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=bn2}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=bn3}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MBN4 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l13 lab=bn3}
C {lab_pin.sym} -20 140 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=bn4}
C {lab_pin.sym} 20 140 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MBN5 l=10u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=bn4}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=VDD}
T {PMOS bias diode} 50 490 0 0 0.2 0.2 {}
T {transconductor} 1000 -300 0 0 0.2 0.2 {}
T {MD cancels the V_GS of MT, so b follows VCTRL (10 to 40 mV above it) and R1 carries b / R1.} 1000 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 0 {name=l25 lab=x}
C {lab_pin.sym} 980 -160 0 0 {name=l26 lab=VCTRL}
C {lab_pin.sym} 1020 -130 0 0 {name=l27 lab=a}
C {lab_pin.sym} 1020 -160 0 0 {name=l28 lab=VSS}
T {input, matched to MD} 1050 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=MD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 0 {name=l29 lab=b}
C {lab_pin.sym} 1280 -160 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1320 -130 0 0 {name=l31 lab=a}
C {lab_pin.sym} 1320 -160 0 0 {name=l32 lab=VSS}
T {diode-connected, cancels the V_GS of MT} 1350 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MTA1 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=a}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=ta1}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=VSS}
T {tail, about 0.17 uA} 1050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MTA2 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l37 lab=ta1}
C {lab_pin.sym} 980 100 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 1020 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=ML1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 lab=la1}
C {lab_pin.sym} 980 250 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1020 280 0 0 {name=l43 lab=x}
C {lab_pin.sym} 1020 250 0 0 {name=l44 lab=VDD}
T {load of MT, 0.067 uA, the current the loop holds MT at} 1050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=ML2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l45 lab=la2}
C {lab_pin.sym} 980 350 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1020 380 0 0 {name=l47 lab=la1}
C {lab_pin.sym} 1020 350 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=ML3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 450 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1020 480 0 0 {name=l51 lab=la2}
C {lab_pin.sym} 1020 450 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MK l=4u w=5.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1280 250 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 1320 280 0 0 {name=l55 lab=b}
C {lab_pin.sym} 1320 250 0 0 {name=l56 lab=VDD}
T {knee current, 0.51 uA} 1350 240 0 0 0.2 0.2 {}
T {Deliberate knee. MP stays off until b passes (0.51 - 0.10 uA) x R1, at VCTRL = 0.34 V (tt).} 1300 330 0 0 0.2 0.2 {}
T {The offset keeps the lowest lock point of every corner above 0.35 V, and} 1300 350 0 0 0.2 0.2 {}
T {scaling with R it follows the passives, as the lock points do.} 1300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 450 0 0 {name=MP1 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 420 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1280 450 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1320 480 0 0 {name=l59 lab=b}
C {lab_pin.sym} 1320 450 0 0 {name=l60 lab=VDD}
T {loop output, five units so that MPC copies a fixed share} 1350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 450 0 0 {name=MP2 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 420 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1430 450 0 0 {name=l62 lab=x}
C {lab_pin.sym} 1470 480 0 0 {name=l63 lab=b}
C {lab_pin.sym} 1470 450 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 450 0 0 {name=MP3 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 450 0 0 {name=l66 lab=x}
C {lab_pin.sym} 1620 480 0 0 {name=l67 lab=b}
C {lab_pin.sym} 1620 450 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 450 0 0 {name=MP4 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 420 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1730 450 0 0 {name=l70 lab=x}
C {lab_pin.sym} 1770 480 0 0 {name=l71 lab=b}
C {lab_pin.sym} 1770 450 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 450 0 0 {name=MP5 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 420 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1880 450 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1920 480 0 0 {name=l75 lab=b}
C {lab_pin.sym} 1920 450 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2000 -160 0 0 {name=CC1 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -190 0 0 {name=l77 lab=x}
C {lab_pin.sym} 2000 -130 0 0 {name=l78 lab=b}
T {Miller cap of 20 fF. A 20 mV step on VCTRL overshoots by 13% at b instead of 36% (fast_hot).} 2030 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R1 w=0.5e-6 l=1731e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l79 lab=b}
C {lab_pin.sym} 1300 630 0 0 {name=l80 lab=VSS}
T {rppd, 900 kohm, sets K_VCO with MPC and tracks R0 over the passives corners} 1330 590 0 0 0.2 0.2 {}
T {ring reference nb} 2400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -160 0 0 {name=MPC l=1u w=1.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -190 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2380 -160 0 0 {name=l82 lab=x}
C {lab_pin.sym} 2420 -130 0 0 {name=l83 lab=nb}
C {lab_pin.sym} 2420 -160 0 0 {name=l84 lab=VDD}
T {control copy, 0.23 of the current in R} 2450 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MF1 l=4u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l85 lab=fa1}
C {lab_pin.sym} 2380 0 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 2420 30 0 0 {name=l87 lab=nb}
C {lab_pin.sym} 2420 0 0 0 {name=l88 lab=VDD}
T {floor, 0.044 uA into nb, about 20 MHz at VCTRL = 0} 2450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MF2 l=4u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l89 lab=fa2}
C {lab_pin.sym} 2380 100 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 2420 130 0 0 {name=l91 lab=fa1}
C {lab_pin.sym} 2420 100 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MF3 l=4u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l93 lab=fa3}
C {lab_pin.sym} 2380 200 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 2420 230 0 0 {name=l95 lab=fa2}
C {lab_pin.sym} 2420 200 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MF4 l=4u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 2420 330 0 0 {name=l99 lab=fa3}
C {lab_pin.sym} 2420 300 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -160 0 0 {name=MN1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -190 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 2980 -160 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 3020 -130 0 0 {name=l103 lab=na1}
C {lab_pin.sym} 3020 -160 0 0 {name=l104 lab=VSS}
T {nb diode, eight ring NMOS units in series} 3050 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -60 0 0 {name=MN2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -90 0 0 {name=l105 lab=na1}
C {lab_pin.sym} 2980 -60 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 3020 -30 0 0 {name=l107 lab=na2}
C {lab_pin.sym} 3020 -60 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 40 0 0 {name=MN3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 10 0 0 {name=l109 lab=na2}
C {lab_pin.sym} 2980 40 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 3020 70 0 0 {name=l111 lab=na3}
C {lab_pin.sym} 3020 40 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 140 0 0 {name=MN4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 110 0 0 {name=l113 lab=na3}
C {lab_pin.sym} 2980 140 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 3020 170 0 0 {name=l115 lab=na4}
C {lab_pin.sym} 3020 140 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 240 0 0 {name=MN5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 210 0 0 {name=l117 lab=na4}
C {lab_pin.sym} 2980 240 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 3020 270 0 0 {name=l119 lab=na5}
C {lab_pin.sym} 3020 240 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 340 0 0 {name=MN6 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 310 0 0 {name=l121 lab=na5}
C {lab_pin.sym} 2980 340 0 0 {name=l122 lab=nb}
C {lab_pin.sym} 3020 370 0 0 {name=l123 lab=na6}
C {lab_pin.sym} 3020 340 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 440 0 0 {name=MN7 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 410 0 0 {name=l125 lab=na6}
C {lab_pin.sym} 2980 440 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 3020 470 0 0 {name=l127 lab=na7}
C {lab_pin.sym} 3020 440 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 540 0 0 {name=MN8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 510 0 0 {name=l129 lab=na7}
C {lab_pin.sym} 2980 540 0 0 {name=l130 lab=nb}
C {lab_pin.sym} 3020 570 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3020 540 0 0 {name=l132 lab=VSS}
T {Series stacks of the ring units keep the ratios within a few % over corners.} 3000 660 0 0 0.2 0.2 {}
T {A narrower diode of the same L drifted by -35 to +15%. Ring devices carry 11 x.} 3000 680 0 0 0.2 0.2 {}
T {ring reference pb} 3600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -160 0 0 {name=MQ1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -190 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 3580 -160 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 3620 -130 0 0 {name=l135 lab=qa1}
C {lab_pin.sym} 3620 -160 0 0 {name=l136 lab=VSS}
T {copy of the nb diode} 3650 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=MQ2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -90 0 0 {name=l137 lab=qa1}
C {lab_pin.sym} 3580 -60 0 0 {name=l138 lab=nb}
C {lab_pin.sym} 3620 -30 0 0 {name=l139 lab=qa2}
C {lab_pin.sym} 3620 -60 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 40 0 0 {name=MQ3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 10 0 0 {name=l141 lab=qa2}
C {lab_pin.sym} 3580 40 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 3620 70 0 0 {name=l143 lab=qa3}
C {lab_pin.sym} 3620 40 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 140 0 0 {name=MQ4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 110 0 0 {name=l145 lab=qa3}
C {lab_pin.sym} 3580 140 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 3620 170 0 0 {name=l147 lab=qa4}
C {lab_pin.sym} 3620 140 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 240 0 0 {name=MQ5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 210 0 0 {name=l149 lab=qa4}
C {lab_pin.sym} 3580 240 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 3620 270 0 0 {name=l151 lab=qa5}
C {lab_pin.sym} 3620 240 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 340 0 0 {name=MQ6 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 310 0 0 {name=l153 lab=qa5}
C {lab_pin.sym} 3580 340 0 0 {name=l154 lab=nb}
C {lab_pin.sym} 3620 370 0 0 {name=l155 lab=qa6}
C {lab_pin.sym} 3620 340 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 440 0 0 {name=MQ7 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 410 0 0 {name=l157 lab=qa6}
C {lab_pin.sym} 3580 440 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 3620 470 0 0 {name=l159 lab=qa7}
C {lab_pin.sym} 3620 440 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=MQ8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 0 {name=l161 lab=qa7}
C {lab_pin.sym} 3580 540 0 0 {name=l162 lab=nb}
C {lab_pin.sym} 3620 570 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3620 540 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -160 0 0 {name=MR1 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -190 0 0 {name=l165 lab=ra1}
C {lab_pin.sym} 3980 -160 0 0 {name=l166 lab=pb}
C {lab_pin.sym} 4020 -130 0 0 {name=l167 lab=pb}
C {lab_pin.sym} 4020 -160 0 0 {name=l168 lab=VDD}
T {pb diode, ten ring PMOS units, matches the NMOS side} 4050 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -60 0 0 {name=MR2 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -90 0 0 {name=l169 lab=ra2}
C {lab_pin.sym} 3980 -60 0 0 {name=l170 lab=pb}
C {lab_pin.sym} 4020 -30 0 0 {name=l171 lab=ra1}
C {lab_pin.sym} 4020 -60 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 40 0 0 {name=MR3 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 10 0 0 {name=l173 lab=ra3}
C {lab_pin.sym} 3980 40 0 0 {name=l174 lab=pb}
C {lab_pin.sym} 4020 70 0 0 {name=l175 lab=ra2}
C {lab_pin.sym} 4020 40 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 140 0 0 {name=MR4 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 110 0 0 {name=l177 lab=ra4}
C {lab_pin.sym} 3980 140 0 0 {name=l178 lab=pb}
C {lab_pin.sym} 4020 170 0 0 {name=l179 lab=ra3}
C {lab_pin.sym} 4020 140 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 240 0 0 {name=MR5 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 210 0 0 {name=l181 lab=ra5}
C {lab_pin.sym} 3980 240 0 0 {name=l182 lab=pb}
C {lab_pin.sym} 4020 270 0 0 {name=l183 lab=ra4}
C {lab_pin.sym} 4020 240 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 340 0 0 {name=MR6 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 310 0 0 {name=l185 lab=ra6}
C {lab_pin.sym} 3980 340 0 0 {name=l186 lab=pb}
C {lab_pin.sym} 4020 370 0 0 {name=l187 lab=ra5}
C {lab_pin.sym} 4020 340 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 440 0 0 {name=MR7 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 410 0 0 {name=l189 lab=ra7}
C {lab_pin.sym} 3980 440 0 0 {name=l190 lab=pb}
C {lab_pin.sym} 4020 470 0 0 {name=l191 lab=ra6}
C {lab_pin.sym} 4020 440 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 540 0 0 {name=MR8 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 510 0 0 {name=l193 lab=ra8}
C {lab_pin.sym} 3980 540 0 0 {name=l194 lab=pb}
C {lab_pin.sym} 4020 570 0 0 {name=l195 lab=ra7}
C {lab_pin.sym} 4020 540 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 640 0 0 {name=MR9 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 610 0 0 {name=l197 lab=ra9}
C {lab_pin.sym} 3980 640 0 0 {name=l198 lab=pb}
C {lab_pin.sym} 4020 670 0 0 {name=l199 lab=ra8}
C {lab_pin.sym} 4020 640 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 740 0 0 {name=MR10 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 710 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 3980 740 0 0 {name=l202 lab=pb}
C {lab_pin.sym} 4020 770 0 0 {name=l203 lab=ra9}
C {lab_pin.sym} 4020 740 0 0 {name=l204 lab=VDD}
T {ring stage 1, NAND with EN} 4800 -300 0 0 0.2 0.2 {}
T {Starving devices sit next to the output. With them at the rails the} 4800 -270 0 0 0.2 0.2 {}
T {internal nodes add phase lead and the DC point of the ring turns stable.} 4800 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -160 0 0 {name=MP1A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -190 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 4780 -160 0 0 {name=l206 lab=n3}
C {lab_pin.sym} 4820 -130 0 0 {name=l207 lab=u1}
C {lab_pin.sym} 4820 -160 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -160 0 0 {name=MP1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -190 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 4980 -160 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 5020 -130 0 0 {name=l211 lab=u1}
C {lab_pin.sym} 5020 -160 0 0 {name=l212 lab=VDD}
T {EN low holds n1 high} 5050 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -40 0 0 {name=MP1S l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -70 0 0 {name=l213 lab=u1}
C {lab_pin.sym} 4780 -40 0 0 {name=l214 lab=pb}
C {lab_pin.sym} 4820 -10 0 0 {name=l215 lab=n1}
C {lab_pin.sym} 4820 -40 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 80 0 0 {name=MN1S l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 50 0 0 {name=l217 lab=n1}
C {lab_pin.sym} 4780 80 0 0 {name=l218 lab=nb}
C {lab_pin.sym} 4820 110 0 0 {name=l219 lab=y1}
C {lab_pin.sym} 4820 80 0 0 {name=l220 lab=VSS}
T {starving units, as in the references} 4850 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=MN1A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 0 {name=l221 lab=y1}
C {lab_pin.sym} 4780 200 0 0 {name=l222 lab=n3}
C {lab_pin.sym} 4820 230 0 0 {name=l223 lab=x1}
C {lab_pin.sym} 4820 200 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 320 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 290 0 0 {name=l225 lab=x1}
C {lab_pin.sym} 4780 320 0 0 {name=l226 lab=EN}
C {lab_pin.sym} 4820 350 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 4820 320 0 0 {name=l228 lab=VSS}
T {ring stage 2} 5400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -160 0 0 {name=MP2A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -190 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 5380 -160 0 0 {name=l230 lab=n1}
C {lab_pin.sym} 5420 -130 0 0 {name=l231 lab=u2}
C {lab_pin.sym} 5420 -160 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -40 0 0 {name=MP2S l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -70 0 0 {name=l233 lab=u2}
C {lab_pin.sym} 5380 -40 0 0 {name=l234 lab=pb}
C {lab_pin.sym} 5420 -10 0 0 {name=l235 lab=n2}
C {lab_pin.sym} 5420 -40 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 80 0 0 {name=MN2S l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 50 0 0 {name=l237 lab=n2}
C {lab_pin.sym} 5380 80 0 0 {name=l238 lab=nb}
C {lab_pin.sym} 5420 110 0 0 {name=l239 lab=y2}
C {lab_pin.sym} 5420 80 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 200 0 0 {name=MN2A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 0 {name=l241 lab=y2}
C {lab_pin.sym} 5380 200 0 0 {name=l242 lab=n1}
C {lab_pin.sym} 5420 230 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 5420 200 0 0 {name=l244 lab=VSS}
T {ring stage 3} 5800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -160 0 0 {name=MP3A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -190 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 5780 -160 0 0 {name=l246 lab=n2}
C {lab_pin.sym} 5820 -130 0 0 {name=l247 lab=u3}
C {lab_pin.sym} 5820 -160 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -40 0 0 {name=MP3S l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -70 0 0 {name=l249 lab=u3}
C {lab_pin.sym} 5780 -40 0 0 {name=l250 lab=pb}
C {lab_pin.sym} 5820 -10 0 0 {name=l251 lab=n3}
C {lab_pin.sym} 5820 -40 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 80 0 0 {name=MN3S l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 50 0 0 {name=l253 lab=n3}
C {lab_pin.sym} 5780 80 0 0 {name=l254 lab=nb}
C {lab_pin.sym} 5820 110 0 0 {name=l255 lab=y3}
C {lab_pin.sym} 5820 80 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 200 0 0 {name=MN3A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 170 0 0 {name=l257 lab=y3}
C {lab_pin.sym} 5780 200 0 0 {name=l258 lab=n2}
C {lab_pin.sym} 5820 230 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 5820 200 0 0 {name=l260 lab=VSS}
T {restoring buffer, CK low while EN is low} 6000 -300 0 0 0.2 0.2 {}
T {Long and narrow first stages keep the crowbar current of the slow ring edges small.} 6000 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -160 0 0 {name=MPB1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -190 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 5980 -160 0 0 {name=l262 lab=n3}
C {lab_pin.sym} 6020 -130 0 0 {name=l263 lab=b1}
C {lab_pin.sym} 6020 -160 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -40 0 0 {name=MNB1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -70 0 0 {name=l265 lab=b1}
C {lab_pin.sym} 5980 -40 0 0 {name=l266 lab=n3}
C {lab_pin.sym} 6020 -10 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 6020 -40 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -160 0 0 {name=MPB2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -190 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 6280 -160 0 0 {name=l270 lab=b1}
C {lab_pin.sym} 6320 -130 0 0 {name=l271 lab=b2}
C {lab_pin.sym} 6320 -160 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -40 0 0 {name=MNB2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -70 0 0 {name=l273 lab=b2}
C {lab_pin.sym} 6280 -40 0 0 {name=l274 lab=b1}
C {lab_pin.sym} 6320 -10 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 6320 -40 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -160 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -190 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 6580 -160 0 0 {name=l278 lab=b2}
C {lab_pin.sym} 6620 -130 0 0 {name=l279 lab=CK}
C {lab_pin.sym} 6620 -160 0 0 {name=l280 lab=VDD}
T {drives the phase generator and 10 fF} 6650 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -40 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -70 0 0 {name=l281 lab=CK}
C {lab_pin.sym} 6580 -40 0 0 {name=l282 lab=b2}
C {lab_pin.sym} 6620 -10 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 6620 -40 0 0 {name=l284 lab=VSS}
T {wire loads} 0 1100 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 1170 0 0 {name=l285 lab=a}
C {lab_pin.sym} 0 1230 0 0 {name=l286 lab=VSS}
C {capa.sym} 100 1200 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 1170 0 0 {name=l287 lab=b}
C {lab_pin.sym} 100 1230 0 0 {name=l288 lab=VSS}
C {capa.sym} 200 1200 0 0 {name=CW3 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 1170 0 0 {name=l289 lab=b1}
C {lab_pin.sym} 200 1230 0 0 {name=l290 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=CW4 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 300 1170 0 0 {name=l291 lab=b2}
C {lab_pin.sym} 300 1230 0 0 {name=l292 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=CW5 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 400 1170 0 0 {name=l293 lab=bn1}
C {lab_pin.sym} 400 1230 0 0 {name=l294 lab=VSS}
C {capa.sym} 500 1200 0 0 {name=CW6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1170 0 0 {name=l295 lab=bn2}
C {lab_pin.sym} 500 1230 0 0 {name=l296 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=CW7 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 600 1170 0 0 {name=l297 lab=bn3}
C {lab_pin.sym} 600 1230 0 0 {name=l298 lab=VSS}
C {capa.sym} 700 1200 0 0 {name=CW8 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 700 1170 0 0 {name=l299 lab=bn4}
C {lab_pin.sym} 700 1230 0 0 {name=l300 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=CW9 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 1170 0 0 {name=l301 lab=fa1}
C {lab_pin.sym} 800 1230 0 0 {name=l302 lab=VSS}
C {capa.sym} 900 1200 0 0 {name=CW10 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 900 1170 0 0 {name=l303 lab=fa2}
C {lab_pin.sym} 900 1230 0 0 {name=l304 lab=VSS}
C {capa.sym} 1000 1200 0 0 {name=CW11 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1000 1170 0 0 {name=l305 lab=fa3}
C {lab_pin.sym} 1000 1230 0 0 {name=l306 lab=VSS}
C {capa.sym} 1100 1200 0 0 {name=CW12 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1100 1170 0 0 {name=l307 lab=la1}
C {lab_pin.sym} 1100 1230 0 0 {name=l308 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=CW13 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1200 1170 0 0 {name=l309 lab=la2}
C {lab_pin.sym} 1200 1230 0 0 {name=l310 lab=VSS}
C {capa.sym} 1300 1200 0 0 {name=CW14 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 1170 0 0 {name=l311 lab=n1}
C {lab_pin.sym} 1300 1230 0 0 {name=l312 lab=VSS}
C {capa.sym} 1400 1200 0 0 {name=CW15 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1170 0 0 {name=l313 lab=n2}
C {lab_pin.sym} 1400 1230 0 0 {name=l314 lab=VSS}
C {capa.sym} 1500 1200 0 0 {name=CW16 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1500 1170 0 0 {name=l315 lab=n3}
C {lab_pin.sym} 1500 1230 0 0 {name=l316 lab=VSS}
C {capa.sym} 1600 1200 0 0 {name=CW17 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1600 1170 0 0 {name=l317 lab=na1}
C {lab_pin.sym} 1600 1230 0 0 {name=l318 lab=VSS}
C {capa.sym} 1700 1200 0 0 {name=CW18 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1700 1170 0 0 {name=l319 lab=na2}
C {lab_pin.sym} 1700 1230 0 0 {name=l320 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=CW19 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1800 1170 0 0 {name=l321 lab=na3}
C {lab_pin.sym} 1800 1230 0 0 {name=l322 lab=VSS}
C {capa.sym} 1900 1200 0 0 {name=CW20 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1900 1170 0 0 {name=l323 lab=na4}
C {lab_pin.sym} 1900 1230 0 0 {name=l324 lab=VSS}
C {capa.sym} 2000 1200 0 0 {name=CW21 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2000 1170 0 0 {name=l325 lab=na5}
C {lab_pin.sym} 2000 1230 0 0 {name=l326 lab=VSS}
C {capa.sym} 2100 1200 0 0 {name=CW22 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2100 1170 0 0 {name=l327 lab=na6}
C {lab_pin.sym} 2100 1230 0 0 {name=l328 lab=VSS}
C {capa.sym} 2200 1200 0 0 {name=CW23 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2200 1170 0 0 {name=l329 lab=na7}
C {lab_pin.sym} 2200 1230 0 0 {name=l330 lab=VSS}
C {capa.sym} 2300 1200 0 0 {name=CW24 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1170 0 0 {name=l331 lab=nb}
C {lab_pin.sym} 2300 1230 0 0 {name=l332 lab=VSS}
C {capa.sym} 2400 1200 0 0 {name=CW25 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2400 1170 0 0 {name=l333 lab=pb}
C {lab_pin.sym} 2400 1230 0 0 {name=l334 lab=VSS}
C {capa.sym} 2500 1200 0 0 {name=CW26 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2500 1170 0 0 {name=l335 lab=pbias}
C {lab_pin.sym} 2500 1230 0 0 {name=l336 lab=VSS}
C {capa.sym} 2600 1200 0 0 {name=CW27 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2600 1170 0 0 {name=l337 lab=qa1}
C {lab_pin.sym} 2600 1230 0 0 {name=l338 lab=VSS}
C {capa.sym} 2700 1200 0 0 {name=CW28 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2700 1170 0 0 {name=l339 lab=qa2}
C {lab_pin.sym} 2700 1230 0 0 {name=l340 lab=VSS}
C {capa.sym} 2800 1200 0 0 {name=CW29 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2800 1170 0 0 {name=l341 lab=qa3}
C {lab_pin.sym} 2800 1230 0 0 {name=l342 lab=VSS}
C {capa.sym} 2900 1200 0 0 {name=CW30 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2900 1170 0 0 {name=l343 lab=qa4}
C {lab_pin.sym} 2900 1230 0 0 {name=l344 lab=VSS}
C {capa.sym} 0 1400 0 0 {name=CW31 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 1370 0 0 {name=l345 lab=qa5}
C {lab_pin.sym} 0 1430 0 0 {name=l346 lab=VSS}
C {capa.sym} 100 1400 0 0 {name=CW32 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 1370 0 0 {name=l347 lab=qa6}
C {lab_pin.sym} 100 1430 0 0 {name=l348 lab=VSS}
C {capa.sym} 200 1400 0 0 {name=CW33 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 1370 0 0 {name=l349 lab=qa7}
C {lab_pin.sym} 200 1430 0 0 {name=l350 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=CW34 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 300 1370 0 0 {name=l351 lab=ra1}
C {lab_pin.sym} 300 1430 0 0 {name=l352 lab=VSS}
C {capa.sym} 400 1400 0 0 {name=CW35 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 400 1370 0 0 {name=l353 lab=ra2}
C {lab_pin.sym} 400 1430 0 0 {name=l354 lab=VSS}
C {capa.sym} 500 1400 0 0 {name=CW36 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 1370 0 0 {name=l355 lab=ra3}
C {lab_pin.sym} 500 1430 0 0 {name=l356 lab=VSS}
C {capa.sym} 600 1400 0 0 {name=CW37 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 600 1370 0 0 {name=l357 lab=ra4}
C {lab_pin.sym} 600 1430 0 0 {name=l358 lab=VSS}
C {capa.sym} 700 1400 0 0 {name=CW38 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 700 1370 0 0 {name=l359 lab=ra5}
C {lab_pin.sym} 700 1430 0 0 {name=l360 lab=VSS}
C {capa.sym} 800 1400 0 0 {name=CW39 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 1370 0 0 {name=l361 lab=ra6}
C {lab_pin.sym} 800 1430 0 0 {name=l362 lab=VSS}
C {capa.sym} 900 1400 0 0 {name=CW40 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 900 1370 0 0 {name=l363 lab=ra7}
C {lab_pin.sym} 900 1430 0 0 {name=l364 lab=VSS}
C {capa.sym} 1000 1400 0 0 {name=CW41 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1000 1370 0 0 {name=l365 lab=ra8}
C {lab_pin.sym} 1000 1430 0 0 {name=l366 lab=VSS}
C {capa.sym} 1100 1400 0 0 {name=CW42 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1100 1370 0 0 {name=l367 lab=ra9}
C {lab_pin.sym} 1100 1430 0 0 {name=l368 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=CW43 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1200 1370 0 0 {name=l369 lab=ta1}
C {lab_pin.sym} 1200 1430 0 0 {name=l370 lab=VSS}
C {capa.sym} 1300 1400 0 0 {name=CW44 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 1370 0 0 {name=l371 lab=u1}
C {lab_pin.sym} 1300 1430 0 0 {name=l372 lab=VSS}
C {capa.sym} 1400 1400 0 0 {name=CW45 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 1370 0 0 {name=l373 lab=u2}
C {lab_pin.sym} 1400 1430 0 0 {name=l374 lab=VSS}
C {capa.sym} 1500 1400 0 0 {name=CW46 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1500 1370 0 0 {name=l375 lab=u3}
C {lab_pin.sym} 1500 1430 0 0 {name=l376 lab=VSS}
C {capa.sym} 1600 1400 0 0 {name=CW47 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1600 1370 0 0 {name=l377 lab=x}
C {lab_pin.sym} 1600 1430 0 0 {name=l378 lab=VSS}
C {capa.sym} 1700 1400 0 0 {name=CW48 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1700 1370 0 0 {name=l379 lab=x1}
C {lab_pin.sym} 1700 1430 0 0 {name=l380 lab=VSS}
C {capa.sym} 1800 1400 0 0 {name=CW49 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1800 1370 0 0 {name=l381 lab=y1}
C {lab_pin.sym} 1800 1430 0 0 {name=l382 lab=VSS}
C {capa.sym} 1900 1400 0 0 {name=CW50 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1900 1370 0 0 {name=l383 lab=y2}
C {lab_pin.sym} 1900 1430 0 0 {name=l384 lab=VSS}
C {capa.sym} 2000 1400 0 0 {name=CW51 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2000 1370 0 0 {name=l385 lab=y3}
C {lab_pin.sym} 2000 1430 0 0 {name=l386 lab=VSS}
T {clamp on x} 5600 100 0 0 0.2 0.2 {}
T {Below the knee MT carries less than its load and x would rise to VDD, turning MP and MPC far off.} 5600 130 0 0 0.2 0.2 {}
T {MCL holds x a few tens of mV above the level where MP starts to conduct, so x comes back in tens of ns.} 5600 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 300 0 0 {name=MH1 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 5580 300 0 0 {name=l390 lab=h1}
C {lab_pin.sym} 5620 330 0 0 {name=l391 lab=h1}
C {lab_pin.sym} 5620 300 0 0 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5750 300 0 0 {name=MH2 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5770 270 0 0 {name=l393 lab=VDD}
C {lab_pin.sym} 5730 300 0 0 {name=l394 lab=h1}
C {lab_pin.sym} 5770 330 0 0 {name=l395 lab=h1}
C {lab_pin.sym} 5770 300 0 0 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 300 0 0 {name=MH3 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 270 0 0 {name=l397 lab=VDD}
C {lab_pin.sym} 5880 300 0 0 {name=l398 lab=h1}
C {lab_pin.sym} 5920 330 0 0 {name=l399 lab=h1}
C {lab_pin.sym} 5920 300 0 0 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6050 300 0 0 {name=MH4 l=1u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6070 270 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 6030 300 0 0 {name=l402 lab=h1}
C {lab_pin.sym} 6070 330 0 0 {name=l403 lab=h1}
C {lab_pin.sym} 6070 300 0 0 {name=l404 lab=VDD}
T {four MP units as a diode at 16 nA, so h1 sits where each MP unit carries 4 nA} 6250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 450 0 0 {name=MH5 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 420 0 0 {name=l405 lab=h1}
C {lab_pin.sym} 5580 450 0 0 {name=l406 lab=h}
C {lab_pin.sym} 5620 480 0 0 {name=l407 lab=h}
C {lab_pin.sym} 5620 450 0 0 {name=l408 lab=VDD}
T {replica of MCL, h is h1 less its V_SG} 5650 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 600 0 0 {name=MHS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 0 {name=l409 lab=h}
C {lab_pin.sym} 5580 600 0 0 {name=l410 lab=IBIAS}
C {lab_pin.sym} 5620 630 0 0 {name=l411 lab=hs1}
C {lab_pin.sym} 5620 600 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 700 0 0 {name=MHS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 670 0 0 {name=l413 lab=hs1}
C {lab_pin.sym} 5580 700 0 0 {name=l414 lab=IBIAS}
C {lab_pin.sym} 5620 730 0 0 {name=l415 lab=hs2}
C {lab_pin.sym} 5620 700 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 800 0 0 {name=MHS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 770 0 0 {name=l417 lab=hs2}
C {lab_pin.sym} 5580 800 0 0 {name=l418 lab=IBIAS}
C {lab_pin.sym} 5620 830 0 0 {name=l419 lab=hs3}
C {lab_pin.sym} 5620 800 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 900 0 0 {name=MHS4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 870 0 0 {name=l421 lab=hs3}
C {lab_pin.sym} 5580 900 0 0 {name=l422 lab=IBIAS}
C {lab_pin.sym} 5620 930 0 0 {name=l423 lab=hs4}
C {lab_pin.sym} 5620 900 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1000 0 0 {name=MHS5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 970 0 0 {name=l425 lab=hs4}
C {lab_pin.sym} 5580 1000 0 0 {name=l426 lab=IBIAS}
C {lab_pin.sym} 5620 1030 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 5620 1000 0 0 {name=l428 lab=VSS}
T {16 nA from IBIAS (10 to 21 nA over the corners), five 0.5/10 um units in series} 5650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 450 0 0 {name=MCL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 420 0 0 {name=l429 lab=x}
C {lab_pin.sym} 5880 450 0 0 {name=l430 lab=h}
C {lab_pin.sym} 5920 480 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 5920 450 0 0 {name=l432 lab=VDD}
T {clamp, 1/1 um, carries ML's 0.067 uA when MT is off, about four times the current of MH5} 5950 440 0 0 0.2 0.2 {}
C {capa.sym} 2100 1400 0 0 {name=CW52 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2100 1370 0 0 {name=l433 lab=h1}
C {lab_pin.sym} 2100 1430 0 0 {name=l434 lab=VSS}
C {capa.sym} 2200 1400 0 0 {name=CW53 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2200 1370 0 0 {name=l435 lab=h}
C {lab_pin.sym} 2200 1430 0 0 {name=l436 lab=VSS}
C {capa.sym} 2300 1400 0 0 {name=CW54 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2300 1370 0 0 {name=l437 lab=hs1}
C {lab_pin.sym} 2300 1430 0 0 {name=l438 lab=VSS}
C {capa.sym} 2400 1400 0 0 {name=CW55 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2400 1370 0 0 {name=l439 lab=hs2}
C {lab_pin.sym} 2400 1430 0 0 {name=l440 lab=VSS}
C {capa.sym} 2500 1400 0 0 {name=CW56 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2500 1370 0 0 {name=l441 lab=hs3}
C {lab_pin.sym} 2500 1430 0 0 {name=l442 lab=VSS}
C {capa.sym} 2600 1400 0 0 {name=CW57 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 2600 1370 0 0 {name=l443 lab=hs4}
C {lab_pin.sym} 2600 1430 0 0 {name=l444 lab=VSS}
