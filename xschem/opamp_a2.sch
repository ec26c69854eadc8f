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
T {tail: one pbias unit, I = 5 uA} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MINN l=5u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l5 lab=fl}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=tail}
T {inn side 64u/5u: 320 um2 for 0.36 mV pair sigma, W/L 13 raises gm so the NMOS sinks add little offset} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MINP l=5u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l9 lab=fr}
C {lab_pin.sym} 2980 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 3020 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 3020 0 0 0 {name=l12 lab=tail}
T {inp side, same as MINN, own well on tail} 3040 -10 0 0 0.2 0.2 {}
T {Top sources, four pbias units in series for I/4} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MTL1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l13 lab=tl1}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 20 250 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l16 lab=vdd}
T {4u/4u unit, 1.25 uA a side keeps supply current and offset share small} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 280 0 0 {name=MTL2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 0 {name=l17 lab=tl2}
C {lab_pin.sym} 980 280 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1020 250 0 0 {name=l19 lab=tl1}
C {lab_pin.sym} 1020 280 0 0 {name=l20 lab=vdd}
T {unit} 1040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 280 0 0 {name=MTL3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 310 0 0 {name=l21 lab=tl3}
C {lab_pin.sym} 1980 280 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 2020 250 0 0 {name=l23 lab=tl2}
C {lab_pin.sym} 2020 280 0 0 {name=l24 lab=vdd}
T {unit} 2040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 280 0 0 {name=MTL4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 310 0 0 {name=l25 lab=x}
C {lab_pin.sym} 2980 280 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 3020 250 0 0 {name=l27 lab=tl3}
C {lab_pin.sym} 3020 280 0 0 {name=l28 lab=vdd}
T {unit} 3040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MTR1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l29 lab=tr1}
C {lab_pin.sym} -20 480 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l32 lab=vdd}
T {4u/4u unit, 1.25 uA a side keeps supply current and offset share small} 40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=MTR2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l33 lab=tr2}
C {lab_pin.sym} 980 480 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1020 450 0 0 {name=l35 lab=tr1}
C {lab_pin.sym} 1020 480 0 0 {name=l36 lab=vdd}
T {unit} 1040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=MTR3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l37 lab=tr3}
C {lab_pin.sym} 1980 480 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 2020 450 0 0 {name=l39 lab=tr2}
C {lab_pin.sym} 2020 480 0 0 {name=l40 lab=vdd}
T {unit} 2040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 480 0 0 {name=MTR4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 510 0 0 {name=l41 lab=y}
C {lab_pin.sym} 2980 480 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 3020 450 0 0 {name=l43 lab=tr3}
C {lab_pin.sym} 3020 480 0 0 {name=l44 lab=vdd}
T {unit} 3040 470 0 0 0.2 0.2 {}
T {Folded cascode and NMOS mirror} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MCL l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l45 lab=x}
C {lab_pin.sym} -20 760 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 20 790 0 0 {name=l47 lab=fl}
C {lab_pin.sym} 20 760 0 0 {name=l48 lab=vss}
T {cascode 8u/2u on nbias: weak inversion, folds sit 0.42 to 0.54 V} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 760 0 0 {name=MCR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l49 lab=y}
C {lab_pin.sym} 980 760 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1020 790 0 0 {name=l51 lab=fr}
C {lab_pin.sym} 1020 760 0 0 {name=l52 lab=vss}
T {cascode, same as MCL} 1040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 760 0 0 {name=MSL l=24u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 0 {name=l53 lab=fl}
C {lab_pin.sym} 1980 760 0 0 {name=l54 lab=x}
C {lab_pin.sym} 2020 790 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 760 0 0 {name=l56 lab=vss}
T {sink 12u/24u: 288 um2 and low gm keep its offset share near 0.3 mV, large gates put the mirror pole near 1.5 MHz} 2040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 760 0 0 {name=MSR l=24u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 730 0 0 {name=l57 lab=fr}
C {lab_pin.sym} 2980 760 0 0 {name=l58 lab=x}
C {lab_pin.sym} 3020 790 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3020 760 0 0 {name=l60 lab=vss}
T {sink, mirror of MSL} 3040 750 0 0 0.2 0.2 {}
T {Output stage and compensation} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MO l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l61 lab=out}
C {lab_pin.sym} -20 1040 0 0 {name=l62 lab=y}
C {lab_pin.sym} 20 1070 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l64 lab=vss}
T {driver 8u/4u: 5 uA near weak inversion, gm for the second pole, gate referred to vss} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1040 0 0 {name=MPU l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l65 lab=out}
C {lab_pin.sym} 980 1040 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 1020 1010 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 1040 0 0 {name=l68 lab=vdd}
T {pull-up: one pbias unit, 5 uA, gate follows vdd through pbias} 1040 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1040 0 0 {name=RZ w=0.5u l=70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1010 0 0 {name=l69 lab=y}
C {lab_pin.sym} 2000 1070 0 0 {name=l70 lab=rz}
T {Rz 0.5u x 70u (36k): zero near 1 MHz lifts the phase at unity gain} 2040 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1040 0 0 {name=CC model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1010 0 0 {name=l71 lab=rz}
C {lab_pin.sym} 3000 1070 0 0 {name=l72 lab=out}
T {Cc 65u x 65u (6.3 pF): unity gain near 0.8 MHz, well below the mirror pole} 3040 1030 0 0 0.2 0.2 {}
