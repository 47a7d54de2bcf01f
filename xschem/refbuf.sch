v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} -160 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} -160 50 0 0 {name=p1 lab=in}
C {devices/opin.sym} 800 50 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -160 220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -160 240 0 0 {name=p4 lab=vss}
N -160 50 -20 50 {lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=2.4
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
T {2.4 um as the 2/3 cell's qb inverter, so inb drives the output stage as qb does} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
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
T {1.2 um, half the pfet as in the 2/3 cell} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
N -20 0 -20 100 {lab=in}
N 20 30 20 70 {lab=inb}
N 20 50 480 50 {lab=inb}
C {devices/capa.sym} 200 120 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
N 200 50 200 90 {lab=inb}
C {devices/lab_pin.sym} 200 150 0 1 {name=l5 lab=vss}
T {wire load estimate, as on the 2/3 cell's qb} 220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3
W=3.6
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
T {3.6 um as the 2/3 cell's output inverter: refb rises in 98 ps like fb (tt) into the same load} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
T {1.8 um, half the pfet as in the 2/3 cell} 540 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 130 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l9 lab=vss}
N 480 0 480 100 {lab=inb}
N 520 30 520 70 {lab=out}
N 520 50 800 50 {lab=out}
C {devices/capa.sym} 700 120 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
N 700 50 700 90 {lab=out}
C {devices/lab_pin.sym} 700 150 0 1 {name=l10 lab=vss}
T {wire load estimate, as on the 2/3 cell's out} 720 160 0 0 0.2 0.2 {}
