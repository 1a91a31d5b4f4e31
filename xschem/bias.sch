v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -600 -760 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=MODE}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=IB1A}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=IB1B}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=IB2A}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=IB2B}
T {reference diodes} 340 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -800 0 0 {name=MR1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 2 0 {name=l1 lab=VB1}
C {lab_pin.sym} 380 -800 0 0 {name=l2 lab=VB1}
C {lab_pin.sym} 420 -770 2 0 {name=l3 lab=AVSS}
C {lab_pin.sym} 420 -800 2 0 {name=l4 lab=AVSS}
T {reference: 2 units at 10 uA, Vov near 0.25 V} 490 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -640 0 0 {name=MR2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -670 2 0 {name=l5 lab=VB1}
C {lab_pin.sym} 380 -640 0 0 {name=l6 lab=VB1}
C {lab_pin.sym} 420 -610 2 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 420 -640 2 0 {name=l8 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -480 0 0 {name=MR3 w=16u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 2 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 380 -480 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 420 -450 2 0 {name=l11 lab=VB1}
C {lab_pin.sym} 420 -480 2 0 {name=l12 lab=AVSS}
T {cascode diode: eight times wider, so the cascode gates sit about 0.2 V lower and a 10 uA leg stays saturated at ss, 85 C, 3.0 V} 490 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -320 0 0 {name=MR4 w=16u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -350 2 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 380 -320 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 420 -290 2 0 {name=l15 lab=VB1}
C {lab_pin.sym} 420 -320 2 0 {name=l16 lab=AVSS}
T {integrator one legs} 740 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -800 0 0 {name=MC1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 2 0 {name=l17 lab=IB1A}
C {lab_pin.sym} 780 -800 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 820 -770 2 0 {name=l19 lab=X1}
C {lab_pin.sym} 820 -800 2 0 {name=l20 lab=AVSS}
T {cascode: output resistance near 1 GOhm} 890 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -640 0 0 {name=MO1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -670 2 0 {name=l21 lab=X1}
C {lab_pin.sym} 780 -640 0 0 {name=l22 lab=VB1}
C {lab_pin.sym} 820 -610 2 0 {name=l23 lab=AVSS}
C {lab_pin.sym} 820 -640 2 0 {name=l24 lab=AVSS}
T {1x leg: 5 uA, one unit against two} 890 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -480 0 0 {name=MS1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 2 0 {name=l25 lab=X1}
C {lab_pin.sym} 780 -480 0 0 {name=l26 lab=MODE}
C {lab_pin.sym} 820 -450 2 0 {name=l27 lab=Y1}
C {lab_pin.sym} 820 -480 2 0 {name=l28 lab=AVSS}
T {mode switch: about 15 mV drop at 5 uA} 890 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -320 0 0 {name=MM1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -350 2 0 {name=l29 lab=Y1}
C {lab_pin.sym} 780 -320 0 0 {name=l30 lab=VB1}
C {lab_pin.sym} 820 -290 2 0 {name=l31 lab=AVSS}
C {lab_pin.sym} 820 -320 2 0 {name=l32 lab=AVSS}
T {2x leg: equal unit} 890 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MC2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 2 0 {name=l33 lab=IB1B}
C {lab_pin.sym} 780 -160 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 820 -130 2 0 {name=l35 lab=X2}
C {lab_pin.sym} 820 -160 2 0 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MO2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l37 lab=X2}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=VB1}
C {lab_pin.sym} 820 30 2 0 {name=l39 lab=AVSS}
C {lab_pin.sym} 820 0 2 0 {name=l40 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MS2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 2 0 {name=l41 lab=X2}
C {lab_pin.sym} 780 160 0 0 {name=l42 lab=MODE}
C {lab_pin.sym} 820 190 2 0 {name=l43 lab=Y2}
C {lab_pin.sym} 820 160 2 0 {name=l44 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MM2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 2 0 {name=l45 lab=Y2}
C {lab_pin.sym} 780 320 0 0 {name=l46 lab=VB1}
C {lab_pin.sym} 820 350 2 0 {name=l47 lab=AVSS}
C {lab_pin.sym} 820 320 2 0 {name=l48 lab=AVSS}
T {integrator two legs} 1140 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -800 0 0 {name=MC3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 2 0 {name=l49 lab=IB2A}
C {lab_pin.sym} 1180 -800 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1220 -770 2 0 {name=l51 lab=X3}
C {lab_pin.sym} 1220 -800 2 0 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -640 0 0 {name=MO3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -670 2 0 {name=l53 lab=X3}
C {lab_pin.sym} 1180 -640 0 0 {name=l54 lab=VB1}
C {lab_pin.sym} 1220 -610 2 0 {name=l55 lab=AVSS}
C {lab_pin.sym} 1220 -640 2 0 {name=l56 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -480 0 0 {name=MS3 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 2 0 {name=l57 lab=X3}
C {lab_pin.sym} 1180 -480 0 0 {name=l58 lab=MODE}
C {lab_pin.sym} 1220 -450 2 0 {name=l59 lab=Y3}
C {lab_pin.sym} 1220 -480 2 0 {name=l60 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -320 0 0 {name=MM3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -350 2 0 {name=l61 lab=Y3}
C {lab_pin.sym} 1180 -320 0 0 {name=l62 lab=VB1}
C {lab_pin.sym} 1220 -290 2 0 {name=l63 lab=AVSS}
C {lab_pin.sym} 1220 -320 2 0 {name=l64 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -160 0 0 {name=MC4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 2 0 {name=l65 lab=IB2B}
C {lab_pin.sym} 1180 -160 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 1220 -130 2 0 {name=l67 lab=X4}
C {lab_pin.sym} 1220 -160 2 0 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MO4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l69 lab=X4}
C {lab_pin.sym} 1180 0 0 0 {name=l70 lab=VB1}
C {lab_pin.sym} 1220 30 2 0 {name=l71 lab=AVSS}
C {lab_pin.sym} 1220 0 2 0 {name=l72 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MS4 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 2 0 {name=l73 lab=X4}
C {lab_pin.sym} 1180 160 0 0 {name=l74 lab=MODE}
C {lab_pin.sym} 1220 190 2 0 {name=l75 lab=Y4}
C {lab_pin.sym} 1220 160 2 0 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MM4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 2 0 {name=l77 lab=Y4}
C {lab_pin.sym} 1180 320 0 0 {name=l78 lab=VB1}
C {lab_pin.sym} 1220 350 2 0 {name=l79 lab=AVSS}
C {lab_pin.sym} 1220 320 2 0 {name=l80 lab=AVSS}
T {decoupling} 1540 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -800 0 0 {name=CD1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -830 2 0 {name=l81 lab=VB1}
C {lab_pin.sym} 1600 -770 2 0 {name=l82 lab=AVSS}
T {one unit on each gate line: switching kicks made ngspice stall on the bare high-impedance node} 1690 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -640 0 0 {name=CD2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -670 2 0 {name=l83 lab=IBIAS}
C {lab_pin.sym} 1600 -610 2 0 {name=l84 lab=AVSS}
T {wire loads} 1940 -940 0 0 0.4 0.4 {}
T {Values come from integrator one's extracted netlist for like nodes, until this block is drawn.} 1940 -900 0 0 0.2 0.2 {}
T {VB1 and IBIAS each carry a decoupling unit, like VBNC there (183 fF), and are taken at 150 fF.} 1940 -880 0 0 0.2 0.2 {}
T {X1 to Y4 have no like node and are taken as short local nets.} 1940 -860 0 0 0.2 0.2 {}
C {capa.sym} 2000 -800 0 0 {name=Cw1 value=150f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 -830 2 0 {name=l85 lab=VB1}
C {lab_pin.sym} 2000 -770 2 0 {name=l86 lab=AVSS}
C {capa.sym} 2000 -640 0 0 {name=Cw2 value=150f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 -670 2 0 {name=l87 lab=IBIAS}
C {lab_pin.sym} 2000 -610 2 0 {name=l88 lab=AVSS}
C {capa.sym} 2000 -480 0 0 {name=Cw3 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 -510 2 0 {name=l89 lab=X1}
C {lab_pin.sym} 2000 -450 2 0 {name=l90 lab=AVSS}
C {capa.sym} 2000 -320 0 0 {name=Cw4 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 -350 2 0 {name=l91 lab=X2}
C {lab_pin.sym} 2000 -290 2 0 {name=l92 lab=AVSS}
C {capa.sym} 2000 -160 0 0 {name=Cw5 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 -190 2 0 {name=l93 lab=X3}
C {lab_pin.sym} 2000 -130 2 0 {name=l94 lab=AVSS}
C {capa.sym} 2000 0 0 0 {name=Cw6 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 -30 2 0 {name=l95 lab=X4}
C {lab_pin.sym} 2000 30 2 0 {name=l96 lab=AVSS}
C {capa.sym} 2000 160 0 0 {name=Cw7 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 130 2 0 {name=l97 lab=Y1}
C {lab_pin.sym} 2000 190 2 0 {name=l98 lab=AVSS}
C {capa.sym} 2000 320 0 0 {name=Cw8 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 290 2 0 {name=l99 lab=Y2}
C {lab_pin.sym} 2000 350 2 0 {name=l100 lab=AVSS}
C {capa.sym} 2000 480 0 0 {name=Cw9 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 450 2 0 {name=l101 lab=Y3}
C {lab_pin.sym} 2000 510 2 0 {name=l102 lab=AVSS}
C {capa.sym} 2000 640 0 0 {name=Cw10 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 610 2 0 {name=l103 lab=Y4}
C {lab_pin.sym} 2000 670 2 0 {name=l104 lab=AVSS}
