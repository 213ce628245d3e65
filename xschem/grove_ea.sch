v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p3 lab=en_n}
C {ipin.sym} -200 90 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p5 lab=inn}
C {opin.sym} -200 150 0 0 {name=p6 lab=out}
C {ipin.sym} -200 180 0 0 {name=p7 lab=ibias}
C {ipin.sym} -200 210 0 0 {name=p8 lab=p1}
C {ipin.sym} -200 240 0 0 {name=p9 lab=p1b}
C {ipin.sym} -200 270 0 0 {name=p10 lab=p2}
C {ipin.sym} -200 300 0 0 {name=p11 lab=p2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {bias diode, 0.25 uA} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNT l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {tail, eight times the diode: gm against the vg gate current} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vss}
T {sink for MPB} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPB l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 920 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vdd}
T {PMOS bias diode, copy of MP1} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPN l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l19 lab=ncas}
C {lab_pin.sym} 1480 200 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l22 lab=vdd}
T {NMOS cascode bias source} 1540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MNN l=60u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l25 lab=ncas}
C {lab_pin.sym} 280 420 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 320 450 0 1 {name=l27 lab=nn}
C {lab_pin.sym} 320 420 0 1 {name=l28 lab=vss}
T {three load units in series, 2.9x density: ML1 about 100 mV above Vdsat} 340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l29 lab=en}
C {lab_pin.sym} 580 420 0 0 {name=l30 lab=en_n}
C {lab_pin.sym} 620 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l32 lab=vss}
T {local enable} 640 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 420 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l33 lab=en}
C {lab_pin.sym} 880 420 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} 920 390 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 420 0 1 {name=l36 lab=vdd}
T {local enable} 940 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MDN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l37 lab=ibias}
C {lab_pin.sym} 1180 420 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 1220 450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l40 lab=vss}
T {bias off when disabled} 1240 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 420 0 0 {name=MDP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 1480 420 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1520 390 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 420 0 1 {name=l44 lab=vdd}
T {bias off when disabled} 1540 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=I1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l45 lab=inn}
C {lab_pin.sym} -20 640 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 20 670 0 1 {name=l47 lab=g1}
C {lab_pin.sym} 20 640 0 1 {name=l48 lab=vss}
T {small for low charge injection} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=I1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l49 lab=inn}
C {lab_pin.sym} 280 640 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} 320 610 0 1 {name=l51 lab=g1}
C {lab_pin.sym} 320 640 0 1 {name=l52 lab=vdd}
T {PMOS half conducts at slow_cold} 340 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=I2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l53 lab=inp}
C {lab_pin.sym} 580 640 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 620 670 0 1 {name=l55 lab=g2}
C {lab_pin.sym} 620 640 0 1 {name=l56 lab=vss}
T {input chopper} 640 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=I2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l57 lab=inp}
C {lab_pin.sym} 880 640 0 0 {name=l58 lab=p1b}
C {lab_pin.sym} 920 610 0 1 {name=l59 lab=g2}
C {lab_pin.sym} 920 640 0 1 {name=l60 lab=vdd}
T {input chopper} 940 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=I3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 1180 640 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 1220 670 0 1 {name=l63 lab=g1}
C {lab_pin.sym} 1220 640 0 1 {name=l64 lab=vss}
T {input chopper} 1240 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=I3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l65 lab=inp}
C {lab_pin.sym} 1480 640 0 0 {name=l66 lab=p2b}
C {lab_pin.sym} 1520 610 0 1 {name=l67 lab=g1}
C {lab_pin.sym} 1520 640 0 1 {name=l68 lab=vdd}
T {input chopper} 1540 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=I4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l69 lab=inn}
C {lab_pin.sym} -20 860 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 20 890 0 1 {name=l71 lab=g2}
C {lab_pin.sym} 20 860 0 1 {name=l72 lab=vss}
T {input chopper} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 860 0 0 {name=I4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l73 lab=inn}
C {lab_pin.sym} 280 860 0 0 {name=l74 lab=p2b}
C {lab_pin.sym} 320 830 0 1 {name=l75 lab=g2}
C {lab_pin.sym} 320 860 0 1 {name=l76 lab=vdd}
T {input chopper} 340 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l77 lab=a1}
C {lab_pin.sym} 580 860 0 0 {name=l78 lab=g1}
C {lab_pin.sym} 620 890 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 620 860 0 1 {name=l80 lab=vss}
T {weak inversion, 80 um2 for offset} 640 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l81 lab=a2}
C {lab_pin.sym} 880 860 0 0 {name=l82 lab=g2}
C {lab_pin.sym} 920 890 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 920 860 0 1 {name=l84 lab=vss}
T {matched pair} 940 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 860 0 0 {name=MP1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l85 lab=a1}
C {lab_pin.sym} 1180 860 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 1220 830 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 860 0 1 {name=l88 lab=vdd}
T {half the tail plus the fold, L 10 um like its bias copies} 1240 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 860 0 0 {name=MP2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 890 0 1 {name=l89 lab=a2}
C {lab_pin.sym} 1480 860 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 1520 830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1520 860 0 1 {name=l92 lab=vdd}
T {matched to MP1} 1540 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=O1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l93 lab=a1}
C {lab_pin.sym} -20 1080 0 0 {name=l94 lab=p1}
C {lab_pin.sym} 20 1110 0 1 {name=l95 lab=f1}
C {lab_pin.sym} 20 1080 0 1 {name=l96 lab=vss}
T {output chopper at low impedance} 40 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1080 0 0 {name=O1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 1 {name=l97 lab=a1}
C {lab_pin.sym} 280 1080 0 0 {name=l98 lab=p1b}
C {lab_pin.sym} 320 1050 0 1 {name=l99 lab=f1}
C {lab_pin.sym} 320 1080 0 1 {name=l100 lab=vdd}
T {output chopper} 340 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1080 0 0 {name=O2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1050 0 1 {name=l101 lab=a2}
C {lab_pin.sym} 580 1080 0 0 {name=l102 lab=p1}
C {lab_pin.sym} 620 1110 0 1 {name=l103 lab=f2}
C {lab_pin.sym} 620 1080 0 1 {name=l104 lab=vss}
T {output chopper} 640 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1080 0 0 {name=O2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1110 0 1 {name=l105 lab=a2}
C {lab_pin.sym} 880 1080 0 0 {name=l106 lab=p1b}
C {lab_pin.sym} 920 1050 0 1 {name=l107 lab=f2}
C {lab_pin.sym} 920 1080 0 1 {name=l108 lab=vdd}
T {output chopper} 940 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=O3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 1 {name=l109 lab=a1}
C {lab_pin.sym} 1180 1080 0 0 {name=l110 lab=p2}
C {lab_pin.sym} 1220 1110 0 1 {name=l111 lab=f2}
C {lab_pin.sym} 1220 1080 0 1 {name=l112 lab=vss}
T {output chopper} 1240 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1080 0 0 {name=O3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 1 {name=l113 lab=a1}
C {lab_pin.sym} 1480 1080 0 0 {name=l114 lab=p2b}
C {lab_pin.sym} 1520 1050 0 1 {name=l115 lab=f2}
C {lab_pin.sym} 1520 1080 0 1 {name=l116 lab=vdd}
T {output chopper} 1540 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=O4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l117 lab=a2}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 20 1330 0 1 {name=l119 lab=f1}
C {lab_pin.sym} 20 1300 0 1 {name=l120 lab=vss}
T {output chopper} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=O4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l121 lab=a2}
C {lab_pin.sym} 280 1300 0 0 {name=l122 lab=p2b}
C {lab_pin.sym} 320 1270 0 1 {name=l123 lab=f1}
C {lab_pin.sym} 320 1300 0 1 {name=l124 lab=vdd}
T {output chopper} 340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MC1 l=10u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l125 lab=out}
C {lab_pin.sym} 580 1300 0 0 {name=l126 lab=pcas}
C {lab_pin.sym} 620 1270 0 1 {name=l127 lab=f1}
C {lab_pin.sym} 620 1300 0 1 {name=l128 lab=f1}
T {folding cascode, L as MP1, well on source} 640 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MC2 l=10u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l129 lab=nd}
C {lab_pin.sym} 880 1300 0 0 {name=l130 lab=pcas}
C {lab_pin.sym} 920 1270 0 1 {name=l131 lab=f2}
C {lab_pin.sym} 920 1300 0 1 {name=l132 lab=f2}
T {as MC1} 940 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=ML1C l=20u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l133 lab=out}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 lab=ncas}
C {lab_pin.sym} 1220 1330 0 1 {name=l135 lab=s1}
C {lab_pin.sym} 1220 1300 0 1 {name=l136 lab=vss}
T {load cascode, wide for a low Vgs} 1240 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=ML1 l=60u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l141 lab=s1}
C {lab_pin.sym} -20 1520 0 0 {name=l142 lab=nd}
C {lab_pin.sym} 20 1550 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l144 lab=vss}
T {long, flicker is not chopped here} 40 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1520 0 0 {name=ML2 l=60u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1490 0 1 {name=l145 lab=nd}
C {lab_pin.sym} 280 1520 0 0 {name=l146 lab=nd}
C {lab_pin.sym} 320 1550 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 320 1520 0 1 {name=l148 lab=vss}
T {matched load, plain diode: a cascode here cannot saturate at fast_hot} 340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1520 0 0 {name=WOUT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1490 0 1 {name=l149 lab=out}
C {lab_pin.sym} 600 1550 0 1 {name=l150 lab=vss}
T {output wire to the core} 640 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1520 0 0 {name=WG1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1490 0 1 {name=l151 lab=g1}
C {lab_pin.sym} 900 1550 0 1 {name=l152 lab=vss}
T {chopper to gate} 940 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1520 0 0 {name=WG2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1490 0 1 {name=l153 lab=g2}
C {lab_pin.sym} 1200 1550 0 1 {name=l154 lab=vss}
T {chopper to gate} 1240 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPC l=17.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l155 lab=pcas}
C {lab_pin.sym} 1180 200 0 0 {name=l156 lab=pcas}
C {lab_pin.sym} 1220 170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l158 lab=vdd}
T {MP1 copy at 3x density, 21 um2 for matching: MP 80 to 100 mV above Vdsat} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1520 0 0 {name=MNQ l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1490 0 1 {name=l159 lab=pcas}
C {lab_pin.sym} 1480 1520 0 0 {name=l160 lab=ibias}
C {lab_pin.sym} 1520 1550 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1520 1520 0 1 {name=l162 lab=vss}
T {sink for MPC} 1540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNN2 l=60u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l163 lab=nn}
C {lab_pin.sym} -20 420 0 0 {name=l164 lab=ncas}
C {lab_pin.sym} 20 450 0 1 {name=l165 lab=nn2}
C {lab_pin.sym} 20 420 0 1 {name=l166 lab=vss}
T {second load unit} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNN3 l=60u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l167 lab=nn2}
C {lab_pin.sym} 1480 1300 0 0 {name=l168 lab=ncas}
C {lab_pin.sym} 1520 1330 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l170 lab=vss}
T {third load unit} 1540 1340 0 0 0.15 0.15 {}
