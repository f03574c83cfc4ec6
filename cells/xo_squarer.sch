v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=xi}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=clk}
T {first stage} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M4 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbpl}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=out1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {unit load, 25 na pull-up} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=out1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=gate1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=tail1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {input, same size as replica M5} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=tail1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=vbnl}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {unit, with M3 caps pull-down at twice the load} 90 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=tail1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=vbnl}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {unit, second half of the 50 na tail} 90 390 0 0 0.2 0.2 {}
T {replica} 500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M8 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l18 lab=vbpl}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l19 lab=trip}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l20 lab=vdd}
T {copy of M4} 590 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 lab=trip}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=trip}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 lab=tail2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 lab=vss}
T {copy of M1, diode sets the trip level} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l25 lab=tail2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l26 lab=vbnl}
C {devices/lab_pin.sym} 520 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l28 lab=vss}
T {copy of M2} 590 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M7 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l29 lab=tail2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l30 lab=vbnl}
C {devices/lab_pin.sym} 520 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l32 lab=vss}
T {copy of M3} 590 390 0 0 0.2 0.2 {}
T {coupling} 1000 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l33 lab=gate1}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l34 lab=xi}
T {200 ff, six times the gate1 load, bottom plate on xi} 1090 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 400 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l43 lab=gate1}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l44 lab=vss}
T {wire estimate} 1090 390 0 0 0.2 0.2 {}
T {starved schmitt trigger} 1500 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=M14 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l46 lab=vbpl}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l47 lab=starve_p}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l48 lab=vdd}
T {unit, one of three for 75 na} 1590 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=M15 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l50 lab=vbpl}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l51 lab=starve_p}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l52 lab=vdd}
T {unit} 1990 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M16 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l54 lab=vbpl}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l55 lab=starve_p}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l56 lab=vdd}
T {unit} 2390 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M20 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l57 lab=starve_p}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l58 lab=out1}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l59 lab=stack_p}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l60 lab=vdd}
T {short l, light load on out1} 1590 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M21 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l61 lab=stack_p}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l62 lab=out1}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l63 lab=out2}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l64 lab=vdd}
T {short l, light load on out1} 1990 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l65 lab=stack_p}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l66 lab=out2}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l68 lab=vdd}
T {feedback, l 1 sets the hysteresis} 2390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M17 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l69 lab=stack_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l70 lab=out1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l71 lab=starve_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l72 lab=vss}
T {short l, light load on out1} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M18 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l73 lab=out2}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l74 lab=out1}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l75 lab=stack_n}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l76 lab=vss}
T {short l, light load on out1} 1990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M19 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l78 lab=out2}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l79 lab=stack_n}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l80 lab=vss}
T {feedback, l 1 sets the hysteresis} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M11 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l81 lab=starve_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l82 lab=vbnl}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l84 lab=vss}
T {unit, one of three for 75 na} 1590 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M12 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l85 lab=starve_n}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l86 lab=vbnl}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l88 lab=vss}
T {unit} 1990 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M13 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l89 lab=starve_n}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l90 lab=vbnl}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l92 lab=vss}
T {unit} 2390 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 400 0 0 {name=C3 m=1 value=1f}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l93 lab=out1}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l94 lab=vss}
T {wire estimate} 1590 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 400 0 0 {name=C4 m=1 value=1f}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l95 lab=out2}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l96 lab=vss}
T {wire estimate} 1990 390 0 0 0.2 0.2 {}
T {long-l inverter and output} 2800 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=M24 W=1.26 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l98 lab=out2}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l99 lab=out3}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l100 lab=vdd}
T {three times M23 to lift the threshold} 2890 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M23 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l101 lab=out3}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l102 lab=out2}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l104 lab=vss}
T {long l limits crowbar on slow out2} 2890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=M26 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l106 lab=out3}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l107 lab=clk}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l108 lab=vdd}
T {small, still 50 ff in 5 ns} 3390 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l109 lab=clk}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l110 lab=out3}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l112 lab=vss}
T {small, still 50 ff in 5 ns} 3390 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 400 0 0 {name=C5 m=1 value=1f}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l113 lab=out3}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l114 lab=vss}
T {wire estimate} 2890 390 0 0 0.2 0.2 {}
T {local nfet bias} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M27 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l202 lab=vbp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l203 lab=la}
C {devices/lab_pin.sym} 20 800 0 1 {name=l204 lab=vdd}
T {unit on the shared vbp, upper half of a stack} 90 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M28 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l205 lab=la}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l206 lab=vbp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l207 lab=vbnl}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l208 lab=vdd}
T {two units in series feed half a unit} 90 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M29 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l209 lab=vbnl}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l210 lab=vbnl}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l211 lab=lc}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l212 lab=vss}
T {two units in series at half a unit,} 90 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M30 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l213 lab=lc}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l214 lab=vbnl}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l216 lab=vss}
T {so vbnl sits at vbn} 90 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l217 lab=vbnl}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l218 lab=vss}
T {1 pf takes the tail and starve kicks} 490 1190 0 0 0.2 0.2 {}
T {local pfet bias} 900 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M34 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l220 lab=vbpl}
C {devices/lab_pin.sym} 920 830 0 1 {name=l221 lab=lg}
C {devices/lab_pin.sym} 920 800 0 1 {name=l222 lab=vdd}
T {two units in series at half a unit,} 990 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M33 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l223 lab=lg}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l224 lab=vbpl}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l225 lab=vbpl}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l226 lab=vdd}
T {so vbpl sits at vbp} 990 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M32 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l227 lab=vbpl}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l228 lab=vbn}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l229 lab=le}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l230 lab=vss}
T {unit on the shared vbn, upper half of a stack} 990 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=M31 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l231 lab=le}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l232 lab=vbn}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l234 lab=vss}
T {two units in series sink half a unit} 990 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l235 lab=vbpl}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l236 lab=vdd}
T {1 pf takes the load and starve kicks} 1390 890 0 0 0.2 0.2 {}
T {re-centring replicas} 1800 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M35 W=2 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l238 lab=vbpl}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l239 lab=vgn}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l240 lab=vdd}
T {l 20, about 4.5 na} 1890 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M36 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l241 lab=vgn}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l242 lab=vgn}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l243 lab=trip}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l244 lab=vss}
T {w 32 l 1 carries about 190 times one resistor unit} 1890 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1000 0 0 {name=M37 W=32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l245 lab=trip}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l246 lab=vgp}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l247 lab=vgp}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l248 lab=vgn}
T {lvt for headroom at slow_cold, its well on vgn lifts vsg at fast_hot} 2390 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=M38 W=2 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l249 lab=vgp}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l250 lab=vbnl}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l252 lab=vss}
T {l 20, returns what M35 puts into trip} 2390 1190 0 0 0.2 0.2 {}
T {re-centring resistance, trip to gate1} 2800 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=M39 W=0.42 L=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l301 lab=rn1}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l302 lab=vgn}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l303 lab=trip}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l304 lab=vss}
T {l 17 units, the kit has no w 0.42 model above l 20} 2890 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=M40 W=0.42 L=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l305 lab=rn2}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l306 lab=vgn}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l307 lab=rn1}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l308 lab=vss}
T {three in series, about 7 pa at tt} 2890 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M41 W=0.42 L=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l309 lab=gate1}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l310 lab=vgn}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l311 lab=rn2}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l312 lab=vss}
T {unit} 2890 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 800 0 0 {name=M42 W=0.42 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 770 0 1 {name=l313 lab=trip}
C {devices/lab_pin.sym} 3380 800 0 0 {name=l314 lab=vgp}
C {devices/lab_pin.sym} 3420 830 0 1 {name=l315 lab=rp1}
C {devices/lab_pin.sym} 3420 800 0 1 {name=l316 lab=vgn}
T {two in series, about 8 pa at tt against the 7 pa of M39 to M41} 3490 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1000 0 0 {name=M43 W=0.42 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 970 0 1 {name=l317 lab=rp1}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l318 lab=vgp}
C {devices/lab_pin.sym} 3420 1030 0 1 {name=l319 lab=gate1}
C {devices/lab_pin.sym} 3420 1000 0 1 {name=l320 lab=vgn}
T {unit, well on vgn like M37} 3490 990 0 0 0.2 0.2 {}
