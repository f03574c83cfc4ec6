xo_cap_bank capacitance after a full-scale code change, pin driven by a sine
.include ../build/xschem/xo_cap_bank.spice

.param code=0
.param amp=0.3
.param pdc=0.7
.param at=2m
.csparam step_at={at}
.param span=90m

* trim code bits before and after the change to 63 - code
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}

Vsup vdd 0 {vdd}
Xbank vdd 0 vbn vbp pin trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank

* trim inputs, each with a 5 ns edge at the change
Vt0 trim0 0 pwl(0 {vdd*b0} {at} {vdd*b0} {at+5n} {vdd*(1-b0)})
Vt1 trim1 0 pwl(0 {vdd*b1} {at} {vdd*b1} {at+5n} {vdd*(1-b1)})
Vt2 trim2 0 pwl(0 {vdd*b2} {at} {vdd*b2} {at+5n} {vdd*(1-b2)})
Vt3 trim3 0 pwl(0 {vdd*b3} {at} {vdd*b3} {at+5n} {vdd*(1-b3)})
Vt4 trim4 0 pwl(0 {vdd*b4} {at} {vdd*b4} {at+5n} {vdd*(1-b4)})
Vt5 trim5 0 pwl(0 {vdd*b5} {at} {vdd*b5} {at+5n} {vdd*(1-b5)})

* reference stand-in, as in the bank's AC bench
Vref vref 0 {vdd}
Ibn 0 vbn 25n
XMN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp 0 25n
XMP vbp vbp vref vref sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* XI's swing at tt on the pin, about its DC in oscillation
Vpin pin 0 dc {pdc} sin({pdc} {amp} 32768)

.options method=trap
* 40 points a cycle
.tran 0.762939u {span} 0 0.762939u

.control
set num_threads=1
run
wrdata bank_step_wave.txt v(pin) i(Vpin)
let step_at_s = step_at
print step_at_s
.endc
.end
