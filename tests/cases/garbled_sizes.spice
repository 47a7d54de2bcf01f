** crafted netlist with a size that is not a number
.subckt garbled_sizes a b vss
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=5.5.4 mult=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=ten L=10 MF=1 m=1
.ends
