v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VC}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=RST_B}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=DCHG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MRST l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RST_B}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VC}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {reset, 2 ns time constant at slow_cold, small for hold leakage} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R0 w=1e-6 l=139.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=VC}
C {lab_pin.sym} 300 -170 0 0 {name=l6 lab=rbot}
T {R0, 36 k} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MDCH l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=rbot}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=dchg_g}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=VSS}
T {discharge, R_on near 1% of R0, replicated at 0.26 scale by MREP in tc_divider} 350 -10 0 0 0.2 0.2 {}
T {local buffer, square edges at MDCH} -100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=DCHG}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=dchg_b}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=VDD}
T {weak PMOS on purpose, it trims the supply dependence of the on-time} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=dchg_b}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=DCHG}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MB2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=dchg_b}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=dchg_g}
C {lab_pin.sym} 320 200 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l23 lab=dchg_g}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=dchg_b}
C {lab_pin.sym} 320 330 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l26 lab=VSS}
C {capa.sym} 500 200 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 170 0 0 {name=l27 lab=dchg_b}
C {lab_pin.sym} 500 230 0 0 {name=l28 lab=VSS}
C {capa.sym} 600 200 0 0 {name=CW3 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 600 170 0 0 {name=l29 lab=dchg_g}
C {lab_pin.sym} 600 230 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=C0 model=cap_cmim w=15.13e-6 l=15.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 700 -170 0 0 {name=l32 lab=VSS}
T {fixed part of C0, sets the nominal coarse code} 730 -210 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=l33 lab=rbot}
C {lab_pin.sym} 700 30 0 0 {name=l34 lab=VSS}
