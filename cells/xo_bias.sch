v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=vbp}
T {pmos mirror} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pmos unit, long l for mirror accuracy} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M11 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {pmos unit diode, the size of every load} 440 -10 0 0 0.2 0.2 {}
T {nmos pair, 1 and k = 8} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {nmos unit, weak inversion at 25 na} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 300 0 1 {name=l16 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 820 330 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 820 300 0 1 {name=l20 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l24 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l28 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 420 530 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 420 500 0 1 {name=l32 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M7 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 780 500 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 820 530 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 820 500 0 1 {name=l36 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l40 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M9 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l44 lab=tail}
T {k unit, own instance, body on tail in an isolated p-well} 1640 490 0 0 0.2 0.2 {}
T {degeneration, 2.7 meg in four segments} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=R1 L=118 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 0 830 0 1 {name=l46 lab=r1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l47 lab=vss}
T {118 um, a quarter of r, n ut ln 8 / r near 25 na} 20 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 800 0 0 {name=R2 L=118 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 1 {name=l48 lab=r1}
C {devices/lab_pin.sym} 400 830 0 1 {name=l49 lab=r2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 lab=vss}
T {118 um, a quarter of r, n ut ln 8 / r near 25 na} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 800 0 0 {name=R3 L=118 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 1 {name=l51 lab=r2}
C {devices/lab_pin.sym} 800 830 0 1 {name=l52 lab=r3}
C {devices/lab_pin.sym} 780 800 0 0 {name=l53 lab=vss}
T {118 um, a quarter of r, n ut ln 8 / r near 25 na} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 800 0 0 {name=R4 L=118 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l54 lab=r3}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l56 lab=vss}
T {118 um, a quarter of r, n ut ln 8 / r near 25 na} 1220 840 0 0 0.2 0.2 {}
T {start-up} 2200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l59 lab=start}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l60 lab=vdd}
T {off lvt leakage holds start high, 1.3 na at fast_hot} 2240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l61 lab=start}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l62 lab=vdd}
T {50 ff lifts start on a fast ramp} 2620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M12 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l64 lab=start}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l66 lab=vss}
T {start-up leg, long l keeps the kick and its leakage small} 2240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=M13 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l67 lab=start}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l70 lab=vss}
T {nmos unit, one iref pulls start low and ends the kick} 2240 490 0 0 0.2 0.2 {}
