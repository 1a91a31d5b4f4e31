v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=RST}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=CHOP}
C {opin.sym} -600 -700 0 0 {name=p6 lab=P1}
C {opin.sym} -600 -680 0 0 {name=p7 lab=P1B}
C {opin.sym} -600 -660 0 0 {name=p8 lab=P1D}
C {opin.sym} -600 -640 0 0 {name=p9 lab=P1DB}
C {opin.sym} -600 -620 0 0 {name=p10 lab=P2}
C {opin.sym} -600 -600 0 0 {name=p11 lab=P2B}
C {opin.sym} -600 -580 0 0 {name=p12 lab=P2D}
C {opin.sym} -600 -560 0 0 {name=p13 lab=P2DB}
C {opin.sym} -600 -540 0 0 {name=p14 lab=CHA}
C {opin.sym} -600 -520 0 0 {name=p15 lab=CHAB}
C {opin.sym} -600 -500 0 0 {name=p16 lab=CHB}
C {opin.sym} -600 -480 0 0 {name=p17 lab=CHBB}
C {opin.sym} -600 -460 0 0 {name=p18 lab=RSTS}
C {opin.sym} -600 -440 0 0 {name=p19 lab=RSTSB}
T {phase generator} -600 -1100 0 0 0.6 0.6 {}
T {p1 and p1d} 340 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -800 0 0 {name=MG1N1 w=2.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 2 0 {name=l1 lab=P1B}
C {lab_pin.sym} 380 -800 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 420 -770 2 0 {name=l3 lab=P1B_STACK}
C {lab_pin.sym} 420 -800 2 0 {name=l4 lab=AVSS}
T {NAND: p1 waits for the clock and the end of p2d} 490 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -640 0 0 {name=MG1N2 w=2.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -670 2 0 {name=l5 lab=P1B_STACK}
C {lab_pin.sym} 380 -640 0 0 {name=l6 lab=P2D_OVER}
C {lab_pin.sym} 420 -610 2 0 {name=l7 lab=AVSS}
C {lab_pin.sym} 420 -640 2 0 {name=l8 lab=AVSS}
T {stack twice the width, P1B carries 140 fF} 490 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=MG1P1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -450 2 0 {name=l9 lab=P1B}
C {lab_pin.sym} 380 -480 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 420 -510 2 0 {name=l11 lab=AVDD}
C {lab_pin.sym} 420 -480 2 0 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=MG1P2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 2 0 {name=l13 lab=P1B}
C {lab_pin.sym} 380 -320 0 0 {name=l14 lab=P2D_OVER}
C {lab_pin.sym} 420 -350 2 0 {name=l15 lab=AVDD}
C {lab_pin.sym} 420 -320 2 0 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=MD1N w=0.8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 2 0 {name=l17 lab=P1}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=P1B}
C {lab_pin.sym} 420 -130 2 0 {name=l19 lab=AVSS}
C {lab_pin.sym} 420 -160 2 0 {name=l20 lab=AVSS}
T {P1: 120 fF in about 1.2 ns} 490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MD1P w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 2 0 {name=l21 lab=P1}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=P1B}
C {lab_pin.sym} 420 -30 2 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 420 0 2 0 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MR1N w=0.6u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 2 0 {name=l25 lab=P1_RAMP}
C {lab_pin.sym} 380 160 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 420 190 2 0 {name=l27 lab=AVSS}
C {lab_pin.sym} 420 160 2 0 {name=l28 lab=AVSS}
T {weak pair into one MIM unit: 2.8 ns lag at typical} 490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MR1P w=1.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 2 0 {name=l29 lab=P1_RAMP}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 420 290 2 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 420 320 2 0 {name=l32 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 400 480 0 0 {name=CR1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 450 2 0 {name=l33 lab=P1_RAMP}
C {lab_pin.sym} 400 510 2 0 {name=l34 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=MD1DN w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 2 0 {name=l35 lab=P1D}
C {lab_pin.sym} 380 640 0 0 {name=l36 lab=P1_RAMP}
C {lab_pin.sym} 420 670 2 0 {name=l37 lab=AVSS}
C {lab_pin.sym} 420 640 2 0 {name=l38 lab=AVSS}
T {P1D: 170 fF from a slow input} 490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MD1DP w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 2 0 {name=l39 lab=P1D}
C {lab_pin.sym} 380 800 0 0 {name=l40 lab=P1_RAMP}
C {lab_pin.sym} 420 770 2 0 {name=l41 lab=AVDD}
C {lab_pin.sym} 420 800 2 0 {name=l42 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=MD1DBN w=1.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 2 0 {name=l43 lab=P1DB}
C {lab_pin.sym} 380 960 0 0 {name=l44 lab=P1D}
C {lab_pin.sym} 420 990 2 0 {name=l45 lab=AVSS}
C {lab_pin.sym} 420 960 2 0 {name=l46 lab=AVSS}
T {P1DB: 340 fF} 490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1120 0 0 {name=MD1DBP w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1150 2 0 {name=l47 lab=P1DB}
C {lab_pin.sym} 380 1120 0 0 {name=l48 lab=P1D}
C {lab_pin.sym} 420 1090 2 0 {name=l49 lab=AVDD}
C {lab_pin.sym} 420 1120 2 0 {name=l50 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1280 0 0 {name=MT1N w=0.4u l=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 2 0 {name=l51 lab=P1D_TAIL}
C {lab_pin.sym} 380 1280 0 0 {name=l52 lab=P1DB}
C {lab_pin.sym} 420 1310 2 0 {name=l53 lab=AVSS}
C {lab_pin.sym} 420 1280 2 0 {name=l54 lab=AVSS}
T {weak fall, 0.4/0.8 um: p2 waits at least 4.6 ns after p1d falls at every corner} 490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1440 0 0 {name=MT1P w=3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 2 0 {name=l55 lab=P1D_TAIL}
C {lab_pin.sym} 380 1440 0 0 {name=l56 lab=P1DB}
C {lab_pin.sym} 420 1410 2 0 {name=l57 lab=AVDD}
C {lab_pin.sym} 420 1440 2 0 {name=l58 lab=AVDD}
T {strong rise, so no ramp at the start of p1} 490 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CT1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 2 0 {name=l59 lab=P1D_TAIL}
C {lab_pin.sym} 400 1630 2 0 {name=l60 lab=AVSS}
T {p2 and p2d} 940 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -800 0 0 {name=MG2N1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 2 0 {name=l61 lab=P2}
C {lab_pin.sym} 980 -800 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 1020 -770 2 0 {name=l63 lab=AVSS}
C {lab_pin.sym} 1020 -800 2 0 {name=l64 lab=AVSS}
T {NOR: p2 waits for the clock and the end of p1d} 1090 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -640 0 0 {name=MG2N2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 2 0 {name=l65 lab=P2}
C {lab_pin.sym} 980 -640 0 0 {name=l66 lab=P1D_TAIL}
C {lab_pin.sym} 1020 -610 2 0 {name=l67 lab=AVSS}
C {lab_pin.sym} 1020 -640 2 0 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -480 0 0 {name=MG2P1 w=6.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -450 2 0 {name=l69 lab=P2_STACK}
C {lab_pin.sym} 980 -480 0 0 {name=l70 lab=CLK}
C {lab_pin.sym} 1020 -510 2 0 {name=l71 lab=AVDD}
C {lab_pin.sym} 1020 -480 2 0 {name=l72 lab=AVDD}
T {stack drives P2: 100 fF} 1090 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 0 {name=MG2P2 w=6.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 2 0 {name=l73 lab=P2}
C {lab_pin.sym} 980 -320 0 0 {name=l74 lab=P1D_TAIL}
C {lab_pin.sym} 1020 -350 2 0 {name=l75 lab=P2_STACK}
C {lab_pin.sym} 1020 -320 2 0 {name=l76 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=MD2BN w=0.8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 2 0 {name=l77 lab=P2B}
C {lab_pin.sym} 980 -160 0 0 {name=l78 lab=P2}
C {lab_pin.sym} 1020 -130 2 0 {name=l79 lab=AVSS}
C {lab_pin.sym} 1020 -160 2 0 {name=l80 lab=AVSS}
T {P2B: 140 fF} 1090 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MD2BP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 2 0 {name=l81 lab=P2B}
C {lab_pin.sym} 980 0 0 0 {name=l82 lab=P2}
C {lab_pin.sym} 1020 -30 2 0 {name=l83 lab=AVDD}
C {lab_pin.sym} 1020 0 2 0 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 0 {name=MR2N w=0.6u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 2 0 {name=l85 lab=P2_RAMP}
C {lab_pin.sym} 980 160 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 1020 190 2 0 {name=l87 lab=AVSS}
C {lab_pin.sym} 1020 160 2 0 {name=l88 lab=AVSS}
T {as for p1} 1090 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 320 0 0 {name=MR2P w=1.4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 2 0 {name=l89 lab=P2_RAMP}
C {lab_pin.sym} 980 320 0 0 {name=l90 lab=P2}
C {lab_pin.sym} 1020 290 2 0 {name=l91 lab=AVDD}
C {lab_pin.sym} 1020 320 2 0 {name=l92 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1000 480 0 0 {name=CR2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 2 0 {name=l93 lab=P2_RAMP}
C {lab_pin.sym} 1000 510 2 0 {name=l94 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=MD2DN w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 2 0 {name=l95 lab=P2D}
C {lab_pin.sym} 980 640 0 0 {name=l96 lab=P2_RAMP}
C {lab_pin.sym} 1020 670 2 0 {name=l97 lab=AVSS}
C {lab_pin.sym} 1020 640 2 0 {name=l98 lab=AVSS}
T {P2D: 150 fF from a slow input} 1090 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MD2DP w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 2 0 {name=l99 lab=P2D}
C {lab_pin.sym} 980 800 0 0 {name=l100 lab=P2_RAMP}
C {lab_pin.sym} 1020 770 2 0 {name=l101 lab=AVDD}
C {lab_pin.sym} 1020 800 2 0 {name=l102 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 960 0 0 {name=MD2DBN w=1.2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 930 2 0 {name=l103 lab=P2DB}
C {lab_pin.sym} 980 960 0 0 {name=l104 lab=P2D}
C {lab_pin.sym} 1020 990 2 0 {name=l105 lab=AVSS}
C {lab_pin.sym} 1020 960 2 0 {name=l106 lab=AVSS}
T {P2DB: 240 fF} 1090 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1120 0 0 {name=MD2DBP w=3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1150 2 0 {name=l107 lab=P2DB}
C {lab_pin.sym} 980 1120 0 0 {name=l108 lab=P2D}
C {lab_pin.sym} 1020 1090 2 0 {name=l109 lab=AVDD}
C {lab_pin.sym} 1020 1120 2 0 {name=l110 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1280 0 0 {name=MT2N w=1.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 2 0 {name=l111 lab=P2D_OVER}
C {lab_pin.sym} 980 1280 0 0 {name=l112 lab=P2D}
C {lab_pin.sym} 1020 1310 2 0 {name=l113 lab=AVSS}
C {lab_pin.sym} 1020 1280 2 0 {name=l114 lab=AVSS}
T {strong fall, so no ramp at the start of p2} 1090 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1440 0 0 {name=MT2P w=0.93u l=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 2 0 {name=l115 lab=P2D_OVER}
C {lab_pin.sym} 980 1440 0 0 {name=l116 lab=P2D}
C {lab_pin.sym} 1020 1410 2 0 {name=l117 lab=AVDD}
C {lab_pin.sym} 1020 1440 2 0 {name=l118 lab=AVDD}
T {weak rise, 0.93/0.7 um: p1 waits at least 4.6 ns after p2d falls at every corner} 1090 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CT2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 2 0 {name=l119 lab=P2D_OVER}
C {lab_pin.sym} 1000 1630 2 0 {name=l120 lab=AVSS}
T {reset} 1540 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -800 0 0 {name=MSN1 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 2 0 {name=l121 lab=RSTSB}
C {lab_pin.sym} 1580 -800 0 0 {name=l122 lab=RST}
C {lab_pin.sym} 1620 -770 2 0 {name=l123 lab=AVSS}
C {lab_pin.sym} 1620 -800 2 0 {name=l124 lab=AVSS}
T {NOR: RST asserts at once} 1690 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -640 0 0 {name=MSN2 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -670 2 0 {name=l125 lab=RSTSB}
C {lab_pin.sym} 1580 -640 0 0 {name=l126 lab=RESET_HELD}
C {lab_pin.sym} 1620 -610 2 0 {name=l127 lab=AVSS}
C {lab_pin.sym} 1620 -640 2 0 {name=l128 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -480 0 0 {name=MSP1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -450 2 0 {name=l129 lab=RSTSB_STACK}
C {lab_pin.sym} 1580 -480 0 0 {name=l130 lab=RST}
C {lab_pin.sym} 1620 -510 2 0 {name=l131 lab=AVDD}
C {lab_pin.sym} 1620 -480 2 0 {name=l132 lab=AVDD}
T {stack drives RSTSB: 135 fF} 1690 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -320 0 0 {name=MSP2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -290 2 0 {name=l133 lab=RSTSB}
C {lab_pin.sym} 1580 -320 0 0 {name=l134 lab=RESET_HELD}
C {lab_pin.sym} 1620 -350 2 0 {name=l135 lab=RSTSB_STACK}
C {lab_pin.sym} 1620 -320 2 0 {name=l136 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -160 0 0 {name=MSIN w=0.8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -190 2 0 {name=l137 lab=RSTS}
C {lab_pin.sym} 1580 -160 0 0 {name=l138 lab=RSTSB}
C {lab_pin.sym} 1620 -130 2 0 {name=l139 lab=AVSS}
C {lab_pin.sym} 1620 -160 2 0 {name=l140 lab=AVSS}
T {RSTS: 90 fF} 1690 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSIP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 2 0 {name=l141 lab=RSTS}
C {lab_pin.sym} 1580 0 0 0 {name=l142 lab=RSTSB}
C {lab_pin.sym} 1620 -30 2 0 {name=l143 lab=AVDD}
C {lab_pin.sym} 1620 0 2 0 {name=l144 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=MHN1 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 2 0 {name=l145 lab=RESET_HELD}
C {lab_pin.sym} 1580 160 0 0 {name=l146 lab=RSTSB}
C {lab_pin.sym} 1620 190 2 0 {name=l147 lab=AVSS}
C {lab_pin.sym} 1620 160 2 0 {name=l148 lab=AVSS}
T {holds reset after RST falls} 1690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=MHN2 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 2 0 {name=l149 lab=RESET_HELD}
C {lab_pin.sym} 1580 320 0 0 {name=l150 lab=P1B}
C {lab_pin.sym} 1620 350 2 0 {name=l151 lab=RESET_HELD_N}
C {lab_pin.sym} 1620 320 2 0 {name=l152 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MHN3 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 2 0 {name=l153 lab=RESET_HELD_N}
C {lab_pin.sym} 1580 480 0 0 {name=l154 lab=P1D}
C {lab_pin.sym} 1620 510 2 0 {name=l155 lab=AVSS}
C {lab_pin.sym} 1620 480 2 0 {name=l156 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 640 0 0 {name=MHP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 2 0 {name=l157 lab=RESET_HELD_P}
C {lab_pin.sym} 1580 640 0 0 {name=l158 lab=RSTSB}
C {lab_pin.sym} 1620 610 2 0 {name=l159 lab=AVDD}
C {lab_pin.sym} 1620 640 2 0 {name=l160 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MHP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 2 0 {name=l161 lab=RESET_HELD}
C {lab_pin.sym} 1580 800 0 0 {name=l162 lab=P1B}
C {lab_pin.sym} 1620 770 2 0 {name=l163 lab=RESET_HELD_P}
C {lab_pin.sym} 1620 800 2 0 {name=l164 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=MHP3 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 2 0 {name=l165 lab=RESET_HELD}
C {lab_pin.sym} 1580 960 0 0 {name=l166 lab=P1D}
C {lab_pin.sym} 1620 930 2 0 {name=l167 lab=RESET_HELD_P}
C {lab_pin.sym} 1620 960 2 0 {name=l168 lab=AVDD}
T {Reset ends in the window from the fall of p1 to the fall of p1d, about 2.4 ns after the falling clock edge.} 1510 1060 0 0 0.2 0.2 {}
T {It is released before p2 starts, half a period away from the chopper edge.} 1510 1090 0 0 0.2 0.2 {}
T {chopper master} 2140 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -800 0 0 {name=MNN1 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -830 2 0 {name=l169 lab=NEXT_A}
C {lab_pin.sym} 2180 -800 0 0 {name=l170 lab=CHA}
C {lab_pin.sym} 2220 -770 2 0 {name=l171 lab=NEXT_A_N1}
C {lab_pin.sym} 2220 -800 2 0 {name=l172 lab=AVSS}
T {next state A: after B, in reset or with CHOP low} 2290 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -640 0 0 {name=MNN2 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -670 2 0 {name=l173 lab=NEXT_A_N1}
C {lab_pin.sym} 2180 -640 0 0 {name=l174 lab=CHOP}
C {lab_pin.sym} 2220 -610 2 0 {name=l175 lab=NEXT_A_N2}
C {lab_pin.sym} 2220 -640 2 0 {name=l176 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -480 0 0 {name=MNN3 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -510 2 0 {name=l177 lab=NEXT_A_N2}
C {lab_pin.sym} 2180 -480 0 0 {name=l178 lab=RSTSB}
C {lab_pin.sym} 2220 -450 2 0 {name=l179 lab=AVSS}
C {lab_pin.sym} 2220 -480 2 0 {name=l180 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -320 0 0 {name=MNP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -290 2 0 {name=l181 lab=NEXT_A}
C {lab_pin.sym} 2180 -320 0 0 {name=l182 lab=CHA}
C {lab_pin.sym} 2220 -350 2 0 {name=l183 lab=AVDD}
C {lab_pin.sym} 2220 -320 2 0 {name=l184 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -160 0 0 {name=MNP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 2 0 {name=l185 lab=NEXT_A}
C {lab_pin.sym} 2180 -160 0 0 {name=l186 lab=CHOP}
C {lab_pin.sym} 2220 -190 2 0 {name=l187 lab=AVDD}
C {lab_pin.sym} 2220 -160 2 0 {name=l188 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MNP3 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 2 0 {name=l189 lab=NEXT_A}
C {lab_pin.sym} 2180 0 0 0 {name=l190 lab=RSTSB}
C {lab_pin.sym} 2220 -30 2 0 {name=l191 lab=AVDD}
C {lab_pin.sym} 2220 0 2 0 {name=l192 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 160 0 0 {name=MLN w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 130 2 0 {name=l193 lab=NEXT_A}
C {lab_pin.sym} 2180 160 0 0 {name=l194 lab=P2}
C {lab_pin.sym} 2220 190 2 0 {name=l195 lab=GO_A}
C {lab_pin.sym} 2220 160 2 0 {name=l196 lab=AVSS}
T {latch open in p2, so it never moves while p1 flips the chopper} 2290 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 320 0 0 {name=MLP w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 350 2 0 {name=l197 lab=NEXT_A}
C {lab_pin.sym} 2180 320 0 0 {name=l198 lab=P2B}
C {lab_pin.sym} 2220 290 2 0 {name=l199 lab=GO_A}
C {lab_pin.sym} 2220 320 2 0 {name=l200 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 480 0 0 {name=MLIN w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 450 2 0 {name=l201 lab=GO_B}
C {lab_pin.sym} 2180 480 0 0 {name=l202 lab=GO_A}
C {lab_pin.sym} 2220 510 2 0 {name=l203 lab=AVSS}
C {lab_pin.sym} 2220 480 2 0 {name=l204 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 640 0 0 {name=MLIP w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 670 2 0 {name=l205 lab=GO_B}
C {lab_pin.sym} 2180 640 0 0 {name=l206 lab=GO_A}
C {lab_pin.sym} 2220 610 2 0 {name=l207 lab=AVDD}
C {lab_pin.sym} 2220 640 2 0 {name=l208 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 800 0 0 {name=MLFN w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 2 0 {name=l209 lab=GO_A}
C {lab_pin.sym} 2180 800 0 0 {name=l210 lab=GO_B}
C {lab_pin.sym} 2220 830 2 0 {name=l211 lab=AVSS}
C {lab_pin.sym} 2220 800 2 0 {name=l212 lab=AVSS}
T {weak keeper, overdriven through the gate above} 2290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 960 0 0 {name=MLFP w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 990 2 0 {name=l213 lab=GO_A}
C {lab_pin.sym} 2180 960 0 0 {name=l214 lab=GO_B}
C {lab_pin.sym} 2220 930 2 0 {name=l215 lab=AVDD}
C {lab_pin.sym} 2220 960 2 0 {name=l216 lab=AVDD}
T {chopper} 2740 -940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -800 0 0 {name=MAN1 w=0.8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -830 2 0 {name=l217 lab=CHA}
C {lab_pin.sym} 2780 -800 0 0 {name=l218 lab=CHB}
C {lab_pin.sym} 2820 -770 2 0 {name=l219 lab=AVSS}
C {lab_pin.sym} 2820 -800 2 0 {name=l220 lab=AVSS}
T {CHA low while CHB is high, or from the start of p1 on the way to B} 2890 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -640 0 0 {name=MAN2 w=1.2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -670 2 0 {name=l221 lab=CHA}
C {lab_pin.sym} 2780 -640 0 0 {name=l222 lab=P1}
C {lab_pin.sym} 2820 -610 2 0 {name=l223 lab=CHA_N}
C {lab_pin.sym} 2820 -640 2 0 {name=l224 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -480 0 0 {name=MAN3 w=1.2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 2 0 {name=l225 lab=CHA_N}
C {lab_pin.sym} 2780 -480 0 0 {name=l226 lab=GO_B}
C {lab_pin.sym} 2820 -450 2 0 {name=l227 lab=AVSS}
C {lab_pin.sym} 2820 -480 2 0 {name=l228 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -320 0 0 {name=MAP1 w=3.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -290 2 0 {name=l229 lab=CHA_P}
C {lab_pin.sym} 2780 -320 0 0 {name=l230 lab=CHB}
C {lab_pin.sym} 2820 -350 2 0 {name=l231 lab=CHA_R}
C {lab_pin.sym} 2820 -320 2 0 {name=l232 lab=AVDD}
T {CHA rises only after CHB has fallen: break before make} 2890 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -160 0 0 {name=MAP2 w=3.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 2 0 {name=l233 lab=CHA}
C {lab_pin.sym} 2780 -160 0 0 {name=l234 lab=P1}
C {lab_pin.sym} 2820 -190 2 0 {name=l235 lab=CHA_P}
C {lab_pin.sym} 2820 -160 2 0 {name=l236 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MAP3 w=3.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 2 0 {name=l237 lab=CHA}
C {lab_pin.sym} 2780 0 0 0 {name=l238 lab=GO_B}
C {lab_pin.sym} 2820 -30 2 0 {name=l239 lab=CHA_P}
C {lab_pin.sym} 2820 0 2 0 {name=l240 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 160 0 0 {name=MAIN w=1.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 130 2 0 {name=l241 lab=CHAB}
C {lab_pin.sym} 2780 160 0 0 {name=l242 lab=CHA}
C {lab_pin.sym} 2820 190 2 0 {name=l243 lab=AVSS}
C {lab_pin.sym} 2820 160 2 0 {name=l244 lab=AVSS}
T {quick, so CHAB turns its switches off before CHB rises} 2890 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 320 0 0 {name=MAIP w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 350 2 0 {name=l245 lab=CHAB}
C {lab_pin.sym} 2780 320 0 0 {name=l246 lab=CHA}
C {lab_pin.sym} 2820 290 2 0 {name=l247 lab=AVDD}
C {lab_pin.sym} 2820 320 2 0 {name=l248 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 480 0 0 {name=MBN1 w=0.8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 2 0 {name=l249 lab=CHB}
C {lab_pin.sym} 2780 480 0 0 {name=l250 lab=CHA}
C {lab_pin.sym} 2820 510 2 0 {name=l251 lab=AVSS}
C {lab_pin.sym} 2820 480 2 0 {name=l252 lab=AVSS}
T {as for CHA} 2890 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 640 0 0 {name=MBN2 w=1.2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 2 0 {name=l253 lab=CHB}
C {lab_pin.sym} 2780 640 0 0 {name=l254 lab=P1}
C {lab_pin.sym} 2820 670 2 0 {name=l255 lab=CHB_N}
C {lab_pin.sym} 2820 640 2 0 {name=l256 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MBN3 w=1.2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 2 0 {name=l257 lab=CHB_N}
C {lab_pin.sym} 2780 800 0 0 {name=l258 lab=GO_A}
C {lab_pin.sym} 2820 830 2 0 {name=l259 lab=AVSS}
C {lab_pin.sym} 2820 800 2 0 {name=l260 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 960 0 0 {name=MBP1 w=3.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 990 2 0 {name=l261 lab=CHB_P}
C {lab_pin.sym} 2780 960 0 0 {name=l262 lab=CHA}
C {lab_pin.sym} 2820 930 2 0 {name=l263 lab=CHB_R}
C {lab_pin.sym} 2820 960 2 0 {name=l264 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1120 0 0 {name=MBP2 w=3.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1150 2 0 {name=l265 lab=CHB}
C {lab_pin.sym} 2780 1120 0 0 {name=l266 lab=P1}
C {lab_pin.sym} 2820 1090 2 0 {name=l267 lab=CHB_P}
C {lab_pin.sym} 2820 1120 2 0 {name=l268 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1280 0 0 {name=MBP3 w=3.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1310 2 0 {name=l269 lab=CHB}
C {lab_pin.sym} 2780 1280 0 0 {name=l270 lab=GO_A}
C {lab_pin.sym} 2820 1250 2 0 {name=l271 lab=CHB_P}
C {lab_pin.sym} 2820 1280 2 0 {name=l272 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1440 0 0 {name=MBIN w=1.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1410 2 0 {name=l273 lab=CHBB}
C {lab_pin.sym} 2780 1440 0 0 {name=l274 lab=CHB}
C {lab_pin.sym} 2820 1470 2 0 {name=l275 lab=AVSS}
C {lab_pin.sym} 2820 1440 2 0 {name=l276 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1600 0 0 {name=MBIP w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1630 2 0 {name=l277 lab=CHBB}
C {lab_pin.sym} 2780 1600 0 0 {name=l278 lab=CHB}
C {lab_pin.sym} 2820 1570 2 0 {name=l279 lab=AVDD}
C {lab_pin.sym} 2820 1600 2 0 {name=l280 lab=AVDD}
T {wire loads} 3340 -940 0 0 0.4 0.4 {}
C {capa.sym} 3400 -800 0 0 {name=Cw1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 -830 2 0 {name=l281 lab=P1B_STACK}
C {lab_pin.sym} 3400 -770 2 0 {name=l282 lab=AVSS}
C {capa.sym} 3400 -640 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 -670 2 0 {name=l283 lab=P1_RAMP}
C {lab_pin.sym} 3400 -610 2 0 {name=l284 lab=AVSS}
C {capa.sym} 3400 -480 0 0 {name=Cw3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 -510 2 0 {name=l285 lab=P1D_TAIL}
C {lab_pin.sym} 3400 -450 2 0 {name=l286 lab=AVSS}
C {capa.sym} 3400 -320 0 0 {name=Cw4 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 -350 2 0 {name=l287 lab=P2_STACK}
C {lab_pin.sym} 3400 -290 2 0 {name=l288 lab=AVSS}
C {capa.sym} 3400 -160 0 0 {name=Cw5 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 -190 2 0 {name=l289 lab=P2_RAMP}
C {lab_pin.sym} 3400 -130 2 0 {name=l290 lab=AVSS}
C {capa.sym} 3400 0 0 0 {name=Cw6 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 -30 2 0 {name=l291 lab=P2D_OVER}
C {lab_pin.sym} 3400 30 2 0 {name=l292 lab=AVSS}
C {capa.sym} 3400 160 0 0 {name=Cw7 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 130 2 0 {name=l293 lab=RSTSB_STACK}
C {lab_pin.sym} 3400 190 2 0 {name=l294 lab=AVSS}
C {capa.sym} 3400 320 0 0 {name=Cw8 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 290 2 0 {name=l295 lab=RESET_HELD}
C {lab_pin.sym} 3400 350 2 0 {name=l296 lab=AVSS}
C {capa.sym} 3400 480 0 0 {name=Cw9 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 450 2 0 {name=l297 lab=RESET_HELD_N}
C {lab_pin.sym} 3400 510 2 0 {name=l298 lab=AVSS}
C {capa.sym} 3400 640 0 0 {name=Cw10 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 610 2 0 {name=l299 lab=RESET_HELD_P}
C {lab_pin.sym} 3400 670 2 0 {name=l300 lab=AVSS}
C {capa.sym} 3400 800 0 0 {name=Cw11 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 770 2 0 {name=l301 lab=NEXT_A}
C {lab_pin.sym} 3400 830 2 0 {name=l302 lab=AVSS}
C {capa.sym} 3400 960 0 0 {name=Cw12 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 930 2 0 {name=l303 lab=NEXT_A_N1}
C {lab_pin.sym} 3400 990 2 0 {name=l304 lab=AVSS}
C {capa.sym} 3400 1120 0 0 {name=Cw13 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1090 2 0 {name=l305 lab=NEXT_A_N2}
C {lab_pin.sym} 3400 1150 2 0 {name=l306 lab=AVSS}
C {capa.sym} 3400 1280 0 0 {name=Cw14 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1250 2 0 {name=l307 lab=GO_A}
C {lab_pin.sym} 3400 1310 2 0 {name=l308 lab=AVSS}
C {capa.sym} 3400 1440 0 0 {name=Cw15 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1410 2 0 {name=l309 lab=GO_B}
C {lab_pin.sym} 3400 1470 2 0 {name=l310 lab=AVSS}
C {capa.sym} 3400 1600 0 0 {name=Cw16 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1570 2 0 {name=l311 lab=CHA_N}
C {lab_pin.sym} 3400 1630 2 0 {name=l312 lab=AVSS}
C {capa.sym} 3400 1760 0 0 {name=Cw17 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1730 2 0 {name=l313 lab=CHA_P}
C {lab_pin.sym} 3400 1790 2 0 {name=l314 lab=AVSS}
C {capa.sym} 3400 1920 0 0 {name=Cw18 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1890 2 0 {name=l315 lab=CHB_N}
C {lab_pin.sym} 3400 1950 2 0 {name=l316 lab=AVSS}
C {capa.sym} 3400 2080 0 0 {name=Cw19 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 2050 2 0 {name=l317 lab=CHB_P}
C {lab_pin.sym} 3400 2110 2 0 {name=l318 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1760 0 0 {name=MBR1 w=0.8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1730 2 0 {name=l321 lab=CHB}
C {lab_pin.sym} 2780 1760 0 0 {name=l322 lab=RSTS}
C {lab_pin.sym} 2820 1790 2 0 {name=l323 lab=AVSS}
C {lab_pin.sym} 2820 1760 2 0 {name=l324 lab=AVSS}
T {reset holds CHB low, so the chopper is in state A from power-up on, before the clock runs; 0.8/0.6 um as MBN1, as it only holds CHB once MBR2 has cut the pull-up} 2890 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1920 0 0 {name=MBR2 w=14u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1950 2 0 {name=l325 lab=CHB_R}
C {lab_pin.sym} 2780 1920 0 0 {name=l326 lab=RSTS}
C {lab_pin.sym} 2820 1890 2 0 {name=l327 lab=AVDD}
C {lab_pin.sym} 2820 1920 2 0 {name=l328 lab=AVDD}
T {cuts CHB's pull-up in reset; four times MBP1's width, so the slowest line edge stays within 0.02 ns of its time without it (tt)} 2890 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2080 0 0 {name=MAR1 w=0.8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2050 2 0 {name=l329 lab=CHA}
C {lab_pin.sym} 2780 2080 0 0 {name=l330 lab=AVSS}
C {lab_pin.sym} 2820 2110 2 0 {name=l331 lab=AVSS}
C {lab_pin.sym} 2820 2080 2 0 {name=l332 lab=AVSS}
T {held off: gives CHA the drain load of MBR1} 2890 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2240 0 0 {name=MAR2 w=14u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2270 2 0 {name=l333 lab=CHA_R}
C {lab_pin.sym} 2780 2240 0 0 {name=l334 lab=AVSS}
C {lab_pin.sym} 2820 2210 2 0 {name=l335 lab=AVDD}
C {lab_pin.sym} 2820 2240 2 0 {name=l336 lab=AVDD}
T {always on: gives CHA's pull-up the series device of MBR2, so both states switch alike} 2890 2230 0 0 0.2 0.2 {}
C {capa.sym} 3400 2240 0 0 {name=Cw20 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 2210 2 0 {name=l337 lab=CHA_R}
C {lab_pin.sym} 3400 2270 2 0 {name=l338 lab=AVSS}
C {capa.sym} 3400 2400 0 0 {name=Cw21 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 2370 2 0 {name=l339 lab=CHB_R}
C {lab_pin.sym} 3400 2430 2 0 {name=l340 lab=AVSS}
