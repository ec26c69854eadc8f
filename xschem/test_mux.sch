v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 20 0 0 {name=p2 lab=a1}
C {iopin.sym} -400 40 0 0 {name=p3 lab=pb}
C {iopin.sym} -400 60 0 0 {name=p4 lab=b3}
C {iopin.sym} -400 80 0 0 {name=p5 lab=b2}
C {iopin.sym} -400 100 0 0 {name=p6 lab=atest}
C {iopin.sym} -400 120 0 0 {name=p7 lab=en0}
C {iopin.sym} -400 140 0 0 {name=p8 lab=en1}
C {iopin.sym} -400 160 0 0 {name=p9 lab=en2}
C {iopin.sym} -400 180 0 0 {name=p10 lab=en3}
C {iopin.sym} -400 200 0 0 {name=p11 lab=en4}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vss}
T {Ramp current reference, on while any enable is high} 0 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MREF l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=p14 lab=pr}
C {lab_pin.sym} -20 250 0 0 {name=p15 lab=pr}
C {lab_pin.sym} 20 220 0 0 {name=p16 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=p17 lab=vdd}
T {MREF: 4u/1u diode, about 6 uA} 45 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=RREF1 w=0.5u l=195u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 0 {name=p18 lab=pr}
C {lab_pin.sym} 500 280 0 0 {name=p19 lab=rr1}
T {RREF1: 100k, 400k in all} 545 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RREF2 w=0.5u l=195u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 0 {name=p20 lab=rr1}
C {lab_pin.sym} 1000 280 0 0 {name=p21 lab=rr2}
T {RREF2: 100k, 400k in all} 1045 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=RREF3 w=0.5u l=195u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=p22 lab=rr2}
C {lab_pin.sym} 1500 280 0 0 {name=p23 lab=rr3}
T {RREF3: 100k, 400k in all} 1545 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=RREF4 w=0.5u l=195u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 0 {name=p24 lab=rr3}
C {lab_pin.sym} 2000 280 0 0 {name=p25 lab=rre}
T {RREF4: 100k, 400k in all} 2045 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MREN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=p26 lab=rre}
C {lab_pin.sym} -20 500 0 0 {name=p27 lab=en0}
C {lab_pin.sym} 20 530 0 0 {name=p28 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=p29 lab=vss}
T {MREN0: enable} 45 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MREN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=p30 lab=rre}
C {lab_pin.sym} 480 500 0 0 {name=p31 lab=en1}
C {lab_pin.sym} 520 530 0 0 {name=p32 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=p33 lab=vss}
T {MREN1: enable} 545 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MREN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=p34 lab=rre}
C {lab_pin.sym} 980 500 0 0 {name=p35 lab=en2}
C {lab_pin.sym} 1020 530 0 0 {name=p36 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=p37 lab=vss}
T {MREN2: enable} 1045 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MREN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=p38 lab=rre}
C {lab_pin.sym} 1480 500 0 0 {name=p39 lab=en3}
C {lab_pin.sym} 1520 530 0 0 {name=p40 lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=p41 lab=vss}
T {MREN3: enable} 1545 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=MREN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=p42 lab=rre}
C {lab_pin.sym} 1980 500 0 0 {name=p43 lab=en4}
C {lab_pin.sym} 2020 530 0 0 {name=p44 lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=p45 lab=vss}
T {MREN4: enable} 2045 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=p46 lab=nr}
C {lab_pin.sym} -20 750 0 0 {name=p47 lab=pr}
C {lab_pin.sym} 20 720 0 0 {name=p48 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=p49 lab=vdd}
T {MNB: 1u/2u, 0.7 uA into NREF} 45 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 750 0 0 {name=NREF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=p50 lab=nr}
C {lab_pin.sym} 480 750 0 0 {name=p51 lab=nr}
C {lab_pin.sym} 520 780 0 0 {name=p52 lab=vss}
C {lab_pin.sym} 520 750 0 0 {name=p53 lab=vss}
T {NREF: diode for the PB ramp sink} 545 740 0 0 0.2 0.2 {}
T {VREF: pin discharged, then a slow follower that tracks a ramp on r0, with a PMOS whose gate falls in step} 0 880 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MIP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=p54 lab=enb0}
C {lab_pin.sym} -20 1250 0 0 {name=p55 lab=en0}
C {lab_pin.sym} 20 1220 0 0 {name=p56 lab=vdd}
C {lab_pin.sym} 20 1250 0 0 {name=p57 lab=vdd}
T {MIP0} 45 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1250 0 0 {name=MIN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=p58 lab=enb0}
C {lab_pin.sym} 480 1250 0 0 {name=p59 lab=en0}
C {lab_pin.sym} 520 1280 0 0 {name=p60 lab=vss}
C {lab_pin.sym} 520 1250 0 0 {name=p61 lab=vss}
T {MIN0} 545 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1250 0 0 {name=MD0 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1280 0 0 {name=p62 lab=md0}
C {lab_pin.sym} 980 1250 0 0 {name=p63 lab=pr}
C {lab_pin.sym} 1020 1220 0 0 {name=p64 lab=vdd}
C {lab_pin.sym} 1020 1250 0 0 {name=p65 lab=vdd}
T {MD0: 0.7 uA into CD0} 1045 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=MDE0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1280 0 0 {name=p66 lab=d0}
C {lab_pin.sym} 1480 1250 0 0 {name=p67 lab=enb0}
C {lab_pin.sym} 1520 1220 0 0 {name=p68 lab=md0}
C {lab_pin.sym} 1520 1250 0 0 {name=p69 lab=vdd}
T {MDE0: enable} 1545 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1250 0 0 {name=CD0 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 0 {name=p70 lab=d0}
C {lab_pin.sym} 2000 1280 0 0 {name=p71 lab=vss}
T {CD0: 0.66 pF, about 1 V/us, shortens the discharge to leave time for the ramp} 2045 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MDR0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=p72 lab=d0}
C {lab_pin.sym} -20 1500 0 0 {name=p73 lab=enb0}
C {lab_pin.sym} 20 1530 0 0 {name=p74 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=p75 lab=vss}
T {MDR0: reset} 45 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1500 0 0 {name=MDIP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=p76 lab=db0}
C {lab_pin.sym} 480 1500 0 0 {name=p77 lab=d0}
C {lab_pin.sym} 520 1470 0 0 {name=p78 lab=vdd}
C {lab_pin.sym} 520 1500 0 0 {name=p79 lab=vdd}
T {MDIP0} 545 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=MDIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=p80 lab=db0}
C {lab_pin.sym} 980 1500 0 0 {name=p81 lab=d0}
C {lab_pin.sym} 1020 1530 0 0 {name=p82 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=p83 lab=vss}
T {MDIN0} 1045 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=MDA0 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=p84 lab=atest}
C {lab_pin.sym} 1480 1500 0 0 {name=p85 lab=d0}
C {lab_pin.sym} 1520 1530 0 0 {name=p86 lab=dd0}
C {lab_pin.sym} 1520 1500 0 0 {name=p87 lab=vss}
T {MDA0: 20u, pin from 3.0 V to near 0 V before db0 falls at ss, -40 C} 1545 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MDB0 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=p88 lab=dd0}
C {lab_pin.sym} 1980 1500 0 0 {name=p89 lab=db0}
C {lab_pin.sym} 2020 1530 0 0 {name=p90 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=p91 lab=vss}
T {MDB0: as MDA0} 2045 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=MV0 l=3.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 0 {name=p92 lab=mv0}
C {lab_pin.sym} -20 1750 0 0 {name=p93 lab=pr}
C {lab_pin.sym} 20 1720 0 0 {name=p94 lab=vdd}
C {lab_pin.sym} 20 1750 0 0 {name=p95 lab=vdd}
T {MV0: 0.2 uA, replica bias and ramp current} 45 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1750 0 0 {name=MVE0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1780 0 0 {name=p96 lab=g0}
C {lab_pin.sym} 480 1750 0 0 {name=p97 lab=enb0}
C {lab_pin.sym} 520 1720 0 0 {name=p98 lab=mv0}
C {lab_pin.sym} 520 1750 0 0 {name=p99 lab=vdd}
T {MVE0: enable} 545 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1750 0 0 {name=MRD0 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 0 {name=p100 lab=g0}
C {lab_pin.sym} 980 1750 0 0 {name=p101 lab=g0}
C {lab_pin.sym} 1020 1780 0 0 {name=p102 lab=r0}
C {lab_pin.sym} 1020 1750 0 0 {name=p103 lab=vss}
T {MRD0: 20u replica, g0 one Vgs above r0, MSW0 starts near 0.4 uA} 1045 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1750 0 0 {name=CR0 model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=p104 lab=r0}
C {lab_pin.sym} 1500 1780 0 0 {name=p105 lab=vss}
T {CR0: 1.4 pF, r0 rises about 0.14 V/us, 7 uA into 50 pF} 1545 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1750 0 0 {name=MGR0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 0 {name=p106 lab=g0}
C {lab_pin.sym} 1980 1750 0 0 {name=p107 lab=enb0}
C {lab_pin.sym} 2020 1780 0 0 {name=p108 lab=vss}
C {lab_pin.sym} 2020 1750 0 0 {name=p109 lab=vss}
T {MGR0: fast reset} 2045 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MGH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=p110 lab=g0}
C {lab_pin.sym} -20 2000 0 0 {name=p111 lab=db0}
C {lab_pin.sym} 20 2030 0 0 {name=p112 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=p113 lab=vss}
T {MGH0: holds g0 low while the pin discharges} 45 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2000 0 0 {name=MRR0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=p114 lab=r0}
C {lab_pin.sym} 480 2000 0 0 {name=p115 lab=db0}
C {lab_pin.sym} 520 2030 0 0 {name=p116 lab=vss}
C {lab_pin.sym} 520 2000 0 0 {name=p117 lab=vss}
T {MRR0: ramp reset} 545 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2000 0 0 {name=MSW0 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=p118 lab=vref}
C {lab_pin.sym} 980 2000 0 0 {name=p119 lab=g0}
C {lab_pin.sym} 1020 2030 0 0 {name=p120 lab=atest}
C {lab_pin.sym} 1020 2000 0 0 {name=p121 lab=vss}
T {MSW0: 40u/0.5u, below 2k at 3.0 V, pin tracks r0} 1045 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2250 0 0 {name=MVX0 l=3.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=p370 lab=vdd}
C {lab_pin.sym} -20 2250 0 0 {name=p371 lab=pr}
C {lab_pin.sym} 20 2280 0 0 {name=p372 lab=nx0}
C {lab_pin.sym} 20 2250 0 0 {name=p373 lab=vdd}
T {MVX0: as MV0, 0.2 uA} 45 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2250 0 0 {name=MXD0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2220 0 0 {name=p374 lab=nx0}
C {lab_pin.sym} 480 2250 0 0 {name=p375 lab=db0}
C {lab_pin.sym} 520 2280 0 0 {name=p376 lab=vss}
C {lab_pin.sym} 520 2250 0 0 {name=p377 lab=vss}
T {MXD0: holds gc0 until the pin is discharged} 545 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2250 0 0 {name=MNX0 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2220 0 0 {name=p378 lab=nx0}
C {lab_pin.sym} 980 2250 0 0 {name=p379 lab=nx0}
C {lab_pin.sym} 1020 2280 0 0 {name=p380 lab=vss}
C {lab_pin.sym} 1020 2250 0 0 {name=p381 lab=vss}
T {MNX0: 1u/8u diode, long so that MRC0 copies it over the whole ramp} 1045 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2250 0 0 {name=MRC0 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2220 0 0 {name=p382 lab=gc0}
C {lab_pin.sym} 1480 2250 0 0 {name=p383 lab=nx0}
C {lab_pin.sym} 1520 2280 0 0 {name=p384 lab=vss}
C {lab_pin.sym} 1520 2250 0 0 {name=p385 lab=vss}
T {MRC0: as MNX0, gc0 falls as r0 rises} 1545 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2250 0 0 {name=CGC0 model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2220 0 0 {name=p386 lab=gc0}
C {lab_pin.sym} 2000 2280 0 0 {name=p387 lab=vdd}
T {CGC0: as CR0, 0.14 V/us} 2045 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MGRC0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=p388 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=p389 lab=en0}
C {lab_pin.sym} 20 2530 0 0 {name=p390 lab=gc0}
C {lab_pin.sym} 20 2500 0 0 {name=p391 lab=vdd}
T {MGRC0: fast reset to vdd} 45 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2500 0 0 {name=MSC0 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2470 0 0 {name=p392 lab=vref}
C {lab_pin.sym} 480 2500 0 0 {name=p393 lab=gc0}
C {lab_pin.sym} 520 2530 0 0 {name=p394 lab=atest}
C {lab_pin.sym} 520 2500 0 0 {name=p395 lab=vdd}
T {MSC0: 4u/0.5u, a tenth of MSW0, well on vdd, conducts once the pin has reached vref} 545 2490 0 0 0.2 0.2 {}
T {a1: pin discharged, then an NMOS follower at 20 nA / 1.5 pF, with a PMOS whose gate falls in step} 0 2630 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=p122 lab=enb1}
C {lab_pin.sym} -20 3000 0 0 {name=p123 lab=en1}
C {lab_pin.sym} 20 2970 0 0 {name=p124 lab=vdd}
C {lab_pin.sym} 20 3000 0 0 {name=p125 lab=vdd}
T {MIP1} 45 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3000 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=p126 lab=enb1}
C {lab_pin.sym} 480 3000 0 0 {name=p127 lab=en1}
C {lab_pin.sym} 520 3030 0 0 {name=p128 lab=vss}
C {lab_pin.sym} 520 3000 0 0 {name=p129 lab=vss}
T {MIN1} 545 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3000 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3030 0 0 {name=p130 lab=md1}
C {lab_pin.sym} 980 3000 0 0 {name=p131 lab=pr}
C {lab_pin.sym} 1020 2970 0 0 {name=p132 lab=vdd}
C {lab_pin.sym} 1020 3000 0 0 {name=p133 lab=vdd}
T {MD1: 0.7 uA into CD1} 1045 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3000 0 0 {name=MDE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 0 {name=p134 lab=d1}
C {lab_pin.sym} 1480 3000 0 0 {name=p135 lab=enb1}
C {lab_pin.sym} 1520 2970 0 0 {name=p136 lab=md1}
C {lab_pin.sym} 1520 3000 0 0 {name=p137 lab=vdd}
T {MDE1: enable} 1545 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3000 0 0 {name=CD1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 0 {name=p138 lab=d1}
C {lab_pin.sym} 2000 3030 0 0 {name=p139 lab=vss}
T {CD1: d rises about 0.7 V/us} 2045 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3250 0 0 {name=MDR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3220 0 0 {name=p140 lab=d1}
C {lab_pin.sym} -20 3250 0 0 {name=p141 lab=enb1}
C {lab_pin.sym} 20 3280 0 0 {name=p142 lab=vss}
C {lab_pin.sym} 20 3250 0 0 {name=p143 lab=vss}
T {MDR1: reset} 45 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3250 0 0 {name=MDIP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3280 0 0 {name=p144 lab=db1}
C {lab_pin.sym} 480 3250 0 0 {name=p145 lab=d1}
C {lab_pin.sym} 520 3220 0 0 {name=p146 lab=vdd}
C {lab_pin.sym} 520 3250 0 0 {name=p147 lab=vdd}
T {MDIP1} 545 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3250 0 0 {name=MDIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3220 0 0 {name=p148 lab=db1}
C {lab_pin.sym} 980 3250 0 0 {name=p149 lab=d1}
C {lab_pin.sym} 1020 3280 0 0 {name=p150 lab=vss}
C {lab_pin.sym} 1020 3250 0 0 {name=p151 lab=vss}
T {MDIN1} 1045 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3250 0 0 {name=MDA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3220 0 0 {name=p152 lab=atest}
C {lab_pin.sym} 1480 3250 0 0 {name=p153 lab=d1}
C {lab_pin.sym} 1520 3280 0 0 {name=p154 lab=dd1}
C {lab_pin.sym} 1520 3250 0 0 {name=p155 lab=vss}
T {MDA1: discharge while d1 is between Vth and the MDIP/MDIN trip} 1545 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3250 0 0 {name=MDB1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3220 0 0 {name=p156 lab=dd1}
C {lab_pin.sym} 1980 3250 0 0 {name=p157 lab=db1}
C {lab_pin.sym} 2020 3280 0 0 {name=p158 lab=vss}
C {lab_pin.sym} 2020 3250 0 0 {name=p159 lab=vss}
T {MDB1} 2045 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=MR1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 0 {name=p160 lab=mr1}
C {lab_pin.sym} -20 3500 0 0 {name=p161 lab=pr}
C {lab_pin.sym} 20 3470 0 0 {name=p162 lab=vdd}
C {lab_pin.sym} 20 3500 0 0 {name=p163 lab=vdd}
T {MR1: 1/400 of the reference} 45 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3500 0 0 {name=MRE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3530 0 0 {name=p164 lab=g1}
C {lab_pin.sym} 480 3500 0 0 {name=p165 lab=enb1}
C {lab_pin.sym} 520 3470 0 0 {name=p166 lab=mr1}
C {lab_pin.sym} 520 3500 0 0 {name=p167 lab=vdd}
T {MRE1: enable} 545 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3500 0 0 {name=CG1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3470 0 0 {name=p168 lab=g1}
C {lab_pin.sym} 1000 3530 0 0 {name=p169 lab=vss}
T {CG1: 1.5 pF, about 10 mV/us} 1045 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3500 0 0 {name=MGR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3470 0 0 {name=p170 lab=g1}
C {lab_pin.sym} 1480 3500 0 0 {name=p171 lab=enb1}
C {lab_pin.sym} 1520 3530 0 0 {name=p172 lab=vss}
C {lab_pin.sym} 1520 3500 0 0 {name=p173 lab=vss}
T {MGR1: fast reset} 1545 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3500 0 0 {name=MSW1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3470 0 0 {name=p174 lab=a1}
C {lab_pin.sym} 1980 3500 0 0 {name=p175 lab=g1}
C {lab_pin.sym} 2020 3530 0 0 {name=p176 lab=atest}
C {lab_pin.sym} 2020 3500 0 0 {name=p177 lab=vss}
T {MSW1: follower} 2045 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3750 0 0 {name=MRX1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3720 0 0 {name=p396 lab=vdd}
C {lab_pin.sym} -20 3750 0 0 {name=p397 lab=pr}
C {lab_pin.sym} 20 3780 0 0 {name=p398 lab=nx1}
C {lab_pin.sym} 20 3750 0 0 {name=p399 lab=vdd}
T {MRX1: as MR1} 45 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3750 0 0 {name=MXD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3720 0 0 {name=p400 lab=nx1}
C {lab_pin.sym} 480 3750 0 0 {name=p401 lab=enb1}
C {lab_pin.sym} 520 3780 0 0 {name=p402 lab=vss}
C {lab_pin.sym} 520 3750 0 0 {name=p403 lab=vss}
T {MXD1: holds gc1 while deselected} 545 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3750 0 0 {name=MNX1 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3720 0 0 {name=p404 lab=nx1}
C {lab_pin.sym} 980 3750 0 0 {name=p405 lab=nx1}
C {lab_pin.sym} 1020 3780 0 0 {name=p406 lab=vss}
C {lab_pin.sym} 1020 3750 0 0 {name=p407 lab=vss}
T {MNX1: 2u/20u diode, matched to MRC1} 1045 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3750 0 0 {name=MRC1 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3720 0 0 {name=p408 lab=gc1}
C {lab_pin.sym} 1480 3750 0 0 {name=p409 lab=nx1}
C {lab_pin.sym} 1520 3780 0 0 {name=p410 lab=vss}
C {lab_pin.sym} 1520 3750 0 0 {name=p411 lab=vss}
T {MRC1: as MNX1, gc1 falls as g1 rises} 1545 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3750 0 0 {name=CGC1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3720 0 0 {name=p412 lab=gc1}
C {lab_pin.sym} 2000 3780 0 0 {name=p413 lab=vdd}
T {CGC1: as CG1} 2045 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4000 0 0 {name=MGRC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=p414 lab=vdd}
C {lab_pin.sym} -20 4000 0 0 {name=p415 lab=en1}
C {lab_pin.sym} 20 4030 0 0 {name=p416 lab=gc1}
C {lab_pin.sym} 20 4000 0 0 {name=p417 lab=vdd}
T {MGRC1: fast reset to vdd} 45 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4000 0 0 {name=MSC1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=p418 lab=a1}
C {lab_pin.sym} 480 4000 0 0 {name=p419 lab=gc1}
C {lab_pin.sym} 520 4030 0 0 {name=p420 lab=atest}
C {lab_pin.sym} 520 4000 0 0 {name=p421 lab=vdd}
T {MSC1: 1u/0.5u, half of MSW1, well on vdd, conducts once the pin has reached a1} 545 3990 0 0 0.2 0.2 {}
T {b3: pin discharged, then an NMOS follower at 20 nA / 1.5 pF, with a PMOS whose gate falls in step} 0 4130 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4500 0 0 {name=MIP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=p178 lab=enb3}
C {lab_pin.sym} -20 4500 0 0 {name=p179 lab=en3}
C {lab_pin.sym} 20 4470 0 0 {name=p180 lab=vdd}
C {lab_pin.sym} 20 4500 0 0 {name=p181 lab=vdd}
T {MIP3} 45 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4500 0 0 {name=MIN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4470 0 0 {name=p182 lab=enb3}
C {lab_pin.sym} 480 4500 0 0 {name=p183 lab=en3}
C {lab_pin.sym} 520 4530 0 0 {name=p184 lab=vss}
C {lab_pin.sym} 520 4500 0 0 {name=p185 lab=vss}
T {MIN3} 545 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4500 0 0 {name=MD3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4530 0 0 {name=p186 lab=md3}
C {lab_pin.sym} 980 4500 0 0 {name=p187 lab=pr}
C {lab_pin.sym} 1020 4470 0 0 {name=p188 lab=vdd}
C {lab_pin.sym} 1020 4500 0 0 {name=p189 lab=vdd}
T {MD3: 0.7 uA into CD3} 1045 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4500 0 0 {name=MDE3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4530 0 0 {name=p190 lab=d3}
C {lab_pin.sym} 1480 4500 0 0 {name=p191 lab=enb3}
C {lab_pin.sym} 1520 4470 0 0 {name=p192 lab=md3}
C {lab_pin.sym} 1520 4500 0 0 {name=p193 lab=vdd}
T {MDE3: enable} 1545 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 4500 0 0 {name=CD3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 4470 0 0 {name=p194 lab=d3}
C {lab_pin.sym} 2000 4530 0 0 {name=p195 lab=vss}
T {CD3: d rises about 0.7 V/us} 2045 4490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4750 0 0 {name=MDR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4720 0 0 {name=p196 lab=d3}
C {lab_pin.sym} -20 4750 0 0 {name=p197 lab=enb3}
C {lab_pin.sym} 20 4780 0 0 {name=p198 lab=vss}
C {lab_pin.sym} 20 4750 0 0 {name=p199 lab=vss}
T {MDR3: reset} 45 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 4750 0 0 {name=MDIP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 4780 0 0 {name=p200 lab=db3}
C {lab_pin.sym} 480 4750 0 0 {name=p201 lab=d3}
C {lab_pin.sym} 520 4720 0 0 {name=p202 lab=vdd}
C {lab_pin.sym} 520 4750 0 0 {name=p203 lab=vdd}
T {MDIP3} 545 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4750 0 0 {name=MDIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4720 0 0 {name=p204 lab=db3}
C {lab_pin.sym} 980 4750 0 0 {name=p205 lab=d3}
C {lab_pin.sym} 1020 4780 0 0 {name=p206 lab=vss}
C {lab_pin.sym} 1020 4750 0 0 {name=p207 lab=vss}
T {MDIN3} 1045 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 4750 0 0 {name=MDA3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4720 0 0 {name=p208 lab=atest}
C {lab_pin.sym} 1480 4750 0 0 {name=p209 lab=d3}
C {lab_pin.sym} 1520 4780 0 0 {name=p210 lab=dd3}
C {lab_pin.sym} 1520 4750 0 0 {name=p211 lab=vss}
T {MDA3: discharge while d3 is between Vth and the MDIP/MDIN trip} 1545 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4750 0 0 {name=MDB3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4720 0 0 {name=p212 lab=dd3}
C {lab_pin.sym} 1980 4750 0 0 {name=p213 lab=db3}
C {lab_pin.sym} 2020 4780 0 0 {name=p214 lab=vss}
C {lab_pin.sym} 2020 4750 0 0 {name=p215 lab=vss}
T {MDB3} 2045 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5000 0 0 {name=MR3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5030 0 0 {name=p216 lab=mr3}
C {lab_pin.sym} -20 5000 0 0 {name=p217 lab=pr}
C {lab_pin.sym} 20 4970 0 0 {name=p218 lab=vdd}
C {lab_pin.sym} 20 5000 0 0 {name=p219 lab=vdd}
T {MR3: 1/400 of the reference} 45 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 5000 0 0 {name=MRE3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 5030 0 0 {name=p220 lab=g3}
C {lab_pin.sym} 480 5000 0 0 {name=p221 lab=enb3}
C {lab_pin.sym} 520 4970 0 0 {name=p222 lab=mr3}
C {lab_pin.sym} 520 5000 0 0 {name=p223 lab=vdd}
T {MRE3: enable} 545 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 5000 0 0 {name=CG3 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4970 0 0 {name=p224 lab=g3}
C {lab_pin.sym} 1000 5030 0 0 {name=p225 lab=vss}
T {CG3: 1.5 pF, about 10 mV/us} 1045 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5000 0 0 {name=MGR3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4970 0 0 {name=p226 lab=g3}
C {lab_pin.sym} 1480 5000 0 0 {name=p227 lab=enb3}
C {lab_pin.sym} 1520 5030 0 0 {name=p228 lab=vss}
C {lab_pin.sym} 1520 5000 0 0 {name=p229 lab=vss}
T {MGR3: fast reset} 1545 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 5000 0 0 {name=MSW3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4970 0 0 {name=p230 lab=b3r}
C {lab_pin.sym} 1980 5000 0 0 {name=p231 lab=g3}
C {lab_pin.sym} 2020 5030 0 0 {name=p232 lab=atest}
C {lab_pin.sym} 2020 5000 0 0 {name=p233 lab=vss}
T {MSW3: follower} 2045 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5250 0 0 {name=MRX3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5220 0 0 {name=p422 lab=vdd}
C {lab_pin.sym} -20 5250 0 0 {name=p423 lab=pr}
C {lab_pin.sym} 20 5280 0 0 {name=p424 lab=nx3}
C {lab_pin.sym} 20 5250 0 0 {name=p425 lab=vdd}
T {MRX3: as MR3} 45 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 5250 0 0 {name=MXD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5220 0 0 {name=p426 lab=nx3}
C {lab_pin.sym} 480 5250 0 0 {name=p427 lab=enb3}
C {lab_pin.sym} 520 5280 0 0 {name=p428 lab=vss}
C {lab_pin.sym} 520 5250 0 0 {name=p429 lab=vss}
T {MXD3: holds gc3 while deselected} 545 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 5250 0 0 {name=MNX3 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5220 0 0 {name=p430 lab=nx3}
C {lab_pin.sym} 980 5250 0 0 {name=p431 lab=nx3}
C {lab_pin.sym} 1020 5280 0 0 {name=p432 lab=vss}
C {lab_pin.sym} 1020 5250 0 0 {name=p433 lab=vss}
T {MNX3: 2u/20u diode, matched to MRC3} 1045 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 5250 0 0 {name=MRC3 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5220 0 0 {name=p434 lab=gc3}
C {lab_pin.sym} 1480 5250 0 0 {name=p435 lab=nx3}
C {lab_pin.sym} 1520 5280 0 0 {name=p436 lab=vss}
C {lab_pin.sym} 1520 5250 0 0 {name=p437 lab=vss}
T {MRC3: as MNX3, gc3 falls as g3 rises} 1545 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 5250 0 0 {name=CGC3 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 5220 0 0 {name=p438 lab=gc3}
C {lab_pin.sym} 2000 5280 0 0 {name=p439 lab=vdd}
T {CGC3: as CG3} 2045 5240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5500 0 0 {name=MGRC3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5470 0 0 {name=p440 lab=vdd}
C {lab_pin.sym} -20 5500 0 0 {name=p441 lab=en3}
C {lab_pin.sym} 20 5530 0 0 {name=p442 lab=gc3}
C {lab_pin.sym} 20 5500 0 0 {name=p443 lab=vdd}
T {MGRC3: fast reset to vdd} 45 5490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 5500 0 0 {name=MSC3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 5470 0 0 {name=p444 lab=b3r}
C {lab_pin.sym} 480 5500 0 0 {name=p445 lab=gc3}
C {lab_pin.sym} 520 5530 0 0 {name=p446 lab=atest}
C {lab_pin.sym} 520 5500 0 0 {name=p447 lab=vdd}
T {MSC3: 1u/0.5u, half of MSW3, well on vdd, conducts once the pin has reached b3} 545 5490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 5500 0 0 {name=RS3 w=0.5u l=92.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 5470 0 0 {name=p524 lab=b3}
C {lab_pin.sym} 1000 5530 0 0 {name=p525 lab=b3r}
T {RS3: 300k rhigh, keeps the pin's 50 pF off b3 at loop 1's crossover and adds about 10 fF to b3} 1045 5490 0 0 0.2 0.2 {}
T {b2: pin discharged, then an NMOS follower at 20 nA / 1.5 pF, with a PMOS whose gate falls in step} 0 5630 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6000 0 0 {name=MIP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6030 0 0 {name=p234 lab=enb4}
C {lab_pin.sym} -20 6000 0 0 {name=p235 lab=en4}
C {lab_pin.sym} 20 5970 0 0 {name=p236 lab=vdd}
C {lab_pin.sym} 20 6000 0 0 {name=p237 lab=vdd}
T {MIP4} 45 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 6000 0 0 {name=MIN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5970 0 0 {name=p238 lab=enb4}
C {lab_pin.sym} 480 6000 0 0 {name=p239 lab=en4}
C {lab_pin.sym} 520 6030 0 0 {name=p240 lab=vss}
C {lab_pin.sym} 520 6000 0 0 {name=p241 lab=vss}
T {MIN4} 545 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 6000 0 0 {name=MD4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 6030 0 0 {name=p242 lab=md4}
C {lab_pin.sym} 980 6000 0 0 {name=p243 lab=pr}
C {lab_pin.sym} 1020 5970 0 0 {name=p244 lab=vdd}
C {lab_pin.sym} 1020 6000 0 0 {name=p245 lab=vdd}
T {MD4: 0.7 uA into CD4} 1045 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 6000 0 0 {name=MDE4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 6030 0 0 {name=p246 lab=d4}
C {lab_pin.sym} 1480 6000 0 0 {name=p247 lab=enb4}
C {lab_pin.sym} 1520 5970 0 0 {name=p248 lab=md4}
C {lab_pin.sym} 1520 6000 0 0 {name=p249 lab=vdd}
T {MDE4: enable} 1545 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 6000 0 0 {name=CD4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 5970 0 0 {name=p250 lab=d4}
C {lab_pin.sym} 2000 6030 0 0 {name=p251 lab=vss}
T {CD4: d rises about 0.7 V/us} 2045 5990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6250 0 0 {name=MDR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6220 0 0 {name=p252 lab=d4}
C {lab_pin.sym} -20 6250 0 0 {name=p253 lab=enb4}
C {lab_pin.sym} 20 6280 0 0 {name=p254 lab=vss}
C {lab_pin.sym} 20 6250 0 0 {name=p255 lab=vss}
T {MDR4: reset} 45 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 6250 0 0 {name=MDIP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 6280 0 0 {name=p256 lab=db4}
C {lab_pin.sym} 480 6250 0 0 {name=p257 lab=d4}
C {lab_pin.sym} 520 6220 0 0 {name=p258 lab=vdd}
C {lab_pin.sym} 520 6250 0 0 {name=p259 lab=vdd}
T {MDIP4} 545 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 6250 0 0 {name=MDIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6220 0 0 {name=p260 lab=db4}
C {lab_pin.sym} 980 6250 0 0 {name=p261 lab=d4}
C {lab_pin.sym} 1020 6280 0 0 {name=p262 lab=vss}
C {lab_pin.sym} 1020 6250 0 0 {name=p263 lab=vss}
T {MDIN4} 1045 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 6250 0 0 {name=MDA4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6220 0 0 {name=p264 lab=atest}
C {lab_pin.sym} 1480 6250 0 0 {name=p265 lab=d4}
C {lab_pin.sym} 1520 6280 0 0 {name=p266 lab=dd4}
C {lab_pin.sym} 1520 6250 0 0 {name=p267 lab=vss}
T {MDA4: discharge while d4 is between Vth and the MDIP/MDIN trip} 1545 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 6250 0 0 {name=MDB4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6220 0 0 {name=p268 lab=dd4}
C {lab_pin.sym} 1980 6250 0 0 {name=p269 lab=db4}
C {lab_pin.sym} 2020 6280 0 0 {name=p270 lab=vss}
C {lab_pin.sym} 2020 6250 0 0 {name=p271 lab=vss}
T {MDB4} 2045 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6500 0 0 {name=MR4 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6530 0 0 {name=p272 lab=mr4}
C {lab_pin.sym} -20 6500 0 0 {name=p273 lab=pr}
C {lab_pin.sym} 20 6470 0 0 {name=p274 lab=vdd}
C {lab_pin.sym} 20 6500 0 0 {name=p275 lab=vdd}
T {MR4: 1/400 of the reference} 45 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 6500 0 0 {name=MRE4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 6530 0 0 {name=p276 lab=g4}
C {lab_pin.sym} 480 6500 0 0 {name=p277 lab=enb4}
C {lab_pin.sym} 520 6470 0 0 {name=p278 lab=mr4}
C {lab_pin.sym} 520 6500 0 0 {name=p279 lab=vdd}
T {MRE4: enable} 545 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 6500 0 0 {name=CG4 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 6470 0 0 {name=p280 lab=g4}
C {lab_pin.sym} 1000 6530 0 0 {name=p281 lab=vss}
T {CG4: 1.5 pF, about 10 mV/us} 1045 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 6500 0 0 {name=MGR4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6470 0 0 {name=p282 lab=g4}
C {lab_pin.sym} 1480 6500 0 0 {name=p283 lab=enb4}
C {lab_pin.sym} 1520 6530 0 0 {name=p284 lab=vss}
C {lab_pin.sym} 1520 6500 0 0 {name=p285 lab=vss}
T {MGR4: fast reset} 1545 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 6500 0 0 {name=MSW4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6470 0 0 {name=p286 lab=b2r}
C {lab_pin.sym} 1980 6500 0 0 {name=p287 lab=g4}
C {lab_pin.sym} 2020 6530 0 0 {name=p288 lab=atest}
C {lab_pin.sym} 2020 6500 0 0 {name=p289 lab=vss}
T {MSW4: follower} 2045 6490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6750 0 0 {name=MRX4 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6720 0 0 {name=p448 lab=vdd}
C {lab_pin.sym} -20 6750 0 0 {name=p449 lab=pr}
C {lab_pin.sym} 20 6780 0 0 {name=p450 lab=nx4}
C {lab_pin.sym} 20 6750 0 0 {name=p451 lab=vdd}
T {MRX4: as MR4} 45 6740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 6750 0 0 {name=MXD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 6720 0 0 {name=p452 lab=nx4}
C {lab_pin.sym} 480 6750 0 0 {name=p453 lab=enb4}
C {lab_pin.sym} 520 6780 0 0 {name=p454 lab=vss}
C {lab_pin.sym} 520 6750 0 0 {name=p455 lab=vss}
T {MXD4: holds gc4 while deselected} 545 6740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 6750 0 0 {name=MNX4 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6720 0 0 {name=p456 lab=nx4}
C {lab_pin.sym} 980 6750 0 0 {name=p457 lab=nx4}
C {lab_pin.sym} 1020 6780 0 0 {name=p458 lab=vss}
C {lab_pin.sym} 1020 6750 0 0 {name=p459 lab=vss}
T {MNX4: 2u/20u diode, matched to MRC4} 1045 6740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 6750 0 0 {name=MRC4 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6720 0 0 {name=p460 lab=gc4}
C {lab_pin.sym} 1480 6750 0 0 {name=p461 lab=nx4}
C {lab_pin.sym} 1520 6780 0 0 {name=p462 lab=vss}
C {lab_pin.sym} 1520 6750 0 0 {name=p463 lab=vss}
T {MRC4: as MNX4, gc4 falls as g4 rises} 1545 6740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 6750 0 0 {name=CGC4 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 6720 0 0 {name=p464 lab=gc4}
C {lab_pin.sym} 2000 6780 0 0 {name=p465 lab=vdd}
T {CGC4: as CG4} 2045 6740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7000 0 0 {name=MGRC4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6970 0 0 {name=p466 lab=vdd}
C {lab_pin.sym} -20 7000 0 0 {name=p467 lab=en4}
C {lab_pin.sym} 20 7030 0 0 {name=p468 lab=gc4}
C {lab_pin.sym} 20 7000 0 0 {name=p469 lab=vdd}
T {MGRC4: fast reset to vdd} 45 6990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 7000 0 0 {name=MSC4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 6970 0 0 {name=p470 lab=b2r}
C {lab_pin.sym} 480 7000 0 0 {name=p471 lab=gc4}
C {lab_pin.sym} 520 7030 0 0 {name=p472 lab=atest}
C {lab_pin.sym} 520 7000 0 0 {name=p473 lab=vdd}
T {MSC4: 1u/0.5u, half of MSW4, well on vdd, conducts once the pin has reached b2} 545 6990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 7000 0 0 {name=RS4 w=0.5u l=92.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 6970 0 0 {name=p526 lab=b2}
C {lab_pin.sym} 1000 7030 0 0 {name=p527 lab=b2r}
T {RS4: 300k rhigh, keeps the pin's 50 pF off b2 at loop 1's crossover and adds about 10 fF to b2} 1045 6990 0 0 0.2 0.2 {}
T {pb: pin held at vdd until a replica of MSW2 conducts, then a PMOS follower, with an NMOS whose gate rises in step; g2 is released in two steps} 0 7130 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7500 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7530 0 0 {name=p290 lab=enb2}
C {lab_pin.sym} -20 7500 0 0 {name=p291 lab=en2}
C {lab_pin.sym} 20 7470 0 0 {name=p292 lab=vdd}
C {lab_pin.sym} 20 7500 0 0 {name=p293 lab=vdd}
T {MIP2} 45 7490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 7500 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 7470 0 0 {name=p294 lab=enb2}
C {lab_pin.sym} 480 7500 0 0 {name=p295 lab=en2}
C {lab_pin.sym} 520 7530 0 0 {name=p296 lab=vss}
C {lab_pin.sym} 520 7500 0 0 {name=p297 lab=vss}
T {MIN2} 545 7490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 7500 0 0 {name=MD2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 7530 0 0 {name=p298 lab=md2}
C {lab_pin.sym} 980 7500 0 0 {name=p299 lab=pr}
C {lab_pin.sym} 1020 7470 0 0 {name=p300 lab=vdd}
C {lab_pin.sym} 1020 7500 0 0 {name=p301 lab=vdd}
T {MD2: 0.7 uA into CD2} 1045 7490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 7500 0 0 {name=MDE2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 7530 0 0 {name=p302 lab=d2}
C {lab_pin.sym} 1480 7500 0 0 {name=p303 lab=enb2}
C {lab_pin.sym} 1520 7470 0 0 {name=p304 lab=md2}
C {lab_pin.sym} 1520 7500 0 0 {name=p305 lab=vdd}
T {MDE2: enable} 1545 7490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 7500 0 0 {name=CD2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 7470 0 0 {name=p306 lab=d2}
C {lab_pin.sym} 2000 7530 0 0 {name=p307 lab=vss}
T {CD2: d rises about 0.7 V/us} 2045 7490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 7750 0 0 {name=MDR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7720 0 0 {name=p308 lab=d2}
C {lab_pin.sym} -20 7750 0 0 {name=p309 lab=enb2}
C {lab_pin.sym} 20 7780 0 0 {name=p310 lab=vss}
C {lab_pin.sym} 20 7750 0 0 {name=p311 lab=vss}
T {MDR2: reset} 45 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 7750 0 0 {name=MRP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 7780 0 0 {name=p312 lab=rp2}
C {lab_pin.sym} 480 7750 0 0 {name=p313 lab=g2}
C {lab_pin.sym} 520 7720 0 0 {name=p314 lab=vdd}
C {lab_pin.sym} 520 7750 0 0 {name=p315 lab=vdd}
T {MRP2: replica of MSW2 with its source at vdd} 545 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 7750 0 0 {name=MRS2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 7720 0 0 {name=p316 lab=rp2}
C {lab_pin.sym} 980 7750 0 0 {name=p317 lab=nr}
C {lab_pin.sym} 1020 7780 0 0 {name=p318 lab=vss}
C {lab_pin.sym} 1020 7750 0 0 {name=p319 lab=vss}
T {MRS2: 14 nA, replica trip current} 1045 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 7750 0 0 {name=MRR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 7720 0 0 {name=p320 lab=rp2}
C {lab_pin.sym} 1480 7750 0 0 {name=p321 lab=enb2}
C {lab_pin.sym} 1520 7780 0 0 {name=p322 lab=vss}
C {lab_pin.sym} 1520 7750 0 0 {name=p323 lab=vss}
T {MRR2: reset} 1545 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 7750 0 0 {name=MRIP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 7780 0 0 {name=p324 lab=rb2}
C {lab_pin.sym} 1980 7750 0 0 {name=p325 lab=rp2}
C {lab_pin.sym} 2020 7720 0 0 {name=p326 lab=vdd}
C {lab_pin.sym} 2020 7750 0 0 {name=p327 lab=vdd}
T {MRIP2} 2045 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 8000 0 0 {name=MRIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7970 0 0 {name=p328 lab=rb2}
C {lab_pin.sym} -20 8000 0 0 {name=p329 lab=rp2}
C {lab_pin.sym} 20 8030 0 0 {name=p330 lab=vss}
C {lab_pin.sym} 20 8000 0 0 {name=p331 lab=vss}
T {MRIN2} 45 7990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 8000 0 0 {name=MQA2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 8030 0 0 {name=p332 lab=pq2}
C {lab_pin.sym} 480 8000 0 0 {name=p333 lab=d2}
C {lab_pin.sym} 520 7970 0 0 {name=p334 lab=vdd}
C {lab_pin.sym} 520 8000 0 0 {name=p335 lab=vdd}
T {MQA2: 0.3u/4u, weak so MQN2 and MQM2 win} 545 7990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 8000 0 0 {name=MQB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 8030 0 0 {name=p336 lab=pq2}
C {lab_pin.sym} 980 8000 0 0 {name=p337 lab=rb2}
C {lab_pin.sym} 1020 7970 0 0 {name=p338 lab=vdd}
C {lab_pin.sym} 1020 8000 0 0 {name=p339 lab=vdd}
T {MQB2: ends the precharge} 1045 7990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 8000 0 0 {name=MQN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 7970 0 0 {name=p340 lab=pq2}
C {lab_pin.sym} 1480 8000 0 0 {name=p341 lab=d2}
C {lab_pin.sym} 1520 8030 0 0 {name=p342 lab=qm2}
C {lab_pin.sym} 1520 8000 0 0 {name=p343 lab=vss}
T {MQN2} 1545 7990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 8000 0 0 {name=MQM2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 7970 0 0 {name=p344 lab=qm2}
C {lab_pin.sym} 1980 8000 0 0 {name=p345 lab=rb2}
C {lab_pin.sym} 2020 8030 0 0 {name=p346 lab=qe2}
C {lab_pin.sym} 2020 8000 0 0 {name=p347 lab=vss}
T {MQM2} 2045 7990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 8250 0 0 {name=MPC2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8280 0 0 {name=p348 lab=atest}
C {lab_pin.sym} -20 8250 0 0 {name=p349 lab=pq2}
C {lab_pin.sym} 20 8220 0 0 {name=p350 lab=vdd}
C {lab_pin.sym} 20 8250 0 0 {name=p351 lab=vdd}
T {MPC2: holds the pin at vdd} 45 8240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 8250 0 0 {name=MR2 l=25u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 8220 0 0 {name=p352 lab=g2}
C {lab_pin.sym} 480 8250 0 0 {name=p353 lab=nr}
C {lab_pin.sym} 520 8280 0 0 {name=p354 lab=mrn2}
C {lab_pin.sym} 520 8250 0 0 {name=p355 lab=vss}
T {MR2: 1/25 of NREF, about 28 nA} 545 8240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 8250 0 0 {name=MRE2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 8220 0 0 {name=p356 lab=mrn2}
C {lab_pin.sym} 980 8250 0 0 {name=p357 lab=en2}
C {lab_pin.sym} 1020 8280 0 0 {name=p358 lab=vss}
C {lab_pin.sym} 1020 8250 0 0 {name=p359 lab=vss}
T {MRE2: enable} 1045 8240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 8250 0 0 {name=CG2 model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 8220 0 0 {name=p360 lab=g2}
C {lab_pin.sym} 1500 8280 0 0 {name=p361 lab=vdd}
T {CG2: 31u, with MGL2's channel about 18 mV/us, faster than the 10M droop} 1545 8240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 8500 0 0 {name=MSW2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8530 0 0 {name=p366 lab=pb}
C {lab_pin.sym} -20 8500 0 0 {name=p367 lab=g2}
C {lab_pin.sym} 20 8470 0 0 {name=p368 lab=atest}
C {lab_pin.sym} 20 8500 0 0 {name=p369 lab=vdd}
T {MSW2: follower} 45 8490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 8750 0 0 {name=MRX2 l=25u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8720 0 0 {name=p474 lab=px2}
C {lab_pin.sym} -20 8750 0 0 {name=p475 lab=nr}
C {lab_pin.sym} 20 8780 0 0 {name=p476 lab=vss}
C {lab_pin.sym} 20 8750 0 0 {name=p477 lab=vss}
T {MRX2: as MR2} 45 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 8750 0 0 {name=MXD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 8720 0 0 {name=p478 lab=vdd}
C {lab_pin.sym} 480 8750 0 0 {name=p479 lab=en2}
C {lab_pin.sym} 520 8780 0 0 {name=p480 lab=px2}
C {lab_pin.sym} 520 8750 0 0 {name=p481 lab=vdd}
T {MXD2: holds gc2 while deselected} 545 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 8750 0 0 {name=MPX2 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 8720 0 0 {name=p482 lab=vdd}
C {lab_pin.sym} 980 8750 0 0 {name=p483 lab=px2}
C {lab_pin.sym} 1020 8780 0 0 {name=p484 lab=px2}
C {lab_pin.sym} 1020 8750 0 0 {name=p485 lab=vdd}
T {MPX2: 2u/20u diode, matched to MRC2} 1045 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 8750 0 0 {name=MRC2 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 8720 0 0 {name=p486 lab=vdd}
C {lab_pin.sym} 1480 8750 0 0 {name=p487 lab=px2}
C {lab_pin.sym} 1520 8780 0 0 {name=p488 lab=gc2}
C {lab_pin.sym} 1520 8750 0 0 {name=p489 lab=vdd}
T {MRC2: as MPX2, gc2 rises as g2 falls} 1545 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 8750 0 0 {name=CGC2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 8720 0 0 {name=p490 lab=gc2}
C {lab_pin.sym} 2000 8780 0 0 {name=p491 lab=vss}
T {CGC2: 1.5 pF, as CG2 with MGL2} 2045 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 9000 0 0 {name=MGRC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8970 0 0 {name=p492 lab=gc2}
C {lab_pin.sym} -20 9000 0 0 {name=p493 lab=enb2}
C {lab_pin.sym} 20 9030 0 0 {name=p494 lab=vss}
C {lab_pin.sym} 20 9000 0 0 {name=p495 lab=vss}
T {MGRC2: fast reset} 45 8990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 9000 0 0 {name=MSC2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 8970 0 0 {name=p496 lab=pb}
C {lab_pin.sym} 480 9000 0 0 {name=p497 lab=gc2}
C {lab_pin.sym} 520 9030 0 0 {name=p498 lab=atest}
C {lab_pin.sym} 520 9000 0 0 {name=p499 lab=vss}
T {MSC2: 1u/0.5u, half of MSW2, body on vss, conducts once the pin has reached pb} 545 8990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 9000 0 0 {name=MGF2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 8970 0 0 {name=p500 lab=gl2}
C {lab_pin.sym} 980 9000 0 0 {name=p501 lab=gl2}
C {lab_pin.sym} 1020 9030 0 0 {name=p502 lab=g2}
C {lab_pin.sym} 1020 9000 0 0 {name=p503 lab=vss}
T {MGF2: lifts g2 to one Vgs below vdd, above pb, within 0.1 us, so MSW2 is open before another path pulls the pin down} 1045 8990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 9000 0 0 {name=MGE2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 8970 0 0 {name=p504 lab=vdd}
C {lab_pin.sym} 1480 9000 0 0 {name=p505 lab=en2}
C {lab_pin.sym} 1520 9030 0 0 {name=p506 lab=gl2}
C {lab_pin.sym} 1520 9000 0 0 {name=p507 lab=vdd}
T {MGE2: 2u, on as soon as en2 starts to fall} 1545 8990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 9000 0 0 {name=MGL2 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 8970 0 0 {name=p508 lab=gl2}
C {lab_pin.sym} 1980 9000 0 0 {name=p509 lab=vss}
C {lab_pin.sym} 2020 9030 0 0 {name=p510 lab=g2}
C {lab_pin.sym} 2020 9000 0 0 {name=p511 lab=vdd}
T {MGL2: 0.3u/60u, 0.5 uA, then lifts g2 about 0.2 V/us, so the pb current fades before the pin is pulled down} 2045 8990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 9250 0 0 {name=MQE2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 9220 0 0 {name=p512 lab=qe2}
C {lab_pin.sym} -20 9250 0 0 {name=p513 lab=enq2}
C {lab_pin.sym} 20 9280 0 0 {name=p514 lab=vss}
C {lab_pin.sym} 20 9250 0 0 {name=p515 lab=vss}
T {MQE2: cuts MQN2 and MQM2 one stage before rb2 rises on release, so MPC2 does not pulse the pin} 45 9240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 9250 0 0 {name=MQIP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 9220 0 0 {name=p516 lab=vdd}
C {lab_pin.sym} 480 9250 0 0 {name=p517 lab=enb2}
C {lab_pin.sym} 520 9280 0 0 {name=p518 lab=enq2}
C {lab_pin.sym} 520 9250 0 0 {name=p519 lab=vdd}
T {MQIP2: minimum inverter for enq2} 545 9240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 9250 0 0 {name=MQIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 9220 0 0 {name=p520 lab=enq2}
C {lab_pin.sym} 980 9250 0 0 {name=p521 lab=enb2}
C {lab_pin.sym} 1020 9280 0 0 {name=p522 lab=vss}
C {lab_pin.sym} 1020 9250 0 0 {name=p523 lab=vss}
T {MQIN2: as MQIP2} 1045 9240 0 0 0.2 0.2 {}
