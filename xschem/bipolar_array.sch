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
T {Q1: 4 unit(s) of npn13G2, emitter 0.07u x 0.9u, collectors on a2} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=a2}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=a2}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 -30 0 0 {name=p11 lab=a2}
C {lab_pin.sym} 100 0 0 0 {name=p12 lab=a2}
C {lab_pin.sym} 140 30 0 0 {name=p13 lab=a1}
C {lab_pin.sym} 140 0 0 0 {name=p14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 -30 0 0 {name=p15 lab=a2}
C {lab_pin.sym} 220 0 0 0 {name=p16 lab=a2}
C {lab_pin.sym} 260 30 0 0 {name=p17 lab=a1}
C {lab_pin.sym} 260 0 0 0 {name=p18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 -30 0 0 {name=p19 lab=a2}
C {lab_pin.sym} 340 0 0 0 {name=p20 lab=a2}
C {lab_pin.sym} 380 30 0 0 {name=p21 lab=a1}
C {lab_pin.sym} 380 0 0 0 {name=p22 lab=vss}
T {Q2: 6 unit(s) of npn13G2, emitter 0.07u x 0.9u, collectors on a1} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 190 0 0 {name=p23 lab=a1}
C {lab_pin.sym} -20 220 0 0 {name=p24 lab=a1}
C {lab_pin.sym} 20 250 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=p26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 220 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 190 0 0 {name=p27 lab=a1}
C {lab_pin.sym} 100 220 0 0 {name=p28 lab=a1}
C {lab_pin.sym} 140 250 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 140 220 0 0 {name=p30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 220 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 190 0 0 {name=p31 lab=a1}
C {lab_pin.sym} 220 220 0 0 {name=p32 lab=a1}
C {lab_pin.sym} 260 250 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 260 220 0 0 {name=p34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 220 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 190 0 0 {name=p35 lab=a1}
C {lab_pin.sym} 340 220 0 0 {name=p36 lab=a1}
C {lab_pin.sym} 380 250 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=p38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 220 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 190 0 0 {name=p39 lab=a1}
C {lab_pin.sym} 460 220 0 0 {name=p40 lab=a1}
C {lab_pin.sym} 500 250 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=p42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 220 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 620 190 0 0 {name=p43 lab=a1}
C {lab_pin.sym} 580 220 0 0 {name=p44 lab=a1}
C {lab_pin.sym} 620 250 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 620 220 0 0 {name=p46 lab=vss}
T {Q3: 32 unit(s) of npn13G2, emitter 0.07u x 0.9u, collectors on b2} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q3_0 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 410 0 0 {name=p47 lab=b2}
C {lab_pin.sym} -20 440 0 0 {name=p48 lab=b2}
C {lab_pin.sym} 20 470 0 0 {name=p49 lab=b1}
C {lab_pin.sym} 20 440 0 0 {name=p50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 440 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 410 0 0 {name=p51 lab=b2}
C {lab_pin.sym} 100 440 0 0 {name=p52 lab=b2}
C {lab_pin.sym} 140 470 0 0 {name=p53 lab=b1}
C {lab_pin.sym} 140 440 0 0 {name=p54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 440 0 0 {name=Q3_2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 410 0 0 {name=p55 lab=b2}
C {lab_pin.sym} 220 440 0 0 {name=p56 lab=b2}
C {lab_pin.sym} 260 470 0 0 {name=p57 lab=b1}
C {lab_pin.sym} 260 440 0 0 {name=p58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 440 0 0 {name=Q3_3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 410 0 0 {name=p59 lab=b2}
C {lab_pin.sym} 340 440 0 0 {name=p60 lab=b2}
C {lab_pin.sym} 380 470 0 0 {name=p61 lab=b1}
C {lab_pin.sym} 380 440 0 0 {name=p62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 440 0 0 {name=Q3_4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 410 0 0 {name=p63 lab=b2}
C {lab_pin.sym} 460 440 0 0 {name=p64 lab=b2}
C {lab_pin.sym} 500 470 0 0 {name=p65 lab=b1}
C {lab_pin.sym} 500 440 0 0 {name=p66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 440 0 0 {name=Q3_5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 620 410 0 0 {name=p67 lab=b2}
C {lab_pin.sym} 580 440 0 0 {name=p68 lab=b2}
C {lab_pin.sym} 620 470 0 0 {name=p69 lab=b1}
C {lab_pin.sym} 620 440 0 0 {name=p70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 440 0 0 {name=Q3_6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 740 410 0 0 {name=p71 lab=b2}
C {lab_pin.sym} 700 440 0 0 {name=p72 lab=b2}
C {lab_pin.sym} 740 470 0 0 {name=p73 lab=b1}
C {lab_pin.sym} 740 440 0 0 {name=p74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 440 0 0 {name=Q3_7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 860 410 0 0 {name=p75 lab=b2}
C {lab_pin.sym} 820 440 0 0 {name=p76 lab=b2}
C {lab_pin.sym} 860 470 0 0 {name=p77 lab=b1}
C {lab_pin.sym} 860 440 0 0 {name=p78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 440 0 0 {name=Q3_8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 410 0 0 {name=p79 lab=b2}
C {lab_pin.sym} 940 440 0 0 {name=p80 lab=b2}
C {lab_pin.sym} 980 470 0 0 {name=p81 lab=b1}
C {lab_pin.sym} 980 440 0 0 {name=p82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 440 0 0 {name=Q3_9 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1100 410 0 0 {name=p83 lab=b2}
C {lab_pin.sym} 1060 440 0 0 {name=p84 lab=b2}
C {lab_pin.sym} 1100 470 0 0 {name=p85 lab=b1}
C {lab_pin.sym} 1100 440 0 0 {name=p86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 440 0 0 {name=Q3_10 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1220 410 0 0 {name=p87 lab=b2}
C {lab_pin.sym} 1180 440 0 0 {name=p88 lab=b2}
C {lab_pin.sym} 1220 470 0 0 {name=p89 lab=b1}
C {lab_pin.sym} 1220 440 0 0 {name=p90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 440 0 0 {name=Q3_11 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1340 410 0 0 {name=p91 lab=b2}
C {lab_pin.sym} 1300 440 0 0 {name=p92 lab=b2}
C {lab_pin.sym} 1340 470 0 0 {name=p93 lab=b1}
C {lab_pin.sym} 1340 440 0 0 {name=p94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 440 0 0 {name=Q3_12 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1460 410 0 0 {name=p95 lab=b2}
C {lab_pin.sym} 1420 440 0 0 {name=p96 lab=b2}
C {lab_pin.sym} 1460 470 0 0 {name=p97 lab=b1}
C {lab_pin.sym} 1460 440 0 0 {name=p98 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 440 0 0 {name=Q3_13 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1580 410 0 0 {name=p99 lab=b2}
C {lab_pin.sym} 1540 440 0 0 {name=p100 lab=b2}
C {lab_pin.sym} 1580 470 0 0 {name=p101 lab=b1}
C {lab_pin.sym} 1580 440 0 0 {name=p102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 440 0 0 {name=Q3_14 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1700 410 0 0 {name=p103 lab=b2}
C {lab_pin.sym} 1660 440 0 0 {name=p104 lab=b2}
C {lab_pin.sym} 1700 470 0 0 {name=p105 lab=b1}
C {lab_pin.sym} 1700 440 0 0 {name=p106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 440 0 0 {name=Q3_15 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1820 410 0 0 {name=p107 lab=b2}
C {lab_pin.sym} 1780 440 0 0 {name=p108 lab=b2}
C {lab_pin.sym} 1820 470 0 0 {name=p109 lab=b1}
C {lab_pin.sym} 1820 440 0 0 {name=p110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 440 0 0 {name=Q3_16 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 410 0 0 {name=p111 lab=b2}
C {lab_pin.sym} 1900 440 0 0 {name=p112 lab=b2}
C {lab_pin.sym} 1940 470 0 0 {name=p113 lab=b1}
C {lab_pin.sym} 1940 440 0 0 {name=p114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2040 440 0 0 {name=Q3_17 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2060 410 0 0 {name=p115 lab=b2}
C {lab_pin.sym} 2020 440 0 0 {name=p116 lab=b2}
C {lab_pin.sym} 2060 470 0 0 {name=p117 lab=b1}
C {lab_pin.sym} 2060 440 0 0 {name=p118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2160 440 0 0 {name=Q3_18 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2180 410 0 0 {name=p119 lab=b2}
C {lab_pin.sym} 2140 440 0 0 {name=p120 lab=b2}
C {lab_pin.sym} 2180 470 0 0 {name=p121 lab=b1}
C {lab_pin.sym} 2180 440 0 0 {name=p122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2280 440 0 0 {name=Q3_19 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2300 410 0 0 {name=p123 lab=b2}
C {lab_pin.sym} 2260 440 0 0 {name=p124 lab=b2}
C {lab_pin.sym} 2300 470 0 0 {name=p125 lab=b1}
C {lab_pin.sym} 2300 440 0 0 {name=p126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 440 0 0 {name=Q3_20 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2420 410 0 0 {name=p127 lab=b2}
C {lab_pin.sym} 2380 440 0 0 {name=p128 lab=b2}
C {lab_pin.sym} 2420 470 0 0 {name=p129 lab=b1}
C {lab_pin.sym} 2420 440 0 0 {name=p130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q3_21 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 570 0 0 {name=p131 lab=b2}
C {lab_pin.sym} -20 600 0 0 {name=p132 lab=b2}
C {lab_pin.sym} 20 630 0 0 {name=p133 lab=b1}
C {lab_pin.sym} 20 600 0 0 {name=p134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 600 0 0 {name=Q3_22 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 570 0 0 {name=p135 lab=b2}
C {lab_pin.sym} 100 600 0 0 {name=p136 lab=b2}
C {lab_pin.sym} 140 630 0 0 {name=p137 lab=b1}
C {lab_pin.sym} 140 600 0 0 {name=p138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 600 0 0 {name=Q3_23 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 570 0 0 {name=p139 lab=b2}
C {lab_pin.sym} 220 600 0 0 {name=p140 lab=b2}
C {lab_pin.sym} 260 630 0 0 {name=p141 lab=b1}
C {lab_pin.sym} 260 600 0 0 {name=p142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 600 0 0 {name=Q3_24 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 570 0 0 {name=p143 lab=b2}
C {lab_pin.sym} 340 600 0 0 {name=p144 lab=b2}
C {lab_pin.sym} 380 630 0 0 {name=p145 lab=b1}
C {lab_pin.sym} 380 600 0 0 {name=p146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=Q3_25 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 570 0 0 {name=p147 lab=b2}
C {lab_pin.sym} 460 600 0 0 {name=p148 lab=b2}
C {lab_pin.sym} 500 630 0 0 {name=p149 lab=b1}
C {lab_pin.sym} 500 600 0 0 {name=p150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q3_26 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 620 570 0 0 {name=p151 lab=b2}
C {lab_pin.sym} 580 600 0 0 {name=p152 lab=b2}
C {lab_pin.sym} 620 630 0 0 {name=p153 lab=b1}
C {lab_pin.sym} 620 600 0 0 {name=p154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=Q3_27 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 740 570 0 0 {name=p155 lab=b2}
C {lab_pin.sym} 700 600 0 0 {name=p156 lab=b2}
C {lab_pin.sym} 740 630 0 0 {name=p157 lab=b1}
C {lab_pin.sym} 740 600 0 0 {name=p158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 600 0 0 {name=Q3_28 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 860 570 0 0 {name=p159 lab=b2}
C {lab_pin.sym} 820 600 0 0 {name=p160 lab=b2}
C {lab_pin.sym} 860 630 0 0 {name=p161 lab=b1}
C {lab_pin.sym} 860 600 0 0 {name=p162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=Q3_29 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 570 0 0 {name=p163 lab=b2}
C {lab_pin.sym} 940 600 0 0 {name=p164 lab=b2}
C {lab_pin.sym} 980 630 0 0 {name=p165 lab=b1}
C {lab_pin.sym} 980 600 0 0 {name=p166 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 600 0 0 {name=Q3_30 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1100 570 0 0 {name=p167 lab=b2}
C {lab_pin.sym} 1060 600 0 0 {name=p168 lab=b2}
C {lab_pin.sym} 1100 630 0 0 {name=p169 lab=b1}
C {lab_pin.sym} 1100 600 0 0 {name=p170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q3_31 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1220 570 0 0 {name=p171 lab=b2}
C {lab_pin.sym} 1180 600 0 0 {name=p172 lab=b2}
C {lab_pin.sym} 1220 630 0 0 {name=p173 lab=b1}
C {lab_pin.sym} 1220 600 0 0 {name=p174 lab=vss}
T {Q4: 48 unit(s) of npn13G2, emitter 0.07u x 0.9u, collectors on b1} 0 730 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 820 0 0 {name=Q4_0 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 790 0 0 {name=p175 lab=b1}
C {lab_pin.sym} -20 820 0 0 {name=p176 lab=b1}
C {lab_pin.sym} 20 850 0 0 {name=p177 lab=vss}
C {lab_pin.sym} 20 820 0 0 {name=p178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 820 0 0 {name=Q4_1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 790 0 0 {name=p179 lab=b1}
C {lab_pin.sym} 100 820 0 0 {name=p180 lab=b1}
C {lab_pin.sym} 140 850 0 0 {name=p181 lab=vss}
C {lab_pin.sym} 140 820 0 0 {name=p182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 820 0 0 {name=Q4_2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 790 0 0 {name=p183 lab=b1}
C {lab_pin.sym} 220 820 0 0 {name=p184 lab=b1}
C {lab_pin.sym} 260 850 0 0 {name=p185 lab=vss}
C {lab_pin.sym} 260 820 0 0 {name=p186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 820 0 0 {name=Q4_3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 790 0 0 {name=p187 lab=b1}
C {lab_pin.sym} 340 820 0 0 {name=p188 lab=b1}
C {lab_pin.sym} 380 850 0 0 {name=p189 lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=p190 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 820 0 0 {name=Q4_4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 790 0 0 {name=p191 lab=b1}
C {lab_pin.sym} 460 820 0 0 {name=p192 lab=b1}
C {lab_pin.sym} 500 850 0 0 {name=p193 lab=vss}
C {lab_pin.sym} 500 820 0 0 {name=p194 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 820 0 0 {name=Q4_5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 620 790 0 0 {name=p195 lab=b1}
C {lab_pin.sym} 580 820 0 0 {name=p196 lab=b1}
C {lab_pin.sym} 620 850 0 0 {name=p197 lab=vss}
C {lab_pin.sym} 620 820 0 0 {name=p198 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 820 0 0 {name=Q4_6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 740 790 0 0 {name=p199 lab=b1}
C {lab_pin.sym} 700 820 0 0 {name=p200 lab=b1}
C {lab_pin.sym} 740 850 0 0 {name=p201 lab=vss}
C {lab_pin.sym} 740 820 0 0 {name=p202 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 820 0 0 {name=Q4_7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 860 790 0 0 {name=p203 lab=b1}
C {lab_pin.sym} 820 820 0 0 {name=p204 lab=b1}
C {lab_pin.sym} 860 850 0 0 {name=p205 lab=vss}
C {lab_pin.sym} 860 820 0 0 {name=p206 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 820 0 0 {name=Q4_8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 790 0 0 {name=p207 lab=b1}
C {lab_pin.sym} 940 820 0 0 {name=p208 lab=b1}
C {lab_pin.sym} 980 850 0 0 {name=p209 lab=vss}
C {lab_pin.sym} 980 820 0 0 {name=p210 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 820 0 0 {name=Q4_9 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1100 790 0 0 {name=p211 lab=b1}
C {lab_pin.sym} 1060 820 0 0 {name=p212 lab=b1}
C {lab_pin.sym} 1100 850 0 0 {name=p213 lab=vss}
C {lab_pin.sym} 1100 820 0 0 {name=p214 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 820 0 0 {name=Q4_10 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1220 790 0 0 {name=p215 lab=b1}
C {lab_pin.sym} 1180 820 0 0 {name=p216 lab=b1}
C {lab_pin.sym} 1220 850 0 0 {name=p217 lab=vss}
C {lab_pin.sym} 1220 820 0 0 {name=p218 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 820 0 0 {name=Q4_11 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1340 790 0 0 {name=p219 lab=b1}
C {lab_pin.sym} 1300 820 0 0 {name=p220 lab=b1}
C {lab_pin.sym} 1340 850 0 0 {name=p221 lab=vss}
C {lab_pin.sym} 1340 820 0 0 {name=p222 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 820 0 0 {name=Q4_12 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1460 790 0 0 {name=p223 lab=b1}
C {lab_pin.sym} 1420 820 0 0 {name=p224 lab=b1}
C {lab_pin.sym} 1460 850 0 0 {name=p225 lab=vss}
C {lab_pin.sym} 1460 820 0 0 {name=p226 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 820 0 0 {name=Q4_13 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1580 790 0 0 {name=p227 lab=b1}
C {lab_pin.sym} 1540 820 0 0 {name=p228 lab=b1}
C {lab_pin.sym} 1580 850 0 0 {name=p229 lab=vss}
C {lab_pin.sym} 1580 820 0 0 {name=p230 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 820 0 0 {name=Q4_14 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1700 790 0 0 {name=p231 lab=b1}
C {lab_pin.sym} 1660 820 0 0 {name=p232 lab=b1}
C {lab_pin.sym} 1700 850 0 0 {name=p233 lab=vss}
C {lab_pin.sym} 1700 820 0 0 {name=p234 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 820 0 0 {name=Q4_15 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1820 790 0 0 {name=p235 lab=b1}
C {lab_pin.sym} 1780 820 0 0 {name=p236 lab=b1}
C {lab_pin.sym} 1820 850 0 0 {name=p237 lab=vss}
C {lab_pin.sym} 1820 820 0 0 {name=p238 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 820 0 0 {name=Q4_16 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 790 0 0 {name=p239 lab=b1}
C {lab_pin.sym} 1900 820 0 0 {name=p240 lab=b1}
C {lab_pin.sym} 1940 850 0 0 {name=p241 lab=vss}
C {lab_pin.sym} 1940 820 0 0 {name=p242 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2040 820 0 0 {name=Q4_17 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2060 790 0 0 {name=p243 lab=b1}
C {lab_pin.sym} 2020 820 0 0 {name=p244 lab=b1}
C {lab_pin.sym} 2060 850 0 0 {name=p245 lab=vss}
C {lab_pin.sym} 2060 820 0 0 {name=p246 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2160 820 0 0 {name=Q4_18 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2180 790 0 0 {name=p247 lab=b1}
C {lab_pin.sym} 2140 820 0 0 {name=p248 lab=b1}
C {lab_pin.sym} 2180 850 0 0 {name=p249 lab=vss}
C {lab_pin.sym} 2180 820 0 0 {name=p250 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2280 820 0 0 {name=Q4_19 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2300 790 0 0 {name=p251 lab=b1}
C {lab_pin.sym} 2260 820 0 0 {name=p252 lab=b1}
C {lab_pin.sym} 2300 850 0 0 {name=p253 lab=vss}
C {lab_pin.sym} 2300 820 0 0 {name=p254 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 820 0 0 {name=Q4_20 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2420 790 0 0 {name=p255 lab=b1}
C {lab_pin.sym} 2380 820 0 0 {name=p256 lab=b1}
C {lab_pin.sym} 2420 850 0 0 {name=p257 lab=vss}
C {lab_pin.sym} 2420 820 0 0 {name=p258 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 980 0 0 {name=Q4_21 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 950 0 0 {name=p259 lab=b1}
C {lab_pin.sym} -20 980 0 0 {name=p260 lab=b1}
C {lab_pin.sym} 20 1010 0 0 {name=p261 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=p262 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 980 0 0 {name=Q4_22 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 950 0 0 {name=p263 lab=b1}
C {lab_pin.sym} 100 980 0 0 {name=p264 lab=b1}
C {lab_pin.sym} 140 1010 0 0 {name=p265 lab=vss}
C {lab_pin.sym} 140 980 0 0 {name=p266 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 980 0 0 {name=Q4_23 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 950 0 0 {name=p267 lab=b1}
C {lab_pin.sym} 220 980 0 0 {name=p268 lab=b1}
C {lab_pin.sym} 260 1010 0 0 {name=p269 lab=vss}
C {lab_pin.sym} 260 980 0 0 {name=p270 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 980 0 0 {name=Q4_24 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 950 0 0 {name=p271 lab=b1}
C {lab_pin.sym} 340 980 0 0 {name=p272 lab=b1}
C {lab_pin.sym} 380 1010 0 0 {name=p273 lab=vss}
C {lab_pin.sym} 380 980 0 0 {name=p274 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 980 0 0 {name=Q4_25 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 950 0 0 {name=p275 lab=b1}
C {lab_pin.sym} 460 980 0 0 {name=p276 lab=b1}
C {lab_pin.sym} 500 1010 0 0 {name=p277 lab=vss}
C {lab_pin.sym} 500 980 0 0 {name=p278 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 980 0 0 {name=Q4_26 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 620 950 0 0 {name=p279 lab=b1}
C {lab_pin.sym} 580 980 0 0 {name=p280 lab=b1}
C {lab_pin.sym} 620 1010 0 0 {name=p281 lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=p282 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 980 0 0 {name=Q4_27 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 740 950 0 0 {name=p283 lab=b1}
C {lab_pin.sym} 700 980 0 0 {name=p284 lab=b1}
C {lab_pin.sym} 740 1010 0 0 {name=p285 lab=vss}
C {lab_pin.sym} 740 980 0 0 {name=p286 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 980 0 0 {name=Q4_28 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 860 950 0 0 {name=p287 lab=b1}
C {lab_pin.sym} 820 980 0 0 {name=p288 lab=b1}
C {lab_pin.sym} 860 1010 0 0 {name=p289 lab=vss}
C {lab_pin.sym} 860 980 0 0 {name=p290 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 980 0 0 {name=Q4_29 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 950 0 0 {name=p291 lab=b1}
C {lab_pin.sym} 940 980 0 0 {name=p292 lab=b1}
C {lab_pin.sym} 980 1010 0 0 {name=p293 lab=vss}
C {lab_pin.sym} 980 980 0 0 {name=p294 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 980 0 0 {name=Q4_30 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1100 950 0 0 {name=p295 lab=b1}
C {lab_pin.sym} 1060 980 0 0 {name=p296 lab=b1}
C {lab_pin.sym} 1100 1010 0 0 {name=p297 lab=vss}
C {lab_pin.sym} 1100 980 0 0 {name=p298 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 980 0 0 {name=Q4_31 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1220 950 0 0 {name=p299 lab=b1}
C {lab_pin.sym} 1180 980 0 0 {name=p300 lab=b1}
C {lab_pin.sym} 1220 1010 0 0 {name=p301 lab=vss}
C {lab_pin.sym} 1220 980 0 0 {name=p302 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 980 0 0 {name=Q4_32 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1340 950 0 0 {name=p303 lab=b1}
C {lab_pin.sym} 1300 980 0 0 {name=p304 lab=b1}
C {lab_pin.sym} 1340 1010 0 0 {name=p305 lab=vss}
C {lab_pin.sym} 1340 980 0 0 {name=p306 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 980 0 0 {name=Q4_33 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1460 950 0 0 {name=p307 lab=b1}
C {lab_pin.sym} 1420 980 0 0 {name=p308 lab=b1}
C {lab_pin.sym} 1460 1010 0 0 {name=p309 lab=vss}
C {lab_pin.sym} 1460 980 0 0 {name=p310 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 980 0 0 {name=Q4_34 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1580 950 0 0 {name=p311 lab=b1}
C {lab_pin.sym} 1540 980 0 0 {name=p312 lab=b1}
C {lab_pin.sym} 1580 1010 0 0 {name=p313 lab=vss}
C {lab_pin.sym} 1580 980 0 0 {name=p314 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 980 0 0 {name=Q4_35 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1700 950 0 0 {name=p315 lab=b1}
C {lab_pin.sym} 1660 980 0 0 {name=p316 lab=b1}
C {lab_pin.sym} 1700 1010 0 0 {name=p317 lab=vss}
C {lab_pin.sym} 1700 980 0 0 {name=p318 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 980 0 0 {name=Q4_36 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1820 950 0 0 {name=p319 lab=b1}
C {lab_pin.sym} 1780 980 0 0 {name=p320 lab=b1}
C {lab_pin.sym} 1820 1010 0 0 {name=p321 lab=vss}
C {lab_pin.sym} 1820 980 0 0 {name=p322 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 980 0 0 {name=Q4_37 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 950 0 0 {name=p323 lab=b1}
C {lab_pin.sym} 1900 980 0 0 {name=p324 lab=b1}
C {lab_pin.sym} 1940 1010 0 0 {name=p325 lab=vss}
C {lab_pin.sym} 1940 980 0 0 {name=p326 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2040 980 0 0 {name=Q4_38 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2060 950 0 0 {name=p327 lab=b1}
C {lab_pin.sym} 2020 980 0 0 {name=p328 lab=b1}
C {lab_pin.sym} 2060 1010 0 0 {name=p329 lab=vss}
C {lab_pin.sym} 2060 980 0 0 {name=p330 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2160 980 0 0 {name=Q4_39 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2180 950 0 0 {name=p331 lab=b1}
C {lab_pin.sym} 2140 980 0 0 {name=p332 lab=b1}
C {lab_pin.sym} 2180 1010 0 0 {name=p333 lab=vss}
C {lab_pin.sym} 2180 980 0 0 {name=p334 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2280 980 0 0 {name=Q4_40 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2300 950 0 0 {name=p335 lab=b1}
C {lab_pin.sym} 2260 980 0 0 {name=p336 lab=b1}
C {lab_pin.sym} 2300 1010 0 0 {name=p337 lab=vss}
C {lab_pin.sym} 2300 980 0 0 {name=p338 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 980 0 0 {name=Q4_41 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2420 950 0 0 {name=p339 lab=b1}
C {lab_pin.sym} 2380 980 0 0 {name=p340 lab=b1}
C {lab_pin.sym} 2420 1010 0 0 {name=p341 lab=vss}
C {lab_pin.sym} 2420 980 0 0 {name=p342 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1140 0 0 {name=Q4_42 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 1110 0 0 {name=p343 lab=b1}
C {lab_pin.sym} -20 1140 0 0 {name=p344 lab=b1}
C {lab_pin.sym} 20 1170 0 0 {name=p345 lab=vss}
C {lab_pin.sym} 20 1140 0 0 {name=p346 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 1140 0 0 {name=Q4_43 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 1110 0 0 {name=p347 lab=b1}
C {lab_pin.sym} 100 1140 0 0 {name=p348 lab=b1}
C {lab_pin.sym} 140 1170 0 0 {name=p349 lab=vss}
C {lab_pin.sym} 140 1140 0 0 {name=p350 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1140 0 0 {name=Q4_44 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 1110 0 0 {name=p351 lab=b1}
C {lab_pin.sym} 220 1140 0 0 {name=p352 lab=b1}
C {lab_pin.sym} 260 1170 0 0 {name=p353 lab=vss}
C {lab_pin.sym} 260 1140 0 0 {name=p354 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 1140 0 0 {name=Q4_45 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 1110 0 0 {name=p355 lab=b1}
C {lab_pin.sym} 340 1140 0 0 {name=p356 lab=b1}
C {lab_pin.sym} 380 1170 0 0 {name=p357 lab=vss}
C {lab_pin.sym} 380 1140 0 0 {name=p358 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1140 0 0 {name=Q4_46 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 1110 0 0 {name=p359 lab=b1}
C {lab_pin.sym} 460 1140 0 0 {name=p360 lab=b1}
C {lab_pin.sym} 500 1170 0 0 {name=p361 lab=vss}
C {lab_pin.sym} 500 1140 0 0 {name=p362 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1140 0 0 {name=Q4_47 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 620 1110 0 0 {name=p363 lab=b1}
C {lab_pin.sym} 580 1140 0 0 {name=p364 lab=b1}
C {lab_pin.sym} 620 1170 0 0 {name=p365 lab=vss}
C {lab_pin.sym} 620 1140 0 0 {name=p366 lab=vss}
T {Q5: 4 unit(s) of npn13G2, emitter 0.07u x 0.9u, collectors on a2} 0 1270 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1360 0 0 {name=Q5_0 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 1330 0 0 {name=p367 lab=a2}
C {lab_pin.sym} -20 1360 0 0 {name=p368 lab=b2}
C {lab_pin.sym} 20 1390 0 0 {name=p369 lab=e5}
C {lab_pin.sym} 20 1360 0 0 {name=p370 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 1360 0 0 {name=Q5_1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 140 1330 0 0 {name=p371 lab=a2}
C {lab_pin.sym} 100 1360 0 0 {name=p372 lab=b2}
C {lab_pin.sym} 140 1390 0 0 {name=p373 lab=e5}
C {lab_pin.sym} 140 1360 0 0 {name=p374 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1360 0 0 {name=Q5_2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 260 1330 0 0 {name=p375 lab=a2}
C {lab_pin.sym} 220 1360 0 0 {name=p376 lab=b2}
C {lab_pin.sym} 260 1390 0 0 {name=p377 lab=e5}
C {lab_pin.sym} 260 1360 0 0 {name=p378 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 1360 0 0 {name=Q5_3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 380 1330 0 0 {name=p379 lab=a2}
C {lab_pin.sym} 340 1360 0 0 {name=p380 lab=b2}
C {lab_pin.sym} 380 1390 0 0 {name=p381 lab=e5}
C {lab_pin.sym} 380 1360 0 0 {name=p382 lab=vss}
T {dummies: edge of the common-centroid array} 0 1490 0 0 0.3 0.3 {}
