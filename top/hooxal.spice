* Hooxal, 32.768 kHz Pierce crystal oscillator

.subckt hooxal vdd vss xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk
xbias vdd vss vbn vbp xo_bias
xcore vdd vss xi xo vbn vbp vbcore xo_core
xreg vdd vss xi vbp vbcore xo_amp_reg

* xo carries two banks, so twice the trim step of xi
xbankxi vdd vss vbn vbp xi trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank
xbankxo1 vdd vss vbn vbp xo trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank
xbankxo2 vdd vss vbn vbp xo trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank

xsquarer vdd vss xi vbn vbp clk xo_squarer
.ends hooxal
