v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=clr}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=phase_wide}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
T {Phase window detector} -200 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1
W=0.42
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=up_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=up}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vss}
T {light load on pump line} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M2
W=0.84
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
C {devices/lab_pin.sym} 420 230 0 1 {name=l5 lab=up_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=up}
C {devices/lab_pin.sym} 420 170 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 lab=vdd}
T {light load on pump line} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l9 lab=up_drv}
C {devices/lab_pin.sym} 380 400 0 0 {name=l10 lab=up_b}
C {devices/lab_pin.sym} 420 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l12 lab=vss}
T {drives the RC} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 630 0 1 {name=l13 lab=up_drv}
C {devices/lab_pin.sym} 380 600 0 0 {name=l14 lab=up_b}
C {devices/lab_pin.sym} 420 570 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l16 lab=vdd}
T {drives the RC} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R1
W=1
L=22.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 770 0 1 {name=l17 lab=up_drv}
C {devices/lab_pin.sym} 400 830 0 1 {name=l18 lab=up_rc}
C {devices/lab_pin.sym} 380 800 0 0 {name=l19 lab=vss}
T {RC delay with the MIM below} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=l20 lab=up_rc}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l21 lab=vss}
T {53 fF, sets the 0.55 ns threshold} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M5
W=0.42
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
C {devices/lab_pin.sym} 420 1170 0 1 {name=l22 lab=up_late_b}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l23 lab=up_rc}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l25 lab=vss}
T {threshold of the delay} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M6
W=0.84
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
C {devices/lab_pin.sym} 420 1430 0 1 {name=l26 lab=up_late_b}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l27 lab=up_rc}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l29 lab=vdd}
T {threshold of the delay} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M7
W=1.68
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
C {devices/lab_pin.sym} 420 1630 0 1 {name=l30 lab=up_long_s}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l31 lab=up_b}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l33 lab=vdd}
T {pulse AND delayed pulse} 440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M8
W=1.68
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
C {devices/lab_pin.sym} 420 1830 0 1 {name=l34 lab=up_long}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l35 lab=up_late_b}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l36 lab=up_long_s}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l37 lab=vdd}
T {pulse AND delayed pulse} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M9
W=0.42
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
C {devices/lab_pin.sym} 420 1970 0 1 {name=l38 lab=up_long}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l39 lab=up_b}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l41 lab=vss}
T {pulse AND delayed pulse} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M10
W=0.42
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
C {devices/lab_pin.sym} 420 2170 0 1 {name=l42 lab=up_long}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l43 lab=up_late_b}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l45 lab=vss}
T {pulse AND delayed pulse} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M11
W=0.42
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
C {devices/lab_pin.sym} 740 -30 0 1 {name=l46 lab=dn_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l47 lab=dn}
C {devices/lab_pin.sym} 740 30 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 740 0 0 1 {name=l49 lab=vss}
T {light load on pump line} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M12
W=0.84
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
C {devices/lab_pin.sym} 740 230 0 1 {name=l50 lab=dn_b}
C {devices/lab_pin.sym} 700 200 0 0 {name=l51 lab=dn}
C {devices/lab_pin.sym} 740 170 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 740 200 0 1 {name=l53 lab=vdd}
T {light load on pump line} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M13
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
C {devices/lab_pin.sym} 740 370 0 1 {name=l54 lab=dn_drv}
C {devices/lab_pin.sym} 700 400 0 0 {name=l55 lab=dn_b}
C {devices/lab_pin.sym} 740 430 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 740 400 0 1 {name=l57 lab=vss}
T {drives the RC} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M14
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
C {devices/lab_pin.sym} 740 630 0 1 {name=l58 lab=dn_drv}
C {devices/lab_pin.sym} 700 600 0 0 {name=l59 lab=dn_b}
C {devices/lab_pin.sym} 740 570 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 740 600 0 1 {name=l61 lab=vdd}
T {drives the RC} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 800 0 0 {name=R2
W=1
L=22.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 770 0 1 {name=l62 lab=dn_drv}
C {devices/lab_pin.sym} 720 830 0 1 {name=l63 lab=dn_rc}
C {devices/lab_pin.sym} 700 800 0 0 {name=l64 lab=vss}
T {RC delay with the MIM below} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1000 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l65 lab=dn_rc}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l66 lab=vss}
T {53 fF, sets the 0.55 ns threshold} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M15
W=0.42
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
C {devices/lab_pin.sym} 740 1170 0 1 {name=l67 lab=dn_late_b}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l68 lab=dn_rc}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l70 lab=vss}
T {threshold of the delay} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M16
W=0.84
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
C {devices/lab_pin.sym} 740 1430 0 1 {name=l71 lab=dn_late_b}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l72 lab=dn_rc}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l74 lab=vdd}
T {threshold of the delay} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=M17
W=1.68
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
C {devices/lab_pin.sym} 740 1630 0 1 {name=l75 lab=dn_long_s}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l76 lab=dn_b}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l78 lab=vdd}
T {pulse AND delayed pulse} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=M18
W=1.68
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
C {devices/lab_pin.sym} 740 1830 0 1 {name=l79 lab=dn_long}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l80 lab=dn_late_b}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l81 lab=dn_long_s}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l82 lab=vdd}
T {pulse AND delayed pulse} 760 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=M19
W=0.42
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
C {devices/lab_pin.sym} 740 1970 0 1 {name=l83 lab=dn_long}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l84 lab=dn_b}
C {devices/lab_pin.sym} 740 2030 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l86 lab=vss}
T {pulse AND delayed pulse} 760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M20
W=0.42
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
C {devices/lab_pin.sym} 740 2170 0 1 {name=l87 lab=dn_long}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l88 lab=dn_late_b}
C {devices/lab_pin.sym} 740 2230 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l90 lab=vss}
T {pulse AND delayed pulse} 760 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M21
W=1.68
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
C {devices/lab_pin.sym} 1060 30 0 1 {name=l91 lab=set_b_s}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l92 lab=up_long}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l94 lab=vdd}
T {either line} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M22
W=1.68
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
C {devices/lab_pin.sym} 1060 230 0 1 {name=l95 lab=set_b}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l96 lab=dn_long}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l97 lab=set_b_s}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l98 lab=vdd}
T {either line} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M23
W=0.42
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
C {devices/lab_pin.sym} 1060 370 0 1 {name=l99 lab=set_b}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l100 lab=up_long}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l102 lab=vss}
T {either line} 1080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M24
W=0.42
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
C {devices/lab_pin.sym} 1060 570 0 1 {name=l103 lab=set_b}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l104 lab=dn_long}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l106 lab=vss}
T {either line} 1080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M25
W=0.42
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
C {devices/lab_pin.sym} 1060 770 0 1 {name=l107 lab=set}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l108 lab=set_b}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l110 lab=vss}
T {set, active high} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=M26
W=0.84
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
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l111 lab=set}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l112 lab=set_b}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l114 lab=vdd}
T {set, active high} 1080 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M27
W=1.68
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
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l115 lab=flag_s}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l116 lab=clr}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l118 lab=vdd}
T {latch} 1080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=M28
W=1.68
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
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l119 lab=flag}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l120 lab=flag_b}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l121 lab=flag_s}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l122 lab=vdd}
T {latch} 1080 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M29
W=0.42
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
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l123 lab=flag}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l124 lab=clr}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l126 lab=vss}
T {latch} 1080 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1800 0 0 {name=M30
W=0.42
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
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l127 lab=flag}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l128 lab=flag_b}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l130 lab=vss}
T {latch} 1080 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2000 0 0 {name=M31
W=1.68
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
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l131 lab=flag_b_s}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l132 lab=set}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l134 lab=vdd}
T {latch} 1080 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2200 0 0 {name=M32
W=1.68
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
C {devices/lab_pin.sym} 1060 2230 0 1 {name=l135 lab=flag_b}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l136 lab=flag}
C {devices/lab_pin.sym} 1060 2170 0 1 {name=l137 lab=flag_b_s}
C {devices/lab_pin.sym} 1060 2200 0 1 {name=l138 lab=vdd}
T {latch} 1080 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M33
W=0.42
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
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l139 lab=flag_b}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l140 lab=set}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l142 lab=vss}
T {latch} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=M34
W=0.42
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
C {devices/lab_pin.sym} 1380 170 0 1 {name=l143 lab=flag_b}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l144 lab=flag}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l146 lab=vss}
T {latch} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=M35
W=0.84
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
C {devices/lab_pin.sym} 1380 370 0 1 {name=l147 lab=phase_wide}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l148 lab=flag_b}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l150 lab=vss}
T {output drive} 1400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 600 0 0 {name=M36
W=1.68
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
C {devices/lab_pin.sym} 1380 630 0 1 {name=l151 lab=phase_wide}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l152 lab=flag_b}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l154 lab=vdd}
T {output drive} 1400 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 800 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 770 0 1 {name=l155 lab=phase_wide}
C {devices/lab_pin.sym} 1360 830 0 1 {name=l156 lab=vss}
T {wire load estimate} 1400 840 0 0 0.2 0.2 {}
