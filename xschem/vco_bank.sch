v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=gn}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=b3}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M01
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=bb0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=b0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {switch driver, bit 1 opens the switch} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M02
W=0.5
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
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 lab=bb0}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {switch driver} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=gp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l10 lab=xp0}
T {unit 4.76 um, 9.0% over bit 3's unit in area for the wiring of a one-unit bit} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C2 model=cap_mim_m3_1 W=4.76 L=4.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l11 lab=gn}
C {devices/lab_pin.sym} 980 30 0 1 {name=l12 lab=xn0}
T {unit 4.76 um, 9.0% over bit 3's unit in area for the wiring of a one-unit bit} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M03
W=16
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
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l13 lab=xp0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=bb0}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l15 lab=xn0}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l16 lab=vss}
T {16 um a unit for low-band Q at ss} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M04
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l17 lab=xp0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=bb0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
T {holds xp at vss when on, settles in 1 ns} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M05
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
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l21 lab=xn0}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l22 lab=bb0}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l24 lab=vss}
T {holds xn at vss when on, settles in 1 ns} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=M06
W=0.42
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
C {devices/lab_pin.sym} 2040 30 0 1 {name=l25 lab=xp0}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l26 lab=bb0}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l28 lab=vdd}
T {lifts xp to vdd when off, 0.42/0.5 so every bit settles alike} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M07
W=0.42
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l29 lab=xn0}
C {devices/lab_pin.sym} 180 260 0 0 {name=l30 lab=bb0}
C {devices/lab_pin.sym} 220 230 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 260 0 1 {name=l32 lab=vdd}
T {lifts xn to vdd when off, 0.42/0.5 so every bit settles alike} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 260 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l37 lab=bb1}
C {devices/lab_pin.sym} 960 260 0 0 {name=l38 lab=b1}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l40 lab=vdd}
T {switch driver, bit 1 opens the switch} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=M12
W=0.5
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
C {devices/lab_pin.sym} 1260 230 0 1 {name=l41 lab=bb1}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l42 lab=b1}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l44 lab=vss}
T {switch driver} 1280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=C3 model=cap_mim_m3_1 W=4.66 L=4.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l45 lab=gp}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l46 lab=xp1}
T {unit 4.66 um, 4.4% over bit 3's unit in area for the wiring of a two-unit bit} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 260 0 0 {name=C4 model=cap_mim_m3_1 W=4.66 L=4.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 230 0 1 {name=l47 lab=gn}
C {devices/lab_pin.sym} 1760 290 0 1 {name=l48 lab=xn1}
T {unit 4.66 um, 4.4% over bit 3's unit in area for the wiring of a two-unit bit} 1800 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 260 0 0 {name=C5 model=cap_mim_m3_1 W=4.66 L=4.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l49 lab=gp}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l50 lab=xp1}
T {unit 4.66 um, 4.4% over bit 3's unit in area for the wiring of a two-unit bit} 2060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=C6 model=cap_mim_m3_1 W=4.66 L=4.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 490 0 1 {name=l51 lab=gn}
C {devices/lab_pin.sym} 200 550 0 1 {name=l52 lab=xn1}
T {unit 4.66 um, 4.4% over bit 3's unit in area for the wiring of a two-unit bit} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=M13
W=32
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
C {devices/lab_pin.sym} 480 490 0 1 {name=l53 lab=xp1}
C {devices/lab_pin.sym} 440 520 0 0 {name=l54 lab=bb1}
C {devices/lab_pin.sym} 480 550 0 1 {name=l55 lab=xn1}
C {devices/lab_pin.sym} 480 520 0 1 {name=l56 lab=vss}
T {16 um a unit for low-band Q at ss} 500 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M14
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
C {devices/lab_pin.sym} 740 490 0 1 {name=l57 lab=xp1}
C {devices/lab_pin.sym} 700 520 0 0 {name=l58 lab=bb1}
C {devices/lab_pin.sym} 740 550 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 520 0 1 {name=l60 lab=vss}
T {holds xp at vss when on, settles in 1 ns} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=M15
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
C {devices/lab_pin.sym} 1000 490 0 1 {name=l61 lab=xn1}
C {devices/lab_pin.sym} 960 520 0 0 {name=l62 lab=bb1}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l64 lab=vss}
T {holds xn at vss when on, settles in 1 ns} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 520 0 0 {name=M16
W=0.84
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
C {devices/lab_pin.sym} 1260 550 0 1 {name=l65 lab=xp1}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l66 lab=bb1}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l68 lab=vdd}
T {lifts xp to vdd when off, 0.84/0.5 so every bit settles alike} 1280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=M17
W=0.84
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
C {devices/lab_pin.sym} 1520 550 0 1 {name=l69 lab=xn1}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l70 lab=bb1}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l72 lab=vdd}
T {lifts xn to vdd when off, 0.84/0.5 so every bit settles alike} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M21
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 810 0 1 {name=l77 lab=bb2}
C {devices/lab_pin.sym} 180 780 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 220 750 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 220 780 0 1 {name=l80 lab=vdd}
T {switch driver, bit 1 opens the switch} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 780 0 0 {name=M22
W=0.5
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
C {devices/lab_pin.sym} 480 750 0 1 {name=l81 lab=bb2}
C {devices/lab_pin.sym} 440 780 0 0 {name=l82 lab=b2}
C {devices/lab_pin.sym} 480 810 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 480 780 0 1 {name=l84 lab=vss}
T {switch driver} 500 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 780 0 0 {name=C7 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 750 0 1 {name=l85 lab=gp}
C {devices/lab_pin.sym} 720 810 0 1 {name=l86 lab=xp2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 780 0 0 {name=C8 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 1 {name=l87 lab=gn}
C {devices/lab_pin.sym} 980 810 0 1 {name=l88 lab=xn2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 1020 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 780 0 0 {name=C9 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 750 0 1 {name=l89 lab=gp}
C {devices/lab_pin.sym} 1240 810 0 1 {name=l90 lab=xp2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 1280 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 780 0 0 {name=C10 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l91 lab=gn}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l92 lab=xn2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 780 0 0 {name=C11 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 750 0 1 {name=l93 lab=gp}
C {devices/lab_pin.sym} 1760 810 0 1 {name=l94 lab=xp2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 1800 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 780 0 0 {name=C12 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l95 lab=gn}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l96 lab=xn2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1040 0 0 {name=C13 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l97 lab=gp}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l98 lab=xp2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1040 0 0 {name=C14 model=cap_mim_m3_1 W=4.61 L=4.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l99 lab=gn}
C {devices/lab_pin.sym} 460 1070 0 1 {name=l100 lab=xn2}
T {unit 4.61 um, 2.2% over bit 3's unit in area for the wiring of a four-unit bit} 500 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M23
W=64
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
C {devices/lab_pin.sym} 740 1010 0 1 {name=l101 lab=xp2}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l102 lab=bb2}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l103 lab=xn2}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l104 lab=vss}
T {16 um a unit for low-band Q at ss} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1040 0 0 {name=M24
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
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l105 lab=xp2}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l106 lab=bb2}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l108 lab=vss}
T {holds xp at vss when on, settles in 1 ns} 1020 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1040 0 0 {name=M25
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
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l109 lab=xn2}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l110 lab=bb2}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1260 1040 0 1 {name=l112 lab=vss}
T {holds xn at vss when on, settles in 1 ns} 1280 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=M26
W=1.68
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
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l113 lab=xp2}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l114 lab=bb2}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l116 lab=vdd}
T {lifts xp to vdd when off, 1.68/0.5 so every bit settles alike} 1540 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1040 0 0 {name=M27
W=1.68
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
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l117 lab=xn2}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l118 lab=bb2}
C {devices/lab_pin.sym} 1780 1010 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1780 1040 0 1 {name=l120 lab=vdd}
T {lifts xn to vdd when off, 1.68/0.5 so every bit settles alike} 1800 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1300 0 0 {name=M31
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1330 0 1 {name=l125 lab=bb3}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l126 lab=b3}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l128 lab=vdd}
T {switch driver, bit 1 opens the switch} 500 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=M32
W=0.5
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
C {devices/lab_pin.sym} 740 1270 0 1 {name=l129 lab=bb3}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l130 lab=b3}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l132 lab=vss}
T {switch driver} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1300 0 0 {name=C15 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l133 lab=gp}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l134 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1020 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1300 0 0 {name=C16 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1270 0 1 {name=l135 lab=gn}
C {devices/lab_pin.sym} 1240 1330 0 1 {name=l136 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1280 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=C17 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l137 lab=gp}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=l138 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1300 0 0 {name=C18 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1270 0 1 {name=l139 lab=gn}
C {devices/lab_pin.sym} 1760 1330 0 1 {name=l140 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1800 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1300 0 0 {name=C19 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l141 lab=gp}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l142 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 2060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1560 0 0 {name=C20 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l143 lab=gn}
C {devices/lab_pin.sym} 200 1590 0 1 {name=l144 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1560 0 0 {name=C21 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1530 0 1 {name=l145 lab=gp}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l146 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 500 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1560 0 0 {name=C22 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l147 lab=gn}
C {devices/lab_pin.sym} 720 1590 0 1 {name=l148 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 760 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1560 0 0 {name=C23 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l149 lab=gp}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l150 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1020 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1560 0 0 {name=C24 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1530 0 1 {name=l151 lab=gn}
C {devices/lab_pin.sym} 1240 1590 0 1 {name=l152 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1280 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1560 0 0 {name=C25 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l153 lab=gp}
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l154 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1540 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1560 0 0 {name=C26 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 1530 0 1 {name=l155 lab=gn}
C {devices/lab_pin.sym} 1760 1590 0 1 {name=l156 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 1800 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1560 0 0 {name=C27 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l157 lab=gp}
C {devices/lab_pin.sym} 2020 1590 0 1 {name=l158 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 2060 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1820 0 0 {name=C28 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1790 0 1 {name=l159 lab=gn}
C {devices/lab_pin.sym} 200 1850 0 1 {name=l160 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1820 0 0 {name=C29 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1790 0 1 {name=l161 lab=gp}
C {devices/lab_pin.sym} 460 1850 0 1 {name=l162 lab=xp3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 500 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1820 0 0 {name=C30 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l163 lab=gn}
C {devices/lab_pin.sym} 720 1850 0 1 {name=l164 lab=xn3}
T {unit 45 fF, binary by repetition; 4.56 um keeps 4.5 fine steps at ss, -40 C on the drawn wiring} 760 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1820 0 0 {name=M33
W=128
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1000 1790 0 1 {name=l165 lab=xp3}
C {devices/lab_pin.sym} 960 1820 0 0 {name=l166 lab=bb3}
C {devices/lab_pin.sym} 1000 1850 0 1 {name=l167 lab=xn3}
C {devices/lab_pin.sym} 1000 1820 0 1 {name=l168 lab=vss}
T {16 um a unit for low-band Q at ss} 1020 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1820 0 0 {name=M34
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
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l169 lab=xp3}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l170 lab=bb3}
C {devices/lab_pin.sym} 1260 1850 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1260 1820 0 1 {name=l172 lab=vss}
T {holds xp at vss when on, settles in 1 ns} 1280 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=M35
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
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l173 lab=xn3}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l174 lab=bb3}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l176 lab=vss}
T {holds xn at vss when on, settles in 1 ns} 1540 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1820 0 0 {name=M36
W=3.36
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
C {devices/lab_pin.sym} 1780 1850 0 1 {name=l177 lab=xp3}
C {devices/lab_pin.sym} 1740 1820 0 0 {name=l178 lab=bb3}
C {devices/lab_pin.sym} 1780 1790 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1780 1820 0 1 {name=l180 lab=vdd}
T {lifts xp to vdd when off, 3.36/0.5 so every bit settles alike} 1800 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1820 0 0 {name=M37
W=3.36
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
C {devices/lab_pin.sym} 2040 1850 0 1 {name=l181 lab=xn3}
C {devices/lab_pin.sym} 2000 1820 0 0 {name=l182 lab=bb3}
C {devices/lab_pin.sym} 2040 1790 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2040 1820 0 1 {name=l184 lab=vdd}
T {lifts xn to vdd when off, 3.36/0.5 so every bit settles alike} 2060 1860 0 0 0.2 0.2 {}
