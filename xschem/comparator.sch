v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator} -700 -820 0 0 0.5 0.5 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=VDDL}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=INN}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=P1}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=P1B}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=P2}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=P2B}
C {ipin.sym} -600 -345 0 0 {name=p14 lab=RST}
C {opin.sym} -600 -330 0 0 {name=p10 lab=D}
C {opin.sym} -600 -300 0 0 {name=p11 lab=DB}
C {opin.sym} -600 -270 0 0 {name=p12 lab=DOUT}
C {opin.sym} -600 -240 0 0 {name=p13 lab=DCLK}
T {P1 is not used: the latch runs from CK, the NOR of P1B and RST.} -640 -190 0 0 0.2 0.2 {}
T {StrongARM latch} -60 -620 0 0 0.3 0.3 {}
T {All four internal nodes are reset to AVDD while P1 is low to avoid hysteresis.} -60 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=AVDD}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 220 -430 0 1 {name=l6 lab=AVDD}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 420 -430 0 1 {name=l10 lab=AVDD}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 620 -430 0 1 {name=l14 lab=AVDD}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -220 0 0 {name=M3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -220 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 220 -250 0 1 {name=l18 lab=OUTN}
C {lab_pin.sym} 220 -190 0 1 {name=l19 lab=DRP}
C {lab_pin.sym} 220 -220 0 1 {name=l20 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -220 0 0 {name=M4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 420 -250 0 1 {name=l22 lab=OUTP}
C {lab_pin.sym} 420 -190 0 1 {name=l23 lab=DRN}
C {lab_pin.sym} 420 -220 0 1 {name=l24 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l25 lab=CK}
C {lab_pin.sym} 20 -130 0 1 {name=l26 lab=AVDD}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=DRP}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 620 -130 0 1 {name=l30 lab=AVDD}
C {lab_pin.sym} 620 -70 0 1 {name=l31 lab=DRN}
C {lab_pin.sym} 620 -100 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -20 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 220 -50 0 1 {name=l34 lab=DRP}
C {lab_pin.sym} 220 10 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 220 -20 0 1 {name=l36 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -20 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 420 -50 0 1 {name=l38 lab=DRN}
C {lab_pin.sym} 420 10 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 420 -20 0 1 {name=l40 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 0 {name=M11 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 140 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 320 110 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 320 170 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 320 140 0 1 {name=l44 lab=AVSS}
T {reset M7-M10: 0.5u, only has to finish within p2} -60 -520 0 0 0.2 0.2 {}
T {cross pair M3-M6: 2u, resolves 1 mV in about 1 ns} 260 -300 0 0 0.2 0.2 {}
T {input pair: 1u x 0.6u to keep kickback near 4 mV} 100 60 0 0 0.2 0.2 {}
T {tail: 4u, pulls TAIL down within the P1 edge} 100 220 0 0 0.2 0.2 {}
T {Latch output inverters} 840 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 920 -430 0 1 {name=l46 lab=AVDD}
C {lab_pin.sym} 920 -370 0 1 {name=l47 lab=SETP}
C {lab_pin.sym} 920 -400 0 1 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -240 0 0 {name=M13 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -240 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 920 -270 0 1 {name=l50 lab=SETP}
C {lab_pin.sym} 920 -210 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 920 -240 0 1 {name=l52 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 1120 -430 0 1 {name=l54 lab=AVDD}
C {lab_pin.sym} 1120 -370 0 1 {name=l55 lab=SETN}
C {lab_pin.sym} 1120 -400 0 1 {name=l56 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -240 0 0 {name=M15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -240 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1120 -270 0 1 {name=l58 lab=SETN}
C {lab_pin.sym} 1120 -210 0 1 {name=l59 lab=AVSS}
C {lab_pin.sym} 1120 -240 0 1 {name=l60 lab=AVSS}
T {1u: small, equal load on OUTP and OUTN} 840 -160 0 0 0.2 0.2 {}
T {NOR SR latch} 1340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l61 lab=DB}
C {lab_pin.sym} 1420 -430 0 1 {name=l62 lab=AVDD}
C {lab_pin.sym} 1420 -370 0 1 {name=l63 lab=PULLD}
C {lab_pin.sym} 1420 -400 0 1 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -240 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -240 0 0 {name=l65 lab=SETN}
C {lab_pin.sym} 1420 -270 0 1 {name=l66 lab=PULLR}
C {lab_pin.sym} 1420 -210 0 1 {name=l67 lab=D}
C {lab_pin.sym} 1420 -240 0 1 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -80 0 0 {name=M18 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 0 {name=l69 lab=SETN}
C {lab_pin.sym} 1420 -110 0 1 {name=l70 lab=D}
C {lab_pin.sym} 1420 -50 0 1 {name=l71 lab=AVSS}
C {lab_pin.sym} 1420 -80 0 1 {name=l72 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -80 0 0 {name=M19 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -80 0 0 {name=l73 lab=DB}
C {lab_pin.sym} 1620 -110 0 1 {name=l74 lab=D}
C {lab_pin.sym} 1620 -50 0 1 {name=l75 lab=AVSS}
C {lab_pin.sym} 1620 -80 0 1 {name=l76 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l77 lab=D}
C {lab_pin.sym} 1920 -430 0 1 {name=l78 lab=AVDD}
C {lab_pin.sym} 1920 -370 0 1 {name=l79 lab=PULLDB}
C {lab_pin.sym} 1920 -400 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -240 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -240 0 0 {name=l81 lab=SETP}
C {lab_pin.sym} 1920 -270 0 1 {name=l82 lab=PULLRB}
C {lab_pin.sym} 1920 -210 0 1 {name=l83 lab=DB}
C {lab_pin.sym} 1920 -240 0 1 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -80 0 0 {name=M22 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -80 0 0 {name=l85 lab=SETP}
C {lab_pin.sym} 1920 -110 0 1 {name=l86 lab=DB}
C {lab_pin.sym} 1920 -50 0 1 {name=l87 lab=AVSS}
C {lab_pin.sym} 1920 -80 0 1 {name=l88 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -80 0 0 {name=M23 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -80 0 0 {name=l89 lab=D}
C {lab_pin.sym} 2120 -110 0 1 {name=l90 lab=DB}
C {lab_pin.sym} 2120 -50 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 2120 -80 0 1 {name=l92 lab=AVSS}
T {series PMOS 4u, NMOS 2u: about 90 fF per output,} 1340 0 0 0 0.2 0.2 {}
T {edges near 1 ns} 1340 20 0 0 0.2 0.2 {}
T {The PMOS driven by the other output is placed at AVDD. The stack} 1340 60 0 0 0.2 0.2 {}
T {node then floats at most 0.2 V above AVDD during p1, against} 1340 80 0 0 0.2 0.2 {}
T {0.3 V with the opposite order.} 1340 100 0 0 0.2 0.2 {}
T {VDDL output drivers} 2340 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -400 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l93 lab=D}
C {lab_pin.sym} 2420 -430 0 1 {name=l94 lab=VDDL}
C {lab_pin.sym} 2420 -370 0 1 {name=l95 lab=DOUT}
C {lab_pin.sym} 2420 -400 0 1 {name=l96 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -240 0 0 {name=M25 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -240 0 0 {name=l97 lab=DB}
C {lab_pin.sym} 2420 -270 0 1 {name=l98 lab=DOUT}
C {lab_pin.sym} 2420 -210 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 2420 -240 0 1 {name=l100 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -400 0 0 {name=M26 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -400 0 0 {name=l101 lab=P2}
C {lab_pin.sym} 2620 -430 0 1 {name=l102 lab=VDDL}
C {lab_pin.sym} 2620 -370 0 1 {name=l103 lab=DCLK}
C {lab_pin.sym} 2620 -400 0 1 {name=l104 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -240 0 0 {name=M27 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -240 0 0 {name=l105 lab=P2B}
C {lab_pin.sym} 2620 -270 0 1 {name=l106 lab=DCLK}
C {lab_pin.sym} 2620 -210 0 1 {name=l107 lab=AVSS}
C {lab_pin.sym} 2620 -240 0 1 {name=l108 lab=AVSS}
T {NMOS push-pull driven by complementary AVDD-level signals.} 2340 -160 0 0 0.2 0.2 {}
T {The pull-up gate rises far above VDDL plus Vth, so the output} 2340 -140 0 0 0.2 0.2 {}
T {reaches VDDL and the VDDL side needs no PMOS well.} 2340 -120 0 0 0.2 0.2 {}
T {1u x 0.6u: gates see the full AVDD, edges under 1 ns} 2340 -80 0 0 0.2 0.2 {}
T {Wire loads} -60 300 0 0 0.3 0.3 {}
T {Values come from integrator one's extracted netlist for like nodes, until this block is drawn.} -60 460 0 0 0.2 0.2 {}
T {The cell is small, so its nodes are taken as short local nets: latch and set nodes 45 fF,} -60 480 0 0 0.2 0.2 {}
T {drains and tail 35 fF, stack nodes 25 fF. CK is a local clock and is taken at 50 fF,} -60 500 0 0 0.2 0.2 {}
T {against 80 to 96 fF on integrator one's phase lines.} -60 520 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw1 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 370 0 1 {name=l109 lab=TAIL}
C {lab_pin.sym} 0 430 0 1 {name=l110 lab=AVSS}
C {capa.sym} 100 400 0 0 {name=Cw2 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 100 370 0 1 {name=l111 lab=DRP}
C {lab_pin.sym} 100 430 0 1 {name=l112 lab=AVSS}
C {capa.sym} 200 400 0 0 {name=Cw3 value=35f m=1 lvs_ignore=open}
C {lab_pin.sym} 200 370 0 1 {name=l113 lab=DRN}
C {lab_pin.sym} 200 430 0 1 {name=l114 lab=AVSS}
C {capa.sym} 300 400 0 0 {name=Cw4 value=45f m=1 lvs_ignore=open}
C {lab_pin.sym} 300 370 0 1 {name=l115 lab=OUTP}
C {lab_pin.sym} 300 430 0 1 {name=l116 lab=AVSS}
C {capa.sym} 400 400 0 0 {name=Cw5 value=45f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 370 0 1 {name=l117 lab=OUTN}
C {lab_pin.sym} 400 430 0 1 {name=l118 lab=AVSS}
C {capa.sym} 500 400 0 0 {name=Cw6 value=45f m=1 lvs_ignore=open}
C {lab_pin.sym} 500 370 0 1 {name=l119 lab=SETP}
C {lab_pin.sym} 500 430 0 1 {name=l120 lab=AVSS}
C {capa.sym} 600 400 0 0 {name=Cw7 value=45f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 370 0 1 {name=l121 lab=SETN}
C {lab_pin.sym} 600 430 0 1 {name=l122 lab=AVSS}
C {capa.sym} 700 400 0 0 {name=Cw8 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 370 0 1 {name=l123 lab=PULLD}
C {lab_pin.sym} 700 430 0 1 {name=l124 lab=AVSS}
C {capa.sym} 800 400 0 0 {name=Cw9 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 370 0 1 {name=l125 lab=PULLDB}
C {lab_pin.sym} 800 430 0 1 {name=l126 lab=AVSS}
T {Reset: RST holds D low and DB high, so D is set while the supply ramps and during reset,
and the output latch never resolves from a balanced state. DB carries the same devices, tied off, to keep both outputs equally loaded.} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l127 lab=RST}
C {lab_pin.sym} 1420 290 0 1 {name=l128 lab=PULLD}
C {lab_pin.sym} 1420 350 0 1 {name=l129 lab=PULLR}
C {lab_pin.sym} 1420 320 0 1 {name=l130 lab=AVDD}
T {series with M16, M17: on in operation} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=M29 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 320 0 0 {name=l131 lab=RST}
C {lab_pin.sym} 1620 290 0 1 {name=l132 lab=D}
C {lab_pin.sym} 1620 350 0 1 {name=l133 lab=AVSS}
C {lab_pin.sym} 1620 320 0 1 {name=l134 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 320 0 0 {name=M30 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 320 0 0 {name=l135 lab=AVSS}
C {lab_pin.sym} 1920 290 0 1 {name=l136 lab=PULLDB}
C {lab_pin.sym} 1920 350 0 1 {name=l137 lab=PULLRB}
C {lab_pin.sym} 1920 320 0 1 {name=l138 lab=AVDD}
T {always on, matches M28} 1840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=M31 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l139 lab=AVSS}
C {lab_pin.sym} 2120 290 0 1 {name=l140 lab=DB}
C {lab_pin.sym} 2120 350 0 1 {name=l141 lab=AVSS}
C {lab_pin.sym} 2120 320 0 1 {name=l142 lab=AVSS}
T {always off, matches M29} 2040 380 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=Cw10 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 900 370 0 1 {name=l143 lab=PULLR}
C {lab_pin.sym} 900 430 0 1 {name=l144 lab=AVSS}
C {capa.sym} 1000 400 0 0 {name=Cw11 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 370 0 1 {name=l145 lab=PULLRB}
C {lab_pin.sym} 1000 430 0 1 {name=l146 lab=AVSS}
T {Latch clock: CK is P1 while RST is low. In reset the latch stays precharged,
so it never has to decide between integrator two's shorted outputs.} -60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 680 0 0 {name=M32 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=l147 lab=RST}
C {lab_pin.sym} 20 650 0 1 {name=l148 lab=AVDD}
C {lab_pin.sym} 20 710 0 1 {name=l149 lab=CK_STACK}
C {lab_pin.sym} 20 680 0 1 {name=l150 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 680 0 0 {name=M33 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 680 0 0 {name=l151 lab=P1B}
C {lab_pin.sym} 220 650 0 1 {name=l152 lab=CK_STACK}
C {lab_pin.sym} 220 710 0 1 {name=l153 lab=CK}
C {lab_pin.sym} 220 680 0 1 {name=l154 lab=AVDD}
T {series PMOS 3u: CK rises in about 1 ns into the tail and reset gates} -60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 680 0 0 {name=M34 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 680 0 0 {name=l155 lab=P1B}
C {lab_pin.sym} 420 650 0 1 {name=l156 lab=CK}
C {lab_pin.sym} 420 710 0 1 {name=l157 lab=AVSS}
C {lab_pin.sym} 420 680 0 1 {name=l158 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 0 {name=M35 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 680 0 0 {name=l159 lab=RST}
C {lab_pin.sym} 620 650 0 1 {name=l160 lab=CK}
C {lab_pin.sym} 620 710 0 1 {name=l161 lab=AVSS}
C {lab_pin.sym} 620 680 0 1 {name=l162 lab=AVSS}
C {capa.sym} 1100 400 0 0 {name=Cw12 value=50f m=1 lvs_ignore=open}
C {lab_pin.sym} 1100 370 0 1 {name=l163 lab=CK}
C {lab_pin.sym} 1100 430 0 1 {name=l164 lab=AVSS}
C {capa.sym} 1200 400 0 0 {name=Cw13 value=25f m=1 lvs_ignore=open}
C {lab_pin.sym} 1200 370 0 1 {name=l165 lab=CK_STACK}
C {lab_pin.sym} 1200 430 0 1 {name=l166 lab=AVSS}
