* pad, package and trace on each pin, and the pad's esd diodes of 100 um2 each
.subckt board xi xo vdd vss
Cxi xi vss 2.0p
Cxo xo vss 2.0p
Cbetween xi xo 0.3p
XDxin vss xi sky130_fd_pr__diode_pw2nd_05v5_esd area=100 perim=40
XDxip xi vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=100 perim=40
XDxon vss xo sky130_fd_pr__diode_pw2nd_05v5_esd area=100 perim=40
XDxop xo vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=100 perim=40
.ends board
