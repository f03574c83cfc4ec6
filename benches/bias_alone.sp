xo_bias alone, reference current after a supply ramp
.include ../build/xschem/xo_bias.spice

.option method=gear

vsource supply 0 pwl(0 0 10u {vdd})
rsource supply vdd 100
xbias vdd 0 vbn vbp xo_bias

* unit mirrors on both bias lines, the nmos one measured
vmeter vdd meter 0
xn1 meter vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vmeter) v(vbn) v(vbp)
tran 0.1u 300u 0 1u
let iref = -1
let iearly = -1
let vgate = -1
meas tran iref avg i(vmeter) from=200u to=300u
meas tran iearly avg i(vmeter) from=100u to=200u
meas tran vgate avg v(vbn) from=200u to=300u
if iref lt 1n
  echo "Error: the reference had not started 190 us after the supply ramp"
end
if vgate lt 0
  echo "Error: the vbn measure failed"
end
if abs(iearly - iref) gt 0.002*iref
  echo "Error: the reference had not settled by 200 us"
end
let iref_na = iref*1e9
let vbn_mv = vgate*1e3
print iref_na vbn_mv
.endc
.end
