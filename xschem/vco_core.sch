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
W=160
L=0.15
nf=32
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
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {follower, gm for 2x start-up margin} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2
W=160
L=0.15
nf=32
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
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {follower, gm for 2x start-up margin} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.81 L=24.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=gp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l10 lab=sp}
T {C1 1250 fF, 10x Cgs} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C2 model=cap_mim_m3_1 W=24.81 L=24.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l11 lab=gn}
C {devices/lab_pin.sym} 980 30 0 1 {name=l12 lab=sn}
T {C1 1250 fF, 10x Cgs} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=C3 model=cap_mim_m3_1 W=17.49 L=17.49 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=sp}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l14 lab=sn}
T {C2 625 fF, 2 C2 = C1 for n = 0.5} 1280 40 0 0 0.2 0.2 {}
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
W=128
L=0.5
nf=32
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
T {tail 16x itail, Vdsat near 0.2 V} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=M5
W=128
L=0.5
nf=32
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
T {tail 16x itail, Vdsat near 0.2 V} 2060 40 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 180 260 0 0 {name=l28 lab=itail}
C {devices/lab_pin.sym} 220 290 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l30 lab=vss}
T {half itail for the bias string} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 290 0 1 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 480 230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 480 260 0 1 {name=l34 lab=vdd}
T {pfet diode} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M8
W=24
L=0.5
nf=6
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
C {devices/lab_pin.sym} 740 290 0 1 {name=l35 lab=vbb}
C {devices/lab_pin.sym} 700 260 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 740 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 740 260 0 1 {name=l38 lab=vdd}
T {150 uA into string, vdd-immune} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 260 0 0 {name=R1
W=1
L=5.54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 lab=vbb}
C {devices/lab_pin.sym} 980 290 0 1 {name=l40 lab=vba}
C {devices/lab_pin.sym} 960 260 0 0 {name=l41 lab=vss}
T {varactor B bias step} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 260 0 0 {name=R2
W=1
L=-0.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l42 lab=vba}
C {devices/lab_pin.sym} 1240 290 0 1 {name=l43 lab=vctb}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 lab=vss}
T {varactor A bias step} 1280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M9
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
C {devices/lab_pin.sym} 1520 230 0 1 {name=l45 lab=vctb}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 lab=vctb}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l47 lab=vrep}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l48 lab=vss}
T {replica of M1, sets the gate level} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 260 0 0 {name=R3
W=1
L=7.22
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 230 0 1 {name=l49 lab=vrep}
C {devices/lab_pin.sym} 1760 290 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l51 lab=vss}
T {sets source level near 0.45 V} 1800 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 260 0 0 {name=C4 model=cap_mim_m3_1 W=22.17 L=22.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l52 lab=vctb}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l53 lab=vss}
T {centre-tap decoupling} 2060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=C5 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 490 0 1 {name=l54 lab=vba}
C {devices/lab_pin.sym} 200 550 0 1 {name=l55 lab=vss}
T {bias decoupling} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 520 0 0 {name=C6 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 1 {name=l56 lab=vbb}
C {devices/lab_pin.sym} 460 550 0 1 {name=l57 lab=vss}
T {bias decoupling} 500 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 520 0 0 {name=R4
W=2
L=1.89
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 490 0 1 {name=l58 lab=vctb}
C {devices/lab_pin.sym} 720 550 0 1 {name=l59 lab=ct}
C {devices/lab_pin.sym} 700 520 0 0 {name=l60 lab=vss}
T {damps the common mode} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 520 0 0 {name=C7 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 1 {name=l61 lab=gp}
C {devices/lab_pin.sym} 980 550 0 1 {name=l62 lab=vsp}
T {S/D coupling} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 520 0 0 {name=C8 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l63 lab=gn}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l64 lab=vsn}
T {S/D coupling} 1280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 520 0 0 {name=R5
W=0.5
L=14.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l65 lab=vsp}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l66 lab=vctrl}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l67 lab=vss}
T {feeds vctrl, settles in 6 ns} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 520 0 0 {name=R6
W=0.5
L=14.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 490 0 1 {name=l68 lab=vsn}
C {devices/lab_pin.sym} 1760 550 0 1 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l70 lab=vss}
T {feeds vctrl, settles in 6 ns} 1800 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 520 0 0 {name=C9 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l71 lab=gp}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l72 lab=vgpa}
T {gate coupling} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 780 0 0 {name=R7
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 750 0 1 {name=l73 lab=vgpa}
C {devices/lab_pin.sym} 200 810 0 1 {name=l74 lab=vba}
C {devices/lab_pin.sym} 180 780 0 0 {name=l75 lab=vss}
T {staggered gate bias} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 780 0 0 {name=M10
W=5.2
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
C {devices/lab_pin.sym} 480 750 0 1 {name=l76 lab=vsn}
C {devices/lab_pin.sym} 440 780 0 0 {name=l77 lab=vgpa}
C {devices/lab_pin.sym} 480 810 0 1 {name=l78 lab=vsn}
C {devices/lab_pin.sym} 480 780 0 1 {name=l79 lab=vss}
T {inversion varactor, sets Kvco} 500 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 780 0 0 {name=C10 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 750 0 1 {name=l80 lab=gn}
C {devices/lab_pin.sym} 720 810 0 1 {name=l81 lab=vgna}
T {gate coupling} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 780 0 0 {name=R8
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 750 0 1 {name=l82 lab=vgna}
C {devices/lab_pin.sym} 980 810 0 1 {name=l83 lab=vba}
C {devices/lab_pin.sym} 960 780 0 0 {name=l84 lab=vss}
T {staggered gate bias} 1020 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=M11
W=5.2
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
C {devices/lab_pin.sym} 1260 750 0 1 {name=l85 lab=vsp}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l86 lab=vgna}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l87 lab=vsp}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l88 lab=vss}
T {inversion varactor, sets Kvco} 1280 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 780 0 0 {name=C11 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l89 lab=gp}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l90 lab=vgpb}
T {gate coupling} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 780 0 0 {name=R9
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 750 0 1 {name=l91 lab=vgpb}
C {devices/lab_pin.sym} 1760 810 0 1 {name=l92 lab=vbb}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l93 lab=vss}
T {staggered gate bias} 1800 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 780 0 0 {name=M12
W=5.2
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
C {devices/lab_pin.sym} 2040 750 0 1 {name=l94 lab=vsn}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l95 lab=vgpb}
C {devices/lab_pin.sym} 2040 810 0 1 {name=l96 lab=vsn}
C {devices/lab_pin.sym} 2040 780 0 1 {name=l97 lab=vss}
T {inversion varactor, sets Kvco} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1040 0 0 {name=C12 model=cap_mim_m3_1 W=10.99 L=10.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l98 lab=gn}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l99 lab=vgnb}
T {gate coupling} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 1040 0 0 {name=R10
W=0.5
L=62.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l100 lab=vgnb}
C {devices/lab_pin.sym} 460 1070 0 1 {name=l101 lab=vbb}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l102 lab=vss}
T {staggered gate bias} 500 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M13
W=5.2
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
C {devices/lab_pin.sym} 740 1010 0 1 {name=l103 lab=vsp}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l104 lab=vgnb}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l105 lab=vsp}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l106 lab=vss}
T {inversion varactor, sets Kvco} 760 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1040 0 0 {name=C20 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l107 lab=gp}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l108 lab=vss}
T {wire load estimate} 1020 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1040 0 0 {name=C21 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1240 1010 0 1 {name=l109 lab=gn}
C {devices/lab_pin.sym} 1240 1070 0 1 {name=l110 lab=vss}
T {wire load estimate} 1280 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1040 0 0 {name=C22 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l111 lab=sp}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l112 lab=vss}
T {wire load estimate} 1540 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1040 0 0 {name=C23 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1760 1010 0 1 {name=l113 lab=sn}
C {devices/lab_pin.sym} 1760 1070 0 1 {name=l114 lab=vss}
T {wire load estimate} 1800 1080 0 0 0.2 0.2 {}
