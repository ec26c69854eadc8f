v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=out}
C {iopin.sym} -400 60 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 80 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
T {Input pair and tail} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MI1 l=8u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p8 lab=f1}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=inn}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=vss}
T {input pair 100u/8u: 800 um2 for 0.35 mV sigma of the pair, weak inversion gives 27 uS at 1.2 uA} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MI2 l=8u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p12 lab=f2}
C {lab_pin.sym} 380 0 0 0 {name=p13 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=p14 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=p15 lab=vss}
T {input pair, inp drives the GP side} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MT l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p16 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=p17 lab=rn}
C {lab_pin.sym} 820 30 0 0 {name=p18 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p19 lab=vss}
T {tail 3u/2u, 2x MRN: 2.4 uA, VDS 0.55 V at 1.17 V input against VDSAT 0.23 V} 840 -10 0 0 0.2 0.2 {}
T {Folding sources and PMOS cascodes} 0 200 0 0 0.3 0.3 {}
T {MS and MSR run at VGT near 0.15 V, so VDSAT stays near 0.2 V. The cascodes take YC from MCB, which holds MS 0.16 to 0.28 V above VDSAT.} 0 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MS1 l=16u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=p20 lab=f1}
C {lab_pin.sym} -20 320 0 0 {name=p21 lab=yb}
C {lab_pin.sym} 20 290 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=p23 lab=vdd}
T {folding source 64u/16u, 2 uA: wide for VDSAT 0.17 V, 16u long for a 0.13 mV offset share} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MS2 l=16u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=p24 lab=f2}
C {lab_pin.sym} 380 320 0 0 {name=p25 lab=yb}
C {lab_pin.sym} 420 290 0 0 {name=p26 lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=p27 lab=vdd}
T {folding source, matched to MS1} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=p28 lab=d1}
C {lab_pin.sym} 780 320 0 0 {name=p29 lab=yc}
C {lab_pin.sym} 820 290 0 0 {name=p30 lab=f1}
C {lab_pin.sym} 820 320 0 0 {name=p31 lab=vdd}
T {PMOS cascode 10u/1u in weak inversion, 0.75 uA} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=MC2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=p32 lab=gp}
C {lab_pin.sym} 1180 320 0 0 {name=p33 lab=yc}
C {lab_pin.sym} 1220 290 0 0 {name=p34 lab=f2}
C {lab_pin.sym} 1220 320 0 0 {name=p35 lab=vdd}
T {PMOS cascode, VDS 0.28 V at fast_hot against VDSAT 0.14 V} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=MSR l=16u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=p36 lab=yr}
C {lab_pin.sym} 1580 320 0 0 {name=p37 lab=yb}
C {lab_pin.sym} 1620 290 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 1620 320 0 0 {name=p39 lab=vdd}
T {MS master 20u/16u at I/8, MS1 is 3.2 times wider for 2 uA} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MCR l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=p40 lab=yb}
C {lab_pin.sym} -20 520 0 0 {name=p41 lab=yc}
C {lab_pin.sym} 20 490 0 0 {name=p42 lab=yr}
C {lab_pin.sym} 20 520 0 0 {name=p43 lab=vdd}
T {cascode of MSR at the current density of MC1, so MSR sees the VDS of MS1} 40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MYS1 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=p44 lab=yb}
C {lab_pin.sym} 380 520 0 0 {name=p45 lab=nbias}
C {lab_pin.sym} 420 550 0 0 {name=p46 lab=yk1}
C {lab_pin.sym} 420 520 0 0 {name=p47 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YB} 440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MYS2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=p48 lab=yk1}
C {lab_pin.sym} 780 520 0 0 {name=p49 lab=nbias}
C {lab_pin.sym} 820 550 0 0 {name=p50 lab=yk2}
C {lab_pin.sym} 820 520 0 0 {name=p51 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YB} 840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MYS3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=p52 lab=yk2}
C {lab_pin.sym} 1180 520 0 0 {name=p53 lab=nbias}
C {lab_pin.sym} 1220 550 0 0 {name=p54 lab=yk3}
C {lab_pin.sym} 1220 520 0 0 {name=p55 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YB} 1240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MYS4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=p56 lab=yk3}
C {lab_pin.sym} 1580 520 0 0 {name=p57 lab=nbias}
C {lab_pin.sym} 1620 550 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=p59 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YB} 1640 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MCB l=7.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=p60 lab=yc}
C {lab_pin.sym} -20 720 0 0 {name=p61 lab=yc}
C {lab_pin.sym} 20 690 0 0 {name=p62 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=p63 lab=vdd}
T {cascode bias diode 1u/7.5u at I/8: VSG about 1.2 V, so MS gets VDS 0.29 to 0.49 V} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MYC1 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=p64 lab=yc}
C {lab_pin.sym} 380 720 0 0 {name=p65 lab=nbias}
C {lab_pin.sym} 420 750 0 0 {name=p66 lab=ck1}
C {lab_pin.sym} 420 720 0 0 {name=p67 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YC} 440 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=MYC2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=p68 lab=ck1}
C {lab_pin.sym} 780 720 0 0 {name=p69 lab=nbias}
C {lab_pin.sym} 820 750 0 0 {name=p70 lab=ck2}
C {lab_pin.sym} 820 720 0 0 {name=p71 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YC} 840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=MYC3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=p72 lab=ck2}
C {lab_pin.sym} 1180 720 0 0 {name=p73 lab=nbias}
C {lab_pin.sym} 1220 750 0 0 {name=p74 lab=ck3}
C {lab_pin.sym} 1220 720 0 0 {name=p75 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YC} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=MYC4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=p76 lab=ck3}
C {lab_pin.sym} 1580 720 0 0 {name=p77 lab=nbias}
C {lab_pin.sym} 1620 750 0 0 {name=p78 lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=p79 lab=vss}
T {unit 1u/8u on nbias, four in series sink I/8 from YC} 1640 710 0 0 0.2 0.2 {}
T {NMOS mirror, cascoded from NC} 0 920 0 0 0.3 0.3 {}
T {MB1 takes its gate from D1 above MN1, so MB1 and MB2 see the same VDS. NC from MNB holds them 0.12 to 0.19 V above VDSAT.} 0 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MB1 l=20u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=p80 lab=s1}
C {lab_pin.sym} -20 1040 0 0 {name=p81 lab=d1}
C {lab_pin.sym} 20 1070 0 0 {name=p82 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=p83 lab=vss}
T {mirror 8u/20u at 0.75 uA: 20u long for a 0.19 mV offset share, at 160 um2 so D1 stays light} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=MB2 l=20u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=p84 lab=s2}
C {lab_pin.sym} 380 1040 0 0 {name=p85 lab=d1}
C {lab_pin.sym} 420 1070 0 0 {name=p86 lab=vss}
C {lab_pin.sym} 420 1040 0 0 {name=p87 lab=vss}
T {mirror output, matched to MB1} 440 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=p88 lab=d1}
C {lab_pin.sym} 780 1040 0 0 {name=p89 lab=nc}
C {lab_pin.sym} 820 1070 0 0 {name=p90 lab=s1}
C {lab_pin.sym} 820 1040 0 0 {name=p91 lab=vss}
T {NMOS cascode 10u/1u in weak inversion} 840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=p92 lab=gn}
C {lab_pin.sym} 1180 1040 0 0 {name=p93 lab=nc}
C {lab_pin.sym} 1220 1070 0 0 {name=p94 lab=s2}
C {lab_pin.sym} 1220 1040 0 0 {name=p95 lab=vss}
T {NMOS cascode, VDS 0.29 V at fast_hot against VDSAT 0.13 V} 1240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=MNB l=14u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=p96 lab=nc}
C {lab_pin.sym} 1580 1040 0 0 {name=p97 lab=nc}
C {lab_pin.sym} 1620 1070 0 0 {name=p98 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=p99 lab=vss}
T {cascode bias diode 1u/14u at I/8: NC near 1.05 V, so MB gets VDS 0.29 to 0.43 V} 1640 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1240 0 0 {name=MNC1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=p100 lab=qk1}
C {lab_pin.sym} -20 1240 0 0 {name=p101 lab=pbias}
C {lab_pin.sym} 20 1210 0 0 {name=p102 lab=vdd}
C {lab_pin.sym} 20 1240 0 0 {name=p103 lab=vdd}
T {unit 2u/4u on pbias, four in series source I/8 into MNB} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1240 0 0 {name=MNC2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=p104 lab=qk2}
C {lab_pin.sym} 380 1240 0 0 {name=p105 lab=pbias}
C {lab_pin.sym} 420 1210 0 0 {name=p106 lab=qk1}
C {lab_pin.sym} 420 1240 0 0 {name=p107 lab=vdd}
T {unit 2u/4u on pbias, four in series source I/8 into MNB} 440 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1240 0 0 {name=MNC3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=p108 lab=qk3}
C {lab_pin.sym} 780 1240 0 0 {name=p109 lab=pbias}
C {lab_pin.sym} 820 1210 0 0 {name=p110 lab=qk2}
C {lab_pin.sym} 820 1240 0 0 {name=p111 lab=vdd}
T {unit 2u/4u on pbias, four in series source I/8 into MNB} 840 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1240 0 0 {name=MNC4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=p112 lab=nc}
C {lab_pin.sym} 1180 1240 0 0 {name=p113 lab=pbias}
C {lab_pin.sym} 1220 1210 0 0 {name=p114 lab=qk3}
C {lab_pin.sym} 1220 1240 0 0 {name=p115 lab=vdd}
T {unit 2u/4u on pbias, four in series source I/8 into MNB} 1240 1230 0 0 0.2 0.2 {}
T {Class-AB control and output stage} 0 1440 0 0 0.3 0.3 {}
T {All Miller current returns to GP, which rests on vdd. A second Miller RC on GN cost 40 to 50 dB of PSRR, because GN rests on vss and drags PB off vdd.} 0 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MFN l=2u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=p116 lab=gp}
C {lab_pin.sym} -20 1560 0 0 {name=p117 lab=abn}
C {lab_pin.sym} 20 1590 0 0 {name=p118 lab=gn}
C {lab_pin.sym} 20 1560 0 0 {name=p119 lab=vss}
T {floating NMOS 1.2u/2u, 0.3 of MAN: about 0.4 uA} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1560 0 0 {name=MFP l=2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=p120 lab=gn}
C {lab_pin.sym} 380 1560 0 0 {name=p121 lab=abp}
C {lab_pin.sym} 420 1530 0 0 {name=p122 lab=gp}
C {lab_pin.sym} 420 1560 0 0 {name=p123 lab=vdd}
T {floating PMOS 2.4u/2u, 0.3 of MAP: about 0.35 uA} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1560 0 0 {name=MOP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1590 0 0 {name=p124 lab=out}
C {lab_pin.sym} 780 1560 0 0 {name=p125 lab=gp}
C {lab_pin.sym} 820 1530 0 0 {name=p126 lab=vdd}
C {lab_pin.sym} 820 1560 0 0 {name=p127 lab=vdd}
T {output PMOS 8u/1u, 4x MRP: 5.3 uA at VGT 0.16 V, so GP sits low enough for MS and MC2} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1560 0 0 {name=MON l=2u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=p128 lab=out}
C {lab_pin.sym} 1180 1560 0 0 {name=p129 lab=gn}
C {lab_pin.sym} 1220 1590 0 0 {name=p130 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=p131 lab=vss}
T {output NMOS 6u/2u, 4x MRN: VGS 0.77 V leaves room for MB2 and MN2} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1560 0 0 {name=RZ w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1530 0 0 {name=p132 lab=out}
C {lab_pin.sym} 1600 1590 0 0 {name=p133 lab=cz}
T {60u, about 31 kohm, so RZ times Cc stays near 217 ns. The class-AB bias moves with PB, and a third of that product left loop 1 only 45 to 48 degrees.} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CC1 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=p134 lab=gp}
C {lab_pin.sym} 0 1790 0 0 {name=p135 lab=cz}
T {four 34u squares, 6.9 pF from the output to GP, top plate on GP so the substrate loads CZ. The tester's 50 pF on PB (code 011) needed half the gm1/Cc of the former 3.5 pF to keep loop 1 at 55 degrees.} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1760 0 0 {name=CC2 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1730 0 0 {name=p136 lab=gp}
C {lab_pin.sym} 400 1790 0 0 {name=p137 lab=cz}
T {part of the Miller capacitor} 440 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1760 0 0 {name=CC3 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=p138 lab=gp}
C {lab_pin.sym} 800 1790 0 0 {name=p139 lab=cz}
T {part of the Miller capacitor} 840 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1760 0 0 {name=CC4 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1730 0 0 {name=p140 lab=gp}
C {lab_pin.sym} 1200 1790 0 0 {name=p141 lab=cz}
T {part of the Miller capacitor} 1240 1750 0 0 0.2 0.2 {}
T {Class-AB bias stacks} 0 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MRP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=p142 lab=rp}
C {lab_pin.sym} -20 2080 0 0 {name=p143 lab=rp}
C {lab_pin.sym} 20 2050 0 0 {name=p144 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=p145 lab=vdd}
T {MOP replica 2u/1u at I/4} 40 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2080 0 0 {name=MAP l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2110 0 0 {name=p146 lab=abp}
C {lab_pin.sym} 380 2080 0 0 {name=p147 lab=abp}
C {lab_pin.sym} 420 2050 0 0 {name=p148 lab=rp}
C {lab_pin.sym} 420 2080 0 0 {name=p149 lab=vdd}
T {MFP replica 8u/2u, sets ABP} 440 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2080 0 0 {name=MPS1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=p150 lab=abp}
C {lab_pin.sym} 780 2080 0 0 {name=p151 lab=nbias}
C {lab_pin.sym} 820 2110 0 0 {name=p152 lab=pk1}
C {lab_pin.sym} 820 2080 0 0 {name=p153 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 840 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=MPS2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=p154 lab=pk1}
C {lab_pin.sym} 1180 2080 0 0 {name=p155 lab=nbias}
C {lab_pin.sym} 1220 2110 0 0 {name=p156 lab=pk2}
C {lab_pin.sym} 1220 2080 0 0 {name=p157 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 1240 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2080 0 0 {name=MPS3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=p158 lab=pk2}
C {lab_pin.sym} 1580 2080 0 0 {name=p159 lab=nbias}
C {lab_pin.sym} 1620 2110 0 0 {name=p160 lab=pk3}
C {lab_pin.sym} 1620 2080 0 0 {name=p161 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 1640 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2280 0 0 {name=MPS4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=p162 lab=pk3}
C {lab_pin.sym} -20 2280 0 0 {name=p163 lab=nbias}
C {lab_pin.sym} 20 2310 0 0 {name=p164 lab=vss}
C {lab_pin.sym} 20 2280 0 0 {name=p165 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2280 0 0 {name=MNS1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=p166 lab=nk1}
C {lab_pin.sym} 380 2280 0 0 {name=p167 lab=pbias}
C {lab_pin.sym} 420 2250 0 0 {name=p168 lab=vdd}
C {lab_pin.sym} 420 2280 0 0 {name=p169 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 440 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2280 0 0 {name=MNS2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 0 {name=p170 lab=nk2}
C {lab_pin.sym} 780 2280 0 0 {name=p171 lab=pbias}
C {lab_pin.sym} 820 2250 0 0 {name=p172 lab=nk1}
C {lab_pin.sym} 820 2280 0 0 {name=p173 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 840 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2280 0 0 {name=MNS3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=p174 lab=nk3}
C {lab_pin.sym} 1180 2280 0 0 {name=p175 lab=pbias}
C {lab_pin.sym} 1220 2250 0 0 {name=p176 lab=nk2}
C {lab_pin.sym} 1220 2280 0 0 {name=p177 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 1240 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2280 0 0 {name=MNS4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=p178 lab=abn}
C {lab_pin.sym} 1580 2280 0 0 {name=p179 lab=pbias}
C {lab_pin.sym} 1620 2250 0 0 {name=p180 lab=nk3}
C {lab_pin.sym} 1620 2280 0 0 {name=p181 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 1640 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2480 0 0 {name=MAN l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 0 {name=p182 lab=abn}
C {lab_pin.sym} -20 2480 0 0 {name=p183 lab=abn}
C {lab_pin.sym} 20 2510 0 0 {name=p184 lab=rn}
C {lab_pin.sym} 20 2480 0 0 {name=p185 lab=vss}
T {MFN replica 4u/2u, sets ABN} 40 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2480 0 0 {name=MRN l=2u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2450 0 0 {name=p186 lab=rn}
C {lab_pin.sym} 380 2480 0 0 {name=p187 lab=rn}
C {lab_pin.sym} 420 2510 0 0 {name=p188 lab=vss}
C {lab_pin.sym} 420 2480 0 0 {name=p189 lab=vss}
T {MON replica 1.5u/2u at I/4, also the gate of MT} 440 2470 0 0 0.2 0.2 {}
