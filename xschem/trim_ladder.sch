v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/trim_ladder.py, edit the script and not this file} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -660 0 0 {name=p8 lab=r4}
C {iopin.sym} -400 -620 0 0 {name=p9 lab=t0}
C {iopin.sym} -400 -580 0 0 {name=p10 lab=t1}
C {iopin.sym} -400 -540 0 0 {name=p11 lab=t2}
C {iopin.sym} -400 -500 0 0 {name=p12 lab=t3}
C {iopin.sym} -400 -460 0 0 {name=p13 lab=t4}
C {iopin.sym} -400 -420 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p15 lab=vss}
T {Written by trim_ladder.py, edit the sizes there} -400 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tap1}
C {sg13g2_pr/rppd.sym} 40 0 0 0 {name=R2 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -30 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 40 30 0 0 {name=l4 lab=tap1}
C {sg13g2_pr/rppd.sym} 80 0 0 0 {name=R3 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -30 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 80 30 0 0 {name=l6 lab=tap1}
T {bit 0: 1 unit(s) of 3 strips in parallel, unit about 615 ohm = 3.9 mV at 6.3 uA} 0 -90 0 0 0.2 0.2 {}
T {l=3.4u strips rather than one short strip keep the contact share small, so the unit tempco stays near the long core units} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=M0 l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -220 0 0 {name=l7 lab=tap1}
C {lab_pin.sym} 180 -250 0 0 {name=l8 lab=g0}
C {lab_pin.sym} 220 -280 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 220 -250 0 0 {name=l10 lab=vref}
T {W=400u: Ron under 10% of 567 ohm at ss with VSG 1.13 V} 230 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -450 0 0 {name=RG0 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -480 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 120 -420 0 0 {name=l12 lab=g0}
T {100 kohm: keeps supply edges off vref} 140 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R4 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=tap1}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=seg1_1}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R5 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=l15 lab=tap1}
C {lab_pin.sym} 440 30 0 0 {name=l16 lab=seg1_1}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R6 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l17 lab=tap1}
C {lab_pin.sym} 480 30 0 0 {name=l18 lab=seg1_1}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R7 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l19 lab=seg1_1}
C {lab_pin.sym} 400 130 0 0 {name=l20 lab=tap2}
C {sg13g2_pr/rppd.sym} 440 100 0 0 {name=R8 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 70 0 0 {name=l21 lab=seg1_1}
C {lab_pin.sym} 440 130 0 0 {name=l22 lab=tap2}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=R9 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 70 0 0 {name=l23 lab=seg1_1}
C {lab_pin.sym} 480 130 0 0 {name=l24 lab=tap2}
T {bit 1: 2 unit(s) of 3 strips in parallel, unit about 615 ohm = 3.9 mV at 6.3 uA} 400 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=M1 l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -220 0 0 {name=l25 lab=tap2}
C {lab_pin.sym} 580 -250 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 620 -280 0 0 {name=l27 lab=tap1}
C {lab_pin.sym} 620 -250 0 0 {name=l28 lab=vref}
T {W=400u: Ron under 10% of 567 ohm at ss with VSG 1.13 V} 630 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -450 0 0 {name=RG1 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -480 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 520 -420 0 0 {name=l30 lab=g1}
T {100 kohm: keeps supply edges off vref} 540 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R10 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=tap2}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=seg2_1}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R11 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l33 lab=tap2}
C {lab_pin.sym} 840 30 0 0 {name=l34 lab=seg2_1}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R12 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l35 lab=tap2}
C {lab_pin.sym} 880 30 0 0 {name=l36 lab=seg2_1}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R13 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l37 lab=seg2_1}
C {lab_pin.sym} 800 130 0 0 {name=l38 lab=seg2_2}
C {sg13g2_pr/rppd.sym} 840 100 0 0 {name=R14 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 70 0 0 {name=l39 lab=seg2_1}
C {lab_pin.sym} 840 130 0 0 {name=l40 lab=seg2_2}
C {sg13g2_pr/rppd.sym} 880 100 0 0 {name=R15 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 70 0 0 {name=l41 lab=seg2_1}
C {lab_pin.sym} 880 130 0 0 {name=l42 lab=seg2_2}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R16 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l43 lab=seg2_2}
C {lab_pin.sym} 800 230 0 0 {name=l44 lab=seg2_3}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=R17 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l45 lab=seg2_2}
C {lab_pin.sym} 840 230 0 0 {name=l46 lab=seg2_3}
C {sg13g2_pr/rppd.sym} 880 200 0 0 {name=R18 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 170 0 0 {name=l47 lab=seg2_2}
C {lab_pin.sym} 880 230 0 0 {name=l48 lab=seg2_3}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R19 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l49 lab=seg2_3}
C {lab_pin.sym} 800 330 0 0 {name=l50 lab=tap3}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R20 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 0 {name=l51 lab=seg2_3}
C {lab_pin.sym} 840 330 0 0 {name=l52 lab=tap3}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=R21 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 270 0 0 {name=l53 lab=seg2_3}
C {lab_pin.sym} 880 330 0 0 {name=l54 lab=tap3}
T {bit 2: 4 unit(s) of 3 strips in parallel, unit about 615 ohm = 3.9 mV at 6.3 uA} 800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=M2 l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 0 {name=l55 lab=tap3}
C {lab_pin.sym} 980 -250 0 0 {name=l56 lab=g2}
C {lab_pin.sym} 1020 -280 0 0 {name=l57 lab=tap2}
C {lab_pin.sym} 1020 -250 0 0 {name=l58 lab=vref}
T {W=400u: Ron under 10% of 567 ohm at ss with VSG 1.13 V} 1030 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -450 0 0 {name=RG2 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -480 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 920 -420 0 0 {name=l60 lab=g2}
T {100 kohm: keeps supply edges off vref} 940 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R22 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l61 lab=tap3}
C {lab_pin.sym} 1200 30 0 0 {name=l62 lab=seg3_1}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R23 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l63 lab=tap3}
C {lab_pin.sym} 1240 30 0 0 {name=l64 lab=seg3_1}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R24 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l65 lab=tap3}
C {lab_pin.sym} 1280 30 0 0 {name=l66 lab=seg3_1}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=R25 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l67 lab=seg3_1}
C {lab_pin.sym} 1200 130 0 0 {name=l68 lab=seg3_2}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=R26 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 0 {name=l69 lab=seg3_1}
C {lab_pin.sym} 1240 130 0 0 {name=l70 lab=seg3_2}
C {sg13g2_pr/rppd.sym} 1280 100 0 0 {name=R27 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 70 0 0 {name=l71 lab=seg3_1}
C {lab_pin.sym} 1280 130 0 0 {name=l72 lab=seg3_2}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R28 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l73 lab=seg3_2}
C {lab_pin.sym} 1200 230 0 0 {name=l74 lab=seg3_3}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=R29 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 170 0 0 {name=l75 lab=seg3_2}
C {lab_pin.sym} 1240 230 0 0 {name=l76 lab=seg3_3}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=R30 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l77 lab=seg3_2}
C {lab_pin.sym} 1280 230 0 0 {name=l78 lab=seg3_3}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R31 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l79 lab=seg3_3}
C {lab_pin.sym} 1200 330 0 0 {name=l80 lab=seg3_4}
C {sg13g2_pr/rppd.sym} 1240 300 0 0 {name=R32 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 270 0 0 {name=l81 lab=seg3_3}
C {lab_pin.sym} 1240 330 0 0 {name=l82 lab=seg3_4}
C {sg13g2_pr/rppd.sym} 1280 300 0 0 {name=R33 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 0 {name=l83 lab=seg3_3}
C {lab_pin.sym} 1280 330 0 0 {name=l84 lab=seg3_4}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R34 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l85 lab=seg3_4}
C {lab_pin.sym} 1200 430 0 0 {name=l86 lab=seg3_5}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=R35 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 370 0 0 {name=l87 lab=seg3_4}
C {lab_pin.sym} 1240 430 0 0 {name=l88 lab=seg3_5}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=R36 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=l89 lab=seg3_4}
C {lab_pin.sym} 1280 430 0 0 {name=l90 lab=seg3_5}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R37 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l91 lab=seg3_5}
C {lab_pin.sym} 1200 530 0 0 {name=l92 lab=seg3_6}
C {sg13g2_pr/rppd.sym} 1240 500 0 0 {name=R38 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 470 0 0 {name=l93 lab=seg3_5}
C {lab_pin.sym} 1240 530 0 0 {name=l94 lab=seg3_6}
C {sg13g2_pr/rppd.sym} 1280 500 0 0 {name=R39 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 470 0 0 {name=l95 lab=seg3_5}
C {lab_pin.sym} 1280 530 0 0 {name=l96 lab=seg3_6}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R40 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l97 lab=seg3_6}
C {lab_pin.sym} 1200 630 0 0 {name=l98 lab=seg3_7}
C {sg13g2_pr/rppd.sym} 1240 600 0 0 {name=R41 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 570 0 0 {name=l99 lab=seg3_6}
C {lab_pin.sym} 1240 630 0 0 {name=l100 lab=seg3_7}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=R42 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 570 0 0 {name=l101 lab=seg3_6}
C {lab_pin.sym} 1280 630 0 0 {name=l102 lab=seg3_7}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=R43 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l103 lab=seg3_7}
C {lab_pin.sym} 1200 730 0 0 {name=l104 lab=tap4}
C {sg13g2_pr/rppd.sym} 1240 700 0 0 {name=R44 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 670 0 0 {name=l105 lab=seg3_7}
C {lab_pin.sym} 1240 730 0 0 {name=l106 lab=tap4}
C {sg13g2_pr/rppd.sym} 1280 700 0 0 {name=R45 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 670 0 0 {name=l107 lab=seg3_7}
C {lab_pin.sym} 1280 730 0 0 {name=l108 lab=tap4}
T {bit 3: 8 unit(s) of 3 strips in parallel, unit about 615 ohm = 3.9 mV at 6.3 uA} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=M3 l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 0 {name=l109 lab=tap4}
C {lab_pin.sym} 1380 -250 0 0 {name=l110 lab=g3}
C {lab_pin.sym} 1420 -280 0 0 {name=l111 lab=tap3}
C {lab_pin.sym} 1420 -250 0 0 {name=l112 lab=vref}
T {W=400u: Ron under 10% of 567 ohm at ss with VSG 1.13 V} 1430 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -450 0 0 {name=RG3 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -480 0 0 {name=l113 lab=t3}
C {lab_pin.sym} 1320 -420 0 0 {name=l114 lab=g3}
T {100 kohm: keeps supply edges off vref} 1340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R46 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l115 lab=tap4}
C {lab_pin.sym} 1600 30 0 0 {name=l116 lab=seg4_1}
C {sg13g2_pr/rppd.sym} 1640 0 0 0 {name=R47 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l117 lab=tap4}
C {lab_pin.sym} 1640 30 0 0 {name=l118 lab=seg4_1}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R48 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l119 lab=tap4}
C {lab_pin.sym} 1680 30 0 0 {name=l120 lab=seg4_1}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=R49 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l121 lab=seg4_1}
C {lab_pin.sym} 1600 130 0 0 {name=l122 lab=seg4_2}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=R50 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 0 {name=l123 lab=seg4_1}
C {lab_pin.sym} 1640 130 0 0 {name=l124 lab=seg4_2}
C {sg13g2_pr/rppd.sym} 1680 100 0 0 {name=R51 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 70 0 0 {name=l125 lab=seg4_1}
C {lab_pin.sym} 1680 130 0 0 {name=l126 lab=seg4_2}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R52 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l127 lab=seg4_2}
C {lab_pin.sym} 1600 230 0 0 {name=l128 lab=seg4_3}
C {sg13g2_pr/rppd.sym} 1640 200 0 0 {name=R53 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 170 0 0 {name=l129 lab=seg4_2}
C {lab_pin.sym} 1640 230 0 0 {name=l130 lab=seg4_3}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R54 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l131 lab=seg4_2}
C {lab_pin.sym} 1680 230 0 0 {name=l132 lab=seg4_3}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R55 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l133 lab=seg4_3}
C {lab_pin.sym} 1600 330 0 0 {name=l134 lab=seg4_4}
C {sg13g2_pr/rppd.sym} 1640 300 0 0 {name=R56 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 270 0 0 {name=l135 lab=seg4_3}
C {lab_pin.sym} 1640 330 0 0 {name=l136 lab=seg4_4}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=R57 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 0 {name=l137 lab=seg4_3}
C {lab_pin.sym} 1680 330 0 0 {name=l138 lab=seg4_4}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R58 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l139 lab=seg4_4}
C {lab_pin.sym} 1600 430 0 0 {name=l140 lab=seg4_5}
C {sg13g2_pr/rppd.sym} 1640 400 0 0 {name=R59 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 370 0 0 {name=l141 lab=seg4_4}
C {lab_pin.sym} 1640 430 0 0 {name=l142 lab=seg4_5}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=R60 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l143 lab=seg4_4}
C {lab_pin.sym} 1680 430 0 0 {name=l144 lab=seg4_5}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=R61 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l145 lab=seg4_5}
C {lab_pin.sym} 1600 530 0 0 {name=l146 lab=seg4_6}
C {sg13g2_pr/rppd.sym} 1640 500 0 0 {name=R62 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 470 0 0 {name=l147 lab=seg4_5}
C {lab_pin.sym} 1640 530 0 0 {name=l148 lab=seg4_6}
C {sg13g2_pr/rppd.sym} 1680 500 0 0 {name=R63 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 470 0 0 {name=l149 lab=seg4_5}
C {lab_pin.sym} 1680 530 0 0 {name=l150 lab=seg4_6}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R64 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l151 lab=seg4_6}
C {lab_pin.sym} 1600 630 0 0 {name=l152 lab=seg4_7}
C {sg13g2_pr/rppd.sym} 1640 600 0 0 {name=R65 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 570 0 0 {name=l153 lab=seg4_6}
C {lab_pin.sym} 1640 630 0 0 {name=l154 lab=seg4_7}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=R66 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 570 0 0 {name=l155 lab=seg4_6}
C {lab_pin.sym} 1680 630 0 0 {name=l156 lab=seg4_7}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=R67 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 670 0 0 {name=l157 lab=seg4_7}
C {lab_pin.sym} 1600 730 0 0 {name=l158 lab=seg4_8}
C {sg13g2_pr/rppd.sym} 1640 700 0 0 {name=R68 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 670 0 0 {name=l159 lab=seg4_7}
C {lab_pin.sym} 1640 730 0 0 {name=l160 lab=seg4_8}
C {sg13g2_pr/rppd.sym} 1680 700 0 0 {name=R69 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 670 0 0 {name=l161 lab=seg4_7}
C {lab_pin.sym} 1680 730 0 0 {name=l162 lab=seg4_8}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=R70 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l163 lab=seg4_8}
C {lab_pin.sym} 1600 830 0 0 {name=l164 lab=seg4_9}
C {sg13g2_pr/rppd.sym} 1640 800 0 0 {name=R71 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 770 0 0 {name=l165 lab=seg4_8}
C {lab_pin.sym} 1640 830 0 0 {name=l166 lab=seg4_9}
C {sg13g2_pr/rppd.sym} 1680 800 0 0 {name=R72 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 770 0 0 {name=l167 lab=seg4_8}
C {lab_pin.sym} 1680 830 0 0 {name=l168 lab=seg4_9}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R73 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l169 lab=seg4_9}
C {lab_pin.sym} 1600 930 0 0 {name=l170 lab=seg4_10}
C {sg13g2_pr/rppd.sym} 1640 900 0 0 {name=R74 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 870 0 0 {name=l171 lab=seg4_9}
C {lab_pin.sym} 1640 930 0 0 {name=l172 lab=seg4_10}
C {sg13g2_pr/rppd.sym} 1680 900 0 0 {name=R75 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 0 {name=l173 lab=seg4_9}
C {lab_pin.sym} 1680 930 0 0 {name=l174 lab=seg4_10}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=R76 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l175 lab=seg4_10}
C {lab_pin.sym} 1600 1030 0 0 {name=l176 lab=seg4_11}
C {sg13g2_pr/rppd.sym} 1640 1000 0 0 {name=R77 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 970 0 0 {name=l177 lab=seg4_10}
C {lab_pin.sym} 1640 1030 0 0 {name=l178 lab=seg4_11}
C {sg13g2_pr/rppd.sym} 1680 1000 0 0 {name=R78 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 970 0 0 {name=l179 lab=seg4_10}
C {lab_pin.sym} 1680 1030 0 0 {name=l180 lab=seg4_11}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=R79 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1070 0 0 {name=l181 lab=seg4_11}
C {lab_pin.sym} 1600 1130 0 0 {name=l182 lab=seg4_12}
C {sg13g2_pr/rppd.sym} 1640 1100 0 0 {name=R80 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1070 0 0 {name=l183 lab=seg4_11}
C {lab_pin.sym} 1640 1130 0 0 {name=l184 lab=seg4_12}
C {sg13g2_pr/rppd.sym} 1680 1100 0 0 {name=R81 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1070 0 0 {name=l185 lab=seg4_11}
C {lab_pin.sym} 1680 1130 0 0 {name=l186 lab=seg4_12}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R82 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l187 lab=seg4_12}
C {lab_pin.sym} 1600 1230 0 0 {name=l188 lab=seg4_13}
C {sg13g2_pr/rppd.sym} 1640 1200 0 0 {name=R83 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1170 0 0 {name=l189 lab=seg4_12}
C {lab_pin.sym} 1640 1230 0 0 {name=l190 lab=seg4_13}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=R84 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l191 lab=seg4_12}
C {lab_pin.sym} 1680 1230 0 0 {name=l192 lab=seg4_13}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=R85 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 0 {name=l193 lab=seg4_13}
C {lab_pin.sym} 1600 1330 0 0 {name=l194 lab=seg4_14}
C {sg13g2_pr/rppd.sym} 1640 1300 0 0 {name=R86 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1270 0 0 {name=l195 lab=seg4_13}
C {lab_pin.sym} 1640 1330 0 0 {name=l196 lab=seg4_14}
C {sg13g2_pr/rppd.sym} 1680 1300 0 0 {name=R87 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l197 lab=seg4_13}
C {lab_pin.sym} 1680 1330 0 0 {name=l198 lab=seg4_14}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=R88 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l199 lab=seg4_14}
C {lab_pin.sym} 1600 1430 0 0 {name=l200 lab=seg4_15}
C {sg13g2_pr/rppd.sym} 1640 1400 0 0 {name=R89 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1370 0 0 {name=l201 lab=seg4_14}
C {lab_pin.sym} 1640 1430 0 0 {name=l202 lab=seg4_15}
C {sg13g2_pr/rppd.sym} 1680 1400 0 0 {name=R90 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1370 0 0 {name=l203 lab=seg4_14}
C {lab_pin.sym} 1680 1430 0 0 {name=l204 lab=seg4_15}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R91 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l205 lab=seg4_15}
C {lab_pin.sym} 1600 1530 0 0 {name=l206 lab=r4}
C {sg13g2_pr/rppd.sym} 1640 1500 0 0 {name=R92 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1470 0 0 {name=l207 lab=seg4_15}
C {lab_pin.sym} 1640 1530 0 0 {name=l208 lab=r4}
C {sg13g2_pr/rppd.sym} 1680 1500 0 0 {name=R93 w=0.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1470 0 0 {name=l209 lab=seg4_15}
C {lab_pin.sym} 1680 1530 0 0 {name=l210 lab=r4}
T {bit 4: 16 unit(s) of 3 strips in parallel, unit about 615 ohm = 3.9 mV at 6.3 uA} 1600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=M4 l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 0 {name=l211 lab=r4}
C {lab_pin.sym} 1780 -250 0 0 {name=l212 lab=g4}
C {lab_pin.sym} 1820 -280 0 0 {name=l213 lab=tap4}
C {lab_pin.sym} 1820 -250 0 0 {name=l214 lab=vref}
T {W=400u: Ron under 10% of 567 ohm at ss with VSG 1.13 V} 1830 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 -450 0 0 {name=RG4 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -480 0 0 {name=l215 lab=t4}
C {lab_pin.sym} 1720 -420 0 0 {name=l216 lab=g4}
T {100 kohm: keeps supply edges off vref} 1740 -470 0 0 0.2 0.2 {}
