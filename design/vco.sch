v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=CK}
T {control current, f falls as VCTRL rises} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=src}
T {degeneration, 208 k, sets K_VCO and f at VCTRL = 0} 30 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MC l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l3 lab=src}
C {lab_pin.sym} 20 50 0 0 {name=l4 lab=nb}
C {lab_pin.sym} -20 20 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 20 20 0 0 {name=l6 lab=src}
T {own well, no body effect} 50 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 20 0 0 {name=MF l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 50 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 280 20 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 320 20 0 0 {name=l10 lab=VDD}
T {floor current, ring runs at VCTRL = VDD} 350 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MD l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 20 190 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 20 160 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MNP l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 320 190 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 320 160 0 0 {name=l18 lab=VSS}
T {quarter current into the PMOS bias} 350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 0 0 {name=MPD l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 620 50 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 580 20 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 620 20 0 0 {name=l22 lab=VDD}
T {ring stage 1, NAND with EN} 900 -200 0 0 0.2 0.2 {}
T {Starving devices sit next to the output. With them at the rails the} 900 -170 0 0 0.2 0.2 {}
T {internal nodes add phase lead and the DC point of the ring turns stable.} 900 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MP1A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l24 lab=u1}
C {lab_pin.sym} 880 -60 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 920 -60 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MP1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1120 -30 0 0 {name=l28 lab=u1}
C {lab_pin.sym} 1080 -60 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 1120 -60 0 0 {name=l30 lab=VDD}
T {EN low holds n1 high} 1150 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MP1S l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=u1}
C {lab_pin.sym} 920 90 0 0 {name=l32 lab=n1}
C {lab_pin.sym} 880 60 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 920 60 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MN1S l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 920 210 0 0 {name=l36 lab=y1}
C {lab_pin.sym} 880 180 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 920 180 0 0 {name=l38 lab=VSS}
T {matches MD, stage current = reference} 950 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN1A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l39 lab=y1}
C {lab_pin.sym} 920 330 0 0 {name=l40 lab=x1}
C {lab_pin.sym} 880 300 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 920 300 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 920 450 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 880 420 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 920 420 0 0 {name=l46 lab=VSS}
T {ring stage 2} 1500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MP2A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1520 -30 0 0 {name=l48 lab=u2}
C {lab_pin.sym} 1480 -60 0 0 {name=l49 lab=n1}
C {lab_pin.sym} 1520 -60 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MP2S l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l51 lab=u2}
C {lab_pin.sym} 1520 90 0 0 {name=l52 lab=n2}
C {lab_pin.sym} 1480 60 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 1520 60 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MN2S l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 1520 210 0 0 {name=l56 lab=y2}
C {lab_pin.sym} 1480 180 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 1520 180 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN2A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l59 lab=y2}
C {lab_pin.sym} 1520 330 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1480 300 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 1520 300 0 0 {name=l62 lab=VSS}
T {ring stage 3} 1900 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -60 0 0 {name=MP3A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -90 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1920 -30 0 0 {name=l64 lab=u3}
C {lab_pin.sym} 1880 -60 0 0 {name=l65 lab=n2}
C {lab_pin.sym} 1920 -60 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 60 0 0 {name=MP3S l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l67 lab=u3}
C {lab_pin.sym} 1920 90 0 0 {name=l68 lab=n3}
C {lab_pin.sym} 1880 60 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 1920 60 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 0 {name=MN3S l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 150 0 0 {name=l71 lab=n3}
C {lab_pin.sym} 1920 210 0 0 {name=l72 lab=y3}
C {lab_pin.sym} 1880 180 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 1920 180 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MN3A l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l75 lab=y3}
C {lab_pin.sym} 1920 330 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1880 300 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 1920 300 0 0 {name=l78 lab=VSS}
T {restoring buffer, CK low while EN is low} 2400 -200 0 0 0.2 0.2 {}
T {Long and narrow first stages keep the crowbar current of the slow ring edges small.} 2400 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=MPB1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -90 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2420 -30 0 0 {name=l80 lab=b1}
C {lab_pin.sym} 2380 -60 0 0 {name=l81 lab=n3}
C {lab_pin.sym} 2420 -60 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=MNB1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l83 lab=b1}
C {lab_pin.sym} 2420 90 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2380 60 0 0 {name=l85 lab=n3}
C {lab_pin.sym} 2420 60 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -60 0 0 {name=MPB2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -90 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 2720 -30 0 0 {name=l88 lab=b2}
C {lab_pin.sym} 2680 -60 0 0 {name=l89 lab=b1}
C {lab_pin.sym} 2720 -60 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 60 0 0 {name=MNB2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l91 lab=b2}
C {lab_pin.sym} 2720 90 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 2680 60 0 0 {name=l93 lab=b1}
C {lab_pin.sym} 2720 60 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -60 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -90 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 3020 -30 0 0 {name=l96 lab=CK}
C {lab_pin.sym} 2980 -60 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 3020 -60 0 0 {name=l98 lab=VDD}
T {drives the phase generator and 10 fF} 3050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 60 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l99 lab=CK}
C {lab_pin.sym} 3020 90 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2980 60 0 0 {name=l101 lab=b2}
C {lab_pin.sym} 3020 60 0 0 {name=l102 lab=VSS}
T {wire loads} 0 560 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=CW1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 630 0 0 {name=l103 lab=src}
C {lab_pin.sym} 0 690 0 0 {name=l104 lab=VSS}
C {capa.sym} 100 660 0 0 {name=CW2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 630 0 0 {name=l105 lab=nb}
C {lab_pin.sym} 100 690 0 0 {name=l106 lab=VSS}
C {capa.sym} 200 660 0 0 {name=CW3 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 630 0 0 {name=l107 lab=pb}
C {lab_pin.sym} 200 690 0 0 {name=l108 lab=VSS}
C {capa.sym} 300 660 0 0 {name=CW4 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 300 630 0 0 {name=l109 lab=n1}
C {lab_pin.sym} 300 690 0 0 {name=l110 lab=VSS}
C {capa.sym} 400 660 0 0 {name=CW5 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 400 630 0 0 {name=l111 lab=n2}
C {lab_pin.sym} 400 690 0 0 {name=l112 lab=VSS}
C {capa.sym} 500 660 0 0 {name=CW6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 500 630 0 0 {name=l113 lab=n3}
C {lab_pin.sym} 500 690 0 0 {name=l114 lab=VSS}
C {capa.sym} 600 660 0 0 {name=CW7 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 600 630 0 0 {name=l115 lab=u1}
C {lab_pin.sym} 600 690 0 0 {name=l116 lab=VSS}
C {capa.sym} 700 660 0 0 {name=CW8 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 700 630 0 0 {name=l117 lab=u2}
C {lab_pin.sym} 700 690 0 0 {name=l118 lab=VSS}
C {capa.sym} 800 660 0 0 {name=CW9 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 630 0 0 {name=l119 lab=u3}
C {lab_pin.sym} 800 690 0 0 {name=l120 lab=VSS}
C {capa.sym} 900 660 0 0 {name=CW10 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 900 630 0 0 {name=l121 lab=x1}
C {lab_pin.sym} 900 690 0 0 {name=l122 lab=VSS}
C {capa.sym} 1000 660 0 0 {name=CW11 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1000 630 0 0 {name=l123 lab=y1}
C {lab_pin.sym} 1000 690 0 0 {name=l124 lab=VSS}
C {capa.sym} 1100 660 0 0 {name=CW12 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1100 630 0 0 {name=l125 lab=y2}
C {lab_pin.sym} 1100 690 0 0 {name=l126 lab=VSS}
C {capa.sym} 1200 660 0 0 {name=CW13 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1200 630 0 0 {name=l127 lab=y3}
C {lab_pin.sym} 1200 690 0 0 {name=l128 lab=VSS}
C {capa.sym} 1300 660 0 0 {name=CW14 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 630 0 0 {name=l129 lab=b1}
C {lab_pin.sym} 1300 690 0 0 {name=l130 lab=VSS}
C {capa.sym} 1400 660 0 0 {name=CW15 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 630 0 0 {name=l131 lab=b2}
C {lab_pin.sym} 1400 690 0 0 {name=l132 lab=VSS}
