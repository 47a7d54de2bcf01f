v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=u}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {toggle input} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 lab=clk}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=u}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {toggle input} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 lab=q}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {toggle input} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4
W=0.75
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=yq}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 lab=clk}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {toggle flop: precharge} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=yq}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 lab=x}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=mq}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {toggle flop: evaluate} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=mq}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {toggle flop: evaluate} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 280 0 1 {name=l25 lab=q}
C {devices/lab_pin.sym} -20 250 0 1 {name=l26 lab=yq}
C {devices/lab_pin.sym} 20 220 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vdd}
T {toggle flop: output pull-up} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M8
W=0.75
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
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=q}
C {devices/lab_pin.sym} 280 250 0 1 {name=l30 lab=clk}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 lab=kq}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vss}
T {toggle flop: output pull-down} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M9
W=0.75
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
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=kq}
C {devices/lab_pin.sym} 580 250 0 1 {name=l34 lab=yq}
C {devices/lab_pin.sym} 620 280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
T {toggle flop: output pull-down} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M10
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
C {devices/lab_pin.sym} 920 220 0 1 {name=l37 lab=qb}
C {devices/lab_pin.sym} 880 250 0 1 {name=l38 lab=q}
C {devices/lab_pin.sym} 920 280 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vss}
T {keeps the output load off q} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M11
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
C {devices/lab_pin.sym} 1220 280 0 1 {name=l41 lab=qb}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l42 lab=q}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 lab=vdd}
T {keeps the output load off q} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M12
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
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l46 lab=qb}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=vss}
T {drives the logic clock tree input} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} -20 500 0 1 {name=l50 lab=qb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vdd}
T {drives the logic clock tree input} 40 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 500 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 470 0 1 {name=l53 lab=q}
C {devices/lab_pin.sym} 300 530 0 1 {name=l54 lab=vss}
T {wire load estimate} 340 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 500 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 470 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 600 530 0 1 {name=l56 lab=vss}
T {wire load estimate} 640 540 0 0 0.2 0.2 {}
