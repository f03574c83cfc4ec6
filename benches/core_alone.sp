xo_core alone, start-up transconductance of M1
.include ../build/xschem/xo_core.spice

vsupply vdd 0 {vdd}
xcore vdd 0 xi xo vbn vbp vbcore xo_core

* start-up bias: one reference current into a unit nmos diode on vbn and one out of
* a unit pmos diode on vbp, and the regulator's unit current drawn from the core's
* own diode on vbcore
ibias vdd vbn 25n
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasp vbp 0 25n
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
icore vbcore 0 25n

* the signal reaches xi and xo leaves through capacitors that are open at DC, so
* the core finds its own operating point and the current at xo is gm times v(xg)
vdrive drive 0 dc 0 ac 1
cdrive drive xi 1
vmeter meter 0 dc 0
cshort xo meter 1

.control
op
let idd_na = -i(vsupply)*1e9
let xo_mv = v(xo)*1e3
let xi_mv = v(xi)*1e3
print idd_na xo_mv xi_mv
if xo_mv lt 100
  echo "Error: M1 has pulled xo into the vss rail"
end
if xo_mv gt v(vdd)*1e3 - 100
  echo "Error: M2 has pulled xo into the vdd rail"
end
ac lin 1 32768 32768
let gm_us = mag(i(vmeter))*1e6
print gm_us
.endc
.end
