v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 20 0 0 {name=p2 lab=out}
C {iopin.sym} -400 40 0 0 {name=p3 lab=out_b}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vss}
T {Input inverter on vddd} 0 -120 0 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 250 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 250 0 0 {name=p7 lab=in}
C {lab_pin.sym} 40 250 0 0 {name=p8 lab=inb}
T {inb: complement on vddd} 45 240 0 0 0.2 0.2 {}
T {Ratioed latch, biased to power up with xb high} 0 380 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=p9 lab=xb}
C {lab_pin.sym} -20 750 0 0 {name=p10 lab=in}
C {lab_pin.sym} 20 780 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=p12 lab=vss}
T {MN1: pulls xb down at in = 1.08 V, ss, -40 C} 45 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 750 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=p13 lab=x}
C {lab_pin.sym} 480 750 0 0 {name=p14 lab=inb}
C {lab_pin.sym} 520 780 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 520 750 0 0 {name=p16 lab=vss}
T {MN2: same as MN1} 545 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 750 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=p17 lab=xb}
C {lab_pin.sym} 980 750 0 0 {name=p18 lab=x}
C {lab_pin.sym} 1020 720 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 1020 750 0 0 {name=p20 lab=vdd}
T {MP1: 1u/2u, weak against MN1, twice MP2} 1045 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=p21 lab=x}
C {lab_pin.sym} 1480 750 0 0 {name=p22 lab=xb}
C {lab_pin.sym} 1520 720 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} 1520 750 0 0 {name=p24 lab=vdd}
T {MP2: 0.5u/2u, so xb wins at power-up} 1545 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 750 0 0 {name=MN3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=p25 lab=x}
C {lab_pin.sym} 1980 750 0 0 {name=p26 lab=xb}
C {lab_pin.sym} 2020 780 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 2020 750 0 0 {name=p28 lab=vss}
T {MN3: holds x low while in and inb are both 0} 2045 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=p29 lab=xb}
C {lab_pin.sym} -20 1000 0 0 {name=p30 lab=x}
C {lab_pin.sym} 20 1030 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=p32 lab=vss}
T {MN4: holds xb low while in is high} 45 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=CXB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=p33 lab=xb}
C {lab_pin.sym} 500 1030 0 0 {name=p34 lab=vdd}
T {CXB: 150 fF, xb follows a vdd ramp while leakage is pA} 545 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=CX model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=p35 lab=x}
C {lab_pin.sym} 1000 1030 0 0 {name=p36 lab=vss}
T {CX: 150 fF, x stays at vss} 1045 990 0 0 0.2 0.2 {}
T {Output inverters, each drives a 400u/0.4u switch gate through 100k} 0 1130 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPO l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=p37 lab=out}
C {lab_pin.sym} -20 1500 0 0 {name=p38 lab=xb}
C {lab_pin.sym} 20 1470 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=p40 lab=vdd}
T {MPO: 4u/0.4u, edge well under the 100k x 1 pF load} 45 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1500 0 0 {name=MNO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=p41 lab=out}
C {lab_pin.sym} 480 1500 0 0 {name=p42 lab=xb}
C {lab_pin.sym} 520 1530 0 0 {name=p43 lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=p44 lab=vss}
T {MNO} 545 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MPOB l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=p45 lab=out_b}
C {lab_pin.sym} 980 1500 0 0 {name=p46 lab=x}
C {lab_pin.sym} 1020 1470 0 0 {name=p47 lab=vdd}
C {lab_pin.sym} 1020 1500 0 0 {name=p48 lab=vdd}
T {MPOB: as MPO} 1045 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=MNOB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=p49 lab=out_b}
C {lab_pin.sym} 1480 1500 0 0 {name=p50 lab=x}
C {lab_pin.sym} 1520 1530 0 0 {name=p51 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=p52 lab=vss}
T {MNOB} 1545 1490 0 0 0.2 0.2 {}
T {Loss detector, resets the latch while vddd is below about 0.7 V} 0 1630 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MPD_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=p80 lab=pu_1}
C {lab_pin.sym} -20 2000 0 0 {name=p81 lab=pu}
C {lab_pin.sym} 20 1970 0 0 {name=p82 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=p83 lab=vdd}
T {MPD_1 to MPD_4: 0.3u/10u each, a 40u diode that takes a threshold off the pull-up} 45 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2250 0 0 {name=MPD_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2280 0 0 {name=p84 lab=pu_2}
C {lab_pin.sym} -20 2250 0 0 {name=p85 lab=pu}
C {lab_pin.sym} 20 2220 0 0 {name=p86 lab=pu_1}
C {lab_pin.sym} 20 2250 0 0 {name=p87 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MPD_3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=p88 lab=pu_3}
C {lab_pin.sym} -20 2500 0 0 {name=p89 lab=pu}
C {lab_pin.sym} 20 2470 0 0 {name=p90 lab=pu_2}
C {lab_pin.sym} 20 2500 0 0 {name=p91 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2750 0 0 {name=MPD_4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2780 0 0 {name=p92 lab=pu}
C {lab_pin.sym} -20 2750 0 0 {name=p93 lab=pu}
C {lab_pin.sym} 20 2720 0 0 {name=p94 lab=pu_3}
C {lab_pin.sym} 20 2750 0 0 {name=p95 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2000 0 0 {name=MPL1_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2030 0 0 {name=p96 lab=pl1_1}
C {lab_pin.sym} 480 2000 0 0 {name=p97 lab=vddd}
C {lab_pin.sym} 520 1970 0 0 {name=p98 lab=pu}
C {lab_pin.sym} 520 2000 0 0 {name=p99 lab=vdd}
T {MPL1_1 to MPL1_5: 0.3u/10u each, MPL1 to MPL4 in series pass a few nA with vddd up and tens of nA once it has gone} 545 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2250 0 0 {name=MPL1_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2280 0 0 {name=p100 lab=pl1_2}
C {lab_pin.sym} 480 2250 0 0 {name=p101 lab=vddd}
C {lab_pin.sym} 520 2220 0 0 {name=p102 lab=pl1_1}
C {lab_pin.sym} 520 2250 0 0 {name=p103 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2500 0 0 {name=MPL1_3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2530 0 0 {name=p104 lab=pl1_3}
C {lab_pin.sym} 480 2500 0 0 {name=p105 lab=vddd}
C {lab_pin.sym} 520 2470 0 0 {name=p106 lab=pl1_2}
C {lab_pin.sym} 520 2500 0 0 {name=p107 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2750 0 0 {name=MPL1_4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2780 0 0 {name=p108 lab=pl1_4}
C {lab_pin.sym} 480 2750 0 0 {name=p109 lab=vddd}
C {lab_pin.sym} 520 2720 0 0 {name=p110 lab=pl1_3}
C {lab_pin.sym} 520 2750 0 0 {name=p111 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3000 0 0 {name=MPL1_5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3030 0 0 {name=p112 lab=pl1}
C {lab_pin.sym} 480 3000 0 0 {name=p113 lab=vddd}
C {lab_pin.sym} 520 2970 0 0 {name=p114 lab=pl1_4}
C {lab_pin.sym} 520 3000 0 0 {name=p115 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2000 0 0 {name=MPL2_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 0 {name=p116 lab=pl2_1}
C {lab_pin.sym} 980 2000 0 0 {name=p117 lab=vddd}
C {lab_pin.sym} 1020 1970 0 0 {name=p118 lab=pl1}
C {lab_pin.sym} 1020 2000 0 0 {name=p119 lab=vdd}
T {MPL2_1 to MPL2_5: as MPL1} 1045 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2250 0 0 {name=MPL2_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2280 0 0 {name=p120 lab=pl2_2}
C {lab_pin.sym} 980 2250 0 0 {name=p121 lab=vddd}
C {lab_pin.sym} 1020 2220 0 0 {name=p122 lab=pl2_1}
C {lab_pin.sym} 1020 2250 0 0 {name=p123 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2500 0 0 {name=MPL2_3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2530 0 0 {name=p124 lab=pl2_3}
C {lab_pin.sym} 980 2500 0 0 {name=p125 lab=vddd}
C {lab_pin.sym} 1020 2470 0 0 {name=p126 lab=pl2_2}
C {lab_pin.sym} 1020 2500 0 0 {name=p127 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2750 0 0 {name=MPL2_4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2780 0 0 {name=p128 lab=pl2_4}
C {lab_pin.sym} 980 2750 0 0 {name=p129 lab=vddd}
C {lab_pin.sym} 1020 2720 0 0 {name=p130 lab=pl2_3}
C {lab_pin.sym} 1020 2750 0 0 {name=p131 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3000 0 0 {name=MPL2_5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3030 0 0 {name=p132 lab=pl2}
C {lab_pin.sym} 980 3000 0 0 {name=p133 lab=vddd}
C {lab_pin.sym} 1020 2970 0 0 {name=p134 lab=pl2_4}
C {lab_pin.sym} 1020 3000 0 0 {name=p135 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2000 0 0 {name=MPL3_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=p136 lab=pl3_1}
C {lab_pin.sym} 1480 2000 0 0 {name=p137 lab=vddd}
C {lab_pin.sym} 1520 1970 0 0 {name=p138 lab=pl2}
C {lab_pin.sym} 1520 2000 0 0 {name=p139 lab=vdd}
T {MPL3_1 to MPL3_5: as MPL1} 1545 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2250 0 0 {name=MPL3_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2280 0 0 {name=p140 lab=pl3_2}
C {lab_pin.sym} 1480 2250 0 0 {name=p141 lab=vddd}
C {lab_pin.sym} 1520 2220 0 0 {name=p142 lab=pl3_1}
C {lab_pin.sym} 1520 2250 0 0 {name=p143 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2500 0 0 {name=MPL3_3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2530 0 0 {name=p144 lab=pl3_3}
C {lab_pin.sym} 1480 2500 0 0 {name=p145 lab=vddd}
C {lab_pin.sym} 1520 2470 0 0 {name=p146 lab=pl3_2}
C {lab_pin.sym} 1520 2500 0 0 {name=p147 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2750 0 0 {name=MPL3_4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2780 0 0 {name=p148 lab=pl3_4}
C {lab_pin.sym} 1480 2750 0 0 {name=p149 lab=vddd}
C {lab_pin.sym} 1520 2720 0 0 {name=p150 lab=pl3_3}
C {lab_pin.sym} 1520 2750 0 0 {name=p151 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3000 0 0 {name=MPL3_5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 0 {name=p152 lab=pl3}
C {lab_pin.sym} 1480 3000 0 0 {name=p153 lab=vddd}
C {lab_pin.sym} 1520 2970 0 0 {name=p154 lab=pl3_4}
C {lab_pin.sym} 1520 3000 0 0 {name=p155 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=MPL4_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=p156 lab=pl4_1}
C {lab_pin.sym} 1980 2000 0 0 {name=p157 lab=vddd}
C {lab_pin.sym} 2020 1970 0 0 {name=p158 lab=pl3}
C {lab_pin.sym} 2020 2000 0 0 {name=p159 lab=vdd}
T {MPL4_1 to MPL4_5: as MPL1} 2045 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2250 0 0 {name=MPL4_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2280 0 0 {name=p160 lab=pl4_2}
C {lab_pin.sym} 1980 2250 0 0 {name=p161 lab=vddd}
C {lab_pin.sym} 2020 2220 0 0 {name=p162 lab=pl4_1}
C {lab_pin.sym} 2020 2250 0 0 {name=p163 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2500 0 0 {name=MPL4_3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2530 0 0 {name=p164 lab=pl4_3}
C {lab_pin.sym} 1980 2500 0 0 {name=p165 lab=vddd}
C {lab_pin.sym} 2020 2470 0 0 {name=p166 lab=pl4_2}
C {lab_pin.sym} 2020 2500 0 0 {name=p167 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2750 0 0 {name=MPL4_4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2780 0 0 {name=p168 lab=pl4_4}
C {lab_pin.sym} 1980 2750 0 0 {name=p169 lab=vddd}
C {lab_pin.sym} 2020 2720 0 0 {name=p170 lab=pl4_3}
C {lab_pin.sym} 2020 2750 0 0 {name=p171 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3000 0 0 {name=MPL4_5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3030 0 0 {name=p172 lab=lost}
C {lab_pin.sym} 1980 3000 0 0 {name=p173 lab=vddd}
C {lab_pin.sym} 2020 2970 0 0 {name=p174 lab=pl4_4}
C {lab_pin.sym} 2020 3000 0 0 {name=p175 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2000 0 0 {name=MD_1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2030 0 0 {name=p176 lab=lost_1}
C {lab_pin.sym} 2480 2000 0 0 {name=p177 lab=vddd}
C {lab_pin.sym} 2520 1970 0 0 {name=p178 lab=lost}
C {lab_pin.sym} 2520 2000 0 0 {name=p179 lab=vss}
T {MD_1, MD_2: 0.3u/10u each, outweighs the pull-up from 0.65 to 0.78 V of vddd} 2545 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2250 0 0 {name=MD_2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2280 0 0 {name=p180 lab=vss}
C {lab_pin.sym} 2480 2250 0 0 {name=p181 lab=vddd}
C {lab_pin.sym} 2520 2220 0 0 {name=p182 lab=lost_1}
C {lab_pin.sym} 2520 2250 0 0 {name=p183 lab=vss}
T {Every detector device is cut into 10u segments, the longest the kit models} 0 1670 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2000 0 0 {name=MNF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=p65 lab=x}
C {lab_pin.sym} 2980 2000 0 0 {name=p66 lab=lost}
C {lab_pin.sym} 3020 2030 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 3020 2000 0 0 {name=p68 lab=vss}
T {MNF: pulls x low against MP2 while lost is high} 3045 1990 0 0 0.2 0.2 {}
