v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=p}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=modin}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=out}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=modout}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=6.0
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=qu1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {three-high pull-up in half a cycle, widened for -40 C at 1.71 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
W=6.0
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=qu2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 lab=s}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=qu1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {swallow term, each path alone, widened for -40 C at 1.71 V} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3
W=6.0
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=qu2}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 lab=p}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=qu1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {swallow term, each path alone, widened for -40 C at 1.71 V} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4
W=6.0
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=qu2}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 lab=modin}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=qu1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {swallow term, each path alone, widened for -40 C at 1.71 V} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5
W=6.0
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=qx}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=qu2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {three-high pull-up in half a cycle, widened for -40 C at 1.71 V} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6
W=1.5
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=qx}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l22 lab=q}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {toggle pull-down} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=qx}
C {devices/lab_pin.sym} -20 250 0 1 {name=l26 lab=s}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=qn1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
T {late input at the top of the stack} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M8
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
C {devices/lab_pin.sym} 320 220 0 1 {name=l29 lab=qn1}
C {devices/lab_pin.sym} 280 250 0 1 {name=l30 lab=p}
C {devices/lab_pin.sym} 320 280 0 1 {name=l31 lab=qn2}
C {devices/lab_pin.sym} 320 250 0 1 {name=l32 lab=vss}
T {swallow stack of three} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M9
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
C {devices/lab_pin.sym} 620 220 0 1 {name=l33 lab=qn2}
C {devices/lab_pin.sym} 580 250 0 1 {name=l34 lab=modin}
C {devices/lab_pin.sym} 620 280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
T {swallow stack of three} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M10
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
C {devices/lab_pin.sym} 920 280 0 1 {name=l37 lab=yq}
C {devices/lab_pin.sym} 880 250 0 1 {name=l38 lab=clk}
C {devices/lab_pin.sym} 920 220 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 920 250 0 1 {name=l40 lab=vdd}
T {q flop, starts the modulus loop: precharge} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l41 lab=yq}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l42 lab=qx}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l43 lab=mq}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l44 lab=vss}
T {q flop, starts the modulus loop: evaluate} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l45 lab=mq}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l46 lab=clk}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l48 lab=vss}
T {q flop, starts the modulus loop: evaluate} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 lab=q}
C {devices/lab_pin.sym} -20 500 0 1 {name=l50 lab=yq}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vdd}
T {q flop, starts the modulus loop: output pull-up} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=q}
C {devices/lab_pin.sym} 280 500 0 1 {name=l54 lab=clk}
C {devices/lab_pin.sym} 320 530 0 1 {name=l55 lab=kq}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vss}
T {q flop, starts the modulus loop: output pull-down} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 1 {name=l57 lab=kq}
C {devices/lab_pin.sym} 580 500 0 1 {name=l58 lab=yq}
C {devices/lab_pin.sym} 620 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l60 lab=vss}
T {q flop, starts the modulus loop: output pull-down} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M16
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
C {devices/lab_pin.sym} 920 470 0 1 {name=l61 lab=qb}
C {devices/lab_pin.sym} 880 500 0 1 {name=l62 lab=q}
C {devices/lab_pin.sym} 920 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l64 lab=vss}
T {q to s flop and output} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M17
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
C {devices/lab_pin.sym} 1220 530 0 1 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1180 500 0 1 {name=l66 lab=q}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 lab=vdd}
T {q to s flop and output} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M18
W=3.0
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
C {devices/lab_pin.sym} 1520 470 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l70 lab=qb}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 lab=vss}
T {drives the next cell's clock fast, modulus loop} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M19
W=6.0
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
C {devices/lab_pin.sym} 20 780 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} -20 750 0 1 {name=l74 lab=qb}
C {devices/lab_pin.sym} 20 720 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 lab=vdd}
T {drives the next cell's clock fast, modulus loop} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M20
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
C {devices/lab_pin.sym} 320 780 0 1 {name=l77 lab=su}
C {devices/lab_pin.sym} 280 750 0 1 {name=l78 lab=qb}
C {devices/lab_pin.sym} 320 720 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 320 750 0 1 {name=l80 lab=vdd}
T {s flop input, full cycle} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M21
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
C {devices/lab_pin.sym} 620 780 0 1 {name=l81 lab=sx}
C {devices/lab_pin.sym} 580 750 0 1 {name=l82 lab=clk}
C {devices/lab_pin.sym} 620 720 0 1 {name=l83 lab=su}
C {devices/lab_pin.sym} 620 750 0 1 {name=l84 lab=vdd}
T {s flop input, full cycle} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M22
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
C {devices/lab_pin.sym} 920 720 0 1 {name=l85 lab=sx}
C {devices/lab_pin.sym} 880 750 0 1 {name=l86 lab=qb}
C {devices/lab_pin.sym} 920 780 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 750 0 1 {name=l88 lab=vss}
T {s flop input} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M23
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
C {devices/lab_pin.sym} 1220 780 0 1 {name=l89 lab=ys}
C {devices/lab_pin.sym} 1180 750 0 1 {name=l90 lab=clk}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l92 lab=vdd}
T {s flop: precharge} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M24
W=1.5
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
C {devices/lab_pin.sym} 1520 720 0 1 {name=l93 lab=ys}
C {devices/lab_pin.sym} 1480 750 0 1 {name=l94 lab=sx}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l95 lab=ms}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l96 lab=vss}
T {s flop: evaluate} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M25
W=1.5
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=ms}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l98 lab=clk}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 lab=vss}
T {s flop: evaluate} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M26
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
C {devices/lab_pin.sym} 320 1030 0 1 {name=l101 lab=s}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l102 lab=ys}
C {devices/lab_pin.sym} 320 970 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l104 lab=vdd}
T {s flop: output pull-up} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M27
W=1.5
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
C {devices/lab_pin.sym} 620 970 0 1 {name=l105 lab=s}
C {devices/lab_pin.sym} 580 1000 0 1 {name=l106 lab=clk}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l107 lab=ks}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l108 lab=vss}
T {s flop: output pull-down} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M28
W=1.5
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
C {devices/lab_pin.sym} 920 970 0 1 {name=l109 lab=ks}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l110 lab=ys}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l112 lab=vss}
T {s flop: output pull-down} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M29
W=0.9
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
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l113 lab=eu}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l114 lab=s}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l116 lab=vdd}
T {end-of-cycle input} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M30
W=0.9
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
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l117 lab=eu}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l118 lab=modin}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l120 lab=vdd}
T {end-of-cycle input} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M31
W=0.9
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
C {devices/lab_pin.sym} 20 1280 0 1 {name=l121 lab=ex}
C {devices/lab_pin.sym} -20 1250 0 1 {name=l122 lab=clk}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l123 lab=eu}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l124 lab=vdd}
T {end-of-cycle input} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=M32
W=0.6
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
C {devices/lab_pin.sym} 320 1220 0 1 {name=l125 lab=ex}
C {devices/lab_pin.sym} 280 1250 0 1 {name=l126 lab=s}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l127 lab=en1}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l128 lab=vss}
T {end-of-cycle input} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=M33
W=0.6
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
C {devices/lab_pin.sym} 620 1220 0 1 {name=l129 lab=en1}
C {devices/lab_pin.sym} 580 1250 0 1 {name=l130 lab=modin}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l132 lab=vss}
T {end-of-cycle input} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1250 0 0 {name=M34
W=0.9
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
C {devices/lab_pin.sym} 920 1280 0 1 {name=l133 lab=yeb}
C {devices/lab_pin.sym} 880 1250 0 1 {name=l134 lab=clk}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l136 lab=vdd}
T {eb flop: precharge} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=M35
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l137 lab=yeb}
C {devices/lab_pin.sym} 1180 1250 0 1 {name=l138 lab=ex}
C {devices/lab_pin.sym} 1220 1280 0 1 {name=l139 lab=meb}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l140 lab=vss}
T {eb flop: evaluate} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M36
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1220 0 1 {name=l141 lab=meb}
C {devices/lab_pin.sym} 1480 1250 0 1 {name=l142 lab=clk}
C {devices/lab_pin.sym} 1520 1280 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l144 lab=vss}
T {eb flop: evaluate} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M37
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l145 lab=eb}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l146 lab=yeb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l148 lab=vdd}
T {eb flop: output pull-up} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M38
W=0.9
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
C {devices/lab_pin.sym} 320 1470 0 1 {name=l149 lab=eb}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l150 lab=clk}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l151 lab=keb}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l152 lab=vss}
T {eb flop: output pull-down} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M39
W=0.9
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
C {devices/lab_pin.sym} 620 1470 0 1 {name=l153 lab=keb}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l154 lab=yeb}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l156 lab=vss}
T {eb flop: output pull-down} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M40
W=0.9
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
C {devices/lab_pin.sym} 920 1470 0 1 {name=l157 lab=modout}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l158 lab=eb}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l160 lab=vss}
T {drives 12 fF of modin, modulus loop} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M41
W=1.8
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
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l161 lab=modout}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l162 lab=eb}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l164 lab=vdd}
T {drives 12 fF of modin, modulus loop} 1240 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1500 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l165 lab=q}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l166 lab=vss}
T {wire load estimate} 1540 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1750 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l167 lab=qb}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l168 lab=vss}
T {wire load estimate} 40 1790 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1750 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1720 0 1 {name=l169 lab=s}
C {devices/lab_pin.sym} 300 1780 0 1 {name=l170 lab=vss}
T {wire load estimate} 340 1790 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1750 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1720 0 1 {name=l171 lab=out}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l172 lab=vss}
T {wire load estimate} 640 1790 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1750 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1720 0 1 {name=l173 lab=modout}
C {devices/lab_pin.sym} 900 1780 0 1 {name=l174 lab=vss}
T {wire load estimate} 940 1790 0 0 0.2 0.2 {}
