v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen_arrays.py, edit the script and not this file} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a2}
C {iopin.sym} -400 20 0 0 {name=p2 lab=a1}
C {iopin.sym} -400 40 0 0 {name=p3 lab=b2}
C {iopin.sym} -400 60 0 0 {name=p4 lab=b1}
C {iopin.sym} -400 80 0 0 {name=p5 lab=e5}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vss}
T {Q1: 1 unit(s) of npn13G2, emitter 0.07u x 0.9u} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=a2}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=a2}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=vss}
T {Q2: 1 unit(s) of npn13G2, emitter 0.07u x 0.9u} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 190 0 0 {name=p11 lab=a1}
C {lab_pin.sym} -20 220 0 0 {name=p12 lab=a1}
C {lab_pin.sym} 20 250 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=p14 lab=vss}
T {Q3: 8 unit(s) of npn13G2, emitter 0.07u x 0.9u} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q3_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 0 {name=p15 lab=b2}
C {lab_pin.sym} -20 440 0 0 {name=p16 lab=b2}
C {lab_pin.sym} 20 470 0 0 {name=p17 lab=b1}
C {lab_pin.sym} 20 440 0 0 {name=p18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 440 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 410 0 0 {name=p19 lab=b2}
C {lab_pin.sym} 100 440 0 0 {name=p20 lab=b2}
C {lab_pin.sym} 140 470 0 0 {name=p21 lab=b1}
C {lab_pin.sym} 140 440 0 0 {name=p22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 440 0 0 {name=Q3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 410 0 0 {name=p23 lab=b2}
C {lab_pin.sym} 220 440 0 0 {name=p24 lab=b2}
C {lab_pin.sym} 260 470 0 0 {name=p25 lab=b1}
C {lab_pin.sym} 260 440 0 0 {name=p26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 440 0 0 {name=Q3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 410 0 0 {name=p27 lab=b2}
C {lab_pin.sym} 340 440 0 0 {name=p28 lab=b2}
C {lab_pin.sym} 380 470 0 0 {name=p29 lab=b1}
C {lab_pin.sym} 380 440 0 0 {name=p30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 440 0 0 {name=Q3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 410 0 0 {name=p31 lab=b2}
C {lab_pin.sym} 460 440 0 0 {name=p32 lab=b2}
C {lab_pin.sym} 500 470 0 0 {name=p33 lab=b1}
C {lab_pin.sym} 500 440 0 0 {name=p34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 440 0 0 {name=Q3_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 410 0 0 {name=p35 lab=b2}
C {lab_pin.sym} 580 440 0 0 {name=p36 lab=b2}
C {lab_pin.sym} 620 470 0 0 {name=p37 lab=b1}
C {lab_pin.sym} 620 440 0 0 {name=p38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 440 0 0 {name=Q3_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 410 0 0 {name=p39 lab=b2}
C {lab_pin.sym} 700 440 0 0 {name=p40 lab=b2}
C {lab_pin.sym} 740 470 0 0 {name=p41 lab=b1}
C {lab_pin.sym} 740 440 0 0 {name=p42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 440 0 0 {name=Q3_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 410 0 0 {name=p43 lab=b2}
C {lab_pin.sym} 820 440 0 0 {name=p44 lab=b2}
C {lab_pin.sym} 860 470 0 0 {name=p45 lab=b1}
C {lab_pin.sym} 860 440 0 0 {name=p46 lab=vss}
T {Q4: 8 unit(s) of npn13G2, emitter 0.07u x 0.9u} 0 570 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=Q4_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 630 0 0 {name=p47 lab=b1}
C {lab_pin.sym} -20 660 0 0 {name=p48 lab=b1}
C {lab_pin.sym} 20 690 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=p50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 660 0 0 {name=Q4_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 630 0 0 {name=p51 lab=b1}
C {lab_pin.sym} 100 660 0 0 {name=p52 lab=b1}
C {lab_pin.sym} 140 690 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 140 660 0 0 {name=p54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 660 0 0 {name=Q4_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 630 0 0 {name=p55 lab=b1}
C {lab_pin.sym} 220 660 0 0 {name=p56 lab=b1}
C {lab_pin.sym} 260 690 0 0 {name=p57 lab=vss}
C {lab_pin.sym} 260 660 0 0 {name=p58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 660 0 0 {name=Q4_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 630 0 0 {name=p59 lab=b1}
C {lab_pin.sym} 340 660 0 0 {name=p60 lab=b1}
C {lab_pin.sym} 380 690 0 0 {name=p61 lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=p62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 660 0 0 {name=Q4_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 630 0 0 {name=p63 lab=b1}
C {lab_pin.sym} 460 660 0 0 {name=p64 lab=b1}
C {lab_pin.sym} 500 690 0 0 {name=p65 lab=vss}
C {lab_pin.sym} 500 660 0 0 {name=p66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 660 0 0 {name=Q4_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 630 0 0 {name=p67 lab=b1}
C {lab_pin.sym} 580 660 0 0 {name=p68 lab=b1}
C {lab_pin.sym} 620 690 0 0 {name=p69 lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=p70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 660 0 0 {name=Q4_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 630 0 0 {name=p71 lab=b1}
C {lab_pin.sym} 700 660 0 0 {name=p72 lab=b1}
C {lab_pin.sym} 740 690 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 740 660 0 0 {name=p74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 660 0 0 {name=Q4_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 630 0 0 {name=p75 lab=b1}
C {lab_pin.sym} 820 660 0 0 {name=p76 lab=b1}
C {lab_pin.sym} 860 690 0 0 {name=p77 lab=vss}
C {lab_pin.sym} 860 660 0 0 {name=p78 lab=vss}
T {Q5: 1 unit(s) of npn13G2, emitter 0.07u x 0.9u} 0 790 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 880 0 0 {name=Q5_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 850 0 0 {name=p79 lab=a2}
C {lab_pin.sym} -20 880 0 0 {name=p80 lab=b2}
C {lab_pin.sym} 20 910 0 0 {name=p81 lab=e5}
C {lab_pin.sym} 20 880 0 0 {name=p82 lab=vss}
T {dummies: edge of the common-centroid array} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=QD_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 0 {name=p83 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=p84 lab=vss}
C {lab_pin.sym} 20 1130 0 0 {name=p85 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=p86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 1100 0 0 {name=QD_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 1070 0 0 {name=p87 lab=vss}
C {lab_pin.sym} 100 1100 0 0 {name=p88 lab=vss}
C {lab_pin.sym} 140 1130 0 0 {name=p89 lab=vss}
C {lab_pin.sym} 140 1100 0 0 {name=p90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1100 0 0 {name=QD_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 1070 0 0 {name=p91 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=p92 lab=vss}
C {lab_pin.sym} 260 1130 0 0 {name=p93 lab=vss}
C {lab_pin.sym} 260 1100 0 0 {name=p94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 1100 0 0 {name=QD_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1070 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 340 1100 0 0 {name=p96 lab=vss}
C {lab_pin.sym} 380 1130 0 0 {name=p97 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=p98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1100 0 0 {name=QD_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1070 0 0 {name=p99 lab=vss}
C {lab_pin.sym} 460 1100 0 0 {name=p100 lab=vss}
C {lab_pin.sym} 500 1130 0 0 {name=p101 lab=vss}
C {lab_pin.sym} 500 1100 0 0 {name=p102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1100 0 0 {name=QD_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1070 0 0 {name=p103 lab=vss}
C {lab_pin.sym} 580 1100 0 0 {name=p104 lab=vss}
C {lab_pin.sym} 620 1130 0 0 {name=p105 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=p106 lab=vss}
