v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {chopped first integrator} -400 -760 0 0 0.6 0.6 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=INN}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=VREFN}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=IBA}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=IBB}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=P1B}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=P1D}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=P1DB}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=P2}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=P2B}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=P2D}
C {ipin.sym} -400 -280 0 0 {name=p17 lab=P2DB}
C {ipin.sym} -400 -260 0 0 {name=p18 lab=CHA}
C {ipin.sym} -400 -240 0 0 {name=p19 lab=CHAB}
C {ipin.sym} -400 -220 0 0 {name=p20 lab=CHB}
C {ipin.sym} -400 -200 0 0 {name=p21 lab=CHBB}
C {ipin.sym} -400 -180 0 0 {name=p22 lab=RST}
C {ipin.sym} -400 -160 0 0 {name=p23 lab=RSTB}
C {ipin.sym} -400 -140 0 0 {name=p24 lab=D}
C {ipin.sym} -400 -120 0 0 {name=p25 lab=DB}
C {opin.sym} -400 -100 0 0 {name=p26 lab=OUTP}
C {opin.sym} -400 -80 0 0 {name=p27 lab=OUTN}
T {local bias} 0 -730 0 0 0.4 0.4 {}
T {MB4 is long and weak, so VBNC sits about 0.4 V above the cascode gate-source voltage.} 0 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MB1 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=IBA}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=IBA}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=AVDD}
T {IBA diode: unit 5 uA, Vov near 0.2 V} -40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -600 0 0 {name=MB2 l=2u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -600 0 0 {name=l5 lab=IBB}
C {lab_pin.sym} 400 -630 0 1 {name=l6 lab=AVDD}
C {lab_pin.sym} 400 -570 0 1 {name=l7 lab=IBB}
C {lab_pin.sym} 400 -600 0 1 {name=l8 lab=AVDD}
T {IBB diode: weak, leaves 0.4 V on M9 and M10} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -600 0 0 {name=MB3 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -600 0 0 {name=l9 lab=IBA}
C {lab_pin.sym} 780 -630 0 1 {name=l10 lab=AVDD}
C {lab_pin.sym} 780 -570 0 1 {name=l11 lab=VBNC}
C {lab_pin.sym} 780 -600 0 1 {name=l12 lab=AVDD}
T {mirror unit to cascode bias} 720 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -600 0 0 {name=MB4 l=2.4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -600 0 0 {name=l13 lab=VBNC}
C {lab_pin.sym} 1160 -630 0 1 {name=l14 lab=VBNC}
C {lab_pin.sym} 1160 -570 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 1160 -600 0 1 {name=l16 lab=AVSS}
T {weak diode: leaves 0.4 V on M3 and M4} 1100 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -600 0 0 {name=MB5 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -600 0 0 {name=l17 lab=IBA}
C {lab_pin.sym} 1540 -630 0 1 {name=l18 lab=AVDD}
C {lab_pin.sym} 1540 -570 0 1 {name=l19 lab=CMREF}
C {lab_pin.sym} 1540 -600 0 1 {name=l20 lab=AVDD}
T {mirror unit to sink replica} 1480 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -600 0 0 {name=MB6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -600 0 0 {name=l21 lab=CMREF}
C {lab_pin.sym} 1920 -630 0 1 {name=l22 lab=CMREF}
C {lab_pin.sym} 1920 -570 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 1920 -600 0 1 {name=l24 lab=AVSS}
T {CMFB reference: one sixth of M3} 1860 -550 0 0 0.2 0.2 {}
T {folded cascode OTA} 0 -350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=M0 l=1u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l25 lab=IBA}
C {lab_pin.sym} 20 -250 0 1 {name=l26 lab=AVDD}
C {lab_pin.sym} 20 -190 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 -220 0 1 {name=l28 lab=AVDD}
T {tail: 6 units, 30 uA} -40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -220 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -220 0 0 {name=l29 lab=GP}
C {lab_pin.sym} 400 -250 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 400 -190 0 1 {name=l31 lab=FOLDA}
C {lab_pin.sym} 400 -220 0 1 {name=l32 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -220 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -220 0 0 {name=l33 lab=GN}
C {lab_pin.sym} 700 -250 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 700 -190 0 1 {name=l35 lab=FOLDB}
C {lab_pin.sym} 700 -220 0 1 {name=l36 lab=TAIL}
T {input pair: 250 uA/V at 15 uA, body to source} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -220 0 0 {name=M3 l=2u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -220 0 0 {name=l37 lab=CMFB}
C {lab_pin.sym} 1080 -250 0 1 {name=l38 lab=FOLDA}
C {lab_pin.sym} 1080 -190 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 1080 -220 0 1 {name=l40 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -220 0 0 {name=M4 l=2u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -220 0 0 {name=l41 lab=CMFB}
C {lab_pin.sym} 1380 -250 0 1 {name=l42 lab=FOLDB}
C {lab_pin.sym} 1380 -190 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 1380 -220 0 1 {name=l44 lab=AVSS}
T {sinks: 30 uA, L 2 um for ro} 1020 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -220 0 0 {name=M5 l=1u w=18u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -220 0 0 {name=l45 lab=VBNC}
C {lab_pin.sym} 1760 -250 0 1 {name=l46 lab=COREA}
C {lab_pin.sym} 1760 -190 0 1 {name=l47 lab=FOLDA}
C {lab_pin.sym} 1760 -220 0 1 {name=l48 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -220 0 0 {name=M6 l=1u w=18u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -220 0 0 {name=l49 lab=VBNC}
C {lab_pin.sym} 2060 -250 0 1 {name=l50 lab=COREB}
C {lab_pin.sym} 2060 -190 0 1 {name=l51 lab=FOLDB}
C {lab_pin.sym} 2060 -220 0 1 {name=l52 lab=AVSS}
T {NMOS cascodes: 15 uA, small fold capacitance} 1700 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -220 0 0 {name=M7 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -220 0 0 {name=l53 lab=IBB}
C {lab_pin.sym} 2440 -250 0 1 {name=l54 lab=SRCA}
C {lab_pin.sym} 2440 -190 0 1 {name=l55 lab=COREA}
C {lab_pin.sym} 2440 -220 0 1 {name=l56 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -220 0 0 {name=M8 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -220 0 0 {name=l57 lab=IBB}
C {lab_pin.sym} 2740 -250 0 1 {name=l58 lab=SRCB}
C {lab_pin.sym} 2740 -190 0 1 {name=l59 lab=COREB}
C {lab_pin.sym} 2740 -220 0 1 {name=l60 lab=AVDD}
T {PMOS cascodes: 15 uA, L 1 um for ro} 2380 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M9 l=1u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l61 lab=IBA}
C {lab_pin.sym} 20 -30 0 1 {name=l62 lab=AVDD}
C {lab_pin.sym} 20 30 0 1 {name=l63 lab=SRCA}
C {lab_pin.sym} 20 0 0 1 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M10 l=1u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l65 lab=IBA}
C {lab_pin.sym} 320 -30 0 1 {name=l66 lab=AVDD}
C {lab_pin.sym} 320 30 0 1 {name=l67 lab=SRCB}
C {lab_pin.sym} 320 0 0 1 {name=l68 lab=AVDD}
T {current sources: 3 units, 15 uA} -40 50 0 0 0.2 0.2 {}
T {input chopper} 0 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MCIA1N l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l69 lab=CHA}
C {lab_pin.sym} 20 350 0 1 {name=l70 lab=VGP}
C {lab_pin.sym} 20 410 0 1 {name=l71 lab=GP}
C {lab_pin.sym} 20 380 0 1 {name=l72 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 380 0 0 {name=MCIA1P l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 380 0 0 {name=l73 lab=CHAB}
C {lab_pin.sym} 320 350 0 1 {name=l74 lab=GP}
C {lab_pin.sym} 320 410 0 1 {name=l75 lab=VGP}
C {lab_pin.sym} 320 380 0 1 {name=l76 lab=AVDD}
T {smallest TG under 5 kOhm} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 380 0 0 {name=MCIA2N l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 380 0 0 {name=l77 lab=CHA}
C {lab_pin.sym} 700 350 0 1 {name=l78 lab=VGN}
C {lab_pin.sym} 700 410 0 1 {name=l79 lab=GN}
C {lab_pin.sym} 700 380 0 1 {name=l80 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 380 0 0 {name=MCIA2P l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 380 0 0 {name=l81 lab=CHAB}
C {lab_pin.sym} 1000 350 0 1 {name=l82 lab=GN}
C {lab_pin.sym} 1000 410 0 1 {name=l83 lab=VGN}
C {lab_pin.sym} 1000 380 0 1 {name=l84 lab=AVDD}
T {as above} 640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 380 0 0 {name=MCIB1N l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 380 0 0 {name=l85 lab=CHB}
C {lab_pin.sym} 1380 350 0 1 {name=l86 lab=VGP}
C {lab_pin.sym} 1380 410 0 1 {name=l87 lab=GN}
C {lab_pin.sym} 1380 380 0 1 {name=l88 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 380 0 0 {name=MCIB1P l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 380 0 0 {name=l89 lab=CHBB}
C {lab_pin.sym} 1680 350 0 1 {name=l90 lab=GN}
C {lab_pin.sym} 1680 410 0 1 {name=l91 lab=VGP}
C {lab_pin.sym} 1680 380 0 1 {name=l92 lab=AVDD}
T {as above} 1320 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 380 0 0 {name=MCIB2N l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 380 0 0 {name=l93 lab=CHB}
C {lab_pin.sym} 2060 350 0 1 {name=l94 lab=VGN}
C {lab_pin.sym} 2060 410 0 1 {name=l95 lab=GP}
C {lab_pin.sym} 2060 380 0 1 {name=l96 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 380 0 0 {name=MCIB2P l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 380 0 0 {name=l97 lab=CHBB}
C {lab_pin.sym} 2360 350 0 1 {name=l98 lab=GP}
C {lab_pin.sym} 2360 410 0 1 {name=l99 lab=VGN}
C {lab_pin.sym} 2360 380 0 1 {name=l100 lab=AVDD}
T {as above} 2000 430 0 0 0.2 0.2 {}
T {output chopper} 0 630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MCOA1N l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l101 lab=CHA}
C {lab_pin.sym} 20 730 0 1 {name=l102 lab=COREA}
C {lab_pin.sym} 20 790 0 1 {name=l103 lab=OUTP}
C {lab_pin.sym} 20 760 0 1 {name=l104 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 760 0 0 {name=MCOA1P l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 760 0 0 {name=l105 lab=CHAB}
C {lab_pin.sym} 320 730 0 1 {name=l106 lab=OUTP}
C {lab_pin.sym} 320 790 0 1 {name=l107 lab=COREA}
C {lab_pin.sym} 320 760 0 1 {name=l108 lab=AVDD}
T {under 2 kOhm from 1.0 to 2.0 V} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 760 0 0 {name=MCOA2N l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 760 0 0 {name=l109 lab=CHA}
C {lab_pin.sym} 700 730 0 1 {name=l110 lab=COREB}
C {lab_pin.sym} 700 790 0 1 {name=l111 lab=OUTN}
C {lab_pin.sym} 700 760 0 1 {name=l112 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 760 0 0 {name=MCOA2P l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 760 0 0 {name=l113 lab=CHAB}
C {lab_pin.sym} 1000 730 0 1 {name=l114 lab=OUTN}
C {lab_pin.sym} 1000 790 0 1 {name=l115 lab=COREB}
C {lab_pin.sym} 1000 760 0 1 {name=l116 lab=AVDD}
T {as above} 640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 760 0 0 {name=MCOB1N l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 760 0 0 {name=l117 lab=CHB}
C {lab_pin.sym} 1380 730 0 1 {name=l118 lab=COREB}
C {lab_pin.sym} 1380 790 0 1 {name=l119 lab=OUTP}
C {lab_pin.sym} 1380 760 0 1 {name=l120 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 760 0 0 {name=MCOB1P l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 760 0 0 {name=l121 lab=CHBB}
C {lab_pin.sym} 1680 730 0 1 {name=l122 lab=OUTP}
C {lab_pin.sym} 1680 790 0 1 {name=l123 lab=COREB}
C {lab_pin.sym} 1680 760 0 1 {name=l124 lab=AVDD}
T {as above} 1320 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 760 0 0 {name=MCOB2N l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 760 0 0 {name=l125 lab=CHB}
C {lab_pin.sym} 2060 730 0 1 {name=l126 lab=COREA}
C {lab_pin.sym} 2060 790 0 1 {name=l127 lab=OUTN}
C {lab_pin.sym} 2060 760 0 1 {name=l128 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 760 0 0 {name=MCOB2P l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 760 0 0 {name=l129 lab=CHBB}
C {lab_pin.sym} 2360 730 0 1 {name=l130 lab=OUTN}
C {lab_pin.sym} 2360 790 0 1 {name=l131 lab=COREA}
C {lab_pin.sym} 2360 760 0 1 {name=l132 lab=AVDD}
T {as above} 2000 810 0 0 0.2 0.2 {}
T {positive sampling branch} 0 1010 0 0 0.4 0.4 {}
T {The VGP switch is in series with Cs1 and adds about 3.5 ns to the settling time constant at tt.
It is kept small for charge injection, so widen it only with the offset budget in view.} 0 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1140 0 0 {name=MS1PN l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l133 lab=P1}
C {lab_pin.sym} 20 1110 0 1 {name=l134 lab=TOPP}
C {lab_pin.sym} 20 1170 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 20 1140 0 1 {name=l136 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1140 0 0 {name=MS1PP l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1140 0 0 {name=l137 lab=P1B}
C {lab_pin.sym} 320 1110 0 1 {name=l138 lab=VCM}
C {lab_pin.sym} 320 1170 0 1 {name=l139 lab=TOPP}
C {lab_pin.sym} 320 1140 0 1 {name=l140 lab=AVDD}
T {top plate to VCM: smallest TG under 5 kOhm} -40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1140 0 0 {name=MS2PN l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1140 0 0 {name=l141 lab=P2}
C {lab_pin.sym} 700 1110 0 1 {name=l142 lab=TOPP}
C {lab_pin.sym} 700 1170 0 1 {name=l143 lab=VGP}
C {lab_pin.sym} 700 1140 0 1 {name=l144 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1140 0 0 {name=MS2PP l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1140 0 0 {name=l145 lab=P2B}
C {lab_pin.sym} 1000 1110 0 1 {name=l146 lab=VGP}
C {lab_pin.sym} 1000 1170 0 1 {name=l147 lab=TOPP}
C {lab_pin.sym} 1000 1140 0 1 {name=l148 lab=AVDD}
T {top plate to VGP: equal to the VCM switch} 640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1140 0 0 {name=MS3PN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1140 0 0 {name=l149 lab=P1D}
C {lab_pin.sym} 1380 1110 0 1 {name=l150 lab=BOTP}
C {lab_pin.sym} 1380 1170 0 1 {name=l151 lab=INP}
C {lab_pin.sym} 1380 1140 0 1 {name=l152 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1140 0 0 {name=MS3PP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1140 0 0 {name=l153 lab=P1DB}
C {lab_pin.sym} 1680 1110 0 1 {name=l154 lab=INP}
C {lab_pin.sym} 1680 1170 0 1 {name=l155 lab=BOTP}
C {lab_pin.sym} 1680 1140 0 1 {name=l156 lab=AVDD}
T {bottom plate to INP: under 2 kOhm from 1.0 to 2.0 V} 1320 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1140 0 0 {name=MS4P l=0.4u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1140 0 0 {name=l157 lab=POS_REFP_B}
C {lab_pin.sym} 2060 1110 0 1 {name=l158 lab=VREFP}
C {lab_pin.sym} 2060 1170 0 1 {name=l159 lab=BOTP}
C {lab_pin.sym} 2060 1140 0 1 {name=l160 lab=AVDD}
T {PMOS alone at 2.0 V: 0.4 kOhm for fast settling} 2000 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 1140 0 0 {name=MS5P l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1140 0 0 {name=l161 lab=POS_REFN}
C {lab_pin.sym} 2440 1110 0 1 {name=l162 lab=BOTP}
C {lab_pin.sym} 2440 1170 0 1 {name=l163 lab=VREFN}
C {lab_pin.sym} 2440 1140 0 1 {name=l164 lab=AVSS}
T {NMOS alone at 1.0 V: 0.25 kOhm for fast settling} 2380 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1140 0 0 {name=CSP[3:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1110 0 1 {name=l165 lab=TOPP}
C {lab_pin.sym} 2800 1170 0 1 {name=l166 lab=BOTP}
T {Cs1: 4 units, 1 pF} 2760 1190 0 0 0.2 0.2 {}
T {negative sampling branch} 0 1610 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1740 0 0 {name=MS1NN l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1740 0 0 {name=l167 lab=P1}
C {lab_pin.sym} 20 1710 0 1 {name=l168 lab=TOPN}
C {lab_pin.sym} 20 1770 0 1 {name=l169 lab=VCM}
C {lab_pin.sym} 20 1740 0 1 {name=l170 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1740 0 0 {name=MS1NP l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1740 0 0 {name=l171 lab=P1B}
C {lab_pin.sym} 320 1710 0 1 {name=l172 lab=VCM}
C {lab_pin.sym} 320 1770 0 1 {name=l173 lab=TOPN}
C {lab_pin.sym} 320 1740 0 1 {name=l174 lab=AVDD}
T {as in the positive branch} -40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1740 0 0 {name=MS2NN l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1740 0 0 {name=l175 lab=P2}
C {lab_pin.sym} 700 1710 0 1 {name=l176 lab=TOPN}
C {lab_pin.sym} 700 1770 0 1 {name=l177 lab=VGN}
C {lab_pin.sym} 700 1740 0 1 {name=l178 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1740 0 0 {name=MS2NP l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1740 0 0 {name=l179 lab=P2B}
C {lab_pin.sym} 1000 1710 0 1 {name=l180 lab=VGN}
C {lab_pin.sym} 1000 1770 0 1 {name=l181 lab=TOPN}
C {lab_pin.sym} 1000 1740 0 1 {name=l182 lab=AVDD}
T {as in the positive branch} 640 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1740 0 0 {name=MS3NN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1740 0 0 {name=l183 lab=P1D}
C {lab_pin.sym} 1380 1710 0 1 {name=l184 lab=BOTN}
C {lab_pin.sym} 1380 1770 0 1 {name=l185 lab=INN}
C {lab_pin.sym} 1380 1740 0 1 {name=l186 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1740 0 0 {name=MS3NP l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1740 0 0 {name=l187 lab=P1DB}
C {lab_pin.sym} 1680 1710 0 1 {name=l188 lab=INN}
C {lab_pin.sym} 1680 1770 0 1 {name=l189 lab=BOTN}
C {lab_pin.sym} 1680 1740 0 1 {name=l190 lab=AVDD}
T {as in the positive branch} 1320 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1740 0 0 {name=MS4N l=0.4u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1740 0 0 {name=l191 lab=NEG_REFP_B}
C {lab_pin.sym} 2060 1710 0 1 {name=l192 lab=VREFP}
C {lab_pin.sym} 2060 1770 0 1 {name=l193 lab=BOTN}
C {lab_pin.sym} 2060 1740 0 1 {name=l194 lab=AVDD}
T {as in the positive branch} 2000 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 1740 0 0 {name=MS5N l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1740 0 0 {name=l195 lab=NEG_REFN}
C {lab_pin.sym} 2440 1710 0 1 {name=l196 lab=BOTN}
C {lab_pin.sym} 2440 1770 0 1 {name=l197 lab=VREFN}
C {lab_pin.sym} 2440 1740 0 1 {name=l198 lab=AVSS}
T {as in the positive branch} 2380 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1740 0 0 {name=CSN[3:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1710 0 1 {name=l199 lab=TOPN}
C {lab_pin.sym} 2800 1770 0 1 {name=l200 lab=BOTN}
T {Cs1: 4 units, 1 pF} 2760 1790 0 0 0.2 0.2 {}
T {integrating capacitors and reset} 0 2210 0 0 0.4 0.4 {}
T {VGP must face OUTP. In either chopper state OUTP is the output that falls when VGP rises,
which gives v1 the sign of u - D.} 0 2250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CIP[15:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l201 lab=VGP}
C {lab_pin.sym} 0 2370 0 1 {name=l202 lab=OUTP}
T {Ci1: 16 units, 4 pF, bottom plate on OUTP} -40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 2340 0 0 {name=CIN[15:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 2310 0 1 {name=l203 lab=VGN}
C {lab_pin.sym} 280 2370 0 1 {name=l204 lab=OUTN}
T {Ci1: 16 units, 4 pF, bottom plate on OUTN} 240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2340 0 0 {name=MRPN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2340 0 0 {name=l205 lab=RST}
C {lab_pin.sym} 580 2310 0 1 {name=l206 lab=VGP}
C {lab_pin.sym} 580 2370 0 1 {name=l207 lab=OUTP}
C {lab_pin.sym} 580 2340 0 1 {name=l208 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 2340 0 0 {name=MRPP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2340 0 0 {name=l209 lab=RSTB}
C {lab_pin.sym} 880 2310 0 1 {name=l210 lab=OUTP}
C {lab_pin.sym} 880 2370 0 1 {name=l211 lab=VGP}
C {lab_pin.sym} 880 2340 0 1 {name=l212 lab=AVDD}
T {reset TG: under 2 kOhm at 1.5 V} 520 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2340 0 0 {name=MRNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2340 0 0 {name=l213 lab=RST}
C {lab_pin.sym} 1260 2310 0 1 {name=l214 lab=VGN}
C {lab_pin.sym} 1260 2370 0 1 {name=l215 lab=OUTN}
C {lab_pin.sym} 1260 2340 0 1 {name=l216 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 2340 0 0 {name=MRNP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2340 0 0 {name=l217 lab=RSTB}
C {lab_pin.sym} 1560 2310 0 1 {name=l218 lab=OUTN}
C {lab_pin.sym} 1560 2370 0 1 {name=l219 lab=VGN}
C {lab_pin.sym} 1560 2340 0 1 {name=l220 lab=AVDD}
T {as above} 1200 2390 0 0 0.2 0.2 {}
T {reference selection logic} 0 2590 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2720 0 0 {name=MLA1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2720 0 0 {name=l221 lab=P2D}
C {lab_pin.sym} 20 2690 0 1 {name=l222 lab=AVDD}
C {lab_pin.sym} 20 2750 0 1 {name=l223 lab=POS_REFP_B}
C {lab_pin.sym} 20 2720 0 1 {name=l224 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2720 0 0 {name=MLA2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2720 0 0 {name=l225 lab=D}
C {lab_pin.sym} 320 2690 0 1 {name=l226 lab=AVDD}
C {lab_pin.sym} 320 2750 0 1 {name=l227 lab=POS_REFP_B}
C {lab_pin.sym} 320 2720 0 1 {name=l228 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2720 0 0 {name=MLA3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2720 0 0 {name=l229 lab=P2D}
C {lab_pin.sym} 620 2690 0 1 {name=l230 lab=POS_REFP_B}
C {lab_pin.sym} 620 2750 0 1 {name=l231 lab=NAND_POS_MID}
C {lab_pin.sym} 620 2720 0 1 {name=l232 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2720 0 0 {name=MLA4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2720 0 0 {name=l233 lab=D}
C {lab_pin.sym} 920 2690 0 1 {name=l234 lab=NAND_POS_MID}
C {lab_pin.sym} 920 2750 0 1 {name=l235 lab=AVSS}
C {lab_pin.sym} 920 2720 0 1 {name=l236 lab=AVSS}
T {NAND of P2D and D: small gate, 3.3 V lengths} -40 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2720 0 0 {name=MLB1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2720 0 0 {name=l237 lab=P2DB}
C {lab_pin.sym} 1300 2690 0 1 {name=l238 lab=AVDD}
C {lab_pin.sym} 1300 2750 0 1 {name=l239 lab=NOR_POS_MID}
C {lab_pin.sym} 1300 2720 0 1 {name=l240 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 2720 0 0 {name=MLB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2720 0 0 {name=l241 lab=D}
C {lab_pin.sym} 1600 2690 0 1 {name=l242 lab=NOR_POS_MID}
C {lab_pin.sym} 1600 2750 0 1 {name=l243 lab=POS_REFN}
C {lab_pin.sym} 1600 2720 0 1 {name=l244 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 2720 0 0 {name=MLB3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 2720 0 0 {name=l245 lab=P2DB}
C {lab_pin.sym} 1900 2690 0 1 {name=l246 lab=POS_REFN}
C {lab_pin.sym} 1900 2750 0 1 {name=l247 lab=AVSS}
C {lab_pin.sym} 1900 2720 0 1 {name=l248 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 2720 0 0 {name=MLB4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 2720 0 0 {name=l249 lab=D}
C {lab_pin.sym} 2200 2690 0 1 {name=l250 lab=POS_REFN}
C {lab_pin.sym} 2200 2750 0 1 {name=l251 lab=AVSS}
C {lab_pin.sym} 2200 2720 0 1 {name=l252 lab=AVSS}
T {NOR of P2DB and D} 1240 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 2720 0 0 {name=MLC1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2720 0 0 {name=l253 lab=P2D}
C {lab_pin.sym} 2580 2690 0 1 {name=l254 lab=AVDD}
C {lab_pin.sym} 2580 2750 0 1 {name=l255 lab=NEG_REFP_B}
C {lab_pin.sym} 2580 2720 0 1 {name=l256 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 2720 0 0 {name=MLC2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 2720 0 0 {name=l257 lab=DB}
C {lab_pin.sym} 2880 2690 0 1 {name=l258 lab=AVDD}
C {lab_pin.sym} 2880 2750 0 1 {name=l259 lab=NEG_REFP_B}
C {lab_pin.sym} 2880 2720 0 1 {name=l260 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 2720 0 0 {name=MLC3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2720 0 0 {name=l261 lab=P2D}
C {lab_pin.sym} 3180 2690 0 1 {name=l262 lab=NEG_REFP_B}
C {lab_pin.sym} 3180 2750 0 1 {name=l263 lab=NAND_NEG_MID}
C {lab_pin.sym} 3180 2720 0 1 {name=l264 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 2720 0 0 {name=MLC4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 2720 0 0 {name=l265 lab=DB}
C {lab_pin.sym} 3480 2690 0 1 {name=l266 lab=NAND_NEG_MID}
C {lab_pin.sym} 3480 2750 0 1 {name=l267 lab=AVSS}
C {lab_pin.sym} 3480 2720 0 1 {name=l268 lab=AVSS}
T {NAND of P2D and DB} 2520 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2940 0 0 {name=MLD1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2940 0 0 {name=l269 lab=P2DB}
C {lab_pin.sym} 20 2910 0 1 {name=l270 lab=AVDD}
C {lab_pin.sym} 20 2970 0 1 {name=l271 lab=NOR_NEG_MID}
C {lab_pin.sym} 20 2940 0 1 {name=l272 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2940 0 0 {name=MLD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2940 0 0 {name=l273 lab=DB}
C {lab_pin.sym} 320 2910 0 1 {name=l274 lab=NOR_NEG_MID}
C {lab_pin.sym} 320 2970 0 1 {name=l275 lab=NEG_REFN}
C {lab_pin.sym} 320 2940 0 1 {name=l276 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2940 0 0 {name=MLD3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2940 0 0 {name=l277 lab=P2DB}
C {lab_pin.sym} 620 2910 0 1 {name=l278 lab=NEG_REFN}
C {lab_pin.sym} 620 2970 0 1 {name=l279 lab=AVSS}
C {lab_pin.sym} 620 2940 0 1 {name=l280 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2940 0 0 {name=MLD4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2940 0 0 {name=l281 lab=DB}
C {lab_pin.sym} 920 2910 0 1 {name=l282 lab=NEG_REFN}
C {lab_pin.sym} 920 2970 0 1 {name=l283 lab=AVSS}
C {lab_pin.sym} 920 2940 0 1 {name=l284 lab=AVSS}
T {NOR of P2DB and DB} -40 2990 0 0 0.2 0.2 {}
T {switched-capacitor CMFB} 0 3190 0 0 0.4 0.4 {}
T {The output-side Cr switches run on the delayed phases, so the CMFB-side switch opens first
and only its charge lands on Cr.} 0 3230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 3320 0 0 {name=CCP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3290 0 1 {name=l285 lab=CMFB}
C {lab_pin.sym} 0 3350 0 1 {name=l286 lab=OUTP}
T {Cc: one unit} -40 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 3320 0 0 {name=CCN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 3290 0 1 {name=l287 lab=CMFB}
C {lab_pin.sym} 280 3350 0 1 {name=l288 lab=OUTN}
T {Cc: one unit} 240 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 3320 0 0 {name=CRP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 3290 0 1 {name=l289 lab=CR_POS_CTRL}
C {lab_pin.sym} 560 3350 0 1 {name=l290 lab=CR_POS_OUT}
T {Cr: one unit} 520 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3320 0 0 {name=CRN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 3290 0 1 {name=l291 lab=CR_NEG_CTRL}
C {lab_pin.sym} 840 3350 0 1 {name=l292 lab=CR_NEG_OUT}
T {Cr: one unit} 800 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 3320 0 0 {name=MFP1N l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3320 0 0 {name=l293 lab=P1D}
C {lab_pin.sym} 1140 3290 0 1 {name=l294 lab=CR_POS_OUT}
C {lab_pin.sym} 1140 3350 0 1 {name=l295 lab=OUTP}
C {lab_pin.sym} 1140 3320 0 1 {name=l296 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 3320 0 0 {name=MFP1P l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 3320 0 0 {name=l297 lab=P1DB}
C {lab_pin.sym} 1440 3290 0 1 {name=l298 lab=OUTP}
C {lab_pin.sym} 1440 3350 0 1 {name=l299 lab=CR_POS_OUT}
C {lab_pin.sym} 1440 3320 0 1 {name=l300 lab=AVDD}
T {to OUTP: under 2 kOhm from 1.0 to 2.0 V} 1080 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3320 0 0 {name=MFN1N l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3320 0 0 {name=l301 lab=P1D}
C {lab_pin.sym} 1820 3290 0 1 {name=l302 lab=CR_NEG_OUT}
C {lab_pin.sym} 1820 3350 0 1 {name=l303 lab=OUTN}
C {lab_pin.sym} 1820 3320 0 1 {name=l304 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3320 0 0 {name=MFN1P l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3320 0 0 {name=l305 lab=P1DB}
C {lab_pin.sym} 2120 3290 0 1 {name=l306 lab=OUTN}
C {lab_pin.sym} 2120 3350 0 1 {name=l307 lab=CR_NEG_OUT}
C {lab_pin.sym} 2120 3320 0 1 {name=l308 lab=AVDD}
T {as above} 1760 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 3320 0 0 {name=MFP2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 3320 0 0 {name=l309 lab=P2D}
C {lab_pin.sym} 2500 3290 0 1 {name=l310 lab=CR_POS_OUT}
C {lab_pin.sym} 2500 3350 0 1 {name=l311 lab=VCM}
C {lab_pin.sym} 2500 3320 0 1 {name=l312 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 3320 0 0 {name=MFP2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 3320 0 0 {name=l313 lab=P2DB}
C {lab_pin.sym} 2800 3290 0 1 {name=l314 lab=VCM}
C {lab_pin.sym} 2800 3350 0 1 {name=l315 lab=CR_POS_OUT}
C {lab_pin.sym} 2800 3320 0 1 {name=l316 lab=AVDD}
T {to VCM: under 2 kOhm at 1.5 V} 2440 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3540 0 0 {name=MFN2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3540 0 0 {name=l317 lab=P2D}
C {lab_pin.sym} 20 3510 0 1 {name=l318 lab=CR_NEG_OUT}
C {lab_pin.sym} 20 3570 0 1 {name=l319 lab=VCM}
C {lab_pin.sym} 20 3540 0 1 {name=l320 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3540 0 0 {name=MFN2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3540 0 0 {name=l321 lab=P2DB}
C {lab_pin.sym} 320 3510 0 1 {name=l322 lab=VCM}
C {lab_pin.sym} 320 3570 0 1 {name=l323 lab=CR_NEG_OUT}
C {lab_pin.sym} 320 3540 0 1 {name=l324 lab=AVDD}
T {as above} -40 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 3540 0 0 {name=MFP3 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3540 0 0 {name=l325 lab=P1}
C {lab_pin.sym} 700 3510 0 1 {name=l326 lab=CR_POS_CTRL}
C {lab_pin.sym} 700 3570 0 1 {name=l327 lab=CMFB}
C {lab_pin.sym} 700 3540 0 1 {name=l328 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 3540 0 0 {name=MFN3 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3540 0 0 {name=l329 lab=P1}
C {lab_pin.sym} 1000 3510 0 1 {name=l330 lab=CR_NEG_CTRL}
C {lab_pin.sym} 1000 3570 0 1 {name=l331 lab=CMFB}
C {lab_pin.sym} 1000 3540 0 1 {name=l332 lab=AVSS}
T {to CMFB: NMOS alone near 0.9 V} 640 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 3540 0 0 {name=MFP4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3540 0 0 {name=l333 lab=P2}
C {lab_pin.sym} 1380 3510 0 1 {name=l334 lab=CR_POS_CTRL}
C {lab_pin.sym} 1380 3570 0 1 {name=l335 lab=CMREF}
C {lab_pin.sym} 1380 3540 0 1 {name=l336 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 3540 0 0 {name=MFN4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 3540 0 0 {name=l337 lab=P2}
C {lab_pin.sym} 1680 3510 0 1 {name=l338 lab=CR_NEG_CTRL}
C {lab_pin.sym} 1680 3570 0 1 {name=l339 lab=CMREF}
C {lab_pin.sym} 1680 3540 0 1 {name=l340 lab=AVSS}
T {to CMREF: NMOS alone near 0.9 V} 1320 3590 0 0 0.2 0.2 {}
T {bias decoupling} 0 3790 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 3920 0 0 {name=CDN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3890 0 1 {name=l341 lab=VBNC}
C {lab_pin.sym} 0 3950 0 1 {name=l342 lab=AVSS}
T {holds VBNC against kicks} -40 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 3920 0 0 {name=CDR model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 3890 0 1 {name=l343 lab=CMREF}
C {lab_pin.sym} 280 3950 0 1 {name=l344 lab=AVSS}
T {holds CMREF while Cr recharges} 240 3970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 3920 0 0 {name=CDP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 3890 0 1 {name=l345 lab=AVDD}
C {lab_pin.sym} 560 3950 0 1 {name=l346 lab=IBB}
T {holds IBB to AVDD} 520 3970 0 0 0.2 0.2 {}
T {series-node keepers} 0 4190 0 0 0.4 0.4 {}
T {Each keeper is a follower that holds its gate's series node a threshold inside the rails while the device next to
the rail is off: an NMOS from AVDD on the NAND nodes, a PMOS to AVSS on the NOR nodes. A floating node took the
turning-off device's channel charge and went 0.74 V past AVSS; a PMOS keeper that held it at AVDD let P2D's rise
kick it 0.62 V above AVDD (overload bench, tt); a threshold inside the rails, the kicks stay within them.} 0 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4400 0 0 {name=MLA5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4400 0 0 {name=l347 lab=DB}
C {lab_pin.sym} 20 4370 0 1 {name=l348 lab=AVDD}
C {lab_pin.sym} 20 4430 0 1 {name=l349 lab=NAND_POS_MID}
C {lab_pin.sym} 20 4400 0 1 {name=l350 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4400 0 0 {name=MLB5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4400 0 0 {name=l351 lab=P2D}
C {lab_pin.sym} 320 4370 0 1 {name=l352 lab=NOR_POS_MID}
C {lab_pin.sym} 320 4430 0 1 {name=l353 lab=AVSS}
C {lab_pin.sym} 320 4400 0 1 {name=l354 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4400 0 0 {name=MLC5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 4400 0 0 {name=l355 lab=D}
C {lab_pin.sym} 620 4370 0 1 {name=l356 lab=AVDD}
C {lab_pin.sym} 620 4430 0 1 {name=l357 lab=NAND_NEG_MID}
C {lab_pin.sym} 620 4400 0 1 {name=l358 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4400 0 0 {name=MLD5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 4400 0 0 {name=l359 lab=P2D}
C {lab_pin.sym} 920 4370 0 1 {name=l360 lab=NOR_NEG_MID}
C {lab_pin.sym} 920 4430 0 1 {name=l361 lab=AVSS}
C {lab_pin.sym} 920 4400 0 1 {name=l362 lab=AVDD}
T {smallest devices} -40 4450 0 0 0.2 0.2 {}
T {reset precharge of the CMFB capacitors} 0 4590 0 0 0.4 0.4 {}
T {In reset CMFB sits on CMREF, so the CMFB sinks conduct as soon as the bias comes up, and the
outputs sit on VCM, so Cc holds its operating charge when reset ends.} 0 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MCRS l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4800 0 0 {name=l363 lab=RST}
C {lab_pin.sym} 20 4770 0 1 {name=l364 lab=CMFB}
C {lab_pin.sym} 20 4830 0 1 {name=l365 lab=CMREF}
C {lab_pin.sym} 20 4800 0 1 {name=l366 lab=AVSS}
T {as the Cr switches} -40 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4800 0 0 {name=MOPN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4800 0 0 {name=l367 lab=RST}
C {lab_pin.sym} 320 4770 0 1 {name=l368 lab=OUTP}
C {lab_pin.sym} 320 4830 0 1 {name=l369 lab=VCM}
C {lab_pin.sym} 320 4800 0 1 {name=l370 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4800 0 0 {name=MOPP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 4800 0 0 {name=l371 lab=RSTB}
C {lab_pin.sym} 620 4770 0 1 {name=l372 lab=VCM}
C {lab_pin.sym} 620 4830 0 1 {name=l373 lab=OUTP}
C {lab_pin.sym} 620 4800 0 1 {name=l374 lab=AVDD}
T {as the reset TG} 260 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4800 0 0 {name=MONN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 4800 0 0 {name=l375 lab=RST}
C {lab_pin.sym} 920 4770 0 1 {name=l376 lab=OUTN}
C {lab_pin.sym} 920 4830 0 1 {name=l377 lab=VCM}
C {lab_pin.sym} 920 4800 0 1 {name=l378 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4800 0 0 {name=MONP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4800 0 0 {name=l379 lab=RSTB}
C {lab_pin.sym} 1220 4770 0 1 {name=l380 lab=VCM}
C {lab_pin.sym} 1220 4830 0 1 {name=l381 lab=OUTN}
C {lab_pin.sym} 1220 4800 0 1 {name=l382 lab=AVDD}
T {as above} 860 4850 0 0 0.2 0.2 {}
