v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=xi}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=vbcore}
T {detector reference} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mp2 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vg2}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {with mpb about 1.2 iref; its error scales pool and detector alike} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Md2a W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=vg2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vg2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {reference diode, two units of w 2 l 4, matched with the detector} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Md2b W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l79 lab=vg2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l80 lab=vg2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l82 lab=vss}
T {second unit} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mpb W=2 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=vgb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {l 20, about iref/5} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mbr W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 lab=vgb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=vgb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=vg2}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
T {re-centring replica, source on vg2 like mrb} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mrb W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 lab=dg}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 lab=vgb}
C {devices/lab_pin.sym} 620 230 0 1 {name=l19 lab=vg2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
T {narrow and long against the replica, re-centres dg on vg2} 640 190 0 0 0.2 0.2 {}
T {coupling} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Cc model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l21 lab=xi}
C {devices/lab_pin.sym} 0 530 0 0 {name=l22 lab=dg}
T {155 ff, its share of the divider sets the amplitude} 20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=Cd model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l23 lab=dg}
C {devices/lab_pin.sym} 300 530 0 0 {name=l24 lab=vss}
T {divider, the detector sees about a third of xi} 320 490 0 0 0.2 0.2 {}
T {rectifier and filter} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Md1a W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 lab=vpf}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=dg}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 lab=d1a}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {four units in series, an eighth of the reference} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Md1b W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l29 lab=d1a}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l30 lab=dg}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l31 lab=d1b}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Md1c W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l33 lab=d1b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l34 lab=dg}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l35 lab=d1c}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Md1d W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l37 lab=d1c}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l38 lab=dg}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=Mpf W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l42 lab=vpf}
C {devices/lab_pin.sym} 320 830 0 1 {name=l43 lab=vpf}
C {devices/lab_pin.sym} 320 800 0 1 {name=l44 lab=vdd}
T {detector mirror diode, w 4 l 8 for 3% mismatch} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cf model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l45 lab=vpm}
C {devices/lab_pin.sym} 600 830 0 0 {name=l46 lab=vdd}
T {1.8 pf with mfr, about 1 ms, bottom plate on vdd} 620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Mpm W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l48 lab=vpm}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l49 lab=vbcore}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l50 lab=vdd}
T {detector copy, subtracted from the core bias, matched to mpf} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=Mgr W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l67 lab=vpf}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l68 lab=vgf}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l69 lab=vgf}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l70 lab=vpf}
T {filter replica, lvt for headroom at 1.62 v} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=Mgsa W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l90 lab=vgf}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l91 lab=vg2}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l92 lab=g1}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=Mgsb W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l94 lab=g1}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l95 lab=vg2}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l96 lab=g2}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=Mgsc W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l98 lab=g2}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l99 lab=vg2}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l100 lab=g3}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=Mgsd W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l102 lab=g3}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l103 lab=vg2}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l105 lab=vss}
T {four units in series, an eighth of the pool} 340 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=Mfr W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l75 lab=vpf}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l76 lab=vgf}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l77 lab=vpm}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l78 lab=vpf}
T {narrow and long against the replica, keeps the detector ripple off vbcore} 640 1390 0 0 0.2 0.2 {}
T {core bias} 900 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Ms1a W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l55 lab=vbcore}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l56 lab=vg2}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l58 lab=vss}
T {pool, two units copying the reference diode, 8 iref in the core at start-up} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=Ms1b W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l83 lab=vbcore}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l84 lab=vg2}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l86 lab=vss}
T {second unit} 940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=Ms2a W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l59 lab=vbcore}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l60 lab=vg2}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l61 lab=s2}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Ms2b W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l110 lab=s2}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l111 lab=vg2}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l113 lab=vss}
T {two units in series, a quarter of the pool, offsets the detector's idle current and the filter replica} 940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=Cbc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l63 lab=vbcore}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l64 lab=vdd}
T {1.8 pf, second ripple pole} 1220 790 0 0 0.2 0.2 {}
