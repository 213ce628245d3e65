v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p3 lab=en_n}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vg}
C {opin.sym} -200 120 0 0 {name=p5 lab=va}
C {opin.sym} -200 150 0 0 {name=p6 lab=vb}
C {opin.sym} -200 180 0 0 {name=p7 lab=iamp}
C {opin.sym} -200 210 0 0 {name=p8 lab=ibuf}
C {opin.sym} -200 240 0 0 {name=p9 lab=sense}
C {opin.sym} -200 270 0 0 {name=p10 lab=t0}
C {opin.sym} -200 300 0 0 {name=p11 lab=t1}
C {opin.sym} -200 330 0 0 {name=p12 lab=t2}
C {opin.sym} -200 360 0 0 {name=p13 lab=t3}
C {opin.sym} -200 390 0 0 {name=p14 lab=t4}
C {opin.sym} -200 420 0 0 {name=p15 lab=t5}
C {opin.sym} -200 450 0 0 {name=p16 lab=t6}
C {opin.sym} -200 480 0 0 {name=p17 lab=t7}
C {opin.sym} -200 510 0 0 {name=p18 lab=t8}
C {opin.sym} -200 540 0 0 {name=p19 lab=t9}
C {opin.sym} -200 570 0 0 {name=p20 lab=t10}
C {opin.sym} -200 600 0 0 {name=p21 lab=t11}
C {opin.sym} -200 630 0 0 {name=p22 lab=t12}
C {opin.sym} -200 660 0 0 {name=p23 lab=t13}
C {opin.sym} -200 690 0 0 {name=p24 lab=t14}
C {opin.sym} -200 720 0 0 {name=p25 lab=t15}
C {ipin.sym} -200 750 0 0 {name=p26 lab=fast}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=SW l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 lab=vdds}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=en_n}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {series power-down, 4 mV drop at 4 uA} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MA l=50u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l5 lab=ca}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 320 170 0 1 {name=l7 lab=vdds}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vdd}
T {1000 um2 for flicker, Vsd 0.27 to 0.39 V} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MB l=50u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l9 lab=cb}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 620 170 0 1 {name=l11 lab=vdds}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vdd}
T {matched to A} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MO l=50u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l13 lab=co}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 920 170 0 1 {name=l15 lab=vdds}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vdd}
T {matched to A} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=CA l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l17 lab=va}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 1220 170 0 1 {name=l19 lab=ca}
C {lab_pin.sym} 1220 200 0 1 {name=l20 lab=ca}
T {long like MCB, well on source: no body effect in its Vsg} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=CB l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 1520 170 0 1 {name=l23 lab=cb}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=cb}
T {same as A cascode} 1540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=CO l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=t15}
C {lab_pin.sym} -20 420 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 20 390 0 1 {name=l27 lab=co}
C {lab_pin.sym} 20 420 0 1 {name=l28 lab=co}
T {same, so all three drains match} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 420 0 0 {name=Q1[23:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 320 390 0 1 {name=l29 lab=va}
C {lab_pin.sym} 280 420 0 0 {name=l30 lab=va}
C {lab_pin.sym} 320 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 420 0 1 {name=l32 lab=vss}
T {24 separate units for mismatch;
selft=0: ngspice self-heating
stalls the op above 60 C} 340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 420 0 0 {name=Q2[191:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 620 390 0 1 {name=l33 lab=nq}
C {lab_pin.sym} 580 420 0 0 {name=l34 lab=nq}
C {lab_pin.sym} 620 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l36 lab=vss}
T {192 units, ratio 8; selft=0
as Q1 (under 0.02 % at these currents)} 640 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 420 0 0 {name=R1 w=0.5u l=227.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 390 0 1 {name=l37 lab=vb}
C {lab_pin.sym} 900 450 0 1 {name=l38 lab=nq}
T {119 k, centres the slope between slow_cold and fast_hot} 940 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 420 0 0 {name=R2A w=0.5u l=2010u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 390 0 1 {name=l39 lab=va}
C {lab_pin.sym} 1200 450 0 1 {name=l40 lab=vss}
T {1.04 M, ratio 8.7 sets zero TC} 1240 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 420 0 0 {name=R2B w=0.5u l=2010u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 390 0 1 {name=l41 lab=vb}
C {lab_pin.sym} 1500 450 0 1 {name=l42 lab=vss}
T {equal to R2a} 1540 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R3_15 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 1 {name=l43 lab=t15}
C {lab_pin.sym} 0 670 0 1 {name=l44 lab=t14}
T {0.4 percent trim step} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 640 0 0 {name=R3_14 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 610 0 1 {name=l45 lab=t14}
C {lab_pin.sym} 300 670 0 1 {name=l46 lab=t13}
T {trim step} 340 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 640 0 0 {name=R3_13 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 610 0 1 {name=l47 lab=t13}
C {lab_pin.sym} 600 670 0 1 {name=l48 lab=t12}
T {trim step} 640 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 640 0 0 {name=R3_12 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 610 0 1 {name=l49 lab=t12}
C {lab_pin.sym} 900 670 0 1 {name=l50 lab=t11}
T {trim step} 940 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=R3_11 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 1 {name=l51 lab=t11}
C {lab_pin.sym} 1200 670 0 1 {name=l52 lab=t10}
T {trim step} 1240 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 640 0 0 {name=R3_10 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 610 0 1 {name=l53 lab=t10}
C {lab_pin.sym} 1500 670 0 1 {name=l54 lab=t9}
T {trim step} 1540 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=R3_9 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 830 0 1 {name=l55 lab=t9}
C {lab_pin.sym} 0 890 0 1 {name=l56 lab=t8}
T {trim step} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 860 0 0 {name=R3_8 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 830 0 1 {name=l57 lab=t8}
C {lab_pin.sym} 300 890 0 1 {name=l58 lab=t7}
T {trim step} 340 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 860 0 0 {name=R3_7 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 830 0 1 {name=l59 lab=t7}
C {lab_pin.sym} 600 890 0 1 {name=l60 lab=t6}
T {trim step} 640 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 860 0 0 {name=R3_6 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 830 0 1 {name=l61 lab=t6}
C {lab_pin.sym} 900 890 0 1 {name=l62 lab=t5}
T {trim step} 940 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 860 0 0 {name=R3_5 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 830 0 1 {name=l63 lab=t5}
C {lab_pin.sym} 1200 890 0 1 {name=l64 lab=t4}
T {trim step} 1240 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 860 0 0 {name=R3_4 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 830 0 1 {name=l65 lab=t4}
C {lab_pin.sym} 1500 890 0 1 {name=l66 lab=t3}
T {trim step} 1540 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=R3_3 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 1 {name=l67 lab=t3}
C {lab_pin.sym} 0 1110 0 1 {name=l68 lab=t2}
T {trim step} 40 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1080 0 0 {name=R3_2 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1050 0 1 {name=l69 lab=t2}
C {lab_pin.sym} 300 1110 0 1 {name=l70 lab=t1}
T {trim step} 340 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1080 0 0 {name=R3_1 w=0.5u l=4.567u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1050 0 1 {name=l71 lab=t1}
C {lab_pin.sym} 600 1110 0 1 {name=l72 lab=t0}
T {trim step} 640 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1080 0 0 {name=R3_0 w=0.5u l=1115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1050 0 1 {name=l73 lab=t0}
C {lab_pin.sym} 900 1110 0 1 {name=l74 lab=vss}
T {sets 0.600 V at code 8 with chopping} 940 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1080 0 0 {name=CG model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1050 0 1 {name=l75 lab=vg}
C {lab_pin.sym} 1200 1110 0 1 {name=l76 lab=vdd}
T {51 pF with CG2 to CG4: crossover under 45 kHz at twice the amplifier gm} 1240 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1500 1080 0 0 {name=RF w=0.5u l=1800u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1050 0 1 {name=l77 lab=vg}
C {lab_pin.sym} 1500 1110 0 1 {name=l78 lab=vgf}
T {4.9 M bias line filter} 1540 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CF model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l79 lab=vgf}
C {lab_pin.sym} 0 1330 0 1 {name=l80 lab=vdd}
T {15 pF, 2 kHz pole} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MIA l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l81 lab=iamp}
C {lab_pin.sym} 280 1300 0 0 {name=l82 lab=vgf}
C {lab_pin.sym} 320 1270 0 1 {name=l83 lab=vdds}
C {lab_pin.sym} 320 1300 0 1 {name=l84 lab=vdd}
T {W/L of 5/50 on 40 um2, less gate current on vg} 340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MIB l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l85 lab=ibuf}
C {lab_pin.sym} 580 1300 0 0 {name=l86 lab=vgf}
C {lab_pin.sym} 620 1270 0 1 {name=l87 lab=vdds}
C {lab_pin.sym} 620 1300 0 1 {name=l88 lab=vdd}
T {as MIA} 640 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MIC l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l89 lab=nb}
C {lab_pin.sym} 880 1300 0 0 {name=l90 lab=vgf}
C {lab_pin.sym} 920 1270 0 1 {name=l91 lab=vdds}
C {lab_pin.sym} 920 1300 0 1 {name=l92 lab=vdd}
T {cascode bias reference, as MIA} 940 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MSE l=50u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l93 lab=cse}
C {lab_pin.sym} 1180 1300 0 0 {name=l94 lab=vg}
C {lab_pin.sym} 1220 1270 0 1 {name=l95 lab=vdds}
C {lab_pin.sym} 1220 1300 0 1 {name=l96 lab=vdd}
T {unfiltered, for the start-up replica; size kept for its threshold} 1240 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=CSE l=10u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l133 lab=sense}
C {lab_pin.sym} 1780 1300 0 0 {name=l134 lab=vcas}
C {lab_pin.sym} 1820 1270 0 1 {name=l135 lab=cse}
C {lab_pin.sym} 1820 1300 0 1 {name=l136 lab=cse}
T {cascode as CA: sense carries current only once vcas has arrived, as the branches do} 1840 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MND l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l97 lab=nb}
C {lab_pin.sym} 1480 1300 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 1520 1330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l100 lab=vss}
T {cascode bias sink} 1540 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l101 lab=vcas}
C {lab_pin.sym} -20 1520 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 20 1550 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l104 lab=vss}
T {sink for MCB} 40 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1520 0 0 {name=WVA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1490 0 1 {name=l111 lab=va}
C {lab_pin.sym} 900 1550 0 1 {name=l112 lab=vss}
T {wire to amplifier} 940 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1520 0 0 {name=WVB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1490 0 1 {name=l113 lab=vb}
C {lab_pin.sym} 1200 1550 0 1 {name=l114 lab=vss}
T {wire to amplifier} 1240 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1520 0 0 {name=WVG model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 1490 0 1 {name=l115 lab=vg}
C {lab_pin.sym} 1500 1550 0 1 {name=l116 lab=vss}
T {gate line across the mirror} 1540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1740 0 0 {name=WT8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1710 0 1 {name=l117 lab=t15}
C {lab_pin.sym} 0 1770 0 1 {name=l118 lab=vss}
T {R3 array top} 40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1740 0 0 {name=MBY l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1710 0 1 {name=l119 lab=vg}
C {lab_pin.sym} 280 1740 0 0 {name=l120 lab=fast}
C {lab_pin.sym} 320 1770 0 1 {name=l121 lab=vgf}
C {lab_pin.sym} 320 1740 0 1 {name=l122 lab=vss}
T {bypass of RF while fast, bias follows vg at start; NMOS since vg sits 0.5 V above vss} 340 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1520 0 0 {name=MCB l=50u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1550 0 1 {name=l123 lab=vcas}
C {lab_pin.sym} 280 1520 0 0 {name=l124 lab=vcas}
C {lab_pin.sym} 320 1490 0 1 {name=l125 lab=vdds}
C {lab_pin.sym} 320 1520 0 1 {name=l126 lab=vdd}
T {mirror copy at 2.8x density: drains 60 to 120 mV above Vdsat} 340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1520 0 0 {name=CG2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1490 0 1 {name=l127 lab=vg}
C {lab_pin.sym} 600 1550 0 1 {name=l128 lab=vdd}
T {with CG} 640 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1740 0 0 {name=CG3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1710 0 1 {name=l129 lab=vg}
C {lab_pin.sym} 600 1770 0 1 {name=l130 lab=vdd}
T {with CG} 640 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1740 0 0 {name=CG4 model=cap_cmim w=100u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1710 0 1 {name=l131 lab=vg}
C {lab_pin.sym} 900 1770 0 1 {name=l132 lab=vdd}
T {with CG} 940 1780 0 0 0.15 0.15 {}
