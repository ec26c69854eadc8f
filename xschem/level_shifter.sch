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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MPD l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=p53 lab=pu}
C {lab_pin.sym} -20 2000 0 0 {name=p54 lab=pu}
C {lab_pin.sym} 20 1970 0 0 {name=p55 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=p56 lab=vdd}
T {MPD: 0.3u/40u diode, takes a threshold off the pull-up's source} 45 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2000 0 0 {name=MPL1 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2030 0 0 {name=p57 lab=pl1}
C {lab_pin.sym} 480 2000 0 0 {name=p58 lab=vddd}
C {lab_pin.sym} 520 1970 0 0 {name=p59 lab=pu}
C {lab_pin.sym} 520 2000 0 0 {name=p60 lab=vdd}
T {MPL1: 0.3u/50u, four in series pass a few nA with vddd up and tens of nA once it has gone} 545 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2250 0 0 {name=MPL2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2280 0 0 {name=p69 lab=pl2}
C {lab_pin.sym} 480 2250 0 0 {name=p70 lab=vddd}
C {lab_pin.sym} 520 2220 0 0 {name=p71 lab=pl1}
C {lab_pin.sym} 520 2250 0 0 {name=p72 lab=vdd}
T {MPL2: as MPL1} 545 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2500 0 0 {name=MPL3 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2530 0 0 {name=p73 lab=pl3}
C {lab_pin.sym} 480 2500 0 0 {name=p74 lab=vddd}
C {lab_pin.sym} 520 2470 0 0 {name=p75 lab=pl2}
C {lab_pin.sym} 520 2500 0 0 {name=p76 lab=vdd}
T {MPL3: as MPL1} 545 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2750 0 0 {name=MPL4 l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2780 0 0 {name=p77 lab=lost}
C {lab_pin.sym} 480 2750 0 0 {name=p78 lab=vddd}
C {lab_pin.sym} 520 2720 0 0 {name=p79 lab=pl3}
C {lab_pin.sym} 520 2750 0 0 {name=p80 lab=vdd}
T {MPL4: as MPL1 (one 200u device stopped the solver)} 545 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2000 0 0 {name=MD l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=p61 lab=lost}
C {lab_pin.sym} 980 2000 0 0 {name=p62 lab=vddd}
C {lab_pin.sym} 1020 2030 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=p64 lab=vss}
T {MD: 0.3u/20u, outweighs the pull-up from 0.65 to 0.78 V of vddd} 1045 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=MNF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=p65 lab=x}
C {lab_pin.sym} 1480 2000 0 0 {name=p66 lab=lost}
C {lab_pin.sym} 1520 2030 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=p68 lab=vss}
T {MNF: pulls x low against MP2 while lost is high} 1545 1990 0 0 0.2 0.2 {}
