v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pb}
C {iopin.sym} -400 -20 0 0 {name=p28 lab=pc}
C {iopin.sym} -400 10 0 0 {name=p37 lab=a2}
C {iopin.sym} -400 20 0 0 {name=p2 lab=sense}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p5 lab=ms}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=pb}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p8 lab=vdd}
T {MS: one 4u/4u mirror unit, I, 3.6 uA or more at every corner} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MSC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p29 lab=sense}
C {lab_pin.sym} -20 200 0 0 {name=p30 lab=pc}
C {lab_pin.sym} 20 170 0 0 {name=p31 lab=ms}
C {lab_pin.sym} 20 200 0 0 {name=p32 lab=vdd}
T {MSC: cascode from PC, so sense sees current only once the cascode bias is up} 40 190 0 0 0.2 0.2 {}
T {Detector sink, a fixed current that does not scale with the core} 300 -120 0 0 0.3 0.3 {}
T {A sink biased from the core let a state with the mirror nearly off (PB 0.65 V below vdd, ss, -40 C) keep sense high.} 300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MD1 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=pd0a lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=pd0b lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=pd0c lab=d1}
C {lab_pin.sym} 320 0 0 0 {name=pd0d lab=vss}
T {MD1 to MD7: 0.45u/40u each, gates at vdd, 0.31 to 0.92 uA over the corners and 3.0 to 3.6 V, a quarter of MS or less} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MD2 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=pd1a lab=d1}
C {lab_pin.sym} 280 200 0 0 {name=pd1b lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=pd1c lab=d2}
C {lab_pin.sym} 320 200 0 0 {name=pd1d lab=vss}
T {stack unit} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MD3 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=pd2a lab=d2}
C {lab_pin.sym} 280 400 0 0 {name=pd2b lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=pd2c lab=d3}
C {lab_pin.sym} 320 400 0 0 {name=pd2d lab=vss}
T {stack unit} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MD4 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=pd3a lab=d3}
C {lab_pin.sym} 280 600 0 0 {name=pd3b lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=pd3c lab=d4}
C {lab_pin.sym} 320 600 0 0 {name=pd3d lab=vss}
T {stack unit} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MD5 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=pd4a lab=d4}
C {lab_pin.sym} 280 800 0 0 {name=pd4b lab=vdd}
C {lab_pin.sym} 320 830 0 0 {name=pd4c lab=d5}
C {lab_pin.sym} 320 800 0 0 {name=pd4d lab=vss}
T {stack unit} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MD6 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=pd5a lab=d5}
C {lab_pin.sym} 280 1000 0 0 {name=pd5b lab=vdd}
C {lab_pin.sym} 320 1030 0 0 {name=pd5c lab=d6}
C {lab_pin.sym} 320 1000 0 0 {name=pd5d lab=vss}
T {stack unit} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MD7 l=40u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=pd6a lab=d6}
C {lab_pin.sym} 280 1200 0 0 {name=pd6b lab=vdd}
C {lab_pin.sym} 320 1230 0 0 {name=pd6c lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=pd6d lab=vss}
T {stack unit} 340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p13 lab=sense}
C {lab_pin.sym} 600 30 0 0 {name=p14 lab=vss}
T {1 pF: a few us filter} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MIP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=p15 lab=kick}
C {lab_pin.sym} 880 0 0 0 {name=p16 lab=sense}
C {lab_pin.sym} 920 -30 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=p18 lab=vdd}
T {MIP: inverter pull-up, 0.5u/4u keeps its crossing current small} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MIN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p19 lab=kick}
C {lab_pin.sym} 1180 0 0 0 {name=p20 lab=sense}
C {lab_pin.sym} 1220 30 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p22 lab=vss}
T {MIN: inverter pull-down, 0.5u/4u as MIP} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MK l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p23 lab=pb}
C {lab_pin.sym} 1480 0 0 0 {name=p24 lab=kick}
C {lab_pin.sym} 1520 30 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=p26 lab=vss}
T {MK: pulls PB low while the mirror is off} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MKC l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=p33 lab=pc}
C {lab_pin.sym} 1480 200 0 0 {name=p34 lab=kick}
C {lab_pin.sym} 1520 230 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=p36 lab=vss}
T {MKC: pulls PC low too, because the cascode bias needs the mirror running} 1540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MKA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=p38 lab=a2}
C {lab_pin.sym} 1480 400 0 0 {name=p39 lab=sense}
C {lab_pin.sym} 1520 370 0 0 {name=p40 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=p41 lab=vdd}
T {MKA: lifts a2 above b3 while sense is low, so A1 pulls PB down with the kick} 1540 390 0 0 0.2 0.2 {}
