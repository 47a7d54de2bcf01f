v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -200 20 0 0 {name=p2 lab=itail}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=icp}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {enable inverter} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {enable inverter} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 lab=vp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {holds pfet gates off when en = 0} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 lab=vn}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
T {holds nfet gates off when en = 0} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M5
W=4
L=1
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
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l17 lab=vn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 lab=vss}
T {unit nfet, L 1 for matching} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6
W=16
L=1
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vr}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {K = 4 for constant gm} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=R1
W=1
L=6.85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l25 lab=vr}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l27 lab=vss}
T {Rs sets 50 uA} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=M7
W=12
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
C {devices/lab_pin.sym} 2040 30 0 1 {name=l28 lab=vn}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l29 lab=vp}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l31 lab=vdd}
T {pfet mirror, 50 uA} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M8
W=12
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l32 lab=vp}
C {devices/lab_pin.sym} 180 260 0 0 {name=l33 lab=vp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 220 260 0 1 {name=l35 lab=vdd}
T {pfet diode, 50 uA} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=M9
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
C {devices/lab_pin.sym} 480 290 0 1 {name=l36 lab=itail}
C {devices/lab_pin.sym} 440 260 0 0 {name=l37 lab=vp}
C {devices/lab_pin.sym} 480 230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 480 260 0 1 {name=l39 lab=vdd}
T {2x copy gives 100 uA} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M10
W=0.42
L=8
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
C {devices/lab_pin.sym} 740 290 0 1 {name=l40 lab=su}
C {devices/lab_pin.sym} 700 260 0 0 {name=l41 lab=enb}
C {devices/lab_pin.sym} 740 230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 740 260 0 1 {name=l43 lab=vdd}
T {pulls su up with about 1.3 uA} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 260 0 0 {name=M11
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
C {devices/lab_pin.sym} 1000 230 0 1 {name=l44 lab=su}
C {devices/lab_pin.sym} 960 260 0 0 {name=l45 lab=vn}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l47 lab=vss}
T {holds su near 5 mV once vn is up} 1020 300 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1260 230 0 1 {name=l48 lab=su}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l51 lab=vss}
T {clears start-up when off} 1280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M13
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
C {devices/lab_pin.sym} 1520 230 0 1 {name=l52 lab=vp}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l53 lab=su}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l55 lab=vss}
T {pulls vp to vss, about 0.3 mA for 20 ns} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 260 0 0 {name=R2
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 230 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1760 290 0 1 {name=l57 lab=vt1}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l58 lab=vss}
T {divider unit, k = 1/6} 1800 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 260 0 0 {name=R3
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l59 lab=vt1}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l60 lab=vt2}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l61 lab=vss}
T {divider unit, k = 1/6} 2060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 520 0 0 {name=R4
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 490 0 1 {name=l62 lab=vt2}
C {devices/lab_pin.sym} 200 550 0 1 {name=l63 lab=vt3}
C {devices/lab_pin.sym} 180 520 0 0 {name=l64 lab=vss}
T {divider unit, k = 1/6} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 520 0 0 {name=R5
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 490 0 1 {name=l65 lab=vt3}
C {devices/lab_pin.sym} 460 550 0 1 {name=l66 lab=vt4}
C {devices/lab_pin.sym} 440 520 0 0 {name=l67 lab=vss}
T {divider unit, k = 1/6} 500 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 520 0 0 {name=R6
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 490 0 1 {name=l68 lab=vt4}
C {devices/lab_pin.sym} 720 550 0 1 {name=l69 lab=vt5}
C {devices/lab_pin.sym} 700 520 0 0 {name=l70 lab=vss}
T {divider unit, k = 1/6} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 520 0 0 {name=R7
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 490 0 1 {name=l71 lab=vt5}
C {devices/lab_pin.sym} 980 550 0 1 {name=l72 lab=vt6}
C {devices/lab_pin.sym} 960 520 0 0 {name=l73 lab=vss}
T {divider unit, k = 1/6} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 520 0 0 {name=R8
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l74 lab=vt6}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l75 lab=vt7}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l76 lab=vss}
T {divider unit, k = 1/6} 1280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 520 0 0 {name=R9
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l77 lab=vt7}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l78 lab=vt8}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l79 lab=vss}
T {divider unit, k = 1/6} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 520 0 0 {name=R10
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 490 0 1 {name=l80 lab=vt8}
C {devices/lab_pin.sym} 1760 550 0 1 {name=l81 lab=vt9}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l82 lab=vss}
T {divider unit, k = 1/6} 1800 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 520 0 0 {name=R11
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l83 lab=vt9}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l84 lab=vk}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l85 lab=vss}
T {divider unit, k = 1/6} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 780 0 0 {name=R12
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 750 0 1 {name=l86 lab=vk}
C {devices/lab_pin.sym} 200 810 0 1 {name=l87 lab=vb1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l88 lab=vss}
T {divider unit, k = 1/6} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 780 0 0 {name=R13
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 750 0 1 {name=l89 lab=vb1}
C {devices/lab_pin.sym} 460 810 0 1 {name=l90 lab=vsw}
C {devices/lab_pin.sym} 440 780 0 0 {name=l91 lab=vss}
T {divider unit, k = 1/6} 500 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M14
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
C {devices/lab_pin.sym} 740 750 0 1 {name=l92 lab=vsw}
C {devices/lab_pin.sym} 700 780 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 740 810 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 740 780 0 1 {name=l95 lab=vss}
T {divider off when en = 0, Ron under 0.1%} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 780 0 0 {name=R14
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 750 0 1 {name=l96 lab=vr2}
C {devices/lab_pin.sym} 980 810 0 1 {name=l97 lab=vq1}
C {devices/lab_pin.sym} 960 780 0 0 {name=l98 lab=vss}
T {Rb unit, same as divider} 1020 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 780 0 0 {name=R15
W=1
L=16.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 750 0 1 {name=l99 lab=vq1}
C {devices/lab_pin.sym} 1240 810 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l101 lab=vss}
T {Rb unit, same as divider} 1280 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=M15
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
C {devices/lab_pin.sym} 1520 810 0 1 {name=l102 lab=vt}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l103 lab=vp}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l105 lab=vdd}
T {OTA tail 25 uA from the gm reference} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 780 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 810 0 1 {name=l106 lab=vm}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l107 lab=vk}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l108 lab=vt}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l109 lab=vdd}
T {OTA input, pfet for 0.55 V common mode} 1800 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 780 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 810 0 1 {name=l110 lab=vo}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l111 lab=vr2}
C {devices/lab_pin.sym} 2040 750 0 1 {name=l112 lab=vt}
C {devices/lab_pin.sym} 2040 780 0 1 {name=l113 lab=vdd}
T {OTA input} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M18
W=2
L=1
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
C {devices/lab_pin.sym} 220 1010 0 1 {name=l114 lab=vm}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l115 lab=vm}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l117 lab=vss}
T {OTA load} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1040 0 0 {name=M19
W=2
L=1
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
C {devices/lab_pin.sym} 480 1010 0 1 {name=l118 lab=vo}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l119 lab=vm}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l121 lab=vss}
T {OTA load} 500 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M20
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
C {devices/lab_pin.sym} 740 1010 0 1 {name=l122 lab=vo}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l123 lab=enb}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l125 lab=vss}
T {OTA output off when en = 0} 760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1040 0 0 {name=C1 model=cap_mim_m3_1 W=22.17 L=22.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l126 lab=vo}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l127 lab=vss}
T {dominant pole of the Rb loop} 1020 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1040 0 0 {name=M21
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
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l128 lab=vi}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l129 lab=vo}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l130 lab=vr2}
C {devices/lab_pin.sym} 1260 1040 0 1 {name=l131 lab=vss}
T {forces k*vdd across Rb} 1280 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=M22
W=12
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
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l132 lab=vi}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l133 lab=vi}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l135 lab=vdd}
T {pfet diode, 25 uA} 1540 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1040 0 0 {name=M23
W=12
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
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l136 lab=icp}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l137 lab=vi}
C {devices/lab_pin.sym} 1780 1010 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1780 1040 0 1 {name=l139 lab=vdd}
T {1:1 copy to icp} 1800 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1040 0 0 {name=C90 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l140 lab=vp}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l141 lab=vss}
T {wire load estimate} 2060 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=C91 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l142 lab=vn}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l143 lab=vss}
T {wire load estimate} 240 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1300 0 0 {name=C92 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l144 lab=vi}
C {devices/lab_pin.sym} 460 1330 0 1 {name=l145 lab=vss}
T {wire load estimate} 500 1340 0 0 0.2 0.2 {}
