v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pb}
C {iopin.sym} -400 -20 0 0 {name=p100 lab=pc}
C {iopin.sym} -400 20 0 0 {name=p2 lab=a2}
C {iopin.sym} -400 40 0 0 {name=p3 lab=b3}
C {iopin.sym} -400 60 0 0 {name=p4 lab=y}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 100 0 0 {name=p6 lab=m1g}
C {iopin.sym} -400 120 0 0 {name=p7 lab=pbias}
C {iopin.sym} -400 140 0 0 {name=p8 lab=nbias}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vss}
T {PMOS mirror from PB, cascoded from PC} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=ma}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=pb}
C {lab_pin.sym} 20 -30 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p14 lab=vdd}
T {MA: 2 units of 4u/4u, 2I into stack A and Q5} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MAC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=p15 lab=a2}
C {lab_pin.sym} 280 0 0 0 {name=p16 lab=pc}
C {lab_pin.sym} 320 -30 0 0 {name=p17 lab=ma}
C {lab_pin.sym} 320 0 0 0 {name=p18 lab=vdd}
T {cascode, 4u/1u a unit} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=p19 lab=mb}
C {lab_pin.sym} 580 0 0 0 {name=p20 lab=pb}
C {lab_pin.sym} 620 -30 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=p22 lab=vdd}
T {MB: 1 unit, I into R1} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MBC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=p23 lab=b3}
C {lab_pin.sym} 880 0 0 0 {name=p24 lab=pc}
C {lab_pin.sym} 920 -30 0 0 {name=p25 lab=mb}
C {lab_pin.sym} 920 0 0 0 {name=p26 lab=vdd}
T {cascode} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MR l=4u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=p27 lab=mr}
C {lab_pin.sym} 1180 0 0 0 {name=p28 lab=pb}
C {lab_pin.sym} 1220 -30 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=p30 lab=vdd}
T {MR: 7 units, 7I into vref so M1 keeps about 5I} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MRC l=1u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=p31 lab=vref}
C {lab_pin.sym} 1480 0 0 0 {name=p32 lab=pc}
C {lab_pin.sym} 1520 -30 0 0 {name=p33 lab=mr}
C {lab_pin.sym} 1520 0 0 0 {name=p34 lab=vdd}
T {cascode} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MN l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=p35 lab=mn}
C {lab_pin.sym} 1780 0 0 0 {name=p36 lab=pb}
C {lab_pin.sym} 1820 -30 0 0 {name=p37 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=p38 lab=vdd}
T {MN: I into the sink diode NY} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MNC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=p39 lab=ny}
C {lab_pin.sym} 2080 0 0 0 {name=p40 lab=pc}
C {lab_pin.sym} 2120 -30 0 0 {name=p41 lab=mn}
C {lab_pin.sym} 2120 0 0 0 {name=p42 lab=vdd}
T {cascode} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MQ l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=p43 lab=mq}
C {lab_pin.sym} 2380 0 0 0 {name=p44 lab=pbias}
C {lab_pin.sym} 2420 -30 0 0 {name=p45 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=p46 lab=vdd}
T {MQ: I into the op-amp bias diode, gate on the filtered pbias} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MQC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p47 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=p48 lab=pc}
C {lab_pin.sym} 20 170 0 0 {name=p49 lab=mq}
C {lab_pin.sym} 20 200 0 0 {name=p50 lab=vdd}
T {cascode} 40 190 0 0 0.2 0.2 {}
T {NMOS sinks} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=NY l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=p51 lab=ny}
C {lab_pin.sym} -20 450 0 0 {name=p52 lab=ny}
C {lab_pin.sym} 20 480 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=p54 lab=vss}
T {NY: diode 64u/8u, low overdrive so that MY stays saturated at y} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 450 0 0 {name=MY l=8u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=p55 lab=y}
C {lab_pin.sym} 280 450 0 0 {name=p56 lab=nyf}
C {lab_pin.sym} 320 480 0 0 {name=p57 lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=p58 lab=vss}
T {MY: 2I at y, 128u/8u so that vdsat is 0.18 V where y falls to 0.31 V (hot corners). Its VDS is y (0.31 to 0.58 V), below NY's VGS, so it sinks about 1 % less; the trim takes the error out. Its gate comes from NY through RNYF, so PB's path through y to a2 leaves loop 1 above 16 kHz} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=NB l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=p59 lab=nbias}
C {lab_pin.sym} 580 450 0 0 {name=p60 lab=nbias}
C {lab_pin.sym} 620 480 0 0 {name=p61 lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=p62 lab=vss}
T {NB: op-amp bias diode, 2u/8u unit} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=MPS l=8u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=p63 lab=pc}
C {lab_pin.sym} 880 450 0 0 {name=p64 lab=ny}
C {lab_pin.sym} 920 480 0 0 {name=p65 lab=vss}
C {lab_pin.sym} 920 450 0 0 {name=p66 lab=vss}
T {MPS: I through the PC diode} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 450 0 0 {name=MPD l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 480 0 0 {name=p67 lab=pc}
C {lab_pin.sym} 1180 450 0 0 {name=p68 lab=pc}
C {lab_pin.sym} 1220 420 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 1220 450 0 0 {name=p70 lab=vdd}
T {MPD: 2u/8u diode puts PC 1.1 to 1.8 V below vdd (1u gave 2.7 V at ff and 85 C, leaving MPS in triode at 3.0 V); MA to MQ keep 0.2 V above vdsat} 1240 440 0 0 0.2 0.2 {}
T {Follower and decoupling} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=M1 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=p71 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=p72 lab=m1g}
C {lab_pin.sym} 20 670 0 0 {name=p73 lab=vref}
C {lab_pin.sym} 20 700 0 0 {name=p74 lab=vref}
T {M1: follower 60u/1u, own well on vref, about 5I; wide for gm with the test pin on vref} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=CREF model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=p75 lab=vref}
C {lab_pin.sym} 300 730 0 0 {name=p76 lab=vss}
T {5 pF on vref: follower pole} 340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CPB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=p77 lab=pb}
C {lab_pin.sym} 600 730 0 0 {name=p78 lab=vdd}
T {2 pF: PB follows vdd} 640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=CPC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=p79 lab=pc}
C {lab_pin.sym} 900 730 0 0 {name=p80 lab=vdd}
T {1 pF: PC follows vdd} 940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CG1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=p81 lab=m1g}
C {lab_pin.sym} 1200 730 0 0 {name=p82 lab=vss}
T {1 pF: M1 gate held to vss} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 700 0 0 {name=RPB w=0.5u l=620u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 670 0 0 {name=p83 lab=pb}
C {lab_pin.sym} 1500 730 0 0 {name=p84 lab=pbias}
T {2 Mohm rhigh: the op-amps' bias follows PB only below 16 kHz, far under loop 1's crossover} 1540 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=CPBIAS model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=p85 lab=pbias}
C {lab_pin.sym} 1800 730 0 0 {name=p86 lab=vdd}
T {5 pF: filter} 1840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 700 0 0 {name=RNYF w=0.5u l=155u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 670 0 0 {name=p87 lab=ny}
C {lab_pin.sym} 2100 730 0 0 {name=p88 lab=nyf}
T {500k rhigh: MY's gate filter} 2140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 700 0 0 {name=CNYF model=cap_cmim w=116u l=116u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=p89 lab=nyf}
C {lab_pin.sym} 2400 730 0 0 {name=p90 lab=vss}
T {20 pF: MY's gate held to vss above 16 kHz} 2440 690 0 0 0.2 0.2 {}
