v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VDDV}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=VBN}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=T0}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=T1}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=T2}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=T3}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=CAL}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=MASK}
C {opin.sym} -300 -100 0 0 {name=p11 lab=FIRE}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MS
W=1.6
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
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=VDDV}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
T {series device: rail tau 0.25 ns, so 200 MHz ripple leaves 15 mV across it} 160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=MLS
W=0.42
L=0.35
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=vl}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=vl}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
T {level shift: the load sits one lvt Vsg below VDD, so MC is a 1:24 mirror of it} 160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CV model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 100 130 0 1 {name=l10 lab=vl}
T {holds vl through a strike} 160 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MNR
W=0.5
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
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 80 300 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} 120 330 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l14 lab=VSS}
T {one unit, 100 nA into the trim diode} 160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MPD
W=0.42
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 470 0 1 {name=l15 lab=vl}
C {lab_pin.sym} 80 500 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 120 530 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 120 500 0 1 {name=l18 lab=VDD}
T {trim diode base, 4 units} 160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MDS0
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
C {lab_pin.sym} 120 670 0 1 {name=l19 lab=vl}
C {lab_pin.sym} 80 700 0 0 {name=l20 lab=T0}
C {lab_pin.sym} 120 730 0 1 {name=l21 lab=y0}
C {lab_pin.sym} 120 700 0 1 {name=l22 lab=VDD}
T {bit 0 switch} 160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MDU0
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
C {lab_pin.sym} 120 870 0 1 {name=l23 lab=y0}
C {lab_pin.sym} 80 900 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 120 930 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 120 900 0 1 {name=l26 lab=VDD}
T {a set bit removes its diode units and raises the load current} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MDS1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1070 0 1 {name=l27 lab=vl}
C {lab_pin.sym} 80 1100 0 0 {name=l28 lab=T1}
C {lab_pin.sym} 120 1130 0 1 {name=l29 lab=y1}
C {lab_pin.sym} 120 1100 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=MDU1
W=0.42
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -330 0 1 {name=l31 lab=y1}
C {lab_pin.sym} 500 -300 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 540 -270 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 540 -300 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=MDS2
W=0.42
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -130 0 1 {name=l35 lab=vl}
C {lab_pin.sym} 500 -100 0 0 {name=l36 lab=T2}
C {lab_pin.sym} 540 -70 0 1 {name=l37 lab=y2}
C {lab_pin.sym} 540 -100 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MDU2
W=0.42
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 70 0 1 {name=l39 lab=y2}
C {lab_pin.sym} 500 100 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 540 130 0 1 {name=l41 lab=pb}
C {lab_pin.sym} 540 100 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MDS3
W=0.42
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 270 0 1 {name=l43 lab=vl}
C {lab_pin.sym} 500 300 0 0 {name=l44 lab=T3}
C {lab_pin.sym} 540 330 0 1 {name=l45 lab=y3}
C {lab_pin.sym} 540 300 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MDU3
W=0.42
L=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 470 0 1 {name=l47 lab=y3}
C {lab_pin.sym} 500 500 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 540 530 0 1 {name=l49 lab=pb}
C {lab_pin.sym} 540 500 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 700 0 0 {name=CG model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l51 lab=vl}
C {lab_pin.sym} 520 730 0 1 {name=l52 lab=pb}
T {keeps pb on vl against the det swing} 580 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=IMP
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
C {lab_pin.sym} 540 870 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 500 900 0 0 {name=l54 lab=MASK}
C {lab_pin.sym} 540 930 0 1 {name=l55 lab=maskb}
C {lab_pin.sym} 540 900 0 1 {name=l56 lab=VDD}
T {mask inverter} 580 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=IMN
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
C {lab_pin.sym} 540 1070 0 1 {name=l57 lab=maskb}
C {lab_pin.sym} 500 1100 0 0 {name=l58 lab=MASK}
C {lab_pin.sym} 540 1130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 540 1100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=MSW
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
C {lab_pin.sym} 960 -330 0 1 {name=l61 lab=VDDV}
C {lab_pin.sym} 920 -300 0 0 {name=l62 lab=MASK}
C {lab_pin.sym} 960 -270 0 1 {name=l63 lab=top}
C {lab_pin.sym} 960 -300 0 1 {name=l64 lab=VDD}
T {coupling switch: wide so that its RC with the coupling cap stays near 10 ps} 1000 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -100 0 0 {name=MSH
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
C {lab_pin.sym} 960 -130 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 920 -100 0 0 {name=l66 lab=maskb}
C {lab_pin.sym} 960 -70 0 1 {name=l67 lab=top}
C {lab_pin.sym} 960 -100 0 1 {name=l68 lab=VDD}
T {MASK parks the coupling cap on VDD, so a write leaves s untouched} 1000 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 100 0 0 {name=CC model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l69 lab=top}
C {lab_pin.sym} 940 130 0 1 {name=l70 lab=s}
T {128 fF, large against s so that s follows 85% of the drop} 1000 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=MD
W=4
L=0.3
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
C {lab_pin.sym} 960 270 0 1 {name=l71 lab=det}
C {lab_pin.sym} 920 300 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 960 330 0 1 {name=l73 lab=s}
C {lab_pin.sym} 960 300 0 1 {name=l74 lab=VSS}
T {source-driven detector, gate on VDD so s tracks the supply} 1000 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 500 0 0 {name=MT
W=0.5
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 470 0 1 {name=l75 lab=s}
C {lab_pin.sym} 920 500 0 0 {name=l76 lab=VBN}
C {lab_pin.sym} 960 530 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 960 500 0 1 {name=l78 lab=VSS}
T {tail, 4 units = 400 nA} 1000 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=MG
W=0.5
L=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 670 0 1 {name=l79 lab=s}
C {lab_pin.sym} 920 700 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 960 730 0 1 {name=l81 lab=gx}
C {lab_pin.sym} 960 700 0 1 {name=l82 lab=VSS}
T {guard, 8 units: 3 times the detector current is 30 mV more sensitive} 1000 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 900 0 0 {name=MGS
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
C {lab_pin.sym} 960 870 0 1 {name=l83 lab=gx}
C {lab_pin.sym} 920 900 0 0 {name=l84 lab=CAL}
C {lab_pin.sym} 960 930 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 960 900 0 1 {name=l86 lab=VSS}
T {guard switch} 1000 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1100 0 0 {name=ML
W=0.42
L=0.35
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
C {lab_pin.sym} 960 1070 0 1 {name=l87 lab=vl}
C {lab_pin.sym} 920 1100 0 0 {name=l88 lab=pb}
C {lab_pin.sym} 960 1130 0 1 {name=l89 lab=det}
C {lab_pin.sym} 960 1100 0 1 {name=l90 lab=VDD}
T {load, small so det stays near 3 fF} 1000 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -300 0 0 {name=MC
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 -330 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1340 -300 0 0 {name=l92 lab=det}
C {lab_pin.sym} 1380 -270 0 1 {name=l93 lab=o}
C {lab_pin.sym} 1380 -300 0 1 {name=l94 lab=VDD}
T {comparator: 50 nA at rest, trips a few tens of mV below vl} 1420 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -100 0 0 {name=MK
W=0.5
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 -130 0 1 {name=l95 lab=o}
C {lab_pin.sym} 1340 -100 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 1380 -70 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1380 -100 0 1 {name=l98 lab=VSS}
T {comparator sink, 3 units} 1420 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 100 0 0 {name=IB1P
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
C {lab_pin.sym} 1380 70 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1340 100 0 0 {name=l100 lab=o}
C {lab_pin.sym} 1380 130 0 1 {name=l101 lab=ob}
C {lab_pin.sym} 1380 100 0 1 {name=l102 lab=VDD}
T {skewed inverter and buffer} 1420 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=IB1N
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
C {lab_pin.sym} 1380 270 0 1 {name=l103 lab=ob}
C {lab_pin.sym} 1340 300 0 0 {name=l104 lab=o}
C {lab_pin.sym} 1380 330 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1380 300 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 500 0 0 {name=IB2P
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
C {lab_pin.sym} 1380 470 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1340 500 0 0 {name=l108 lab=ob}
C {lab_pin.sym} 1380 530 0 1 {name=l109 lab=FIRE}
C {lab_pin.sym} 1380 500 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=IB2N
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
C {lab_pin.sym} 1380 670 0 1 {name=l111 lab=FIRE}
C {lab_pin.sym} 1340 700 0 0 {name=l112 lab=ob}
C {lab_pin.sym} 1380 730 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1380 700 0 1 {name=l114 lab=VSS}
T {VDD rail sensor: series PMOS, source-coupled detector, trimmed load} -300 -560 0 0 0.3 0.3 {}
T {VBN sets 100 nA in one nfet unit W=0.5 L=1; the tail is 4 units} -300 -520 0 0 0.25 0.25 {}
