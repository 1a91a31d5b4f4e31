v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ports} -2350 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -2250 -1000 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -2250 -960 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -2250 -920 0 0 {name=p3 lab=VCM}
C {ipin.sym} -2250 -880 0 0 {name=p4 lab=INP}
C {ipin.sym} -2250 -840 0 0 {name=p5 lab=INN}
C {ipin.sym} -2250 -800 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -2250 -760 0 0 {name=p7 lab=VREFN}
C {iopin.sym} -2250 -720 0 0 {name=p8 lab=IBA}
C {iopin.sym} -2250 -680 0 0 {name=p9 lab=IBB}
C {ipin.sym} -2250 -640 0 0 {name=p10 lab=P1}
C {ipin.sym} -2250 -600 0 0 {name=p11 lab=P1B}
C {ipin.sym} -2250 -560 0 0 {name=p12 lab=P1D}
C {ipin.sym} -2250 -520 0 0 {name=p13 lab=P1DB}
C {ipin.sym} -2250 -480 0 0 {name=p14 lab=P2}
C {ipin.sym} -2250 -440 0 0 {name=p15 lab=P2B}
C {ipin.sym} -2250 -400 0 0 {name=p16 lab=P2D}
C {ipin.sym} -2250 -360 0 0 {name=p17 lab=P2DB}
C {ipin.sym} -2250 -320 0 0 {name=p18 lab=RST}
C {ipin.sym} -2250 -280 0 0 {name=p19 lab=RSTB}
C {ipin.sym} -2250 -240 0 0 {name=p20 lab=D}
C {ipin.sym} -2250 -200 0 0 {name=p21 lab=DB}
C {opin.sym} -2250 -160 0 0 {name=p22 lab=OUTP}
C {opin.sym} -2250 -120 0 0 {name=p23 lab=OUTN}
T {local bias} -1960 -1110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 -1000 0 0 {name=MPB1 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1920 -1000 0 0 {name=l1 lab=IBA}
C {lab_pin.sym} -1880 -1030 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} -1880 -970 0 1 {name=l3 lab=IBA}
C {lab_pin.sym} -1880 -1000 0 1 {name=l4 lab=AVDD}
T {IBA diode at source density} -1960 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1550 -1000 0 0 {name=MPB2 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1570 -1000 0 0 {name=l5 lab=IBB}
C {lab_pin.sym} -1530 -1030 0 1 {name=l6 lab=AVDD}
C {lab_pin.sym} -1530 -970 0 1 {name=l7 lab=PCX}
C {lab_pin.sym} -1530 -1000 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -1550 -850 0 0 {name=MPB3 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1570 -850 0 0 {name=l9 lab=IBB}
C {lab_pin.sym} -1530 -880 0 1 {name=l10 lab=PCX}
C {lab_pin.sym} -1530 -820 0 1 {name=l11 lab=IBB}
C {lab_pin.sym} -1530 -850 0 1 {name=l12 lab=AVDD}
T {triode top sets source Vsd,} -1610 -790 0 0 0.2 0.2 {}
T {0.2 to 0.35 V over corners} -1610 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -1000 0 0 {name=MPB4 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1220 -1000 0 0 {name=l13 lab=IBA}
C {lab_pin.sym} -1180 -1030 0 1 {name=l14 lab=AVDD}
C {lab_pin.sym} -1180 -970 0 1 {name=l15 lab=VBNC}
C {lab_pin.sym} -1180 -1000 0 1 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -850 0 0 {name=MNB1 l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 -850 0 0 {name=l17 lab=VBNC}
C {lab_pin.sym} -1180 -880 0 1 {name=l18 lab=VBNC}
C {lab_pin.sym} -1180 -820 0 1 {name=l19 lab=NCX}
C {lab_pin.sym} -1180 -850 0 1 {name=l20 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -700 0 0 {name=MNB2 l=1u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 -700 0 0 {name=l21 lab=VBNC}
C {lab_pin.sym} -1180 -730 0 1 {name=l22 lab=NCX}
C {lab_pin.sym} -1180 -670 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} -1180 -700 0 1 {name=l24 lab=AVSS}
T {cascode replica on triode bottom,} -1260 -640 0 0 0.2 0.2 {}
T {fold node 0.23 to 0.46 V} -1260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -850 -1000 0 0 {name=MPB5 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -870 -1000 0 0 {name=l25 lab=IBA}
C {lab_pin.sym} -830 -1030 0 1 {name=l26 lab=AVDD}
C {lab_pin.sym} -830 -970 0 1 {name=l27 lab=VCMREF}
C {lab_pin.sym} -830 -1000 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -850 -850 0 0 {name=MNB3 l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -870 -850 0 0 {name=l29 lab=VBNC}
C {lab_pin.sym} -830 -880 0 1 {name=l30 lab=VCMREF}
C {lab_pin.sym} -830 -820 0 1 {name=l31 lab=NRX}
C {lab_pin.sym} -830 -850 0 1 {name=l32 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -850 -700 0 0 {name=MNB4 l=2u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -870 -700 0 0 {name=l33 lab=VCMREF}
C {lab_pin.sym} -830 -730 0 1 {name=l34 lab=NRX}
C {lab_pin.sym} -830 -670 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} -830 -700 0 1 {name=l36 lab=AVSS}
T {CMFB reference: half sink,} -910 -640 0 0 0.2 0.2 {}
T {cascode at twice density} -910 -620 0 0 0.2 0.2 {}
T {for Vds margin} -910 -600 0 0 0.2 0.2 {}
T {folded cascode OTA} -1960 -510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1550 -400 0 0 {name=MPT l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1570 -400 0 0 {name=l37 lab=IBA}
C {lab_pin.sym} -1530 -430 0 1 {name=l38 lab=AVDD}
C {lab_pin.sym} -1530 -370 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} -1530 -400 0 1 {name=l40 lab=AVDD}
T {tail: two sources, 10/20 uA} -1450 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 -250 0 0 {name=MIP l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1720 -250 0 0 {name=l41 lab=VGP}
C {lab_pin.sym} -1680 -280 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} -1680 -220 0 1 {name=l43 lab=FP}
C {lab_pin.sym} -1680 -250 0 1 {name=l44 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -250 0 0 {name=MIN l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1420 -250 0 0 {name=l45 lab=VGN}
C {lab_pin.sym} -1380 -280 0 1 {name=l46 lab=TAIL}
C {lab_pin.sym} -1380 -220 0 1 {name=l47 lab=FN}
C {lab_pin.sym} -1380 -250 0 1 {name=l48 lab=TAIL}
T {input pair: gm/Id near 15,} -1760 -190 0 0 0.2 0.2 {}
T {bulk on TAIL for headroom} -1760 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1050 -400 0 0 {name=MPSP l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1070 -400 0 0 {name=l49 lab=IBA}
C {lab_pin.sym} -1030 -430 0 1 {name=l50 lab=AVDD}
C {lab_pin.sym} -1030 -370 0 1 {name=l51 lab=SP}
C {lab_pin.sym} -1030 -400 0 1 {name=l52 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -750 -400 0 0 {name=MPSN l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -770 -400 0 0 {name=l53 lab=IBA}
C {lab_pin.sym} -730 -430 0 1 {name=l54 lab=AVDD}
C {lab_pin.sym} -730 -370 0 1 {name=l55 lab=SN}
C {lab_pin.sym} -730 -400 0 1 {name=l56 lab=AVDD}
T {sources: 5/10 uA, L 1 um for ro} -640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1050 -250 0 0 {name=MPCP l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1070 -250 0 0 {name=l57 lab=IBB}
C {lab_pin.sym} -1030 -280 0 1 {name=l58 lab=SP}
C {lab_pin.sym} -1030 -220 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} -1030 -250 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -750 -250 0 0 {name=MPCN l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -770 -250 0 0 {name=l61 lab=IBB}
C {lab_pin.sym} -730 -280 0 1 {name=l62 lab=SN}
C {lab_pin.sym} -730 -220 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} -730 -250 0 1 {name=l64 lab=AVDD}
T {PMOS cascodes at MPB3 density} -640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1050 -100 0 0 {name=MNCP l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1070 -100 0 0 {name=l65 lab=VBNC}
C {lab_pin.sym} -1030 -130 0 1 {name=l66 lab=OUTP}
C {lab_pin.sym} -1030 -70 0 1 {name=l67 lab=FP}
C {lab_pin.sym} -1030 -100 0 1 {name=l68 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -750 -100 0 0 {name=MNCN l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -770 -100 0 0 {name=l69 lab=VBNC}
C {lab_pin.sym} -730 -130 0 1 {name=l70 lab=OUTN}
C {lab_pin.sym} -730 -70 0 1 {name=l71 lab=FN}
C {lab_pin.sym} -730 -100 0 1 {name=l72 lab=AVSS}
T {NMOS cascodes: gm sets fold pole} -640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1050 50 0 0 {name=MNSP l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1070 50 0 0 {name=l73 lab=VCMFB}
C {lab_pin.sym} -1030 20 0 1 {name=l74 lab=FP}
C {lab_pin.sym} -1030 80 0 1 {name=l75 lab=AVSS}
C {lab_pin.sym} -1030 50 0 1 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -750 50 0 0 {name=MNSN l=2u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -770 50 0 0 {name=l77 lab=VCMFB}
C {lab_pin.sym} -730 20 0 1 {name=l78 lab=FN}
C {lab_pin.sym} -730 80 0 1 {name=l79 lab=AVSS}
C {lab_pin.sym} -730 50 0 1 {name=l80 lab=AVSS}
T {sinks: 10/20 uA, L 2 um for ro} -640 40 0 0 0.2 0.2 {}
T {switched-capacitor CMFB} -1960 240 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -1900 350 0 0 {name=CCP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1900 320 0 0 {name=l81 lab=VCMFB}
C {lab_pin.sym} -1900 380 0 0 {name=l82 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} -1650 350 0 0 {name=CCN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1650 320 0 0 {name=l83 lab=VCMFB}
C {lab_pin.sym} -1650 380 0 0 {name=l84 lab=OUTN}
T {Cc, one unit a side} -1960 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1350 350 0 0 {name=CRP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1350 320 0 0 {name=l85 lab=CRCP}
C {lab_pin.sym} -1350 380 0 0 {name=l86 lab=CROP}
C {sg13g2_pr/cap_cmim.sym} -1100 350 0 0 {name=CRN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1100 320 0 0 {name=l87 lab=CRCN}
C {lab_pin.sym} -1100 380 0 0 {name=l88 lab=CRON}
T {Cr, one unit a side} -1410 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 600 0 0 {name=MN1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1920 600 0 0 {name=l89 lab=P1D}
C {lab_pin.sym} -1880 570 0 1 {name=l90 lab=OUTP}
C {lab_pin.sym} -1880 630 0 1 {name=l91 lab=CROP}
C {lab_pin.sym} -1880 600 0 1 {name=l92 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1680 600 0 0 {name=MP1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1700 600 0 0 {name=l93 lab=P1DB}
C {lab_pin.sym} -1660 570 0 1 {name=l94 lab=OUTP}
C {lab_pin.sym} -1660 630 0 1 {name=l95 lab=CROP}
C {lab_pin.sym} -1660 600 0 1 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1350 600 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1370 600 0 0 {name=l97 lab=P1D}
C {lab_pin.sym} -1330 570 0 1 {name=l98 lab=OUTN}
C {lab_pin.sym} -1330 630 0 1 {name=l99 lab=CRON}
C {lab_pin.sym} -1330 600 0 1 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1130 600 0 0 {name=MP2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1150 600 0 0 {name=l101 lab=P1DB}
C {lab_pin.sym} -1110 570 0 1 {name=l102 lab=OUTN}
C {lab_pin.sym} -1110 630 0 1 {name=l103 lab=CRON}
C {lab_pin.sym} -1110 600 0 1 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 750 0 0 {name=MN3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1920 750 0 0 {name=l105 lab=P2D}
C {lab_pin.sym} -1880 720 0 1 {name=l106 lab=VCM}
C {lab_pin.sym} -1880 780 0 1 {name=l107 lab=CROP}
C {lab_pin.sym} -1880 750 0 1 {name=l108 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1680 750 0 0 {name=MP3 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1700 750 0 0 {name=l109 lab=P2DB}
C {lab_pin.sym} -1660 720 0 1 {name=l110 lab=VCM}
C {lab_pin.sym} -1660 780 0 1 {name=l111 lab=CROP}
C {lab_pin.sym} -1660 750 0 1 {name=l112 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1350 750 0 0 {name=MN4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1370 750 0 0 {name=l113 lab=P2D}
C {lab_pin.sym} -1330 720 0 1 {name=l114 lab=VCM}
C {lab_pin.sym} -1330 780 0 1 {name=l115 lab=CRON}
C {lab_pin.sym} -1330 750 0 1 {name=l116 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1130 750 0 0 {name=MP4 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1150 750 0 0 {name=l117 lab=P2DB}
C {lab_pin.sym} -1110 720 0 1 {name=l118 lab=VCM}
C {lab_pin.sym} -1110 780 0 1 {name=l119 lab=CRON}
C {lab_pin.sym} -1110 750 0 1 {name=l120 lab=AVDD}
T {output plates: outputs in p1d, VCM in p2d} -1960 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 930 0 0 {name=MN5 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1920 930 0 0 {name=l121 lab=P1}
C {lab_pin.sym} -1880 900 0 1 {name=l122 lab=VCMFB}
C {lab_pin.sym} -1880 960 0 1 {name=l123 lab=CRCP}
C {lab_pin.sym} -1880 930 0 1 {name=l124 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1650 930 0 0 {name=MN6 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1670 930 0 0 {name=l125 lab=P1}
C {lab_pin.sym} -1630 900 0 1 {name=l126 lab=VCMFB}
C {lab_pin.sym} -1630 960 0 1 {name=l127 lab=CRCN}
C {lab_pin.sym} -1630 930 0 1 {name=l128 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1350 930 0 0 {name=MN7 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1370 930 0 0 {name=l129 lab=P2}
C {lab_pin.sym} -1330 900 0 1 {name=l130 lab=VCMREF}
C {lab_pin.sym} -1330 960 0 1 {name=l131 lab=CRCP}
C {lab_pin.sym} -1330 930 0 1 {name=l132 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 930 0 0 {name=MN8 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 930 0 0 {name=l133 lab=P2}
C {lab_pin.sym} -1080 900 0 1 {name=l134 lab=VCMREF}
C {lab_pin.sym} -1080 960 0 1 {name=l135 lab=CRCN}
C {lab_pin.sym} -1080 930 0 1 {name=l136 lab=AVSS}
T {control plates near 0.8 V: NMOS alone, 1.7 kOhm at ss, -40 C} -1960 990 0 0 0.2 0.2 {}
T {They open on P1 and P2, ahead of the output-side gates on P1D and P2D,} -1960 1010 0 0 0.2 0.2 {}
T {to keep the later channel charge out of the control node.} -1960 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 1150 0 0 {name=MND1 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1920 1150 0 0 {name=l137 lab=P1B}
C {lab_pin.sym} -1880 1120 0 1 {name=l138 lab=CRCP}
C {lab_pin.sym} -1880 1180 0 1 {name=l139 lab=CRCP}
C {lab_pin.sym} -1880 1150 0 1 {name=l140 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1650 1150 0 0 {name=MND2 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1670 1150 0 0 {name=l141 lab=P2B}
C {lab_pin.sym} -1630 1120 0 1 {name=l142 lab=CRCP}
C {lab_pin.sym} -1630 1180 0 1 {name=l143 lab=CRCP}
C {lab_pin.sym} -1630 1150 0 1 {name=l144 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1350 1150 0 0 {name=MND3 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1370 1150 0 0 {name=l145 lab=P1B}
C {lab_pin.sym} -1330 1120 0 1 {name=l146 lab=CRCN}
C {lab_pin.sym} -1330 1180 0 1 {name=l147 lab=CRCN}
C {lab_pin.sym} -1330 1150 0 1 {name=l148 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 1150 0 0 {name=MND4 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 1150 0 0 {name=l149 lab=P2B}
C {lab_pin.sym} -1080 1120 0 1 {name=l150 lab=CRCN}
C {lab_pin.sym} -1080 1180 0 1 {name=l151 lab=CRCN}
C {lab_pin.sym} -1080 1150 0 1 {name=l152 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -850 1150 0 0 {name=MND5 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -870 1150 0 0 {name=l153 lab=P1B}
C {lab_pin.sym} -830 1120 0 1 {name=l154 lab=VCMFB}
C {lab_pin.sym} -830 1180 0 1 {name=l155 lab=VCMFB}
C {lab_pin.sym} -830 1150 0 1 {name=l156 lab=AVSS}
T {Half-size dummies cancel the channel charge of MN5 to MN8,} -1960 1210 0 0 0.2 0.2 {}
T {which otherwise lifts the output common mode by about 30 mV.} -1960 1230 0 0 0.2 0.2 {}
T {input branch P} -360 -1110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -300 -1000 0 0 {name=CSAP[1:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -1030 0 0 {name=l157 lab=TSP}
C {lab_pin.sym} -300 -970 0 0 {name=l158 lab=BAP}
T {Cs2a, two units, 0.5 pF} -360 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -1000 0 0 {name=CSBP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -1030 0 0 {name=l159 lab=TSP}
C {lab_pin.sym} 0 -970 0 0 {name=l160 lab=BBP}
T {Cs2b, one unit, 0.25 pF} -60 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1000 0 0 {name=CIP[3:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -1030 0 0 {name=l161 lab=VGP}
C {lab_pin.sym} 300 -970 0 0 {name=l162 lab=OUTP}
T {Ci2, four units, 1 pF} 240 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -750 0 0 {name=MN10 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -750 0 0 {name=l163 lab=P1}
C {lab_pin.sym} -280 -780 0 1 {name=l164 lab=VCM}
C {lab_pin.sym} -280 -720 0 1 {name=l165 lab=TSP}
C {lab_pin.sym} -280 -750 0 1 {name=l166 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -750 0 0 {name=MP10 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -750 0 0 {name=l167 lab=P1B}
C {lab_pin.sym} -60 -780 0 1 {name=l168 lab=VCM}
C {lab_pin.sym} -60 -720 0 1 {name=l169 lab=TSP}
C {lab_pin.sym} -60 -750 0 1 {name=l170 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -750 0 0 {name=MN11 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -750 0 0 {name=l171 lab=P2}
C {lab_pin.sym} 270 -780 0 1 {name=l172 lab=VGP}
C {lab_pin.sym} 270 -720 0 1 {name=l173 lab=TSP}
C {lab_pin.sym} 270 -750 0 1 {name=l174 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 470 -750 0 0 {name=MP11 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -750 0 0 {name=l175 lab=P2B}
C {lab_pin.sym} 490 -780 0 1 {name=l176 lab=VGP}
C {lab_pin.sym} 490 -720 0 1 {name=l177 lab=TSP}
C {lab_pin.sym} 490 -750 0 1 {name=l178 lab=AVDD}
T {top plates: VCM in p1, VG in p2} -360 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -600 0 0 {name=MN12 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -600 0 0 {name=l179 lab=P1D}
C {lab_pin.sym} -280 -630 0 1 {name=l180 lab=INP}
C {lab_pin.sym} -280 -570 0 1 {name=l181 lab=BAP}
C {lab_pin.sym} -280 -600 0 1 {name=l182 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -600 0 0 {name=MP12 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -600 0 0 {name=l183 lab=P1DB}
C {lab_pin.sym} -60 -630 0 1 {name=l184 lab=INP}
C {lab_pin.sym} -60 -570 0 1 {name=l185 lab=BAP}
C {lab_pin.sym} -60 -600 0 1 {name=l186 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -600 0 0 {name=MN13 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -600 0 0 {name=l187 lab=P2D}
C {lab_pin.sym} 270 -630 0 1 {name=l188 lab=VCM}
C {lab_pin.sym} 270 -570 0 1 {name=l189 lab=BAP}
C {lab_pin.sym} 270 -600 0 1 {name=l190 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 470 -600 0 0 {name=MP13 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 450 -600 0 0 {name=l191 lab=P2DB}
C {lab_pin.sym} 490 -630 0 1 {name=l192 lab=VCM}
C {lab_pin.sym} 490 -570 0 1 {name=l193 lab=BAP}
C {lab_pin.sym} 490 -600 0 1 {name=l194 lab=AVDD}
T {Cs2a bottom: input in p1d, VCM in p2d} -360 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -450 0 0 {name=MN14 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -450 0 0 {name=l195 lab=P1D}
C {lab_pin.sym} -280 -480 0 1 {name=l196 lab=VCM}
C {lab_pin.sym} -280 -420 0 1 {name=l197 lab=BBP}
C {lab_pin.sym} -280 -450 0 1 {name=l198 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -450 0 0 {name=MP14 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -450 0 0 {name=l199 lab=P1DB}
C {lab_pin.sym} -60 -480 0 1 {name=l200 lab=VCM}
C {lab_pin.sym} -60 -420 0 1 {name=l201 lab=BBP}
C {lab_pin.sym} -60 -450 0 1 {name=l202 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -450 0 0 {name=MP15 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -450 0 0 {name=l203 lab=GREFPP}
C {lab_pin.sym} 270 -480 0 1 {name=l204 lab=VREFP}
C {lab_pin.sym} 270 -420 0 1 {name=l205 lab=BBP}
C {lab_pin.sym} 270 -450 0 1 {name=l206 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 -450 0 0 {name=MN15 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 450 -450 0 0 {name=l207 lab=GREFNP}
C {lab_pin.sym} 490 -480 0 1 {name=l208 lab=VREFN}
C {lab_pin.sym} 490 -420 0 1 {name=l209 lab=BBP}
C {lab_pin.sym} 490 -450 0 1 {name=l210 lab=AVSS}
T {Cs2b bottom: VCM in p1d, reference in p2d} -360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=MN16 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -250 0 0 {name=l211 lab=RST}
C {lab_pin.sym} -280 -280 0 1 {name=l212 lab=OUTP}
C {lab_pin.sym} -280 -220 0 1 {name=l213 lab=VGP}
C {lab_pin.sym} -280 -250 0 1 {name=l214 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -250 0 0 {name=MP16 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -250 0 0 {name=l215 lab=RSTB}
C {lab_pin.sym} -60 -280 0 1 {name=l216 lab=OUTP}
C {lab_pin.sym} -60 -220 0 1 {name=l217 lab=VGP}
C {lab_pin.sym} -60 -250 0 1 {name=l218 lab=AVDD}
T {reset across Ci2} -360 -190 0 0 0.2 0.2 {}
T {input branch N} -360 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -300 100 0 0 {name=CSAN[1:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 70 0 0 {name=l219 lab=TSN}
C {lab_pin.sym} -300 130 0 0 {name=l220 lab=BAN}
T {Cs2a, two units, 0.5 pF} -360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CSBN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l221 lab=TSN}
C {lab_pin.sym} 0 130 0 0 {name=l222 lab=BBN}
T {Cs2b, one unit, 0.25 pF} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CIN[3:0] model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l223 lab=VGN}
C {lab_pin.sym} 300 130 0 0 {name=l224 lab=OUTN}
T {Ci2, four units, 1 pF} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 350 0 0 {name=MN30 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 350 0 0 {name=l225 lab=P1}
C {lab_pin.sym} -280 320 0 1 {name=l226 lab=VCM}
C {lab_pin.sym} -280 380 0 1 {name=l227 lab=TSN}
C {lab_pin.sym} -280 350 0 1 {name=l228 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 350 0 0 {name=MP30 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 350 0 0 {name=l229 lab=P1B}
C {lab_pin.sym} -60 320 0 1 {name=l230 lab=VCM}
C {lab_pin.sym} -60 380 0 1 {name=l231 lab=TSN}
C {lab_pin.sym} -60 350 0 1 {name=l232 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 350 0 0 {name=MN31 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 350 0 0 {name=l233 lab=P2}
C {lab_pin.sym} 270 320 0 1 {name=l234 lab=VGN}
C {lab_pin.sym} 270 380 0 1 {name=l235 lab=TSN}
C {lab_pin.sym} 270 350 0 1 {name=l236 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 470 350 0 0 {name=MP31 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 450 350 0 0 {name=l237 lab=P2B}
C {lab_pin.sym} 490 320 0 1 {name=l238 lab=VGN}
C {lab_pin.sym} 490 380 0 1 {name=l239 lab=TSN}
C {lab_pin.sym} 490 350 0 1 {name=l240 lab=AVDD}
T {top plates: VCM in p1, VG in p2} -360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 500 0 0 {name=MN32 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 500 0 0 {name=l241 lab=P1D}
C {lab_pin.sym} -280 470 0 1 {name=l242 lab=INN}
C {lab_pin.sym} -280 530 0 1 {name=l243 lab=BAN}
C {lab_pin.sym} -280 500 0 1 {name=l244 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 500 0 0 {name=MP32 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 500 0 0 {name=l245 lab=P1DB}
C {lab_pin.sym} -60 470 0 1 {name=l246 lab=INN}
C {lab_pin.sym} -60 530 0 1 {name=l247 lab=BAN}
C {lab_pin.sym} -60 500 0 1 {name=l248 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 500 0 0 {name=MN33 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 500 0 0 {name=l249 lab=P2D}
C {lab_pin.sym} 270 470 0 1 {name=l250 lab=VCM}
C {lab_pin.sym} 270 530 0 1 {name=l251 lab=BAN}
C {lab_pin.sym} 270 500 0 1 {name=l252 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 470 500 0 0 {name=MP33 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 450 500 0 0 {name=l253 lab=P2DB}
C {lab_pin.sym} 490 470 0 1 {name=l254 lab=VCM}
C {lab_pin.sym} 490 530 0 1 {name=l255 lab=BAN}
C {lab_pin.sym} 490 500 0 1 {name=l256 lab=AVDD}
T {Cs2a bottom: input in p1d, VCM in p2d} -360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 650 0 0 {name=MN34 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 650 0 0 {name=l257 lab=P1D}
C {lab_pin.sym} -280 620 0 1 {name=l258 lab=VCM}
C {lab_pin.sym} -280 680 0 1 {name=l259 lab=BBN}
C {lab_pin.sym} -280 650 0 1 {name=l260 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 650 0 0 {name=MP34 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 650 0 0 {name=l261 lab=P1DB}
C {lab_pin.sym} -60 620 0 1 {name=l262 lab=VCM}
C {lab_pin.sym} -60 680 0 1 {name=l263 lab=BBN}
C {lab_pin.sym} -60 650 0 1 {name=l264 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 650 0 0 {name=MP35 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 650 0 0 {name=l265 lab=GREFPN}
C {lab_pin.sym} 270 620 0 1 {name=l266 lab=VREFP}
C {lab_pin.sym} 270 680 0 1 {name=l267 lab=BBN}
C {lab_pin.sym} 270 650 0 1 {name=l268 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 470 650 0 0 {name=MN35 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 450 650 0 0 {name=l269 lab=GREFNN}
C {lab_pin.sym} 490 620 0 1 {name=l270 lab=VREFN}
C {lab_pin.sym} 490 680 0 1 {name=l271 lab=BBN}
C {lab_pin.sym} 490 650 0 1 {name=l272 lab=AVSS}
T {Cs2b bottom: VCM in p1d, reference in p2d} -360 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 850 0 0 {name=MN36 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 850 0 0 {name=l273 lab=RST}
C {lab_pin.sym} -280 820 0 1 {name=l274 lab=OUTN}
C {lab_pin.sym} -280 880 0 1 {name=l275 lab=VGN}
C {lab_pin.sym} -280 850 0 1 {name=l276 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 850 0 0 {name=MP36 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 850 0 0 {name=l277 lab=RSTB}
C {lab_pin.sym} -60 820 0 1 {name=l278 lab=OUTN}
C {lab_pin.sym} -60 880 0 1 {name=l279 lab=VGN}
C {lab_pin.sym} -60 850 0 1 {name=l280 lab=AVDD}
T {reset across Ci2} -360 910 0 0 0.2 0.2 {}
T {transmission gates: NMOS 4/0.6 um, PMOS 12/0.5 um,} 240 -190 0 0 0.2 0.2 {}
T {under 1.3 kOhm over 0.8 to 2.2 V at ss, -40 C} 240 -170 0 0 0.2 0.2 {}
T {DAC: PMOS 8/0.5 um to VREFP (1.7 kOhm), NMOS 2/0.6 um to VREFN (1.3 kOhm).} -360 -370 0 0 0.2 0.2 {}
T {The other halves are left out because body effect cuts them off at ss, -40 C.} -360 -350 0 0 0.2 0.2 {}
T {D high puts VREFP on the P side and lowers v2 by 0.25 V.} -360 730 0 0 0.2 0.2 {}
T {DAC switch gating} 640 -1110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1000 0 0 {name=MPG1A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -1000 0 0 {name=l281 lab=P2D}
C {lab_pin.sym} 720 -1030 0 1 {name=l282 lab=AVDD}
C {lab_pin.sym} 720 -970 0 1 {name=l283 lab=GREFPP}
C {lab_pin.sym} 720 -1000 0 1 {name=l284 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -1000 0 0 {name=MPG1B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -1000 0 0 {name=l285 lab=D}
C {lab_pin.sym} 970 -1030 0 1 {name=l286 lab=AVDD}
C {lab_pin.sym} 970 -970 0 1 {name=l287 lab=GREFPP}
C {lab_pin.sym} 970 -1000 0 1 {name=l288 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -850 0 0 {name=MNG1A l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -850 0 0 {name=l289 lab=P2D}
C {lab_pin.sym} 720 -880 0 1 {name=l290 lab=GREFPP}
C {lab_pin.sym} 720 -820 0 1 {name=l291 lab=NX1}
C {lab_pin.sym} 720 -850 0 1 {name=l292 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -700 0 0 {name=MNG1B l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -700 0 0 {name=l293 lab=D}
C {lab_pin.sym} 720 -730 0 1 {name=l294 lab=NX1}
C {lab_pin.sym} 720 -670 0 1 {name=l295 lab=AVSS}
C {lab_pin.sym} 720 -700 0 1 {name=l296 lab=AVSS}
T {VREFP to P side on D} 640 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -700 0 0 {name=MNK1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -700 0 0 {name=l411 lab=DB}
C {lab_pin.sym} 970 -730 0 1 {name=l412 lab=AVDD}
C {lab_pin.sym} 970 -670 0 1 {name=l413 lab=NX1}
C {lab_pin.sym} 970 -700 0 1 {name=l414 lab=AVSS}
T {MPK1 holds NX1 at AVDD while D is low.} 900 -640 0 0 0.2 0.2 {}
T {Without it NX1 floats with P2D low, and the} 900 -620 0 0 0.2 0.2 {}
T {charge of MNG1B kicks it about 0.5 V below} 900 -600 0 0 0.2 0.2 {}
T {AVSS as D falls.} 900 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1000 0 0 {name=MPG2A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -1000 0 0 {name=l297 lab=P2DB}
C {lab_pin.sym} 1320 -1030 0 1 {name=l298 lab=AVDD}
C {lab_pin.sym} 1320 -970 0 1 {name=l299 lab=NX2}
C {lab_pin.sym} 1320 -1000 0 1 {name=l300 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -850 0 0 {name=MPG2B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -850 0 0 {name=l301 lab=D}
C {lab_pin.sym} 1320 -880 0 1 {name=l302 lab=NX2}
C {lab_pin.sym} 1320 -820 0 1 {name=l303 lab=GREFNP}
C {lab_pin.sym} 1320 -850 0 1 {name=l304 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -700 0 0 {name=MNG2A l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -700 0 0 {name=l305 lab=P2DB}
C {lab_pin.sym} 1320 -730 0 1 {name=l306 lab=GREFNP}
C {lab_pin.sym} 1320 -670 0 1 {name=l307 lab=AVSS}
C {lab_pin.sym} 1320 -700 0 1 {name=l308 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -700 0 0 {name=MNG2B l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 -700 0 0 {name=l309 lab=D}
C {lab_pin.sym} 1570 -730 0 1 {name=l310 lab=GREFNP}
C {lab_pin.sym} 1570 -670 0 1 {name=l311 lab=AVSS}
C {lab_pin.sym} 1570 -700 0 1 {name=l312 lab=AVSS}
T {VREFN to P side on DB} 1240 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -850 0 0 {name=MPK2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 -850 0 0 {name=l415 lab=P2D}
C {lab_pin.sym} 1570 -880 0 1 {name=l416 lab=NX2}
C {lab_pin.sym} 1570 -820 0 1 {name=l417 lab=AVSS}
C {lab_pin.sym} 1570 -850 0 1 {name=l418 lab=AVDD}
T {MNK2 holds NX2 at AVSS while P2DB is high.} 1600 -880 0 0 0.2 0.2 {}
T {Without it NX2 floats with D high, and the charge} 1600 -860 0 0 0.2 0.2 {}
T {of MPG2A kicks it about 0.5 V above AVDD as P2DB rises.} 1600 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=MPG3A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l313 lab=P2D}
C {lab_pin.sym} 720 -530 0 1 {name=l314 lab=AVDD}
C {lab_pin.sym} 720 -470 0 1 {name=l315 lab=GREFPN}
C {lab_pin.sym} 720 -500 0 1 {name=l316 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -500 0 0 {name=MPG3B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -500 0 0 {name=l317 lab=DB}
C {lab_pin.sym} 970 -530 0 1 {name=l318 lab=AVDD}
C {lab_pin.sym} 970 -470 0 1 {name=l319 lab=GREFPN}
C {lab_pin.sym} 970 -500 0 1 {name=l320 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -350 0 0 {name=MNG3A l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -350 0 0 {name=l321 lab=P2D}
C {lab_pin.sym} 720 -380 0 1 {name=l322 lab=GREFPN}
C {lab_pin.sym} 720 -320 0 1 {name=l323 lab=NX3}
C {lab_pin.sym} 720 -350 0 1 {name=l324 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=MNG3B l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l325 lab=DB}
C {lab_pin.sym} 720 -230 0 1 {name=l326 lab=NX3}
C {lab_pin.sym} 720 -170 0 1 {name=l327 lab=AVSS}
C {lab_pin.sym} 720 -200 0 1 {name=l328 lab=AVSS}
T {VREFP to N side on DB} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -200 0 0 {name=MNK3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -200 0 0 {name=l419 lab=D}
C {lab_pin.sym} 970 -230 0 1 {name=l420 lab=AVDD}
C {lab_pin.sym} 970 -170 0 1 {name=l421 lab=NX3}
C {lab_pin.sym} 970 -200 0 1 {name=l422 lab=AVSS}
T {keeper of NX3, as MNK1} 1000 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=MPG4A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l329 lab=P2DB}
C {lab_pin.sym} 1320 -530 0 1 {name=l330 lab=AVDD}
C {lab_pin.sym} 1320 -470 0 1 {name=l331 lab=NX4}
C {lab_pin.sym} 1320 -500 0 1 {name=l332 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -350 0 0 {name=MPG4B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -350 0 0 {name=l333 lab=DB}
C {lab_pin.sym} 1320 -380 0 1 {name=l334 lab=NX4}
C {lab_pin.sym} 1320 -320 0 1 {name=l335 lab=GREFNN}
C {lab_pin.sym} 1320 -350 0 1 {name=l336 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MNG4A l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l337 lab=P2DB}
C {lab_pin.sym} 1320 -230 0 1 {name=l338 lab=GREFNN}
C {lab_pin.sym} 1320 -170 0 1 {name=l339 lab=AVSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l340 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -200 0 0 {name=MNG4B l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 -200 0 0 {name=l341 lab=DB}
C {lab_pin.sym} 1570 -230 0 1 {name=l342 lab=GREFNN}
C {lab_pin.sym} 1570 -170 0 1 {name=l343 lab=AVSS}
C {lab_pin.sym} 1570 -200 0 1 {name=l344 lab=AVSS}
T {VREFN to N side on D} 1240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -350 0 0 {name=MPK4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 -350 0 0 {name=l423 lab=P2D}
C {lab_pin.sym} 1570 -380 0 1 {name=l424 lab=NX4}
C {lab_pin.sym} 1570 -320 0 1 {name=l425 lab=AVSS}
C {lab_pin.sym} 1570 -350 0 1 {name=l426 lab=AVDD}
T {keeper of NX4, as MPK2} 1600 -360 0 0 0.2 0.2 {}
T {logic: NMOS 1/0.6 um, PMOS 2/0.5 um, keepers 0.5 um wide followers a threshold inside the rails (see integrator one), rated for 3.6 V} 640 -100 0 0 0.2 0.2 {}
T {wire loads} 640 90 0 0 0.4 0.4 {}
T {Values come from integrator one's extracted netlist for like nodes, until this block is drawn.} 640 130 0 0 0.2 0.2 {}
C {capa.sym} 700 200 0 0 {name=Cw1 value=170f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 170 0 0 {name=l345 lab=OUTP}
C {lab_pin.sym} 700 230 0 0 {name=l346 lab=AVSS}
C {capa.sym} 840 200 0 0 {name=Cw2 value=170f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 170 0 0 {name=l347 lab=OUTN}
C {lab_pin.sym} 840 230 0 0 {name=l348 lab=AVSS}
C {capa.sym} 980 200 0 0 {name=Cw3 value=120f m=1 lvs_ignore=open}
C {lab_pin.sym} 980 170 0 0 {name=l349 lab=VGP}
C {lab_pin.sym} 980 230 0 0 {name=l350 lab=AVSS}
C {capa.sym} 1120 200 0 0 {name=Cw4 value=120f m=1 lvs_ignore=open}
C {lab_pin.sym} 1120 170 0 0 {name=l351 lab=VGN}
C {lab_pin.sym} 1120 230 0 0 {name=l352 lab=AVSS}
T {Ci2 is four units against sixteen in integrator one and has no output chopper,} 640 260 0 0 0.2 0.2 {}
T {so the outputs and summing nodes are taken at about 0.6 of integrator one's.} 640 280 0 0 0.2 0.2 {}
C {capa.sym} 700 450 0 0 {name=Cw5 value=125f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 420 0 0 {name=l353 lab=TAIL}
C {lab_pin.sym} 700 480 0 0 {name=l354 lab=AVSS}
C {capa.sym} 840 450 0 0 {name=Cw6 value=105f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 420 0 0 {name=l355 lab=FP}
C {lab_pin.sym} 840 480 0 0 {name=l356 lab=AVSS}
C {capa.sym} 980 450 0 0 {name=Cw7 value=105f m=1 lvs_ignore=open}
C {lab_pin.sym} 980 420 0 0 {name=l357 lab=FN}
C {lab_pin.sym} 980 480 0 0 {name=l358 lab=AVSS}
C {capa.sym} 1120 450 0 0 {name=Cw8 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 1120 420 0 0 {name=l359 lab=SP}
C {lab_pin.sym} 1120 480 0 0 {name=l360 lab=AVSS}
C {capa.sym} 1260 450 0 0 {name=Cw9 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 1260 420 0 0 {name=l361 lab=SN}
C {lab_pin.sym} 1260 480 0 0 {name=l362 lab=AVSS}
C {capa.sym} 1400 450 0 0 {name=Cw10 value=95f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 420 0 0 {name=l363 lab=VCMFB}
C {lab_pin.sym} 1400 480 0 0 {name=l364 lab=AVSS}
C {capa.sym} 1540 450 0 0 {name=Cw11 value=150f m=1 lvs_ignore=open}
C {lab_pin.sym} 1540 420 0 0 {name=l365 lab=VCMREF}
C {lab_pin.sym} 1540 480 0 0 {name=l366 lab=AVSS}
C {capa.sym} 1680 450 0 0 {name=Cw12 value=120f m=1 lvs_ignore=open}
C {lab_pin.sym} 1680 420 0 0 {name=l367 lab=VBNC}
C {lab_pin.sym} 1680 480 0 0 {name=l368 lab=AVSS}
C {capa.sym} 700 600 0 0 {name=Cw13 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 570 0 0 {name=l369 lab=PCX}
C {lab_pin.sym} 700 630 0 0 {name=l370 lab=AVSS}
C {capa.sym} 840 600 0 0 {name=Cw14 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 570 0 0 {name=l371 lab=NCX}
C {lab_pin.sym} 840 630 0 0 {name=l372 lab=AVSS}
C {capa.sym} 980 600 0 0 {name=Cw15 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 980 570 0 0 {name=l373 lab=NRX}
C {lab_pin.sym} 980 630 0 0 {name=l374 lab=AVSS}
C {capa.sym} 1120 600 0 0 {name=Cw16 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 1120 570 0 0 {name=l375 lab=CRCP}
C {lab_pin.sym} 1120 630 0 0 {name=l376 lab=AVSS}
C {capa.sym} 1260 600 0 0 {name=Cw17 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 1260 570 0 0 {name=l377 lab=CRCN}
C {lab_pin.sym} 1260 630 0 0 {name=l378 lab=AVSS}
C {capa.sym} 1400 600 0 0 {name=Cw18 value=50f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 570 0 0 {name=l379 lab=CROP}
C {lab_pin.sym} 1400 630 0 0 {name=l380 lab=AVSS}
C {capa.sym} 1540 600 0 0 {name=Cw19 value=50f m=1 lvs_ignore=open}
C {lab_pin.sym} 1540 570 0 0 {name=l381 lab=CRON}
C {lab_pin.sym} 1540 630 0 0 {name=l382 lab=AVSS}
C {capa.sym} 1680 600 0 0 {name=Cw20 value=80f m=1 lvs_ignore=open}
C {lab_pin.sym} 1680 570 0 0 {name=l383 lab=TSP}
C {lab_pin.sym} 1680 630 0 0 {name=l384 lab=AVSS}
C {capa.sym} 700 750 0 0 {name=Cw21 value=80f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 720 0 0 {name=l385 lab=TSN}
C {lab_pin.sym} 700 780 0 0 {name=l386 lab=AVSS}
C {capa.sym} 840 750 0 0 {name=Cw22 value=70f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 720 0 0 {name=l387 lab=BAP}
C {lab_pin.sym} 840 780 0 0 {name=l388 lab=AVSS}
C {capa.sym} 980 750 0 0 {name=Cw23 value=70f m=1 lvs_ignore=open}
C {lab_pin.sym} 980 720 0 0 {name=l389 lab=BAN}
C {lab_pin.sym} 980 780 0 0 {name=l390 lab=AVSS}
C {capa.sym} 1120 750 0 0 {name=Cw24 value=60f m=1 lvs_ignore=open}
C {lab_pin.sym} 1120 720 0 0 {name=l391 lab=BBP}
C {lab_pin.sym} 1120 780 0 0 {name=l392 lab=AVSS}
C {capa.sym} 1260 750 0 0 {name=Cw25 value=60f m=1 lvs_ignore=open}
C {lab_pin.sym} 1260 720 0 0 {name=l393 lab=BBN}
C {lab_pin.sym} 1260 780 0 0 {name=l394 lab=AVSS}
C {capa.sym} 1400 750 0 0 {name=Cw26 value=130f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 720 0 0 {name=l395 lab=GREFPP}
C {lab_pin.sym} 1400 780 0 0 {name=l396 lab=AVSS}
C {capa.sym} 1540 750 0 0 {name=Cw27 value=130f m=1 lvs_ignore=open}
C {lab_pin.sym} 1540 720 0 0 {name=l397 lab=GREFNP}
C {lab_pin.sym} 1540 780 0 0 {name=l398 lab=AVSS}
C {capa.sym} 1680 750 0 0 {name=Cw28 value=130f m=1 lvs_ignore=open}
C {lab_pin.sym} 1680 720 0 0 {name=l399 lab=GREFPN}
C {lab_pin.sym} 1680 780 0 0 {name=l400 lab=AVSS}
C {capa.sym} 700 900 0 0 {name=Cw29 value=130f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 870 0 0 {name=l401 lab=GREFNN}
C {lab_pin.sym} 700 930 0 0 {name=l402 lab=AVSS}
C {capa.sym} 840 900 0 0 {name=Cw30 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 870 0 0 {name=l403 lab=NX1}
C {lab_pin.sym} 840 930 0 0 {name=l404 lab=AVSS}
C {capa.sym} 980 900 0 0 {name=Cw31 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 980 870 0 0 {name=l405 lab=NX2}
C {lab_pin.sym} 980 930 0 0 {name=l406 lab=AVSS}
C {capa.sym} 1120 900 0 0 {name=Cw32 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 1120 870 0 0 {name=l407 lab=NX3}
C {lab_pin.sym} 1120 930 0 0 {name=l408 lab=AVSS}
C {capa.sym} 1260 900 0 0 {name=Cw33 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 1260 870 0 0 {name=l409 lab=NX4}
C {lab_pin.sym} 1260 930 0 0 {name=l410 lab=AVSS}
C {capa.sym} 1400 900 0 0 {name=Cw34 value=75f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 870 0 0 {name=l427 lab=IBA}
C {lab_pin.sym} 1400 930 0 0 {name=l428 lab=AVSS}
C {capa.sym} 1540 900 0 0 {name=Cw35 value=125f m=1 lvs_ignore=open}
C {lab_pin.sym} 1540 870 0 0 {name=l429 lab=IBB}
C {lab_pin.sym} 1540 930 0 0 {name=l430 lab=AVSS}
T {VBNC has no decoupling unit here, so it is taken below the 183 fF of integrator one.} 640 960 0 0 0.2 0.2 {}
T {Each bottom plate carries one or two units of Cs2 against four of Cs1.} 640 980 0 0 0.2 0.2 {}
T {PCX, NCX and NRX have no like node and are taken as short local nets.} 640 1000 0 0 0.2 0.2 {}
T {reset precharge of the CMFB capacitors, as in integrator one} 640 1100 0 0 0.4 0.4 {}
T {In reset VCMFB sits on VCMREF, so the sinks conduct as soon as the bias comes up, and the outputs sit on VCM,
so the input pair is balanced while the tail current arrives and Cc holds its operating charge when reset ends.} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1250 0 0 {name=MCRS l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1250 0 0 {name=l431 lab=RST}
C {lab_pin.sym} 680 1220 0 1 {name=l432 lab=VCMFB}
C {lab_pin.sym} 680 1280 0 1 {name=l433 lab=VCMREF}
C {lab_pin.sym} 680 1250 0 1 {name=l434 lab=AVSS}
T {as the Cr switches} 620 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MOPN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l435 lab=RST}
C {lab_pin.sym} 920 1220 0 1 {name=l436 lab=OUTP}
C {lab_pin.sym} 920 1280 0 1 {name=l437 lab=VCM}
C {lab_pin.sym} 920 1250 0 1 {name=l438 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1250 0 0 {name=MOPP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1250 0 0 {name=l439 lab=RSTB}
C {lab_pin.sym} 1160 1220 0 1 {name=l440 lab=VCM}
C {lab_pin.sym} 1160 1280 0 1 {name=l441 lab=OUTP}
C {lab_pin.sym} 1160 1250 0 1 {name=l442 lab=AVDD}
T {TG to VCM: a fraction of the reset TG across Ci2, enough for the power-up ramp} 860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1250 0 0 {name=MONN l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1250 0 0 {name=l443 lab=RST}
C {lab_pin.sym} 1400 1220 0 1 {name=l444 lab=OUTN}
C {lab_pin.sym} 1400 1280 0 1 {name=l445 lab=VCM}
C {lab_pin.sym} 1400 1250 0 1 {name=l446 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 1250 0 0 {name=MONP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1250 0 0 {name=l447 lab=RSTB}
C {lab_pin.sym} 1640 1220 0 1 {name=l448 lab=VCM}
C {lab_pin.sym} 1640 1280 0 1 {name=l449 lab=OUTN}
C {lab_pin.sym} 1640 1250 0 1 {name=l450 lab=AVDD}
T {as above} 1340 1300 0 0 0.2 0.2 {}
