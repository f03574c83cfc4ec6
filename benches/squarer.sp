xo_squarer driven by a sine on xi
.include ../build/xschem/xo_squarer.spice

.param amp=0.3 xdc=1.2
.param period={1/32768}
.csparam start={10*period}
.csparam stop={30*period}
.csparam last={29*period}

* reference stand-in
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

* the transient starts from the operating point, where the sine sits at xdc,
* so the coupling node and the replica start at their steady values
* reltol is tightened because default steps skip over the 5 ns clk edges
.option reltol=1e-4
.tran 10n {30*period} 0 100n

.control
save v(clk) v(vdd) v(xi) i(vsense) v(xdut.gate1) v(xdut.trip)
run

* operating point check
* the re-centring stacks carry a few pA, so their junction leakage leaves
* gate1 up to about 2 mV from trip at the operating point
let trip = v(xdut.trip)[0]
if abs(v(xdut.gate1)[0] - trip) gt 5m
  echo "Error: gate1 did not start at the trip level"
end

* measures
let level = v(vdd)[0]
let low = 0.1*level
let high = 0.9*level
let clkmean = -1
let current = -1
let swing = -1
let rise = -1
let fall = -1
meas tran clkmean avg v(clk) from=$&start to=$&stop
meas tran current avg i(vsense) from=$&start to=$&stop
meas tran swing pp v(xi) from=$&start to=$&stop
meas tran rise trig v(clk) val=$&low rise=1 td=$&last targ v(clk) val=$&high rise=1 td=$&last
meas tran fall trig v(clk) val=$&high fall=1 td=$&last targ v(clk) val=$&low fall=1 td=$&last
if clkmean lt 0
  echo "Error: the clk mean measure failed"
end
if current lt 0
  echo "Error: the supply current measure failed"
end
if swing lt 0
  echo "Error: the xi swing measure failed"
end
if rise lt 0
  echo "Error: the clk rise measure failed"
end
if fall lt 0
  echo "Error: the clk fall measure failed"
end

* edges inside the window, 40 expected
let state = v(clk) gt 0.5*level
let points = length(state)
let final = points - 1
let previous = points - 2
let change = abs(state[1,$&final] - state[0,$&previous])
let inside = (time[1,$&final] ge start) and (time[1,$&final] le stop)
let edges = mean(change*inside)*final

* figures, with asymmetry as the slicing offset at xi that gives this duty
let duty_pct = 100*clkmean/level
let idd_na = current*1e9
let rise_ns = rise*1e9
let fall_ns = fall*1e9
let asymmetry_mv = 500*swing*sin(pi*(duty_pct/100 - 0.5))
print duty_pct idd_na rise_ns fall_ns edges asymmetry_mv
.endc
.end
