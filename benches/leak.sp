Hooxal pins' DC and start-up negative resistance with 1 nA of board leakage on one pin
.include ../top/hooxal.spice
.include crystal.spice
.include board.spice

.param code=63
* pin 1 is xi and 2 is xo; toward -1 leaks to vss and +1 to vdd
.param pin=1
.param toward=-1
.param leak=1n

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
Xc0 xo xi crystal_static

* the leak, one of four at a time
Ixidown xi 0 {leak*(2-pin)*(1-toward)/2}
Ixiup vdd xi {leak*(2-pin)*(1+toward)/2}
Ixodown xo 0 {leak*(pin-1)*(1-toward)/2}
Ixoup vdd xo {leak*(pin-1)*(1+toward)/2}

* reference probe, one unit mirror on vbn
Vprobe vdd probe 0
XMprobe probe xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the motional arm, replaced by a test current from xo to xi
Iarm xo xi dc 0 ac 1

.control
op
let iref_na = i(Vprobe)*1e9
let xi_dc_v = v(xi)
let xo_dc_v = v(xo)
print iref_na xi_dc_v xo_dc_v
if iref_na lt 5
  echo "Error: the reference has not started"
end
ac lin 1 32768 32768
let z = v(xo) - v(xi)
let rneg_kohm = real(z)/1e3
print rneg_kohm
.endc
.end
