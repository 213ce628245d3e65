v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grove_startup: replica diode against a fixed threshold, current-limited kick on vg} -1000 -540 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 560 0 0 {name=p2 lab=vss}
C {ipin.sym} -540 -150 0 0 {name=p3 lab=en}
C {iopin.sym} -420 -260 0 0 {name=p4 lab=vg}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=sense}
C {opin.sym} 2100 -200 0 0 {name=p6 lab=ok}
C {opin.sym} 2100 40 0 0 {name=p7 lab=okb}
N 1840 40 2100 40 {lab=okb}
N -1000 -400 2000 -400 {}
N -1000 560 2000 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -300 0 1 {name=MB l=200u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on, 24 to 33 nA;
long, so it idles low} -740 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 100 0 1 {name=MBD l=5u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {six 1/5 units, so each
copy is whole units} -740 80 0 0 0.15 0.15 {}
N -880 -330 -880 -400 {}
N -880 -300 -900 -300 {}
N -900 -300 -900 -360 {}
N -900 -360 -880 -360 {}
N -840 -300 -760 -300 {}
N -760 -300 -760 560 {}
N -880 -270 -880 0 {}
N -880 0 -880 70 {}
N -840 100 -840 0 {}
N -840 0 -880 0 {}
N -880 130 -880 560 {}
N -880 100 -900 100 {}
N -900 100 -900 160 {}
N -900 160 -880 160 {}
N -840 0 -800 0 {}
N -800 0 -800 440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -150 0 0 {name=MSE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide: no pull while en is
low, under 10 pA into vg when off} -280 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 0 0 0 {name=MSO l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide, opened by ok} -280 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 150 0 0 {name=MPL l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limits the kick to about 1 uA
(0.7 slow_cold, 1.7 fast_hot)} -280 130 0 0 0.15 0.15 {}
N -420 -180 -420 -260 {}
N -540 -150 -460 -150 {}
N -420 -120 -420 -30 {}
N -420 30 -420 120 {}
N -420 180 -420 560 {}
N -420 -150 -400 -150 {}
N -420 0 -400 0 {}
N -420 150 -400 150 {}
N -400 -150 -400 0 {}
N -400 0 -400 150 {}
N -400 150 -400 210 {}
N -400 210 -420 210 {}
N -460 0 -490 0 {}
N -490 0 -490 480 {}
N -460 150 -520 150 {}
N -520 150 -520 440 {}
N -800 440 1300 440 {}
N -490 480 1840 480 {}
N 0 -100 640 -100 {}
C {sg13g2_pr/cap_cpara.sym} 80 0 0 0 {name=WSENSE model=cparasitic C=20f spiceprefix=X}
T {line from
the core} 95 30 0 0 0.15 0.15 {}
N 80 -30 80 -100 {}
N 80 30 80 560 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RR w=0.5u l=8040u model=rppd body=vss spiceprefix=X b=0 m=1}
T {four R2 lengths:
sense is a quarter
of a branch} 215 50 0 0 0.15 0.15 {}
N 200 -30 200 -100 {}
N 200 30 200 560 {}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {replica diode; selft=0 as
the core bipolars} 510 70 0 0 0.15 0.15 {}
N 500 -30 500 -100 {}
N 460 0 440 0 {}
N 440 0 440 -100 {}
N 500 30 500 560 {}
N 500 0 520 0 {}
N 520 0 520 60 {}
N 520 60 500 60 {}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {copies the
diode current; selft=0} 710 70 0 0 0.15 0.15 {}
N 660 0 640 0 {}
N 640 0 640 -100 {}
N 700 30 700 560 {}
N 700 0 720 0 {}
N 720 0 720 60 {}
N 720 60 700 60 {}
N 700 -30 700 -200 {}
N 700 -200 960 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -300 0 1 {name=MPD l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -300 0 0 {name=MPC l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD and MPC 1:1, long for
matching at 10 to 150 nA} 1300 -320 0 0 0.15 0.15 {}
N 960 -200 960 -270 {}
N 1000 -300 1060 -300 {}
N 1060 -300 1120 -300 {}
N 1060 -300 1060 -200 {}
N 1060 -200 960 -200 {}
N 960 -330 960 -400 {}
N 960 -300 940 -300 {}
N 940 -300 940 -360 {}
N 940 -360 960 -360 {}
N 1160 -330 1160 -400 {}
N 1160 -300 1180 -300 {}
N 1180 -300 1180 -360 {}
N 1180 -360 1160 -360 {}
N 1160 -270 1160 -150 {}
N 1160 -150 1160 -50 {}
N 1160 -50 1160 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MNS l=5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two units: threshold with ok
high, 10 to 29 nA at the trip
point, and the always-on pull-
down that holds cmp low
with the core off} 850 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 100 0 0 {name=MHS l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit: hysteresis,
half as much again
while ok is low} 1500 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 250 0 0 {name=MHW l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 1500 230 0 0 0.15 0.15 {}
N 1160 130 1160 560 {}
N 1160 100 1180 100 {}
N 1180 100 1180 160 {}
N 1180 160 1160 160 {}
N 1120 100 1100 100 {}
N 1100 100 1100 440 {}
N 1360 70 1360 -50 {}
N 1360 -50 1160 -50 {}
N 1320 100 1300 100 {}
N 1300 100 1300 440 {}
N 1360 130 1360 220 {}
N 1360 100 1380 100 {}
N 1380 100 1380 560 {}
N 1360 250 1380 250 {}
N 1360 280 1360 560 {}
N 1320 250 1280 250 {}
N 1280 250 1280 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=I1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=I1N l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I1 skewed high, so a cmp lifted
by the supply ramp reads low} 1420 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -300 0 0 {name=I2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -100 0 0 {name=I2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {plain inverter into the
sequencer reset} 1980 -120 0 0 0.15 0.15 {}
N 1160 -150 1660 -150 {}
N 1680 -300 1660 -300 {}
N 1660 -300 1660 -150 {}
N 1660 -150 1660 -100 {}
N 1660 -100 1680 -100 {}
N 1720 -330 1720 -400 {}
N 1720 -300 1740 -300 {}
N 1740 -300 1740 -360 {}
N 1740 -360 1720 -360 {}
N 1720 -270 1720 -200 {}
N 1720 -200 1720 -130 {}
N 1720 -70 1720 560 {}
N 1720 -100 1740 -100 {}
N 1740 -100 1740 -40 {}
N 1740 -40 1720 -40 {}
N 1720 -200 1840 -200 {}
N 1840 -200 1880 -200 {}
N 1840 -200 1840 480 {}
N 1900 -300 1880 -300 {}
N 1880 -300 1880 -200 {}
N 1880 -200 1880 -100 {}
N 1880 -100 1900 -100 {}
N 1940 -330 1940 -400 {}
N 1940 -300 1960 -300 {}
N 1960 -300 1960 -360 {}
N 1960 -360 1940 -360 {}
N 1940 -270 1940 -200 {}
N 1940 -200 1940 -130 {}
N 1940 -70 1940 560 {}
N 1940 -100 1960 -100 {}
N 1960 -100 1960 -40 {}
N 1960 -40 1940 -40 {}
N 1940 -200 2100 -200 {}
C {lab_wire.sym} -880 0 0 0 {name=l_nb lab=nb}
C {lab_wire.sym} 960 -200 0 0 {name=l_col lab=col}
C {lab_wire.sym} 1160 -150 0 0 {name=l_cmp lab=cmp}
C {lab_wire.sym} 1720 -200 0 0 {name=l_okb lab=okb}
