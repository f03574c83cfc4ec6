xo_squarer kick-back onto the shared bias lines
.include ../build/xschem/xo_squarer.spice

.param amp=0.2 xdc=0.6
.param period={1/32768}
.csparam freq=32768
.csparam start={20*period}
.csparam stop={40*period}

* reference stand-in, as in the duty bench
vsupply supply 0 {vdd}
vsense supply vdd 0
ibn supply vbn 25n
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 25n
xbp vbp vbp supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* crystal pin
vcrystal drive 0 sin({xdc} {amp} 32768)
rsource drive xi 100k
cpin xi 0 6p

xdut vdd 0 xi vbn vbp clk xo_squarer
cload clk 0 50f

.option reltol=1e-4
.tran 10n {40*period} 0 100n

.control
save v(vbn) v(vbp) v(xi) i(vsense)
run
linearize v(vbn) v(vbp) v(xi) i(vsense)

* means over twenty whole periods
let vbn_mean = -1
let vbp_mean = -1
let xi_mean = -1
meas tran vbn_mean avg v(vbn) from=$&start to=$&stop
meas tran vbp_mean avg v(vbp) from=$&start to=$&stop
meas tran xi_mean avg v(xi) from=$&start to=$&stop
if vbn_mean lt 0
  echo "Error: the vbn mean measure failed"
end
if vbp_mean lt 0
  echo "Error: the vbp mean measure failed"
end
if xi_mean lt 0
  echo "Error: the xi mean measure failed"
end

* 32 khz components about each mean; a failed measure keeps 1 V and fails the row
let phase = 2*pi*freq*time
let vbn_c = (v(vbn) - vbn_mean)*cos(phase)
let vbn_s = (v(vbn) - vbn_mean)*sin(phase)
let vbp_c = (v(vbp) - vbp_mean)*cos(phase)
let vbp_s = (v(vbp) - vbp_mean)*sin(phase)
let xi_c = (v(xi) - xi_mean)*cos(phase)
let xi_s = (v(xi) - xi_mean)*sin(phase)
let vbn_cos = 1
let vbn_sin = 1
let vbp_cos = 1
let vbp_sin = 1
let xi_cos = 1
let xi_sin = 1
let current = -1
meas tran vbn_cos avg vbn_c from=$&start to=$&stop
meas tran vbn_sin avg vbn_s from=$&start to=$&stop
meas tran vbp_cos avg vbp_c from=$&start to=$&stop
meas tran vbp_sin avg vbp_s from=$&start to=$&stop
meas tran xi_cos avg xi_c from=$&start to=$&stop
meas tran xi_sin avg xi_s from=$&start to=$&stop
meas tran current avg i(vsense) from=$&start to=$&stop
if current lt 0
  echo "Error: the supply current measure failed"
end

* figures
let vbn_ripple_uv = 2e6*sqrt(vbn_cos^2 + vbn_sin^2)
let vbp_ripple_uv = 2e6*sqrt(vbp_cos^2 + vbp_sin^2)
let ripple_uv = max(vbn_ripple_uv, vbp_ripple_uv)
let xi_amp_mv = 2e3*sqrt(xi_cos^2 + xi_sin^2)
let idd_na = current*1e9
print vbn_ripple_uv vbp_ripple_uv ripple_uv xi_amp_mv idd_na
.endc
.end
