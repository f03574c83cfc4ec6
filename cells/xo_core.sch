v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=xi}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=xo}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -150 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 -120 0 0 {name=p6 lab=vbcore}
T {pierce device} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cg model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=xg}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=xi}
T {0.5 pf, 15x the gate, so the pad dc stays off the gate} 20 -10 0 0 0.2 0.2 {}
T {bottom plate on xi, so its substrate load falls on the pad and not on the gate} 20 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=xo}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=xg}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 lab=vss}
T {w/l 5 keeps 200 na in weak inversion, gm near i/(n ut)} 340 -10 0 0 0.2 0.2 {}
T {current-source load, 8 units of the regulator diode} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2a W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 lab=vbcore}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=xo}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 300 0 0 {name=M2b W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 130 300 0 0 {name=l12 lab=vbcore}
C {devices/lab_pin.sym} 170 330 0 1 {name=l13 lab=xo}
C {devices/lab_pin.sym} 170 300 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M2c W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l16 lab=vbcore}
C {devices/lab_pin.sym} 320 330 0 1 {name=l17 lab=xo}
C {devices/lab_pin.sym} 320 300 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 300 0 0 {name=M2d W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 430 300 0 0 {name=l20 lab=vbcore}
C {devices/lab_pin.sym} 470 330 0 1 {name=l21 lab=xo}
C {devices/lab_pin.sym} 470 300 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M2e W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l24 lab=vbcore}
C {devices/lab_pin.sym} 620 330 0 1 {name=l25 lab=xo}
C {devices/lab_pin.sym} 620 300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=M2f W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 730 300 0 0 {name=l28 lab=vbcore}
C {devices/lab_pin.sym} 770 330 0 1 {name=l29 lab=xo}
C {devices/lab_pin.sym} 770 300 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M2g W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l32 lab=vbcore}
C {devices/lab_pin.sym} 920 330 0 1 {name=l33 lab=xo}
C {devices/lab_pin.sym} 920 300 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 300 0 0 {name=M2h W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l36 lab=vbcore}
C {devices/lab_pin.sym} 1070 330 0 1 {name=l37 lab=xo}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 300 0 0 {name=Mbd W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l80 lab=vbcore}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l81 lab=vbcore}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l82 lab=vdd}
T {the diode that m2 copies eight times, one unit} 1290 290 0 0 0.2 0.2 {}
T {level shift and rf} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mf W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 lab=fd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=xo}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=xs}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 lab=vss}
T {follower, xs one vgs below xo} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mfs W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 lab=xs}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l46 lab=vss}
T {l 20, about iref/10} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=Mrr W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l47 lab=xs}
C {devices/lab_pin.sym} 280 600 0 0 {name=l48 lab=vgr}
C {devices/lab_pin.sym} 320 630 0 1 {name=l49 lab=vgr}
C {devices/lab_pin.sym} 320 600 0 1 {name=l50 lab=xs}
T {rf replica, lvt for headroom above vss} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mrs W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l51 lab=vgr}
C {devices/lab_pin.sym} 280 800 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 320 830 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l54 lab=vss}
T {l 20, about iref/10} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=Mrf1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l55 lab=xs}
C {devices/lab_pin.sym} 580 600 0 0 {name=l56 lab=vgr}
C {devices/lab_pin.sym} 620 630 0 1 {name=l57 lab=rfm}
C {devices/lab_pin.sym} 620 600 0 1 {name=l58 lab=xs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=Mrf2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l59 lab=rfm}
C {devices/lab_pin.sym} 580 800 0 0 {name=l60 lab=vgr}
C {devices/lab_pin.sym} 620 830 0 1 {name=l61 lab=xg}
C {devices/lab_pin.sym} 620 800 0 1 {name=l62 lab=xs}
T {two in series, 1/95 of the replica each, about 1.6 gohm} 640 690 0 0 0.2 0.2 {}
T {pmos so that its rectification lifts xs above the gate dc} 640 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Cxs model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l85 lab=xs}
C {devices/lab_pin.sym} 0 930 0 0 {name=l86 lab=vss}
T {2.9 pf, keeps most of the xo swing off rf, so its rectification stays small} 20 890 0 0 0.2 0.2 {}
T {pad bias} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mxd W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l64 lab=vxb}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l65 lab=vxb}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l66 lab=vdd}
T {wide and short, so that xi rests one small vsg below vdd, near mid-supply} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=Mxra W=4.2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l67 lab=vxb}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l68 lab=vgx}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l69 lab=vgx}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l70 lab=vxb}
T {replica of mxb at iref in two halves, 17 times its width; each half fits the bias row} 340 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1100 0 0 {name=Mxrb W=4.2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l99 lab=vxb}
C {devices/lab_pin.sym} 430 1100 0 0 {name=l100 lab=vgx}
C {devices/lab_pin.sym} 470 1130 0 1 {name=l101 lab=vgx}
C {devices/lab_pin.sym} 470 1100 0 1 {name=l102 lab=vxb}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mxs W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l71 lab=vgx}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l74 lab=vss}
T {one reference unit, iref} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=Mxb W=0.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l75 lab=vxb}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l76 lab=vgx}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l77 lab=xi}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l78 lab=vxb}
T {saturates near iref/17 out of xi, 2.4 na at slow_cold; about 10 mohm at rest,} 640 1090 0 0 0.2 0.2 {}
T {ut over that current; l 2 and w 0.5 keep it off the narrow-width bin} 640 1115 0 0 0.2 0.2 {}
T {current limit} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mfla W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l88 lab=vbp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l89 lab=fd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 1600 0 0 {name=Mflb W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1570 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 130 1600 0 0 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 170 1630 0 1 {name=l93 lab=fd}
C {devices/lab_pin.sym} 170 1600 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=Mflc W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l105 lab=fd}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l106 lab=vdd}
T {three reference units, the most the follower can draw, above the peaks with which it recharges cxs} 340 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=Mcl W=4 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l112 lab=vbp}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l114 lab=vdd}
T {0.4 pf of gate to vdd on vbp beside the limit, which takes its kick-back} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M1r W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l95 lab=xs}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l96 lab=xs}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l98 lab=vss}
T {m1 carries 9 to 16 times its current, so the follower's limit clamps xs where m1 draws} 340 1790 0 0 0.2 0.2 {}
T {about three times its start-up current} 340 1815 0 0 0.2 0.2 {}
