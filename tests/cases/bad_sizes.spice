** crafted netlist with kit devices of impossible size
.subckt bad_sizes a b c vdd vss
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=-0.56 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_high_po W=0 L=5 mult=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=0 MF=1 m=1
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=0 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 c b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=0 m=1
XM3 c a vss vss sky130_fd_pr__nfet_01v8 W=2 nf=1 mult=1 m=1
XM4 c a vss vss own_cell W=-1
.ends
