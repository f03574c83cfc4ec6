xo_squarer duty recovery after a step of xi's dc
.include ../build/xschem/xo_squarer.spice

* xi's dc sits near 0.71 V at the operating point and near 0.50 V in steady
* oscillation, so shift=-0.21 steps down from the first and shift=0.21 up from the second
.param amp=0.2 shift=-0.21
.param xdc={0.71 - max(shift, 0)}
.param period={1/32768}
.param step={40*period}
.csparam stepat={40*period}
.csparam stop={240*period}
.csparam cycle={period}
.csparam jump={shift}

* reference stand-in, as in the duty bench
vsupply supply 0 {vdd}
vsense supply vdd 0
ibn supply vbn 25n
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 25n
xbp vbp vbp supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* crystal pin, with the dc step in 1 us
vcrystal swing 0 sin({xdc} {amp} 32768)
vstep drive swing pwl(0 0 {step} 0 {step + 1u} {shift})
rsource drive xi 100k
cpin xi 0 6p

xdut vdd 0 xi vbn vbp clk xo_squarer
cload clk 0 50f

* reltol is tightened because default steps skip over the 5 ns clk edges
.option reltol=1e-4
.tran 10n {240*period} 0 100n

.control
save v(clk) v(vdd) v(xi)
run

* xi's dc over ten periods before the step and over the last ten
let before = -1
let after = -1
let early = stepat - 10*cycle
let late = stop - 10*cycle
meas tran before avg v(xi) from=$&early to=$&stepat
meas tran after avg v(xi) from=$&late to=$&stop
if before lt 0
  echo "Error: the xi measure before the step failed"
end
if after lt 0
  echo "Error: the xi measure after the step failed"
end

* the post script takes the recovery from this waveform
let step_s = stepat
let period_s = cycle
let level_v = v(vdd)[0]
let shift_v = jump
let xi_shift_v = after - before
print step_s period_s level_v shift_v xi_shift_v
wrdata squarer_step_wave.txt v(clk)
.endc
.end
