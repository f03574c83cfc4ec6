xo_bias start-up after a supply ramp
.include ../build/xschem/xo_bias.spice

.param ramp=10u
.param forced=0
* gear, because trapezoidal steps ring in the capacitor currents
.option method=gear

* supply and kick
* forced=1 brings the supply up in 1 us and pushes 100 uA into vbn, which starts
* the reference even past a start-up leg that holds vbn low, so the final
* current is always that of the started reference
vsource supply 0 pwl(0 0 {ramp*(1-forced)+1u*forced} {vdd})
rsource supply vdd 100
ikick 0 vbn pulse(0 {100u*forced} 2u 0.1u 0.1u 2u 1)
vramp ramp 0 {ramp}

vblock vdd bias_vdd 0
xbias bias_vdd 0 vbn vbp xo_bias

* mirror loads, xn1 measured
vmeter vdd meter 0
xn1 meter vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn7 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn9 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn10 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn11 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn12 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xp1 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp11 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp12 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp13 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp14 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp15 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp16 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* started reference
alterparam forced=1
reset
save i(vmeter) i(vblock) v(ramp)
tran 0.1u 300u 0 1u
let ifinal = -1
let iearly = -1
let iblock = -1
meas tran ifinal avg i(vmeter) from=200u to=300u
meas tran iearly avg i(vmeter) from=100u to=200u
meas tran iblock avg i(vblock) from=200u to=300u
if ifinal lt 1n
  echo "Error: the forced run left the reference below 1 nA"
end
if iblock lt 0
  echo "Error: the block current measure failed"
end
if abs(iearly - ifinal) gt 0.002*ifinal
  echo "Error: the forced run had not settled by 200 us"
end
let iref_na = ifinal*1e9
let idd_na = iblock*1e9
print iref_na idd_na
set final = $&ifinal
let span = v(ramp)[0]
set rampv = $&span

* supply ramp
alterparam forced=0
reset
save i(vmeter)
set after = 2m
let stop = $rampv + $after
tran 0.1u $&stop 0 1u

* the post script takes the settling time from this waveform
let ramp_end_s = $rampv
print ramp_end_s
wrdata refstart_wave.txt i(vmeter)
.endc
.end
