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
T {input pair 100u/8u: 800 um2 for 0.35 mV sigma of dVt, weak inversion for 28 uS at 1.25 uA, which shrinks the MS and MB offset shares} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MI2 l=8u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p12 lab=f2}
C {lab_pin.sym} 380 0 0 0 {name=p13 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=p14 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=p15 lab=vss}
T {input pair, inp drives the GP side} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MT l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p16 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=p17 lab=rn}
C {lab_pin.sym} 820 30 0 0 {name=p18 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p19 lab=vss}
T {tail 8u/2u, 2x MRN: 2.5 uA with VDSAT 0.15 V for the 1.2 V input floor} 840 -10 0 0 0.2 0.2 {}
T {Folding sources and PMOS cascodes, self-biased from YB} 0 80 0 0 0.3 0.3 {}
T {MS and MSR sit at the edge of saturation. MSR sees the same VDS, so the copy holds.} 0 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MS1 l=16u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p20 lab=f1}
C {lab_pin.sym} -20 200 0 0 {name=p21 lab=yb}
C {lab_pin.sym} 20 170 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=p23 lab=vdd}
T {folding source 16u/16u, 2.5 uA: 256 um2 keeps its offset share near 0.15 mV} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MS2 l=16u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=p24 lab=f2}
C {lab_pin.sym} 380 200 0 0 {name=p25 lab=yb}
C {lab_pin.sym} 420 170 0 0 {name=p26 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=p27 lab=vdd}
T {folding source, matched to MS1} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=p28 lab=d1}
C {lab_pin.sym} 780 200 0 0 {name=p29 lab=yb}
C {lab_pin.sym} 820 170 0 0 {name=p30 lab=f1}
C {lab_pin.sym} 820 200 0 0 {name=p31 lab=vdd}
T {PMOS cascode 10u/1u in weak inversion, gate on YB} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MC2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=p32 lab=gp}
C {lab_pin.sym} 1180 200 0 0 {name=p33 lab=yb}
C {lab_pin.sym} 1220 170 0 0 {name=p34 lab=f2}
C {lab_pin.sym} 1220 200 0 0 {name=p35 lab=vdd}
T {PMOS cascode, 1.25 uA like MCR so F2 copies YR} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MSR l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=p36 lab=yr}
C {lab_pin.sym} 1580 200 0 0 {name=p37 lab=yb}
C {lab_pin.sym} 1620 170 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=p39 lab=vdd}
T {MS master 8u/16u: half of MS1 at I/4} 1640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MCR l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=p40 lab=yb}
C {lab_pin.sym} 1980 200 0 0 {name=p41 lab=yb}
C {lab_pin.sym} 2020 170 0 0 {name=p42 lab=yr}
C {lab_pin.sym} 2020 200 0 0 {name=p43 lab=vdd}
T {diode on MSR, same size and current as MC1, puts YB one cascode VSG below YR} 2040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MYS1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p44 lab=yb}
C {lab_pin.sym} -20 400 0 0 {name=p45 lab=nbias}
C {lab_pin.sym} 20 430 0 0 {name=p46 lab=yk1}
C {lab_pin.sym} 20 400 0 0 {name=p47 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from YB} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MYS2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=p48 lab=yk1}
C {lab_pin.sym} 380 400 0 0 {name=p49 lab=nbias}
C {lab_pin.sym} 420 430 0 0 {name=p50 lab=yk2}
C {lab_pin.sym} 420 400 0 0 {name=p51 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from YB} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MYS3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=p52 lab=yk2}
C {lab_pin.sym} 780 400 0 0 {name=p53 lab=nbias}
C {lab_pin.sym} 820 430 0 0 {name=p54 lab=yk3}
C {lab_pin.sym} 820 400 0 0 {name=p55 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from YB} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MYS4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=p56 lab=yk3}
C {lab_pin.sym} 1180 400 0 0 {name=p57 lab=nbias}
C {lab_pin.sym} 1220 430 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=p59 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from YB} 1240 390 0 0 0.2 0.2 {}
T {NMOS mirror, self-cascoded from D1} 0 480 0 0 0.3 0.3 {}
T {MB1 and MB2 sit just below saturation. Their VDS match, so the mirror ratio holds.} 0 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB1 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p60 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=p61 lab=d1}
C {lab_pin.sym} 20 630 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=p63 lab=vss}
T {mirror 4u/16u in strong inversion: 64 um2 keeps its offset share near 0.3 mV. A larger mirror slows D1 and costs PB loop phase.} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MB2 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=p64 lab=s2}
C {lab_pin.sym} 380 600 0 0 {name=p65 lab=d1}
C {lab_pin.sym} 420 630 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=p67 lab=vss}
T {mirror output, VDS held equal to MB1 by MN1 and MN2} 440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=p68 lab=d1}
C {lab_pin.sym} 780 600 0 0 {name=p69 lab=d1}
C {lab_pin.sym} 820 630 0 0 {name=p70 lab=s1}
C {lab_pin.sym} 820 600 0 0 {name=p71 lab=vss}
T {NMOS cascode 10u/1u in weak inversion, gate on D1 sets MB VDS near 0.25 V} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p72 lab=gn}
C {lab_pin.sym} 1180 600 0 0 {name=p73 lab=d1}
C {lab_pin.sym} 1220 630 0 0 {name=p74 lab=s2}
C {lab_pin.sym} 1220 600 0 0 {name=p75 lab=vss}
T {NMOS cascode, GN side} 1240 590 0 0 0.2 0.2 {}
T {Class-AB control and output stage} 0 680 0 0 0.3 0.3 {}
T {All Miller current returns to GP, which rests on vdd. GN carries no Miller cap because it rests on vss and would drag the output off vdd.} 0 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MFN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p76 lab=gp}
C {lab_pin.sym} -20 800 0 0 {name=p77 lab=abn}
C {lab_pin.sym} 20 830 0 0 {name=p78 lab=gn}
C {lab_pin.sym} 20 800 0 0 {name=p79 lab=vss}
T {floating NMOS 2u/2u, half of MAN: about 0.65 uA} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MFP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=p80 lab=gn}
C {lab_pin.sym} 380 800 0 0 {name=p81 lab=abp}
C {lab_pin.sym} 420 770 0 0 {name=p82 lab=gp}
C {lab_pin.sym} 420 800 0 0 {name=p83 lab=vdd}
T {floating PMOS 4u/2u, half of MAP: about 0.65 uA} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MOP l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=p84 lab=out}
C {lab_pin.sym} 780 800 0 0 {name=p85 lab=gp}
C {lab_pin.sym} 820 770 0 0 {name=p86 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=p87 lab=vdd}
T {output PMOS 40u/1u, 4x MRP: 5 uA in weak inversion for 80 uS, gate on GP sets the output from vdd} 840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MON l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=p88 lab=out}
C {lab_pin.sym} 1180 800 0 0 {name=p89 lab=gn}
C {lab_pin.sym} 1220 830 0 0 {name=p90 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=p91 lab=vss}
T {output NMOS 16u/2u, 4x MRN: 5 uA quiescent, gate held from vss through the floating pair} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RZ w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=p92 lab=out}
C {lab_pin.sym} 1600 830 0 0 {name=p93 lab=cz}
T {42u, about 21 kohm: zero near 2.2 MHz, lifts the phase of the PB loop} 1640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CC model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=p94 lab=cz}
C {lab_pin.sym} 2000 830 0 0 {name=p95 lab=gp}
T {3.4 pF to GP only, sets UGF near 2 MHz with 28 uS input gm} 2040 790 0 0 0.2 0.2 {}
T {Class-AB bias stacks} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MRP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=p96 lab=rp}
C {lab_pin.sym} -20 1000 0 0 {name=p97 lab=rp}
C {lab_pin.sym} 20 970 0 0 {name=p98 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=p99 lab=vdd}
T {MOP replica 10u/1u at I/4} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MAP l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=p100 lab=abp}
C {lab_pin.sym} 380 1000 0 0 {name=p101 lab=abp}
C {lab_pin.sym} 420 970 0 0 {name=p102 lab=rp}
C {lab_pin.sym} 420 1000 0 0 {name=p103 lab=vdd}
T {MFP replica 8u/2u, sets ABP} 440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MPS1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=p104 lab=abp}
C {lab_pin.sym} 780 1000 0 0 {name=p105 lab=nbias}
C {lab_pin.sym} 820 1030 0 0 {name=p106 lab=pk1}
C {lab_pin.sym} 820 1000 0 0 {name=p107 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MPS2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=p108 lab=pk1}
C {lab_pin.sym} 1180 1000 0 0 {name=p109 lab=nbias}
C {lab_pin.sym} 1220 1030 0 0 {name=p110 lab=pk2}
C {lab_pin.sym} 1220 1000 0 0 {name=p111 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MPS3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=p112 lab=pk2}
C {lab_pin.sym} 1580 1000 0 0 {name=p113 lab=nbias}
C {lab_pin.sym} 1620 1030 0 0 {name=p114 lab=pk3}
C {lab_pin.sym} 1620 1000 0 0 {name=p115 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 1640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=MPS4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=p116 lab=pk3}
C {lab_pin.sym} 1980 1000 0 0 {name=p117 lab=nbias}
C {lab_pin.sym} 2020 1030 0 0 {name=p118 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=p119 lab=vss}
T {unit 2u/8u on nbias, four in series sink I/4 from the PMOS stack} 2040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MNS1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p120 lab=nk1}
C {lab_pin.sym} -20 1200 0 0 {name=p121 lab=pbias}
C {lab_pin.sym} 20 1170 0 0 {name=p122 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=p123 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MNS2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=p124 lab=nk2}
C {lab_pin.sym} 380 1200 0 0 {name=p125 lab=pbias}
C {lab_pin.sym} 420 1170 0 0 {name=p126 lab=nk1}
C {lab_pin.sym} 420 1200 0 0 {name=p127 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MNS3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=p128 lab=nk3}
C {lab_pin.sym} 780 1200 0 0 {name=p129 lab=pbias}
C {lab_pin.sym} 820 1170 0 0 {name=p130 lab=nk2}
C {lab_pin.sym} 820 1200 0 0 {name=p131 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MNS4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=p132 lab=abn}
C {lab_pin.sym} 1180 1200 0 0 {name=p133 lab=pbias}
C {lab_pin.sym} 1220 1170 0 0 {name=p134 lab=nk3}
C {lab_pin.sym} 1220 1200 0 0 {name=p135 lab=vdd}
T {unit 4u/4u on pbias, four in series source I/4 into the NMOS stack} 1240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MAN l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=p136 lab=abn}
C {lab_pin.sym} 1580 1200 0 0 {name=p137 lab=abn}
C {lab_pin.sym} 1620 1230 0 0 {name=p138 lab=rn}
C {lab_pin.sym} 1620 1200 0 0 {name=p139 lab=vss}
T {MFN replica 4u/2u, sets ABN} 1640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MRN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=p140 lab=rn}
C {lab_pin.sym} 1980 1200 0 0 {name=p141 lab=rn}
C {lab_pin.sym} 2020 1230 0 0 {name=p142 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=p143 lab=vss}
T {MON replica 4u/2u at I/4, also the gate of MT} 2040 1190 0 0 0.2 0.2 {}
