v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen_arrays.py, edit the script and not this file} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=b3}
C {iopin.sym} -400 20 0 0 {name=p2 lab=b2}
C {iopin.sym} -400 40 0 0 {name=p3 lab=e5}
C {iopin.sym} -400 60 0 0 {name=p4 lab=y}
C {iopin.sym} -400 80 0 0 {name=p5 lab=x}
C {iopin.sym} -400 100 0 0 {name=p6 lab=r4}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
T {R1: 4 units in series, one unit size so every ratio tracks} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1_0 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p8 lab=b3}
C {lab_pin.sym} 0 30 0 0 {name=p9 lab=r1_1}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R1_1 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=p10 lab=r1_1}
C {lab_pin.sym} 120 30 0 0 {name=p11 lab=r1_2}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R1_2 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=p12 lab=r1_2}
C {lab_pin.sym} 240 30 0 0 {name=p13 lab=r1_3}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R1_3 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=p14 lab=r1_3}
C {lab_pin.sym} 360 30 0 0 {name=p15 lab=b2}
T {R2: 4 units in series, one unit size so every ratio tracks} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2_0 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=p16 lab=e5}
C {lab_pin.sym} 0 250 0 0 {name=p17 lab=r2_1}
C {sg13g2_pr/rppd.sym} 120 220 0 0 {name=R2_1 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 190 0 0 {name=p18 lab=r2_1}
C {lab_pin.sym} 120 250 0 0 {name=p19 lab=r2_2}
C {sg13g2_pr/rppd.sym} 240 220 0 0 {name=R2_2 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 190 0 0 {name=p20 lab=r2_2}
C {lab_pin.sym} 240 250 0 0 {name=p21 lab=r2_3}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=R2_3 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 190 0 0 {name=p22 lab=r2_3}
C {lab_pin.sym} 360 250 0 0 {name=p23 lab=y}
T {R3: 8 units in series, one unit size so every ratio tracks} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R3_0 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=p24 lab=x}
C {lab_pin.sym} 0 470 0 0 {name=p25 lab=r3_1}
C {sg13g2_pr/rppd.sym} 120 440 0 0 {name=R3_1 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 410 0 0 {name=p26 lab=r3_1}
C {lab_pin.sym} 120 470 0 0 {name=p27 lab=r3_2}
C {sg13g2_pr/rppd.sym} 240 440 0 0 {name=R3_2 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 410 0 0 {name=p28 lab=r3_2}
C {lab_pin.sym} 240 470 0 0 {name=p29 lab=r3_3}
C {sg13g2_pr/rppd.sym} 360 440 0 0 {name=R3_3 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 410 0 0 {name=p30 lab=r3_3}
C {lab_pin.sym} 360 470 0 0 {name=p31 lab=r3_4}
C {sg13g2_pr/rppd.sym} 480 440 0 0 {name=R3_4 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 410 0 0 {name=p32 lab=r3_4}
C {lab_pin.sym} 480 470 0 0 {name=p33 lab=r3_5}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=R3_5 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 410 0 0 {name=p34 lab=r3_5}
C {lab_pin.sym} 600 470 0 0 {name=p35 lab=r3_6}
C {sg13g2_pr/rppd.sym} 720 440 0 0 {name=R3_6 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 410 0 0 {name=p36 lab=r3_6}
C {lab_pin.sym} 720 470 0 0 {name=p37 lab=r3_7}
C {sg13g2_pr/rppd.sym} 840 440 0 0 {name=R3_7 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 410 0 0 {name=p38 lab=r3_7}
C {lab_pin.sym} 840 470 0 0 {name=p39 lab=y}
T {R4: 14 units in series and 1 half unit(s) of two in parallel, one unit size so every ratio tracks} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R4_0 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=p40 lab=r4}
C {lab_pin.sym} 0 690 0 0 {name=p41 lab=r4_1}
C {sg13g2_pr/rppd.sym} 120 660 0 0 {name=R4_1 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 630 0 0 {name=p42 lab=r4_1}
C {lab_pin.sym} 120 690 0 0 {name=p43 lab=r4_2}
C {sg13g2_pr/rppd.sym} 240 660 0 0 {name=R4_2 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 630 0 0 {name=p44 lab=r4_2}
C {lab_pin.sym} 240 690 0 0 {name=p45 lab=r4_3}
C {sg13g2_pr/rppd.sym} 360 660 0 0 {name=R4_3 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 630 0 0 {name=p46 lab=r4_3}
C {lab_pin.sym} 360 690 0 0 {name=p47 lab=r4_4}
C {sg13g2_pr/rppd.sym} 480 660 0 0 {name=R4_4 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 630 0 0 {name=p48 lab=r4_4}
C {lab_pin.sym} 480 690 0 0 {name=p49 lab=r4_5}
C {sg13g2_pr/rppd.sym} 600 660 0 0 {name=R4_5 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 630 0 0 {name=p50 lab=r4_5}
C {lab_pin.sym} 600 690 0 0 {name=p51 lab=r4_6}
C {sg13g2_pr/rppd.sym} 720 660 0 0 {name=R4_6 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 630 0 0 {name=p52 lab=r4_6}
C {lab_pin.sym} 720 690 0 0 {name=p53 lab=r4_7}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=R4_7 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 630 0 0 {name=p54 lab=r4_7}
C {lab_pin.sym} 840 690 0 0 {name=p55 lab=r4_8}
C {sg13g2_pr/rppd.sym} 960 660 0 0 {name=R4_8 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 630 0 0 {name=p56 lab=r4_8}
C {lab_pin.sym} 960 690 0 0 {name=p57 lab=r4_9}
C {sg13g2_pr/rppd.sym} 1080 660 0 0 {name=R4_9 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 630 0 0 {name=p58 lab=r4_9}
C {lab_pin.sym} 1080 690 0 0 {name=p59 lab=r4_10}
C {sg13g2_pr/rppd.sym} 1200 660 0 0 {name=R4_10 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 630 0 0 {name=p60 lab=r4_10}
C {lab_pin.sym} 1200 690 0 0 {name=p61 lab=r4_11}
C {sg13g2_pr/rppd.sym} 1320 660 0 0 {name=R4_11 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 630 0 0 {name=p62 lab=r4_11}
C {lab_pin.sym} 1320 690 0 0 {name=p63 lab=r4_12}
C {sg13g2_pr/rppd.sym} 1440 660 0 0 {name=R4_12 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 630 0 0 {name=p64 lab=r4_12}
C {lab_pin.sym} 1440 690 0 0 {name=p65 lab=r4_13}
C {sg13g2_pr/rppd.sym} 1560 660 0 0 {name=R4_13 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 630 0 0 {name=p66 lab=r4_13}
C {lab_pin.sym} 1560 690 0 0 {name=p67 lab=r4_14}
C {sg13g2_pr/rppd.sym} 1680 660 0 0 {name=R4_14 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 630 0 0 {name=p68 lab=r4_14}
C {lab_pin.sym} 1680 690 0 0 {name=p69 lab=x}
C {sg13g2_pr/rppd.sym} 1800 660 0 0 {name=R4_15 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 630 0 0 {name=p70 lab=r4_14}
C {lab_pin.sym} 1800 690 0 0 {name=p71 lab=x}
T {R5: 92 units in series, one unit size so every ratio tracks} 0 790 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R5_0 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=p72 lab=x}
C {lab_pin.sym} 0 910 0 0 {name=p73 lab=r5_1}
C {sg13g2_pr/rppd.sym} 120 880 0 0 {name=R5_1 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 850 0 0 {name=p74 lab=r5_1}
C {lab_pin.sym} 120 910 0 0 {name=p75 lab=r5_2}
C {sg13g2_pr/rppd.sym} 240 880 0 0 {name=R5_2 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 850 0 0 {name=p76 lab=r5_2}
C {lab_pin.sym} 240 910 0 0 {name=p77 lab=r5_3}
C {sg13g2_pr/rppd.sym} 360 880 0 0 {name=R5_3 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 850 0 0 {name=p78 lab=r5_3}
C {lab_pin.sym} 360 910 0 0 {name=p79 lab=r5_4}
C {sg13g2_pr/rppd.sym} 480 880 0 0 {name=R5_4 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 850 0 0 {name=p80 lab=r5_4}
C {lab_pin.sym} 480 910 0 0 {name=p81 lab=r5_5}
C {sg13g2_pr/rppd.sym} 600 880 0 0 {name=R5_5 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 850 0 0 {name=p82 lab=r5_5}
C {lab_pin.sym} 600 910 0 0 {name=p83 lab=r5_6}
C {sg13g2_pr/rppd.sym} 720 880 0 0 {name=R5_6 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 850 0 0 {name=p84 lab=r5_6}
C {lab_pin.sym} 720 910 0 0 {name=p85 lab=r5_7}
C {sg13g2_pr/rppd.sym} 840 880 0 0 {name=R5_7 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 850 0 0 {name=p86 lab=r5_7}
C {lab_pin.sym} 840 910 0 0 {name=p87 lab=r5_8}
C {sg13g2_pr/rppd.sym} 960 880 0 0 {name=R5_8 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 850 0 0 {name=p88 lab=r5_8}
C {lab_pin.sym} 960 910 0 0 {name=p89 lab=r5_9}
C {sg13g2_pr/rppd.sym} 1080 880 0 0 {name=R5_9 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 850 0 0 {name=p90 lab=r5_9}
C {lab_pin.sym} 1080 910 0 0 {name=p91 lab=r5_10}
C {sg13g2_pr/rppd.sym} 1200 880 0 0 {name=R5_10 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 850 0 0 {name=p92 lab=r5_10}
C {lab_pin.sym} 1200 910 0 0 {name=p93 lab=r5_11}
C {sg13g2_pr/rppd.sym} 1320 880 0 0 {name=R5_11 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 850 0 0 {name=p94 lab=r5_11}
C {lab_pin.sym} 1320 910 0 0 {name=p95 lab=r5_12}
C {sg13g2_pr/rppd.sym} 1440 880 0 0 {name=R5_12 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 850 0 0 {name=p96 lab=r5_12}
C {lab_pin.sym} 1440 910 0 0 {name=p97 lab=r5_13}
C {sg13g2_pr/rppd.sym} 1560 880 0 0 {name=R5_13 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 850 0 0 {name=p98 lab=r5_13}
C {lab_pin.sym} 1560 910 0 0 {name=p99 lab=r5_14}
C {sg13g2_pr/rppd.sym} 1680 880 0 0 {name=R5_14 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 850 0 0 {name=p100 lab=r5_14}
C {lab_pin.sym} 1680 910 0 0 {name=p101 lab=r5_15}
C {sg13g2_pr/rppd.sym} 1800 880 0 0 {name=R5_15 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 850 0 0 {name=p102 lab=r5_15}
C {lab_pin.sym} 1800 910 0 0 {name=p103 lab=r5_16}
C {sg13g2_pr/rppd.sym} 1920 880 0 0 {name=R5_16 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 850 0 0 {name=p104 lab=r5_16}
C {lab_pin.sym} 1920 910 0 0 {name=p105 lab=r5_17}
C {sg13g2_pr/rppd.sym} 2040 880 0 0 {name=R5_17 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 850 0 0 {name=p106 lab=r5_17}
C {lab_pin.sym} 2040 910 0 0 {name=p107 lab=r5_18}
C {sg13g2_pr/rppd.sym} 2160 880 0 0 {name=R5_18 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 850 0 0 {name=p108 lab=r5_18}
C {lab_pin.sym} 2160 910 0 0 {name=p109 lab=r5_19}
C {sg13g2_pr/rppd.sym} 2280 880 0 0 {name=R5_19 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 850 0 0 {name=p110 lab=r5_19}
C {lab_pin.sym} 2280 910 0 0 {name=p111 lab=r5_20}
C {sg13g2_pr/rppd.sym} 2400 880 0 0 {name=R5_20 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 850 0 0 {name=p112 lab=r5_20}
C {lab_pin.sym} 2400 910 0 0 {name=p113 lab=r5_21}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R5_21 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=p114 lab=r5_21}
C {lab_pin.sym} 0 1070 0 0 {name=p115 lab=r5_22}
C {sg13g2_pr/rppd.sym} 120 1040 0 0 {name=R5_22 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1010 0 0 {name=p116 lab=r5_22}
C {lab_pin.sym} 120 1070 0 0 {name=p117 lab=r5_23}
C {sg13g2_pr/rppd.sym} 240 1040 0 0 {name=R5_23 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1010 0 0 {name=p118 lab=r5_23}
C {lab_pin.sym} 240 1070 0 0 {name=p119 lab=r5_24}
C {sg13g2_pr/rppd.sym} 360 1040 0 0 {name=R5_24 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1010 0 0 {name=p120 lab=r5_24}
C {lab_pin.sym} 360 1070 0 0 {name=p121 lab=r5_25}
C {sg13g2_pr/rppd.sym} 480 1040 0 0 {name=R5_25 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1010 0 0 {name=p122 lab=r5_25}
C {lab_pin.sym} 480 1070 0 0 {name=p123 lab=r5_26}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=R5_26 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1010 0 0 {name=p124 lab=r5_26}
C {lab_pin.sym} 600 1070 0 0 {name=p125 lab=r5_27}
C {sg13g2_pr/rppd.sym} 720 1040 0 0 {name=R5_27 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1010 0 0 {name=p126 lab=r5_27}
C {lab_pin.sym} 720 1070 0 0 {name=p127 lab=r5_28}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R5_28 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1010 0 0 {name=p128 lab=r5_28}
C {lab_pin.sym} 840 1070 0 0 {name=p129 lab=r5_29}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=R5_29 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1010 0 0 {name=p130 lab=r5_29}
C {lab_pin.sym} 960 1070 0 0 {name=p131 lab=r5_30}
C {sg13g2_pr/rppd.sym} 1080 1040 0 0 {name=R5_30 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1010 0 0 {name=p132 lab=r5_30}
C {lab_pin.sym} 1080 1070 0 0 {name=p133 lab=r5_31}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=R5_31 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=p134 lab=r5_31}
C {lab_pin.sym} 1200 1070 0 0 {name=p135 lab=r5_32}
C {sg13g2_pr/rppd.sym} 1320 1040 0 0 {name=R5_32 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1010 0 0 {name=p136 lab=r5_32}
C {lab_pin.sym} 1320 1070 0 0 {name=p137 lab=r5_33}
C {sg13g2_pr/rppd.sym} 1440 1040 0 0 {name=R5_33 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1010 0 0 {name=p138 lab=r5_33}
C {lab_pin.sym} 1440 1070 0 0 {name=p139 lab=r5_34}
C {sg13g2_pr/rppd.sym} 1560 1040 0 0 {name=R5_34 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1010 0 0 {name=p140 lab=r5_34}
C {lab_pin.sym} 1560 1070 0 0 {name=p141 lab=r5_35}
C {sg13g2_pr/rppd.sym} 1680 1040 0 0 {name=R5_35 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1010 0 0 {name=p142 lab=r5_35}
C {lab_pin.sym} 1680 1070 0 0 {name=p143 lab=r5_36}
C {sg13g2_pr/rppd.sym} 1800 1040 0 0 {name=R5_36 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1010 0 0 {name=p144 lab=r5_36}
C {lab_pin.sym} 1800 1070 0 0 {name=p145 lab=r5_37}
C {sg13g2_pr/rppd.sym} 1920 1040 0 0 {name=R5_37 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1010 0 0 {name=p146 lab=r5_37}
C {lab_pin.sym} 1920 1070 0 0 {name=p147 lab=r5_38}
C {sg13g2_pr/rppd.sym} 2040 1040 0 0 {name=R5_38 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1010 0 0 {name=p148 lab=r5_38}
C {lab_pin.sym} 2040 1070 0 0 {name=p149 lab=r5_39}
C {sg13g2_pr/rppd.sym} 2160 1040 0 0 {name=R5_39 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1010 0 0 {name=p150 lab=r5_39}
C {lab_pin.sym} 2160 1070 0 0 {name=p151 lab=r5_40}
C {sg13g2_pr/rppd.sym} 2280 1040 0 0 {name=R5_40 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 1010 0 0 {name=p152 lab=r5_40}
C {lab_pin.sym} 2280 1070 0 0 {name=p153 lab=r5_41}
C {sg13g2_pr/rppd.sym} 2400 1040 0 0 {name=R5_41 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1010 0 0 {name=p154 lab=r5_41}
C {lab_pin.sym} 2400 1070 0 0 {name=p155 lab=r5_42}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5_42 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p156 lab=r5_42}
C {lab_pin.sym} 0 1230 0 0 {name=p157 lab=r5_43}
C {sg13g2_pr/rppd.sym} 120 1200 0 0 {name=R5_43 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1170 0 0 {name=p158 lab=r5_43}
C {lab_pin.sym} 120 1230 0 0 {name=p159 lab=r5_44}
C {sg13g2_pr/rppd.sym} 240 1200 0 0 {name=R5_44 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1170 0 0 {name=p160 lab=r5_44}
C {lab_pin.sym} 240 1230 0 0 {name=p161 lab=r5_45}
C {sg13g2_pr/rppd.sym} 360 1200 0 0 {name=R5_45 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1170 0 0 {name=p162 lab=r5_45}
C {lab_pin.sym} 360 1230 0 0 {name=p163 lab=r5_46}
C {sg13g2_pr/rppd.sym} 480 1200 0 0 {name=R5_46 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1170 0 0 {name=p164 lab=r5_46}
C {lab_pin.sym} 480 1230 0 0 {name=p165 lab=r5_47}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=R5_47 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=p166 lab=r5_47}
C {lab_pin.sym} 600 1230 0 0 {name=p167 lab=r5_48}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=R5_48 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1170 0 0 {name=p168 lab=r5_48}
C {lab_pin.sym} 720 1230 0 0 {name=p169 lab=r5_49}
C {sg13g2_pr/rppd.sym} 840 1200 0 0 {name=R5_49 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1170 0 0 {name=p170 lab=r5_49}
C {lab_pin.sym} 840 1230 0 0 {name=p171 lab=r5_50}
C {sg13g2_pr/rppd.sym} 960 1200 0 0 {name=R5_50 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1170 0 0 {name=p172 lab=r5_50}
C {lab_pin.sym} 960 1230 0 0 {name=p173 lab=r5_51}
C {sg13g2_pr/rppd.sym} 1080 1200 0 0 {name=R5_51 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1170 0 0 {name=p174 lab=r5_51}
C {lab_pin.sym} 1080 1230 0 0 {name=p175 lab=r5_52}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R5_52 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=p176 lab=r5_52}
C {lab_pin.sym} 1200 1230 0 0 {name=p177 lab=r5_53}
C {sg13g2_pr/rppd.sym} 1320 1200 0 0 {name=R5_53 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1170 0 0 {name=p178 lab=r5_53}
C {lab_pin.sym} 1320 1230 0 0 {name=p179 lab=r5_54}
C {sg13g2_pr/rppd.sym} 1440 1200 0 0 {name=R5_54 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1170 0 0 {name=p180 lab=r5_54}
C {lab_pin.sym} 1440 1230 0 0 {name=p181 lab=r5_55}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=R5_55 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=p182 lab=r5_55}
C {lab_pin.sym} 1560 1230 0 0 {name=p183 lab=r5_56}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=R5_56 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=p184 lab=r5_56}
C {lab_pin.sym} 1680 1230 0 0 {name=p185 lab=r5_57}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=R5_57 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=p186 lab=r5_57}
C {lab_pin.sym} 1800 1230 0 0 {name=p187 lab=r5_58}
C {sg13g2_pr/rppd.sym} 1920 1200 0 0 {name=R5_58 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1170 0 0 {name=p188 lab=r5_58}
C {lab_pin.sym} 1920 1230 0 0 {name=p189 lab=r5_59}
C {sg13g2_pr/rppd.sym} 2040 1200 0 0 {name=R5_59 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1170 0 0 {name=p190 lab=r5_59}
C {lab_pin.sym} 2040 1230 0 0 {name=p191 lab=r5_60}
C {sg13g2_pr/rppd.sym} 2160 1200 0 0 {name=R5_60 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1170 0 0 {name=p192 lab=r5_60}
C {lab_pin.sym} 2160 1230 0 0 {name=p193 lab=r5_61}
C {sg13g2_pr/rppd.sym} 2280 1200 0 0 {name=R5_61 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 1170 0 0 {name=p194 lab=r5_61}
C {lab_pin.sym} 2280 1230 0 0 {name=p195 lab=r5_62}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R5_62 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=p196 lab=r5_62}
C {lab_pin.sym} 2400 1230 0 0 {name=p197 lab=r5_63}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=R5_63 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1330 0 0 {name=p198 lab=r5_63}
C {lab_pin.sym} 0 1390 0 0 {name=p199 lab=r5_64}
C {sg13g2_pr/rppd.sym} 120 1360 0 0 {name=R5_64 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1330 0 0 {name=p200 lab=r5_64}
C {lab_pin.sym} 120 1390 0 0 {name=p201 lab=r5_65}
C {sg13g2_pr/rppd.sym} 240 1360 0 0 {name=R5_65 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1330 0 0 {name=p202 lab=r5_65}
C {lab_pin.sym} 240 1390 0 0 {name=p203 lab=r5_66}
C {sg13g2_pr/rppd.sym} 360 1360 0 0 {name=R5_66 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1330 0 0 {name=p204 lab=r5_66}
C {lab_pin.sym} 360 1390 0 0 {name=p205 lab=r5_67}
C {sg13g2_pr/rppd.sym} 480 1360 0 0 {name=R5_67 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1330 0 0 {name=p206 lab=r5_67}
C {lab_pin.sym} 480 1390 0 0 {name=p207 lab=r5_68}
C {sg13g2_pr/rppd.sym} 600 1360 0 0 {name=R5_68 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1330 0 0 {name=p208 lab=r5_68}
C {lab_pin.sym} 600 1390 0 0 {name=p209 lab=r5_69}
C {sg13g2_pr/rppd.sym} 720 1360 0 0 {name=R5_69 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1330 0 0 {name=p210 lab=r5_69}
C {lab_pin.sym} 720 1390 0 0 {name=p211 lab=r5_70}
C {sg13g2_pr/rppd.sym} 840 1360 0 0 {name=R5_70 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1330 0 0 {name=p212 lab=r5_70}
C {lab_pin.sym} 840 1390 0 0 {name=p213 lab=r5_71}
C {sg13g2_pr/rppd.sym} 960 1360 0 0 {name=R5_71 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1330 0 0 {name=p214 lab=r5_71}
C {lab_pin.sym} 960 1390 0 0 {name=p215 lab=r5_72}
C {sg13g2_pr/rppd.sym} 1080 1360 0 0 {name=R5_72 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1330 0 0 {name=p216 lab=r5_72}
C {lab_pin.sym} 1080 1390 0 0 {name=p217 lab=r5_73}
C {sg13g2_pr/rppd.sym} 1200 1360 0 0 {name=R5_73 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1330 0 0 {name=p218 lab=r5_73}
C {lab_pin.sym} 1200 1390 0 0 {name=p219 lab=r5_74}
C {sg13g2_pr/rppd.sym} 1320 1360 0 0 {name=R5_74 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1330 0 0 {name=p220 lab=r5_74}
C {lab_pin.sym} 1320 1390 0 0 {name=p221 lab=r5_75}
C {sg13g2_pr/rppd.sym} 1440 1360 0 0 {name=R5_75 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1330 0 0 {name=p222 lab=r5_75}
C {lab_pin.sym} 1440 1390 0 0 {name=p223 lab=r5_76}
C {sg13g2_pr/rppd.sym} 1560 1360 0 0 {name=R5_76 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1330 0 0 {name=p224 lab=r5_76}
C {lab_pin.sym} 1560 1390 0 0 {name=p225 lab=r5_77}
C {sg13g2_pr/rppd.sym} 1680 1360 0 0 {name=R5_77 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1330 0 0 {name=p226 lab=r5_77}
C {lab_pin.sym} 1680 1390 0 0 {name=p227 lab=r5_78}
C {sg13g2_pr/rppd.sym} 1800 1360 0 0 {name=R5_78 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1330 0 0 {name=p228 lab=r5_78}
C {lab_pin.sym} 1800 1390 0 0 {name=p229 lab=r5_79}
C {sg13g2_pr/rppd.sym} 1920 1360 0 0 {name=R5_79 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1330 0 0 {name=p230 lab=r5_79}
C {lab_pin.sym} 1920 1390 0 0 {name=p231 lab=r5_80}
C {sg13g2_pr/rppd.sym} 2040 1360 0 0 {name=R5_80 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1330 0 0 {name=p232 lab=r5_80}
C {lab_pin.sym} 2040 1390 0 0 {name=p233 lab=r5_81}
C {sg13g2_pr/rppd.sym} 2160 1360 0 0 {name=R5_81 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1330 0 0 {name=p234 lab=r5_81}
C {lab_pin.sym} 2160 1390 0 0 {name=p235 lab=r5_82}
C {sg13g2_pr/rppd.sym} 2280 1360 0 0 {name=R5_82 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 1330 0 0 {name=p236 lab=r5_82}
C {lab_pin.sym} 2280 1390 0 0 {name=p237 lab=r5_83}
C {sg13g2_pr/rppd.sym} 2400 1360 0 0 {name=R5_83 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1330 0 0 {name=p238 lab=r5_83}
C {lab_pin.sym} 2400 1390 0 0 {name=p239 lab=r5_84}
C {sg13g2_pr/rppd.sym} 0 1520 0 0 {name=R5_84 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1490 0 0 {name=p240 lab=r5_84}
C {lab_pin.sym} 0 1550 0 0 {name=p241 lab=r5_85}
C {sg13g2_pr/rppd.sym} 120 1520 0 0 {name=R5_85 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1490 0 0 {name=p242 lab=r5_85}
C {lab_pin.sym} 120 1550 0 0 {name=p243 lab=r5_86}
C {sg13g2_pr/rppd.sym} 240 1520 0 0 {name=R5_86 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1490 0 0 {name=p244 lab=r5_86}
C {lab_pin.sym} 240 1550 0 0 {name=p245 lab=r5_87}
C {sg13g2_pr/rppd.sym} 360 1520 0 0 {name=R5_87 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1490 0 0 {name=p246 lab=r5_87}
C {lab_pin.sym} 360 1550 0 0 {name=p247 lab=r5_88}
C {sg13g2_pr/rppd.sym} 480 1520 0 0 {name=R5_88 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1490 0 0 {name=p248 lab=r5_88}
C {lab_pin.sym} 480 1550 0 0 {name=p249 lab=r5_89}
C {sg13g2_pr/rppd.sym} 600 1520 0 0 {name=R5_89 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1490 0 0 {name=p250 lab=r5_89}
C {lab_pin.sym} 600 1550 0 0 {name=p251 lab=r5_90}
C {sg13g2_pr/rppd.sym} 720 1520 0 0 {name=R5_90 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1490 0 0 {name=p252 lab=r5_90}
C {lab_pin.sym} 720 1550 0 0 {name=p253 lab=r5_91}
C {sg13g2_pr/rppd.sym} 840 1520 0 0 {name=R5_91 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1490 0 0 {name=p254 lab=r5_91}
C {lab_pin.sym} 840 1550 0 0 {name=p255 lab=vss}
T {dummies: one at each end of every row} 0 1650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1740 0 0 {name=RD_0 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1710 0 0 {name=p256 lab=vss}
C {lab_pin.sym} 0 1770 0 0 {name=p257 lab=vss}
C {sg13g2_pr/rppd.sym} 120 1740 0 0 {name=RD_1 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1710 0 0 {name=p258 lab=vss}
C {lab_pin.sym} 120 1770 0 0 {name=p259 lab=vss}
C {sg13g2_pr/rppd.sym} 240 1740 0 0 {name=RD_2 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1710 0 0 {name=p260 lab=vss}
C {lab_pin.sym} 240 1770 0 0 {name=p261 lab=vss}
C {sg13g2_pr/rppd.sym} 360 1740 0 0 {name=RD_3 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1710 0 0 {name=p262 lab=vss}
C {lab_pin.sym} 360 1770 0 0 {name=p263 lab=vss}
