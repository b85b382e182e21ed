v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Integrator switches, C_INT and thick-oxide enable clamp} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VC}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VR}
C {ipin.sym} -300 160 0 0 {name=p5 lab=INT}
C {ipin.sym} -300 200 0 0 {name=p6 lab=INT_B}
C {ipin.sym} -300 240 0 0 {name=p7 lab=EN}
C {opin.sym} -300 280 0 0 {name=p8 lab=INP}
C {opin.sym} -300 320 0 0 {name=p9 lab=INN}
C {ipin.sym} -300 360 0 0 {name=p10 lab=OUT}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VCTRL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INT}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {V_C onto INN during INT} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MSCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=INT_B}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VC}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {equal N and P so their kicks cancel; 1 um, since at ss, -40 C and 1.08 V a 0.15 um pair is 1.7 MOhm at mid-rail} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MSRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VR}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=INT_B}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {V_R onto INN otherwise} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MSRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=INT}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VR}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=INT}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {INP gets the same switches and kicks} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=INP}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=INT_B}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VR}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MSQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VR}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=INT_B}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=INP}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MSQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=INT}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=VR}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MON l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 500 260 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 540 290 0 0 {name=l43 lab=VCTRL}
C {lab_pin.sym} 540 260 0 0 {name=l44 lab=VSS}
T {output switch, closed while EN is high; see doc/failures/integrator_offset_weight.rst} 480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MOP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l45 lab=VCTRL}
C {lab_pin.sym} 760 260 0 0 {name=l46 lab=EN_B}
C {lab_pin.sym} 800 290 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 800 260 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l57 lab=EN_B}
C {lab_pin.sym} 1540 260 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1580 290 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l60 lab=VSS}
T {EN inverter} 1520 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1800 260 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 1840 290 0 0 {name=l63 lab=EN_B}
C {lab_pin.sym} 1840 260 0 0 {name=l64 lab=VDD}
T {EN inverter} 1780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MK l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=VCTRL}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=EN_B}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VSS}
T {EN clamp: thick-oxide NMOS, 15 pA off at fast_hot and 105 C against 0.65 nA for a 0.13 um thin-oxide device; about 20 kOhm on} -40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 780 0 0 {name=CINT model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l113 lab=VCTRL}
C {lab_pin.sym} 1300 810 0 0 {name=l114 lab=VSS}
T {0.15 pF, 0.19 pF on VCTRL: g of 0.31 at tt; smaller values rang at tt} 1260 840 0 0 0.2 0.2 {}
C {capa.sym} 1820 780 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1820 750 0 0 {name=l117 lab=EN_B}
C {lab_pin.sym} 1820 810 0 0 {name=l118 lab=VSS}
