v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Integrator switches, C_INT and enable clamp} 0 -260 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INT}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {V_C to INP during INT} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MSCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=VC}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=INT_B}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {equal N and P widths cancel injection} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MSRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VR}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=INT_B}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {V_R to INP outside INT} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MSRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=VR}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=INT}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {matched to the V_C switch} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MINN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {always on, matches INP path} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MINP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=VR}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {always on} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=VCTRL}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {output switch, static while EN high} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=EN_B}
C {lab_pin.sym} 1840 -30 0 0 {name=l31 lab=VCTRL}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
T {output switch} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=EN_B}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
T {EN inverter} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l37 lab=EN_B}
C {lab_pin.sym} 240 260 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 280 260 0 0 {name=l40 lab=VDD}
T {EN inverter} 220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=VCTRL}
C {lab_pin.sym} 500 260 0 0 {name=l42 lab=EN_B}
C {lab_pin.sym} 540 290 0 0 {name=l43 lab=MID}
C {lab_pin.sym} 540 260 0 0 {name=l44 lab=VSS}
T {clamp, reverse biased while EN high} 480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l45 lab=MID}
C {lab_pin.sym} 760 260 0 0 {name=l46 lab=EN_B}
C {lab_pin.sym} 800 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 800 260 0 0 {name=l48 lab=VSS}
T {clamp} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l49 lab=MID}
C {lab_pin.sym} 1020 260 0 0 {name=l50 lab=EN_B}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l52 lab=VDD}
T {lifts MID to VDD so MK1 sees negative Vgs} 1000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=CINT model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l53 lab=VCTRL}
C {lab_pin.sym} 1300 290 0 0 {name=l54 lab=VDD}
T {1.5 pF, to VDD so VCTRL follows supply steps; 0.75 pF overshot at tt} 1260 320 0 0 0.2 0.2 {}
C {capa.sym} 1560 260 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1560 230 0 0 {name=l55 lab=EN_B}
C {lab_pin.sym} 1560 290 0 0 {name=l56 lab=VSS}
C {capa.sym} 1820 260 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1820 230 0 0 {name=l57 lab=MID}
C {lab_pin.sym} 1820 290 0 0 {name=l58 lab=VSS}
