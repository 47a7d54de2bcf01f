v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=up}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=vss}
T {Tri-state PFD} -200 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 lab=up_p1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
T {precharge, series pair} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 230 0 1 {name=l5 lab=up_pre}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 420 170 0 1 {name=l7 lab=up_p1}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 lab=vdd}
T {precharge, series pair} 440 240 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l9 lab=up_pre}
C {devices/lab_pin.sym} 380 400 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 420 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l12 lab=vss}
T {reset pull-down} 440 440 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 420 630 0 1 {name=l13 lab=up_qb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l14 lab=up_pre}
C {devices/lab_pin.sym} 420 570 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l16 lab=vdd}
T {reset sets qb high} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M5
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
C {devices/lab_pin.sym} 420 770 0 1 {name=l17 lab=up_qb}
C {devices/lab_pin.sym} 380 800 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 420 830 0 1 {name=l19 lab=up_n1}
C {devices/lab_pin.sym} 420 800 0 1 {name=l20 lab=vss}
T {edge pulls qb low} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M6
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
C {devices/lab_pin.sym} 420 970 0 1 {name=l21 lab=up_n1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l22 lab=up_pre}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l24 lab=vss}
T {edge pulls qb low} 440 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l25 lab=up_pre}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l26 lab=vss}
T {wire load estimate} 440 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l27 lab=up_qb}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l28 lab=vss}
T {wire load estimate} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M7
W=1.0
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
C {devices/lab_pin.sym} 420 1570 0 1 {name=l29 lab=up_q}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l30 lab=up_qb}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l32 lab=vss}
T {splits to both outputs} 440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M8
W=2.0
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
C {devices/lab_pin.sym} 420 1830 0 1 {name=l33 lab=up_q}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l34 lab=up_qb}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l36 lab=vdd}
T {splits to both outputs} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M9
W=1.0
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
C {devices/lab_pin.sym} 420 1970 0 1 {name=l37 lab=up_mid}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l38 lab=up_q}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l40 lab=vss}
T {true path} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=M10
W=2.0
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
C {devices/lab_pin.sym} 420 2230 0 1 {name=l41 lab=up_mid}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l42 lab=up_q}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l44 lab=vdd}
T {true path} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M11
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
C {devices/lab_pin.sym} 740 -30 0 1 {name=l45 lab=up_tg}
C {devices/lab_pin.sym} 700 0 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 740 30 0 1 {name=l47 lab=up_q}
C {devices/lab_pin.sym} 740 0 0 1 {name=l48 lab=vss}
T {pass gate matches an inverter} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M12
W=1.2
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
C {devices/lab_pin.sym} 740 230 0 1 {name=l49 lab=up_tg}
C {devices/lab_pin.sym} 700 200 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 740 170 0 1 {name=l51 lab=up_q}
C {devices/lab_pin.sym} 740 200 0 1 {name=l52 lab=vdd}
T {pass gate matches an inverter} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M13
W=2.0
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
C {devices/lab_pin.sym} 740 370 0 1 {name=l53 lab=up}
C {devices/lab_pin.sym} 700 400 0 0 {name=l54 lab=up_mid}
C {devices/lab_pin.sym} 740 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 740 400 0 1 {name=l56 lab=vss}
T {drives pump gating} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M14
W=4.0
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
C {devices/lab_pin.sym} 740 630 0 1 {name=l57 lab=up}
C {devices/lab_pin.sym} 700 600 0 0 {name=l58 lab=up_mid}
C {devices/lab_pin.sym} 740 570 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 740 600 0 1 {name=l60 lab=vdd}
T {drives pump gating} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M15
W=2.0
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
C {devices/lab_pin.sym} 740 770 0 1 {name=l61 lab=upb}
C {devices/lab_pin.sym} 700 800 0 0 {name=l62 lab=up_tg}
C {devices/lab_pin.sym} 740 830 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 740 800 0 1 {name=l64 lab=vss}
T {drives pump gating} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=M16
W=4.0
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
C {devices/lab_pin.sym} 740 1030 0 1 {name=l65 lab=upb}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l66 lab=up_tg}
C {devices/lab_pin.sym} 740 970 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l68 lab=vdd}
T {drives pump gating} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M17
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
C {devices/lab_pin.sym} 740 1170 0 1 {name=l69 lab=upb}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l70 lab=up}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l72 lab=vss}
T {weak, aligns the crossing} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=M18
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l73 lab=upb}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l74 lab=up}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l76 lab=vdd}
T {weak, aligns the crossing} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=M19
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
C {devices/lab_pin.sym} 740 1570 0 1 {name=l77 lab=up}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l78 lab=upb}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l80 lab=vss}
T {weak, aligns the crossing} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=M20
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l81 lab=up}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l82 lab=upb}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l84 lab=vdd}
T {weak, aligns the crossing} 760 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2000 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l85 lab=up}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l86 lab=vss}
T {wire load estimate} 760 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2200 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l87 lab=upb}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l88 lab=vss}
T {wire load estimate} 760 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M21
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
C {devices/lab_pin.sym} 1060 30 0 1 {name=l89 lab=dn_p1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l90 lab=fb}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l92 lab=vdd}
T {precharge, series pair} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M22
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
C {devices/lab_pin.sym} 1060 230 0 1 {name=l93 lab=dn_pre}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l94 lab=rst}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l95 lab=dn_p1}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l96 lab=vdd}
T {precharge, series pair} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M23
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
C {devices/lab_pin.sym} 1060 370 0 1 {name=l97 lab=dn_pre}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l98 lab=rst}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l100 lab=vss}
T {reset pull-down} 1080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M24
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
C {devices/lab_pin.sym} 1060 630 0 1 {name=l101 lab=dn_qb}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l102 lab=dn_pre}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l104 lab=vdd}
T {reset sets qb high} 1080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M25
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
C {devices/lab_pin.sym} 1060 770 0 1 {name=l105 lab=dn_qb}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l106 lab=fb}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l107 lab=dn_n1}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l108 lab=vss}
T {edge pulls qb low} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M26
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
C {devices/lab_pin.sym} 1060 970 0 1 {name=l109 lab=dn_n1}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l110 lab=dn_pre}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l112 lab=vss}
T {edge pulls qb low} 1080 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1200 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l113 lab=dn_pre}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l114 lab=vss}
T {wire load estimate} 1080 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1400 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 1370 0 1 {name=l115 lab=dn_qb}
C {devices/lab_pin.sym} 1040 1430 0 1 {name=l116 lab=vss}
T {wire load estimate} 1080 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M27
W=1.0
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
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l117 lab=dn_q}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l118 lab=dn_qb}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l120 lab=vss}
T {splits to both outputs} 1080 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=M28
W=2.0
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
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l121 lab=dn_q}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l122 lab=dn_qb}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l124 lab=vdd}
T {splits to both outputs} 1080 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2000 0 0 {name=M29
W=1.0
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
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l125 lab=dn_mid}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l126 lab=dn_q}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l128 lab=vss}
T {true path} 1080 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2200 0 0 {name=M30
W=2.0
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
C {devices/lab_pin.sym} 1060 2230 0 1 {name=l129 lab=dn_mid}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l130 lab=dn_q}
C {devices/lab_pin.sym} 1060 2170 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1060 2200 0 1 {name=l132 lab=vdd}
T {true path} 1080 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M31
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
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l133 lab=dn_tg}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l135 lab=dn_q}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l136 lab=vss}
T {pass gate matches an inverter} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=M32
W=1.2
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
C {devices/lab_pin.sym} 1380 230 0 1 {name=l137 lab=dn_tg}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l139 lab=dn_q}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l140 lab=vdd}
T {pass gate matches an inverter} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=M33
W=2.0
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
C {devices/lab_pin.sym} 1380 370 0 1 {name=l141 lab=dn}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l142 lab=dn_mid}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l144 lab=vss}
T {drives pump gating} 1400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 600 0 0 {name=M34
W=4.0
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
C {devices/lab_pin.sym} 1380 630 0 1 {name=l145 lab=dn}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l146 lab=dn_mid}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l148 lab=vdd}
T {drives pump gating} 1400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 800 0 0 {name=M35
W=2.0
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
C {devices/lab_pin.sym} 1380 770 0 1 {name=l149 lab=dnb}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l150 lab=dn_tg}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l152 lab=vss}
T {drives pump gating} 1400 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1000 0 0 {name=M36
W=4.0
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
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l153 lab=dnb}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l154 lab=dn_tg}
C {devices/lab_pin.sym} 1380 970 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 1 {name=l156 lab=vdd}
T {drives pump gating} 1400 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1200 0 0 {name=M37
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
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l157 lab=dnb}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l158 lab=dn}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l160 lab=vss}
T {weak, aligns the crossing} 1400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1400 0 0 {name=M38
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1430 0 1 {name=l161 lab=dnb}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l162 lab=dn}
C {devices/lab_pin.sym} 1380 1370 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1380 1400 0 1 {name=l164 lab=vdd}
T {weak, aligns the crossing} 1400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1600 0 0 {name=M39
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
C {devices/lab_pin.sym} 1380 1570 0 1 {name=l165 lab=dn}
C {devices/lab_pin.sym} 1340 1600 0 0 {name=l166 lab=dnb}
C {devices/lab_pin.sym} 1380 1630 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1380 1600 0 1 {name=l168 lab=vss}
T {weak, aligns the crossing} 1400 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1800 0 0 {name=M40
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l169 lab=dn}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l170 lab=dnb}
C {devices/lab_pin.sym} 1380 1770 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1380 1800 0 1 {name=l172 lab=vdd}
T {weak, aligns the crossing} 1400 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 2000 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 1970 0 1 {name=l173 lab=dn}
C {devices/lab_pin.sym} 1360 2030 0 1 {name=l174 lab=vss}
T {wire load estimate} 1400 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 2200 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 2170 0 1 {name=l175 lab=dnb}
C {devices/lab_pin.sym} 1360 2230 0 1 {name=l176 lab=vss}
T {wire load estimate} 1400 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M41
W=2.5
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
C {devices/lab_pin.sym} 1700 30 0 1 {name=l177 lab=rst_s}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l178 lab=up_qb}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l180 lab=vdd}
T {AND of both flops, sets the reset delay} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=M42
W=2.5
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
C {devices/lab_pin.sym} 1700 230 0 1 {name=l181 lab=rst}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l182 lab=dn_qb}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l183 lab=rst_s}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l184 lab=vdd}
T {AND of both flops, sets the reset delay} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M43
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
C {devices/lab_pin.sym} 1700 370 0 1 {name=l185 lab=rst}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l186 lab=up_qb}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l188 lab=vss}
T {AND of both flops, sets the reset delay} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=M44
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
C {devices/lab_pin.sym} 1700 570 0 1 {name=l189 lab=rst}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l190 lab=dn_qb}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l192 lab=vss}
T {AND of both flops, sets the reset delay} 1720 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 800 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l193 lab=rst}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l194 lab=vss}
T {wire load estimate} 1720 840 0 0 0.2 0.2 {}
