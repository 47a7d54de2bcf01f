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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=gp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=ip}
T {100 fF coupling, about 20 fF on the tank} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=ip}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=o1p}
C {devices/lab_pin.sym} 280 0 0 1 {name=l5 lab=vss}
T {46 k self-bias, corner well below 2.8 GHz} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1
W=3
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 lab=o1p}
C {devices/lab_pin.sym} 580 0 0 1 {name=l7 lab=ip}
C {devices/lab_pin.sym} 620 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l9 lab=vss}
T {input stage biased at its own trip point} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M2
W=6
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l10 lab=o1p}
C {devices/lab_pin.sym} 880 0 0 1 {name=l11 lab=ip}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l13 lab=vdd}
T {input stage biased at its own trip point} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=o2p}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l15 lab=o1p}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l17 lab=vss}
T {second gain stage, fan-out of 1.3} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4
W=8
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l18 lab=o2p}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l19 lab=o1p}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l21 lab=vdd}
T {second gain stage, fan-out of 1.3} 1540 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 250 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 220 0 1 {name=l22 lab=ip}
C {devices/lab_pin.sym} 0 280 0 1 {name=l23 lab=vss}
T {wire load estimate} 40 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 250 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 220 0 1 {name=l24 lab=o1p}
C {devices/lab_pin.sym} 300 280 0 1 {name=l25 lab=vss}
T {wire load estimate} 340 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 250 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 220 0 1 {name=l26 lab=o2p}
C {devices/lab_pin.sym} 600 280 0 1 {name=l27 lab=vss}
T {wire load estimate} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 1 {name=l28 lab=gn}
C {devices/lab_pin.sym} 900 280 0 1 {name=l29 lab=in}
T {100 fF coupling, about 20 fF on the tank} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=R2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l30 lab=in}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l31 lab=o1n}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l32 lab=vss}
T {46 k self-bias, corner well below 2.8 GHz} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M5
W=3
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
C {devices/lab_pin.sym} 1520 220 0 1 {name=l33 lab=o1n}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l34 lab=in}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l36 lab=vss}
T {input stage biased at its own trip point} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M6
W=6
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
C {devices/lab_pin.sym} 20 530 0 1 {name=l37 lab=o1n}
C {devices/lab_pin.sym} -20 500 0 1 {name=l38 lab=in}
C {devices/lab_pin.sym} 20 470 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l40 lab=vdd}
T {input stage biased at its own trip point} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M7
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l41 lab=o2n}
C {devices/lab_pin.sym} 280 500 0 1 {name=l42 lab=o1n}
C {devices/lab_pin.sym} 320 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l44 lab=vss}
T {second gain stage, fan-out of 1.3} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M8
W=8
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
C {devices/lab_pin.sym} 620 530 0 1 {name=l45 lab=o2n}
C {devices/lab_pin.sym} 580 500 0 1 {name=l46 lab=o1n}
C {devices/lab_pin.sym} 620 470 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 620 500 0 1 {name=l48 lab=vdd}
T {second gain stage, fan-out of 1.3} 640 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 500 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 470 0 1 {name=l49 lab=in}
C {devices/lab_pin.sym} 900 530 0 1 {name=l50 lab=vss}
T {wire load estimate} 940 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l51 lab=o1n}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l52 lab=vss}
T {wire load estimate} 1240 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 500 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l53 lab=o2n}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l54 lab=vss}
T {wire load estimate} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M9
W=20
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
C {devices/lab_pin.sym} 20 720 0 1 {name=l55 lab=clk}
C {devices/lab_pin.sym} -20 750 0 1 {name=l56 lab=o2p}
C {devices/lab_pin.sym} 20 780 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l58 lab=vss}
T {drives clkbuf_16 plus 100 fF} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M10
W=25
L=0.15
nf=4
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
C {devices/lab_pin.sym} 320 780 0 1 {name=l59 lab=clk}
C {devices/lab_pin.sym} 280 750 0 1 {name=l60 lab=o2p}
C {devices/lab_pin.sym} 320 720 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 320 750 0 1 {name=l62 lab=vdd}
T {p to n of 1.25 centres the clk duty} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M11
W=6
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
C {devices/lab_pin.sym} 620 720 0 1 {name=l63 lab=clkd}
C {devices/lab_pin.sym} 580 750 0 1 {name=l64 lab=o2n}
C {devices/lab_pin.sym} 620 780 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 750 0 1 {name=l66 lab=vss}
T {sharp edges into the first cell clock} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=M12
W=12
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
C {devices/lab_pin.sym} 920 780 0 1 {name=l67 lab=clkd}
C {devices/lab_pin.sym} 880 750 0 1 {name=l68 lab=o2n}
C {devices/lab_pin.sym} 920 720 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 920 750 0 1 {name=l70 lab=vdd}
T {sharp edges into the first cell clock} 940 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 750 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l71 lab=clkd}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l72 lab=vss}
T {wire load estimate} 1240 790 0 0 0.2 0.2 {}
