xo_cap_bank pin admittance at 32.768 khz
.include ../build/xschem/xo_cap_bank.spice

.param code=32
.param pdc=0.5
.csparam pdc_set={pdc}

* trim code bits
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

Vsup vdd 0 {vdd}
Xbank vdd 0 vbn vbp pin trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank

* trim inputs
Vt0 td0 0 {vdd*bit0}
Rt0 td0 trim0 10k
Vt1 td1 0 {vdd*bit1}
Rt1 td1 trim1 10k
Vt2 td2 0 {vdd*bit2}
Rt2 td2 trim2 10k
Vt3 td3 0 {vdd*bit3}
Rt3 td3 trim3 10k
Vt4 td4 0 {vdd*bit4}
Rt4 td4 trim4 10k
Vt5 td5 0 {vdd*bit5}
Rt5 td5 trim5 10k

* reference stand-in
* The vbp diode runs from its own supply so that idd_na holds the bank alone.
Vref vref 0 {vdd}
Ibn 0 vbn 25n
XMN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp 0 25n
XMP vbp vbp vref vref sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin bias and drive
Vpdc pbias 0 {pdc}
Rpdc pbias pin 1e13
Vac drive 0 dc 0 ac 1
Cac drive pin 1

.control
op
let idd_na = -i(vsup)*1e9
let pin_error = abs(v(pin) - pdc_set)
if pin_error < 1e-3
  print idd_na
  ac lin 1 32768 32768
  if length(frequency) = 1
    let y = -i(vac)/v(pin)
    let c_pf = imag(y)/(2*pi*32768)*1e12
    let g_ns = real(y)*1e9
    if c_pf > 0
      print c_pf g_ns
    else
      echo "error: pin admittance not capacitive"
    end
  else
    echo "error: ac analysis failed"
  end
else
  echo "error: pin not at its dc level"
end
.endc
.end
