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
T {Tail and PMOS input pair} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {tail, one pbias unit} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MINN l=2u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l5 lab=fl}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=tail}
T {input 160u/2u, 320 um2 for 0.25 mV sigma. Weak inversion (gm/id 17 to 27) holds the mirror's share to 0.15 mV a device and the whole op-amp to 0.42 mV.} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MINP l=2u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l9 lab=fr}
C {lab_pin.sym} 1980 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 2020 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 2020 0 0 0 {name=l12 lab=tail}
T {input, matched to MINN} 2040 -10 0 0 0.2 0.2 {}
T {Top sources, I/8 a side} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MTL1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l13 lab=tl1}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 20 250 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=vdd}
T {unit 2u/4u on pbias, four in series source I/8} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 280 0 0 {name=MTL2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 0 {name=l17 lab=tl2}
C {lab_pin.sym} 980 280 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1020 250 0 0 {name=l19 lab=tl1}
C {lab_pin.sym} 1020 280 0 0 {name=l20 lab=vdd}
T {unit} 1040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 280 0 0 {name=MTL3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 310 0 0 {name=l21 lab=tl3}
C {lab_pin.sym} 1980 280 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 2020 250 0 0 {name=l23 lab=tl2}
C {lab_pin.sym} 2020 280 0 0 {name=l24 lab=vdd}
T {unit} 2040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 280 0 0 {name=MTL4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 310 0 0 {name=l25 lab=x}
C {lab_pin.sym} 2980 280 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 3020 250 0 0 {name=l27 lab=tl3}
C {lab_pin.sym} 3020 280 0 0 {name=l28 lab=vdd}
T {unit} 3040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MTR1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l29 lab=tr1}
C {lab_pin.sym} -20 480 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l32 lab=vdd}
T {unit 2u/4u on pbias, four in series source I/8} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=MTR2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l33 lab=tr2}
C {lab_pin.sym} 980 480 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1020 450 0 0 {name=l35 lab=tr1}
C {lab_pin.sym} 1020 480 0 0 {name=l36 lab=vdd}
T {unit} 1040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=MTR3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l37 lab=tr3}
C {lab_pin.sym} 1980 480 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 2020 450 0 0 {name=l39 lab=tr2}
C {lab_pin.sym} 2020 480 0 0 {name=l40 lab=vdd}
T {unit} 2040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 480 0 0 {name=MTR4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 510 0 0 {name=l41 lab=y}
C {lab_pin.sym} 2980 480 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 3020 450 0 0 {name=l43 lab=tr3}
C {lab_pin.sym} 3020 480 0 0 {name=l44 lab=vdd}
T {unit} 3040 470 0 0 0.2 0.2 {}
T {NMOS cascodes and mirror} 0 640 0 0 0.3 0.3 {}
T {NC from MNB holds the folds between 0.34 V (slow_cold) and 0.50 V (fast_hot). The mirror and both cascodes keep at least 0.14 V above VDSAT.} 0 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MCL l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l45 lab=x}
C {lab_pin.sym} -20 760 0 0 {name=l46 lab=nc}
C {lab_pin.sym} 20 790 0 0 {name=l47 lab=fl}
C {lab_pin.sym} 20 760 0 0 {name=l48 lab=vss}
T {cascode 16u/2u in weak inversion, I/8} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 760 0 0 {name=MCR l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l49 lab=y}
C {lab_pin.sym} 980 760 0 0 {name=l50 lab=nc}
C {lab_pin.sym} 1020 790 0 0 {name=l51 lab=fr}
C {lab_pin.sym} 1020 760 0 0 {name=l52 lab=vss}
T {cascode, matched to MCL} 1040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 760 0 0 {name=MSL l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 0 {name=l53 lab=fl}
C {lab_pin.sym} 1980 760 0 0 {name=l54 lab=x}
C {lab_pin.sym} 2020 790 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 760 0 0 {name=l56 lab=vss}
T {mirror 20u/20u at 5/8 I, 400 um2 for a 0.15 mV offset share, VDSAT 0.20 to 0.29 V} 2040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 760 0 0 {name=MSR l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 730 0 0 {name=l57 lab=fr}
C {lab_pin.sym} 2980 760 0 0 {name=l58 lab=x}
C {lab_pin.sym} 3020 790 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3020 760 0 0 {name=l60 lab=vss}
T {mirror output, matched to MSL} 3040 750 0 0 0.2 0.2 {}
T {Cascode bias} 0 920 0 0 0.3 0.3 {}
T {nbias is not used. Cascodes on nbias put the folds at 0.58 V at fast_hot and left MCR 30 mV above VDSAT.} 0 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MNB l=18u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l61 lab=nc}
C {lab_pin.sym} -20 1040 0 0 {name=l62 lab=nc}
C {lab_pin.sym} 20 1070 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l64 lab=vss}
T {cascode bias diode 1u/18u at I/8, NC 1.10 to 1.12 V} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1040 0 0 {name=MNC l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l65 lab=nc}
C {lab_pin.sym} 980 1040 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 1020 1010 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l68 lab=vdd}
T {source 2u/16u on pbias, I/8 into MNB} 1040 1030 0 0 0.2 0.2 {}
T {Output stage and compensation} 0 1400 0 0 0.3 0.3 {}
T {Loop 2 crosses at 0.18 to 0.27 MHz. RZ puts a zero near 1 MHz, close to the follower's pole with 60 pF on vref, and the margin stays near 70 degrees.} 0 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=MO l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=l69 lab=out}
C {lab_pin.sym} -20 1520 0 0 {name=l70 lab=y}
C {lab_pin.sym} 20 1550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 1520 0 0 {name=l72 lab=vss}
T {driver 6u/4u referred to vss, y at 0.82 to 0.89 V} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1520 0 0 {name=MPU l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1550 0 0 {name=l73 lab=out}
C {lab_pin.sym} 980 1520 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 1020 1490 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 1520 0 0 {name=l76 lab=vdd}
T {pull-up, one pbias unit} 1040 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1520 0 0 {name=RZ w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1490 0 0 {name=l77 lab=y}
C {lab_pin.sym} 2000 1550 0 0 {name=l78 lab=rz}
T {Rz 0.5u x 85u, 39 to 47 kohm, zero 0.85 to 1.14 MHz} 2040 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1720 0 0 {name=CC1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1690 0 0 {name=l79 lab=rz}
C {lab_pin.sym} 0 1750 0 0 {name=l80 lab=out}
T {four 45u squares, 11 to 13 pF from rz to out} 40 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1720 0 0 {name=CC2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1690 0 0 {name=l81 lab=rz}
C {lab_pin.sym} 1000 1750 0 0 {name=l82 lab=out}
T {part of the Miller capacitor} 1040 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1720 0 0 {name=CC3 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1690 0 0 {name=l83 lab=rz}
C {lab_pin.sym} 2000 1750 0 0 {name=l84 lab=out}
T {part of the Miller capacitor} 2040 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1720 0 0 {name=CC4 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1690 0 0 {name=l85 lab=rz}
C {lab_pin.sym} 3000 1750 0 0 {name=l86 lab=out}
T {part of the Miller capacitor} 3040 1710 0 0 0.2 0.2 {}
