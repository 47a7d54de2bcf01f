v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vcp}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=park}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
T {Loop filter} -200 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1
W=1
L=18.09
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 400 30 0 1 {name=l2 lab=vc1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=vss}
T {R1, 6.26 kohm, zero at 0.34 MHz with C1} 440 40 0 0 0.2 0.2 {}
T {C1: 74.3 pF as 21 m3_1 units with 21 m3_2 units stacked on them. m4 is the shared middle plate on vc1} 400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=l4 lab=vc1}
C {devices/lab_pin.sym} 400 430 0 1 {name=l5 lab=vss}
T {C1 unit, 1.77 pF} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l6 lab=vc1}
C {devices/lab_pin.sym} 400 630 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C3 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 1 {name=l8 lab=vc1}
C {devices/lab_pin.sym} 400 830 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C4 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=l10 lab=vc1}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C5 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l12 lab=vc1}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C6 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l14 lab=vc1}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=C7 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l16 lab=vc1}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=C8 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1770 0 1 {name=l18 lab=vc1}
C {devices/lab_pin.sym} 400 1830 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2000 0 0 {name=C9 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l20 lab=vc1}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2200 0 0 {name=C10 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2170 0 1 {name=l22 lab=vc1}
C {devices/lab_pin.sym} 400 2230 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C11 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l24 lab=vc1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C12 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l26 lab=vc1}
C {devices/lab_pin.sym} 720 230 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C13 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l28 lab=vc1}
C {devices/lab_pin.sym} 720 430 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 600 0 0 {name=C14 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 720 630 0 1 {name=l31 lab=vc1}
T {C1 stacked unit, 1.77 pF} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 800 0 0 {name=C15 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 720 830 0 1 {name=l33 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 1000 0 0 {name=C16 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l35 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 1200 0 0 {name=C17 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l37 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 1400 0 0 {name=C18 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l39 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 1600 0 0 {name=C19 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l41 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 1800 0 0 {name=C20 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l43 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 2000 0 0 {name=C21 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l45 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 720 2200 0 0 {name=C22 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l47 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1040 0 0 0 {name=C23 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l49 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1040 200 0 0 {name=C24 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l51 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1040 400 0 0 {name=C25 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l53 lab=vc1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=C26 model=cap_mim_m3_1 W=10.44 L=10.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l54 lab=vcp}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l55 lab=vss}
T {C2, 0.25 pF (C1/300), the control input's 1.2 pF takes the high-frequency shunt} 1080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 800 0 0 {name=R2
W=1
L=2.03
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l56 lab=vcp}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l57 lab=vctrl}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l58 lab=vss}
T {R3, 1.03 kohm, small so its pole stays above the control input's} 1080 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=C27 model=cap_mim_m3_1 W=10.49 L=10.49 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l59 lab=vctrl}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l60 lab=vss}
T {C3, 0.25 pF} 1080 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1200 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l61 lab=vcp}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l62 lab=vss}
T {wire load estimate} 1080 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1400 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 1370 0 1 {name=l63 lab=vctrl}
C {devices/lab_pin.sym} 1040 1430 0 1 {name=l64 lab=vss}
T {wire load estimate} 1080 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M1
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
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l65 lab=park_b}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l66 lab=park}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l68 lab=vss}
T {park, static} 1080 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=M2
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
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l69 lab=park_b}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l70 lab=park}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l72 lab=vdd}
T {park, static} 1080 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2000 0 0 {name=M3
W=40
L=0.3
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
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l73 lab=vc1_hi}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l74 lab=park_b}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l76 lab=vdd}
T {head switch, long L for leakage} 1080 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2200 0 0 {name=R3
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2170 0 1 {name=l77 lab=vc1_hi}
C {devices/lab_pin.sym} 1040 2230 0 1 {name=l78 lab=vc1}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l79 lab=vss}
T {2.5 kohm, settles C1 in 0.40 us} 1080 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 0 0 0 {name=R4
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l80 lab=vc1}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l81 lab=vc1_lo}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l82 lab=vss}
T {2.5 kohm, settles C1 in 0.40 us} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=M4
W=10
L=0.3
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
C {devices/lab_pin.sym} 1380 170 0 1 {name=l83 lab=vc1_lo}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l84 lab=park}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l86 lab=vss}
T {foot switch, long L for leakage} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 400 0 0 {name=M5
W=10
L=0.3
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
C {devices/lab_pin.sym} 1380 430 0 1 {name=l87 lab=vcp_hi}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l88 lab=park_b}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l90 lab=vdd}
T {head switch, long L for leakage} 1400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 600 0 0 {name=R5
W=1
L=29.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 570 0 1 {name=l91 lab=vcp_hi}
C {devices/lab_pin.sym} 1360 630 0 1 {name=l92 lab=vcp}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l93 lab=vss}
T {10 kohm} 1400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 800 0 0 {name=R6
W=1
L=29.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 770 0 1 {name=l94 lab=vcp}
C {devices/lab_pin.sym} 1360 830 0 1 {name=l95 lab=vcp_lo}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l96 lab=vss}
T {10 kohm} 1400 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1000 0 0 {name=M6
W=2.5
L=0.3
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
C {devices/lab_pin.sym} 1380 970 0 1 {name=l97 lab=vcp_lo}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l98 lab=park}
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1380 1000 0 1 {name=l100 lab=vss}
T {foot switch, long L for leakage} 1400 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1200 0 0 {name=M7
W=10
L=0.3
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
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l101 lab=vctrl_hi}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l102 lab=park_b}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l104 lab=vdd}
T {head switch, long L for leakage} 1400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1400 0 0 {name=R7
W=1
L=29.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 1370 0 1 {name=l105 lab=vctrl_hi}
C {devices/lab_pin.sym} 1360 1430 0 1 {name=l106 lab=vctrl}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l107 lab=vss}
T {10 kohm} 1400 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1600 0 0 {name=R8
W=1
L=29.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 1570 0 1 {name=l108 lab=vctrl}
C {devices/lab_pin.sym} 1360 1630 0 1 {name=l109 lab=vctrl_lo}
C {devices/lab_pin.sym} 1340 1600 0 0 {name=l110 lab=vss}
T {10 kohm} 1400 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1800 0 0 {name=M8
W=2.5
L=0.3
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
C {devices/lab_pin.sym} 1380 1770 0 1 {name=l111 lab=vctrl_lo}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l112 lab=park}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1380 1800 0 1 {name=l114 lab=vss}
T {foot switch, long L for leakage} 1400 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 0 0 0 {name=C28 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l601 lab=vc1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l602 lab=vss}
T {C1 unit, 1.77 pF} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 200 0 0 {name=C29 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l603 lab=vc1}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l604 lab=vss}
T {C1 unit, 1.77 pF} 1760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 400 0 0 {name=C30 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l605 lab=vc1}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l606 lab=vss}
T {C1 unit, 1.77 pF} 1760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 600 0 0 {name=C31 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l607 lab=vss}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l608 lab=vc1}
T {C1 stacked unit, 1.77 pF} 1760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 800 0 0 {name=C32 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l609 lab=vss}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l610 lab=vc1}
T {C1 stacked unit, 1.77 pF} 1760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 1000 0 0 {name=C33 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l611 lab=vss}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l612 lab=vc1}
T {C1 stacked unit, 1.77 pF} 1760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1200 0 0 {name=C34 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l700 lab=vc1}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l701 lab=vss}
T {C1 unit, 1.77 pF} 1760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1400 0 0 {name=C35 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l702 lab=vc1}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l703 lab=vss}
T {C1 unit, 1.77 pF} 1760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1600 0 0 {name=C36 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l704 lab=vc1}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l705 lab=vss}
T {C1 unit, 1.77 pF} 1760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 1800 0 0 {name=C37 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l706 lab=vss}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l707 lab=vc1}
T {C1 stacked unit, 1.77 pF} 1760 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 2000 0 0 {name=C38 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l708 lab=vss}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=l709 lab=vc1}
T {C1 stacked unit, 1.77 pF} 1760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 2200 0 0 {name=C39 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2170 0 1 {name=l710 lab=vss}
C {devices/lab_pin.sym} 1720 2230 0 1 {name=l711 lab=vc1}
T {C1 stacked unit, 1.77 pF} 1760 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2040 0 0 0 {name=C40 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l712 lab=vss}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l713 lab=vc1}
T {C1 stacked unit, 1.77 pF} 2080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 200 0 0 {name=C41 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l720 lab=vc1}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l721 lab=vss}
T {C1 unit, 1.77 pF} 2080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 400 0 0 {name=C42 model=cap_mim_m3_1 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l722 lab=vc1}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l723 lab=vss}
T {C1 unit, 1.77 pF} 2080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2040 600 0 0 {name=C43 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l724 lab=vss}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l725 lab=vc1}
T {C1 stacked unit, 1.77 pF} 2080 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2040 800 0 0 {name=C44 model=cap_mim_m3_2 W=29.65 L=29.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l726 lab=vss}
C {devices/lab_pin.sym} 2040 830 0 1 {name=l727 lab=vc1}
T {C1 stacked unit, 1.77 pF} 2080 840 0 0 0.2 0.2 {}
