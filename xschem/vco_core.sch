v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=ct}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=itail}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=240
L=0.15
nf=48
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=sp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=sp}
T {follower 240/0.15, body on its source in an isolated p-well for loop gain at ss} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2
W=240
L=0.15
nf=48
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
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=sn}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=sn}
T {follower 240/0.15, body on its source in an isolated p-well for loop gain at ss} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1 model=cap_mim_m3_1 W=16.6 L=16.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=gp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l10 lab=sp}
T {C1 540 fF, with Cgs sets the feedback ratio} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C2 model=cap_mim_m3_1 W=16.6 L=16.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l11 lab=gn}
C {devices/lab_pin.sym} 980 30 0 1 {name=l12 lab=sn}
T {C1 540 fF, with Cgs sets the feedback ratio} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=C3 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=sp}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l14 lab=sn}
T {C2 420 fF between the sources, 840 fF a side} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M3
W=8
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=itail}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=itail}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l18 lab=vss}
T {diode for 100 uA, L 0.5 for matching} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M4
W=176
L=0.5
nf=44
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
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l19 lab=sp}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 lab=itail}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l22 lab=vss}
T {tail 22x itail, 2.2 mA for band 0 start-up at ss with the drawn bank, Vdsat near 0.2 V} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=M5
W=176
L=0.5
nf=44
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
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l23 lab=sn}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l24 lab=itail}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l26 lab=vss}
T {tail 22x itail, 2.2 mA for band 0 start-up at ss with the drawn bank, Vdsat near 0.2 V} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M6
W=4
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
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=m6d}
C {devices/lab_pin.sym} 180 260 0 0 {name=l28 lab=itail}
C {devices/lab_pin.sym} 220 290 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l30 lab=vss}
T {half itail for the bias string} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=M7
W=32
L=1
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
C {devices/lab_pin.sym} 480 290 0 1 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 480 230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 480 260 0 1 {name=l34 lab=vdd}
T {pfet diode of the string mirror, L 1 for output resistance} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M8
W=88
L=1
nf=11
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
C {devices/lab_pin.sym} 740 290 0 1 {name=l35 lab=vctb}
C {devices/lab_pin.sym} 700 260 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 740 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 740 260 0 1 {name=l38 lab=vdd}
T {140 uA into the centre tap, 0.5 V of headroom at ss} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 260 0 0 {name=M21
W=10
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
C {devices/lab_pin.sym} 1000 230 0 1 {name=l200 lab=vbb}
C {devices/lab_pin.sym} 960 260 0 0 {name=l201 lab=vbb}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l202 lab=x21}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l203 lab=vss}
T {upper diode of the varactor B gate, fed 37.5 uA by M16} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 260 0 0 {name=R2
W=0.5
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l42 lab=vctb}
C {devices/lab_pin.sym} 1240 290 0 1 {name=l43 lab=vba}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 lab=vss}
T {36 kohm, varactor A gate 0.57 V below the centre tap} 1280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 260 0 0 {name=R11
W=0.5
L=23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l45 lab=vba}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l46 lab=vrep}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l47 lab=vss}
T {15 kohm, 16 uA divider from the centre tap to vrep} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=M9
W=7.5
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
C {devices/lab_pin.sym} 1780 230 0 1 {name=l48 lab=vctb}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l49 lab=vctb}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l50 lab=vrep}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l51 lab=vss}
T {replica of M1, sets the gate level} 1800 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 260 0 0 {name=R3
W=1
L=7.22
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l52 lab=vrep}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l54 lab=vss}
T {sets source level near 0.45 V} 2060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=C4 model=cap_mim_m3_1 W=22.17 L=22.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 490 0 1 {name=l55 lab=vctb}
C {devices/lab_pin.sym} 200 550 0 1 {name=l56 lab=vss}
T {centre-tap decoupling} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 520 0 0 {name=C5 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 1 {name=l57 lab=vba}
C {devices/lab_pin.sym} 460 550 0 1 {name=l58 lab=vss}
T {bias decoupling} 500 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 520 0 0 {name=C6 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 1 {name=l59 lab=vbb}
C {devices/lab_pin.sym} 720 550 0 1 {name=l60 lab=vss}
T {bias decoupling} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 520 0 0 {name=R4
W=2
L=1.89
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 490 0 1 {name=l61 lab=vctb}
C {devices/lab_pin.sym} 980 550 0 1 {name=l62 lab=ct}
C {devices/lab_pin.sym} 960 520 0 0 {name=l63 lab=vss}
T {damps the common mode} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 520 0 0 {name=C7 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l64 lab=gp}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l65 lab=vsp}
T {S/D coupling} 1280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 520 0 0 {name=C8 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l66 lab=gn}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l67 lab=vsn}
T {S/D coupling} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 520 0 0 {name=R5
W=0.5
L=14.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 490 0 1 {name=l68 lab=vsp}
C {devices/lab_pin.sym} 1760 550 0 1 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l70 lab=vss}
T {10 kohm feed from vctrl, settles in 6 ns} 1800 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 520 0 0 {name=R6
W=0.5
L=14.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l71 lab=vsn}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l72 lab=vctrl}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l73 lab=vss}
T {10 kohm feed from vctrl, settles in 6 ns} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 780 0 0 {name=C9 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 750 0 1 {name=l74 lab=gp}
C {devices/lab_pin.sym} 200 810 0 1 {name=l75 lab=vgpa}
T {gate coupling 340 fF, 6x the varactor} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 780 0 0 {name=R7
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 750 0 1 {name=l76 lab=vgpa}
C {devices/lab_pin.sym} 460 810 0 1 {name=l77 lab=vba}
C {devices/lab_pin.sym} 440 780 0 0 {name=l78 lab=vss}
T {staggered gate bias} 500 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M10
W=20
L=0.5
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
C {devices/lab_pin.sym} 740 750 0 1 {name=l79 lab=vsn}
C {devices/lab_pin.sym} 700 780 0 0 {name=l80 lab=vgpa}
C {devices/lab_pin.sym} 740 810 0 1 {name=l81 lab=vsn}
C {devices/lab_pin.sym} 740 780 0 1 {name=l82 lab=vss}
T {inversion varactor 20/0.5, sets the fine range} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 780 0 0 {name=C10 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 1 {name=l83 lab=gn}
C {devices/lab_pin.sym} 980 810 0 1 {name=l84 lab=vgna}
T {gate coupling 340 fF, 6x the varactor} 1020 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 780 0 0 {name=R8
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 750 0 1 {name=l85 lab=vgna}
C {devices/lab_pin.sym} 1240 810 0 1 {name=l86 lab=vba}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l87 lab=vss}
T {staggered gate bias} 1280 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=M11
W=20
L=0.5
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
C {devices/lab_pin.sym} 1520 750 0 1 {name=l88 lab=vsp}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l89 lab=vgna}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l90 lab=vsp}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l91 lab=vss}
T {inversion varactor 20/0.5, sets the fine range} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 780 0 0 {name=C11 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 750 0 1 {name=l92 lab=gp}
C {devices/lab_pin.sym} 1760 810 0 1 {name=l93 lab=vgpb}
T {gate coupling 340 fF, 6x the varactor} 1800 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 780 0 0 {name=R9
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l94 lab=vgpb}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l95 lab=vbb}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l96 lab=vss}
T {staggered gate bias} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M12
W=20
L=0.5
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
C {devices/lab_pin.sym} 220 1010 0 1 {name=l97 lab=vsn}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l98 lab=vgpb}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l99 lab=vsn}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l100 lab=vss}
T {inversion varactor 20/0.5, sets the fine range} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1040 0 0 {name=C12 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l101 lab=gn}
C {devices/lab_pin.sym} 460 1070 0 1 {name=l102 lab=vgnb}
T {gate coupling 340 fF, 6x the varactor} 500 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1040 0 0 {name=R10
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l103 lab=vgnb}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l104 lab=vbb}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l105 lab=vss}
T {staggered gate bias} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1040 0 0 {name=M13
W=20
L=0.5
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
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l106 lab=vsp}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l107 lab=vgnb}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l108 lab=vsp}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l109 lab=vss}
T {inversion varactor 20/0.5, sets the fine range} 1020 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1040 0 0 {name=C20 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1240 1010 0 1 {name=l110 lab=gp}
C {devices/lab_pin.sym} 1240 1070 0 1 {name=l111 lab=vss}
T {wire load estimate} 1280 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1040 0 0 {name=C21 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l112 lab=gn}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l113 lab=vss}
T {wire load estimate} 1540 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1040 0 0 {name=C22 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1760 1010 0 1 {name=l114 lab=sp}
C {devices/lab_pin.sym} 1760 1070 0 1 {name=l115 lab=vss}
T {wire load estimate} 1800 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1040 0 0 {name=C23 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l116 lab=sn}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l117 lab=vss}
T {wire load estimate} 2060 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=C24 m=1 value=135f footprint=1206 device="junction estimate"}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l118 lab=sp}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l119 lab=vctb}
T {p-well to deep n-well, 300 um2 at 0.7 V} 240 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1300 0 0 {name=C25 m=1 value=135f footprint=1206 device="junction estimate"}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l120 lab=sn}
C {devices/lab_pin.sym} 460 1330 0 1 {name=l121 lab=vctb}
T {p-well to deep n-well, 300 um2 at 0.7 V} 500 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1300 0 0 {name=C26 m=1 value=270f footprint=1206 device="junction estimate"}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l122 lab=vctb}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l123 lab=vss}
T {deep n-well to substrate, 1200 um2} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=M14
W=2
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
C {devices/lab_pin.sym} 220 1530 0 1 {name=l210 lab=pbb}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l211 lab=itail}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l213 lab=vss}
T {25 uA varactor B branch from itail} 240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1560 0 0 {name=M15
W=40
L=0.5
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
C {devices/lab_pin.sym} 480 1530 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l221 lab=pbb}
C {devices/lab_pin.sym} 480 1590 0 1 {name=l222 lab=pbb}
C {devices/lab_pin.sym} 480 1560 0 1 {name=l223 lab=vdd}
T {pfet diode of the varactor B branch} 500 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1560 0 0 {name=M16
W=60
L=0.5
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
C {devices/lab_pin.sym} 740 1530 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l231 lab=pbb}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l232 lab=vbb}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l233 lab=vdd}
T {37.5 uA into the diode stack, 1.5x the branch: lifts the varactor B gate so the gain holds at the top of the window at ff, -40 C} 760 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1560 0 0 {name=M22
W=10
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
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l240 lab=x21}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l241 lab=x21}
C {devices/lab_pin.sym} 1000 1590 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1000 1560 0 1 {name=l243 lab=vss}
T {lower diode, the stack falls with temperature and holds the band map at ss and ff} 1020 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1560 0 0 {name=M17
W=16
L=0.5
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
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l250 lab=pbias}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l251 lab=vcas}
C {devices/lab_pin.sym} 1260 1590 0 1 {name=l252 lab=m6d}
C {devices/lab_pin.sym} 1260 1560 0 1 {name=l253 lab=vss}
T {cascode holds the M6 drain near 0.35 V, so the string current ignores vdd} 1280 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=M18
W=1
L=4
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
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l260 lab=vcas}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l261 lab=vcas}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l263 lab=vss}
T {cascode gate diode, about 1.15 V} 1540 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1560 0 0 {name=M19
W=16
L=0.5
nf=3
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
C {devices/lab_pin.sym} 1780 1530 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 1740 1560 0 0 {name=l271 lab=pbb}
C {devices/lab_pin.sym} 1780 1590 0 1 {name=l272 lab=vcas}
C {devices/lab_pin.sym} 1780 1560 0 1 {name=l273 lab=vdd}
T {10 uA into the cascode gate diode} 1800 1600 0 0 0.2 0.2 {}
