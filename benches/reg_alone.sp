xo_amp_reg alone, core-bias current at zero amplitude
.include ../build/xschem/xo_amp_reg.spice

vsupply vdd 0 {vdd}
xreg vdd 0 xi vbp vbcore xo_amp_reg

* one reference current into a pfet diode on vbp, and the core's bias diode on
* vbcore with its current metered
ibias vbp 0 25n
xfeed vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter vdd meter 0
xdiode vbcore vbcore meter vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* xi rests at the pad's dc through the pad bias resistance, with no swing
vpad pad 0 0.7
rpad pad xi 100meg

.control
op
let bias_na = i(vmeter)*1e9
let vbcore_mv = v(vbcore)*1e3
print bias_na vbcore_mv
if bias_na lt 0
  echo "Error: current flows into the vbcore diode from below"
end
.endc
.end
