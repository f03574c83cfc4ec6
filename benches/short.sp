Hooxal supply current with a pin shorted
.include ../top/hooxal.spice
.include board.spice

.param code=32
* 1 xi to vss, 2 xi to vdd, 3 xo to vss, 4 xo to vdd, 5 xi to xo, 0 no short and no crystal
.param short=4
.param ron=1

Vdd vdd 0 {vdd}
Vtrim0 trims0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vtrim1 trims1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trims2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trims3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim4 trims4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vtrim5 trims5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Rtrim0 trims0 trim0 10k
Rtrim1 trims1 trim1 10k
Rtrim2 trims2 trim2 10k
Rtrim3 trims3 trim3 10k
Rtrim4 trims4 trim4 10k
Rtrim5 trims5 trim5 10k
Xdut vdd 0 xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk hooxal
Cclk clk 0 50f
Xboard xi xo vdd 0 board

* the short, one of five at a time; the others are open
Rxivss xi 0 {short == 1 ? ron : 1e15}
Rxivdd xi vdd {short == 2 ? ron : 1e15}
Rxovss xo 0 {short == 3 ? ron : 1e15}
Rxovdd xo vdd {short == 4 ? ron : 1e15}
Rxixo xi xo {short == 5 ? ron : 1e15}

* reference probe, one unit mirror on vbn, from its own supply
Vprobe vp 0 {vdd}
XMprobe vp xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the supply current comes from a transient, because an operating point that fell
* back to transient stepping can leave a self-biased loop in a wrong state
.options method=gear
.tran 20u 20m 0 20u
.control
run
let isupply = -i(Vdd)
meas tran idd_early avg isupply from=10m to=15m
meas tran idd_late avg isupply from=15m to=20m
meas tran iref_late avg i(Vprobe) from=15m to=20m
let iref_na = -iref_late*1e9
let idd_ua = idd_late*1e6
let drift_pct = abs(idd_late - idd_early)/idd_late*100
print iref_na idd_ua drift_pct
if iref_na lt 5
  echo "Error: the reference has not started"
end
if drift_pct gt 1
  echo "Error: the supply current still moves by more than 1% between the last two 5 ms windows"
end
.endc
.end
