v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=gp}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=gn}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=clkd}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=nb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
T {10 k, 93 uA reference} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4 lab=nb}
C {devices/lab_pin.sym} 280 0 0 1 {name=l5 lab=nb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
T {reference diode, L 0.5 for mirror matching} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
W=18
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l8 lab=tail1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l9 lab=nbf}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
T {3x, 280 uA first tail} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 900 30 0 1 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 lab=vss}
T {31 k over 61 k, pair gates at 1.19 V} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R3
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l17 lab=vss}
T {61 k lower half of the gate bias} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l18 lab=gp}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l19 lab=in}
T {100 fF coupling, about 10 fF on gp} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 1 {name=l20 lab=gn}
C {devices/lab_pin.sym} 0 280 0 1 {name=l21 lab=ip}
T {100 fF coupling, about 10 fF on gn} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 220 0 1 {name=l22 lab=ip}
C {devices/lab_pin.sym} 300 280 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 280 250 0 1 {name=l24 lab=vss}
T {51 k gate bias, corner at 30 MHz} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R5
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 220 0 1 {name=l25 lab=in}
C {devices/lab_pin.sym} 600 280 0 1 {name=l26 lab=vcm}
C {devices/lab_pin.sym} 580 250 0 1 {name=l27 lab=vss}
T {51 k gate bias, corner at 30 MHz} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M3
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 220 0 1 {name=l28 lab=on}
C {devices/lab_pin.sym} 880 250 0 1 {name=l29 lab=ip}
C {devices/lab_pin.sym} 920 280 0 1 {name=l30 lab=tail1}
C {devices/lab_pin.sym} 920 250 0 1 {name=l31 lab=vss}
T {first pair, 8 um because the 5 to 7 um bin fails at ff} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M4
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l32 lab=op}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l33 lab=in}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l34 lab=tail1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l35 lab=vss}
T {first pair, 8 um because the 5 to 7 um bin fails at ff} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=R6
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 220 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l37 lab=op}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l38 lab=vss}
T {3.0 k load, 0.8 V full swing} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R7
W=1
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 0 530 0 1 {name=l40 lab=on}
C {devices/lab_pin.sym} -20 500 0 1 {name=l41 lab=vss}
T {3.0 k load, 0.8 V full swing} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M5
W=40
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l42 lab=tail2}
C {devices/lab_pin.sym} 280 500 0 1 {name=l43 lab=nbf}
C {devices/lab_pin.sym} 320 530 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l45 lab=vss}
T {6.7x, 620 uA second tail} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M6
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 1 {name=l46 lab=qn}
C {devices/lab_pin.sym} 580 500 0 1 {name=l47 lab=on}
C {devices/lab_pin.sym} 620 530 0 1 {name=l48 lab=tail2}
C {devices/lab_pin.sym} 620 500 0 1 {name=l49 lab=vss}
T {second pair, 0.3 mA a side} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M7
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 1 {name=l50 lab=qp}
C {devices/lab_pin.sym} 880 500 0 1 {name=l51 lab=op}
C {devices/lab_pin.sym} 920 530 0 1 {name=l52 lab=tail2}
C {devices/lab_pin.sym} 920 500 0 1 {name=l53 lab=vss}
T {second pair, 0.3 mA a side} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R8
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l55 lab=qp}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l56 lab=vss}
T {1.7 k load, 1 V full swing} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=R9
W=1
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l58 lab=qn}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l59 lab=vss}
T {1.7 k load, 1 V full swing} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M8
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 720 0 1 {name=l60 lab=pb}
C {devices/lab_pin.sym} -20 750 0 1 {name=l61 lab=nbf}
C {devices/lab_pin.sym} 20 780 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l63 lab=vss}
T {93 uA to the n replica} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M9
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 720 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 280 750 0 1 {name=l65 lab=pb}
C {devices/lab_pin.sym} 320 780 0 1 {name=l66 lab=pb}
C {devices/lab_pin.sym} 320 750 0 1 {name=l67 lab=vdd}
T {p mirror diode, 93 uA} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M10
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 720 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 580 750 0 1 {name=l69 lab=pb}
C {devices/lab_pin.sym} 620 780 0 1 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 620 750 0 1 {name=l71 lab=vdd}
T {93 uA into the n replica} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M11
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 720 0 1 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 880 750 0 1 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 920 780 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 920 750 0 1 {name=l75 lab=vss}
T {n replica, 93 uA/um sets 1.05 V on the n gates} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M12
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l77 lab=nbf}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l79 lab=vss}
T {93 uA into the p replica} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=M13
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1480 750 0 1 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l83 lab=vdd}
T {p replica, gates 1.19 V below vdd so the pull-ups do not follow the supply} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l85 lab=vss}
T {55 fF, quiet n gate bias} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 1 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l87 lab=vdd}
T {55 fF, quiet p gate bias} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l88 lab=qn}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l89 lab=an}
T {100 fF into the converter n gate} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=R10
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 970 0 1 {name=l90 lab=an}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l92 lab=vss}
T {51 k from the n replica} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C6 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l93 lab=qn}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l94 lab=ap}
T {100 fF into the converter p gate} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=R11
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l95 lab=ap}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l96 lab=vbp}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l97 lab=vss}
T {51 k from the p replica} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M14
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l98 lab=x}
C {devices/lab_pin.sym} -20 1250 0 1 {name=l99 lab=an}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l101 lab=vss}
T {converter, 4x replica, 0.37 mA quiescent} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=M15
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l103 lab=ap}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l104 lab=x}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l105 lab=vdd}
T {converter, 5x replica} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l106 lab=x}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l107 lab=fn}
T {210 fF, 80% of x on the driver n gate} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1250 0 0 {name=R12
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l108 lab=fn}
C {devices/lab_pin.sym} 900 1280 0 1 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 880 1250 0 1 {name=l110 lab=vss}
T {51 k from the n replica} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1250 0 0 {name=C8 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l111 lab=x}
C {devices/lab_pin.sym} 1200 1280 0 1 {name=l112 lab=fp}
T {410 fF, 80% of x on the driver p gate} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1250 0 0 {name=R13
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l113 lab=fp}
C {devices/lab_pin.sym} 1500 1280 0 1 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 1480 1250 0 1 {name=l115 lab=vss}
T {51 k from the p replica} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M16
W=14
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l116 lab=clk}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l117 lab=fn}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l119 lab=vss}
T {output driver, clkbuf_16 plus 100 fF, 14 um centres the duty between ff hot 1.71 V and ss cold 1.89 V} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M17
W=32
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l121 lab=fp}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l122 lab=clk}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l123 lab=vdd}
T {output driver, p to n of 2.3} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=C9 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l124 lab=qp}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l125 lab=bn}
T {100 fF into the divider converter n gate} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=R14
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l126 lab=bn}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l128 lab=vss}
T {51 k from the n replica} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=C10 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l129 lab=qp}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l130 lab=bp}
T {100 fF into the divider converter p gate} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1500 0 0 {name=R15
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l131 lab=bp}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l132 lab=vbp}
C {devices/lab_pin.sym} 1480 1500 0 1 {name=l133 lab=vss}
T {51 k from the p replica} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=M18
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l134 lab=y}
C {devices/lab_pin.sym} -20 1750 0 1 {name=l135 lab=bn}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l137 lab=vss}
T {divider converter, 2x replica} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1750 0 0 {name=M19
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1720 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 280 1750 0 1 {name=l139 lab=bp}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l140 lab=y}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l141 lab=vdd}
T {divider converter, 2.5x replica} 340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=M20
W=3
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l142 lab=y2}
C {devices/lab_pin.sym} 580 1750 0 1 {name=l143 lab=y}
C {devices/lab_pin.sym} 620 1780 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l145 lab=vss}
T {divider pre-driver, fan-out 3} 640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1750 0 0 {name=M21
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 880 1750 0 1 {name=l147 lab=y}
C {devices/lab_pin.sym} 920 1780 0 1 {name=l148 lab=y2}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l149 lab=vdd}
T {divider pre-driver, p to n of 2.7} 940 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=M22
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l150 lab=clkd}
C {devices/lab_pin.sym} 1180 1750 0 1 {name=l151 lab=y2}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l153 lab=vss}
T {first divider cell clock, 8 um clear of the bad bin} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1750 0 0 {name=M23
W=20
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1720 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1480 1750 0 1 {name=l155 lab=y2}
C {devices/lab_pin.sym} 1520 1780 0 1 {name=l156 lab=clkd}
C {devices/lab_pin.sym} 1520 1750 0 1 {name=l157 lab=vdd}
T {first divider cell clock} 1540 1790 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l158 lab=op}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l159 lab=vss}
T {wire load estimate} 40 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2000 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1970 0 1 {name=l160 lab=on}
C {devices/lab_pin.sym} 300 2030 0 1 {name=l161 lab=vss}
T {wire load estimate} 340 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2000 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l162 lab=qp}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l163 lab=vss}
T {wire load estimate} 640 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2000 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l164 lab=qn}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l165 lab=vss}
T {wire load estimate} 940 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2000 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1970 0 1 {name=l166 lab=x}
C {devices/lab_pin.sym} 1200 2030 0 1 {name=l167 lab=vss}
T {wire load estimate} 1240 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2000 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l168 lab=y}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l169 lab=vss}
T {wire load estimate} 1540 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2250 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l170 lab=fn}
C {devices/lab_pin.sym} 0 2280 0 1 {name=l171 lab=vss}
T {wire load estimate} 40 2290 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2250 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 2220 0 1 {name=l172 lab=fp}
C {devices/lab_pin.sym} 300 2280 0 1 {name=l173 lab=vss}
T {wire load estimate} 340 2290 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2250 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 2220 0 1 {name=l174 lab=clkd}
C {devices/lab_pin.sym} 600 2280 0 1 {name=l175 lab=vss}
T {wire load estimate} 640 2290 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2250 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 2220 0 1 {name=l176 lab=clk}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l177 lab=vss}
T {wire load estimate inside the cell} 940 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2500 0 0 {name=R16
W=0.35
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l178 lab=nb}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l179 lab=nbf}
C {devices/lab_pin.sym} -20 2500 0 1 {name=l180 lab=vss}
T {17 k into the mirror gates, with C11 a 6 MHz corner: 10 MHz ripple on the reference reaches the tails halved, and the buffer runs 0.1 us after power-up} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2500 0 0 {name=C11 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2470 0 1 {name=l181 lab=nbf}
C {devices/lab_pin.sym} 300 2530 0 1 {name=l182 lab=vss}
T {1.6 pF, holds the mirror gates} 340 2540 0 0 0.2 0.2 {}
