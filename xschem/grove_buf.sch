v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=en_n}
C {ipin.sym} -600 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 160 0 0 {name=p5 lab=inn}
C {opin.sym} -600 200 0 0 {name=p6 lab=out}
C {ipin.sym} -600 240 0 0 {name=p7 lab=ibias}
C {ipin.sym} -600 280 0 0 {name=p8 lab=follow}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=40u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {load diode, long L for low gm and flicker, wide for Vsg near 0.5 V (input pair headroom at 1.14 V)} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=40u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=drive}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {load, copy of MP1} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2B l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=split_n}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
T {upper half of the inn device, one wide finger for output resistance} 90 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2A l=8u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=split_n}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {lower half, 2 um fingers raise Vt and give the tail headroom} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M1B l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l17 lab=drive}
C {lab_pin.sym} 580 240 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 620 270 0 1 {name=l19 lab=split_p}
C {lab_pin.sym} 620 240 0 1 {name=l20 lab=vss}
T {upper half of the inp device} 690 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M1A l=8u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l21 lab=split_p}
C {lab_pin.sym} 580 400 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 620 430 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=l24 lab=vss}
T {lower half, 400 um2 per side in all for flicker} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 640 0 0 {name=MB l=10u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 610 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} -320 640 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} -280 670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -280 640 0 1 {name=l28 lab=vss}
T {bias diode, takes the 0.25 uA from the core} -210 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MT l=10u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 280 640 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 320 670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l32 lab=vss}
T {tail, about 0.54 uA} 390 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 880 0 0 {name=MDB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 850 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} -320 880 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} -280 910 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -280 880 0 1 {name=l36 lab=vss}
T {bias pull-down when disabled} -210 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -240 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 1220 -210 0 1 {name=l39 lab=out_source}
C {lab_pin.sym} 1220 -240 0 1 {name=l40 lab=vdd}
T {supply switch of the output stage} 1290 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MO l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=out_source}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=drive}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vdd}
T {Vsg matches MP1 at 0.58 uA, so drive sits on mirror} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MSU l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=sink_mid}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=vss}
T {sink, upper half} 1290 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MSL l=8u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l49 lab=sink_mid}
C {lab_pin.sym} 1180 560 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1220 590 0 1 {name=l51 lab=sink_foot}
C {lab_pin.sym} 1220 560 0 1 {name=l52 lab=vss}
T {sink, lower half, split length raises output resistance} 1290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MDO l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1780 400 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 1820 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l56 lab=vss}
T {output pull-down when disabled, long L for low leakage} 1890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RZ w=0.5e-6 l=59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l57 lab=split_p}
C {lab_pin.sym} 1800 -70 0 1 {name=l58 lab=zero}
T {about 30 kohm, its zero adds phase at crossover} 1840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=CC model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l59 lab=zero}
C {lab_pin.sym} 1800 130 0 1 {name=l60 lab=out}
T {3.5 pF into the split node, bottom plate on out} 1840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l61 lab=drive}
C {lab_pin.sym} 2400 30 0 1 {name=l62 lab=vss}
T {estimated wire loads} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2560 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l63 lab=mirror}
C {lab_pin.sym} 2560 30 0 1 {name=l64 lab=vss}
T {wire load} 2600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2720 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l65 lab=split_p}
C {lab_pin.sym} 2720 30 0 1 {name=l66 lab=vss}
T {wire load} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2880 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 2880 30 0 1 {name=l68 lab=vss}
T {wire load} 2920 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3040 0 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3040 -30 0 1 {name=l69 lab=out}
C {lab_pin.sym} 3040 30 0 1 {name=l70 lab=vss}
T {wire load} 3080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l71 lab=inp}
C {lab_pin.sym} 3200 30 0 1 {name=l72 lab=vss}
T {wire load} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=MEP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 -480 0 0 {name=l74 lab=en_n}
C {lab_pin.sym} 1220 -450 0 1 {name=l75 lab=en}
C {lab_pin.sym} 1220 -480 0 1 {name=l76 lab=vdd}
T {enable inverter} 1290 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -480 0 0 {name=MEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l77 lab=en}
C {lab_pin.sym} 1480 -480 0 0 {name=l78 lab=en_n}
C {lab_pin.sym} 1520 -450 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 -480 0 1 {name=l80 lab=vss}
T {enable inverter} 1590 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -480 0 0 {name=MDP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -510 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1780 -480 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1820 -450 0 1 {name=l83 lab=drive}
C {lab_pin.sym} 1820 -480 0 1 {name=l84 lab=vdd}
T {holds MO off while disabled, so the output does not rail on enable} 1890 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MSF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l85 lab=sink_foot}
C {lab_pin.sym} 1180 720 0 0 {name=l86 lab=follow_n}
C {lab_pin.sym} 1220 750 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=l88 lab=vss}
T {sink off while following, so nothing loads the tap} 1290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MFE l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l89 lab=out}
C {lab_pin.sym} 2380 400 0 0 {name=l90 lab=en}
C {lab_pin.sym} 2420 430 0 1 {name=l91 lab=follow_mid}
C {lab_pin.sym} 2420 400 0 1 {name=l92 lab=vss}
T {follow switch, open while disabled so MDO never reaches the filter} 2490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=MFF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l93 lab=follow_mid}
C {lab_pin.sym} 2380 560 0 0 {name=l94 lab=follow}
C {lab_pin.sym} 2420 590 0 1 {name=l95 lab=inp}
C {lab_pin.sym} 2420 560 0 1 {name=l96 lab=vss}
T {follow switch, output copies the input below 0.65 V, about 20 kohm at slow_cold} 2490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -480 0 0 {name=MDF l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2080 -480 0 0 {name=l98 lab=follow_n}
C {lab_pin.sym} 2120 -450 0 1 {name=l99 lab=drive}
C {lab_pin.sym} 2120 -480 0 1 {name=l100 lab=vdd}
T {holds MO off while following; the first stage runs, so hand-over starts near balance} 2190 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -720 0 0 {name=MFP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -750 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1180 -720 0 0 {name=l102 lab=follow}
C {lab_pin.sym} 1220 -690 0 1 {name=l103 lab=follow_n}
C {lab_pin.sym} 1220 -720 0 1 {name=l104 lab=vdd}
T {follow inverter} 1290 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -720 0 0 {name=MFN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -750 0 1 {name=l105 lab=follow_n}
C {lab_pin.sym} 1480 -720 0 0 {name=l106 lab=follow}
C {lab_pin.sym} 1520 -690 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1520 -720 0 1 {name=l108 lab=vss}
T {follow inverter} 1590 -740 0 0 0.2 0.2 {}
