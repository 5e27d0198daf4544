v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD rail sensor: slow series PMOS, replica rail, source-driven detector with trimmed tail} -300 -520 0 0 0.3 0.3 {}
T {VBN sets 50 nA in one nfet unit W=0.5 L=1; tail units W=0.5 L=2 carry about 34 nA} -300 -485 0 0 0.25 0.25 {}
T {code 15: 8 tail units against a 700 nA load, threshold about 65 mV within 3 ns} -300 -460 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VDDV}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=VBN}
C {ipin.sym} -300 -70 0 0 {name=p12 lab=WEC}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=T0}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=T1}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=T2}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=T3}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=CAL}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=MASK}
C {opin.sym} -300 -100 0 0 {name=p11 lab=FIRE}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MS
W=0.42
L=1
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
T {series device: about 30 kohm on the 100 fF rail, so an upset's drop lasts a few ns} 140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=VDDV}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MB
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
T {write bypass: holds VDDV at VDD while MASK is high} 140 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=wecb}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VDDV}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MR
W=0.42
L=1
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
T {replica of MS} 140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l11 lab=vrep}
C {lab_pin.sym} 120 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CR model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
T {80 fF: with CA and the bias of a, the replica carries the rail's time constant} 140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 270 0 1 {name=l13 lab=vrep}
C {lab_pin.sym} 100 330 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {200 fF: s follows 90% of a fast drop of VDDV} 140 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 470 0 1 {name=l15 lab=VDDV}
C {lab_pin.sym} 100 530 0 1 {name=l16 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=CA
W=3.4
L=3.4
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
T {100 fF accumulation capacitor, well on a: a follows the replica, so ripple moves a and s alike} 140 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 670 0 1 {name=l17 lab=a}
C {lab_pin.sym} 80 700 0 0 {name=l18 lab=vrep}
C {lab_pin.sym} 120 730 0 1 {name=l19 lab=a}
C {lab_pin.sym} 120 700 0 1 {name=l20 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MPA
W=0.42
L=1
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
T {gate bias of MD, hung from the replica rail} 140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 870 0 1 {name=l21 lab=vrep}
C {lab_pin.sym} 80 900 0 0 {name=l22 lab=a}
C {lab_pin.sym} 120 930 0 1 {name=l23 lab=a}
C {lab_pin.sym} 120 900 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MNA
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
T {one unit} 140 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1070 0 1 {name=l25 lab=a}
C {lab_pin.sym} 80 1100 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 120 1130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 1100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -300 0 0 {name=MD
W=4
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
T {source-driven detector: wide, so it stays near weak inversion up to a few uA} 600 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -330 0 1 {name=l29 lab=md}
C {lab_pin.sym} 540 -300 0 0 {name=l30 lab=a}
C {lab_pin.sym} 580 -270 0 1 {name=l31 lab=s}
C {lab_pin.sym} 580 -300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=MK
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {cascode: keeps the drain capacitance of MD off det} 600 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -130 0 1 {name=l33 lab=det}
C {lab_pin.sym} 540 -100 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 580 -70 0 1 {name=l35 lab=md}
C {lab_pin.sym} 580 -100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MC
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
T {clamp, a quarter of MD: feeds the tail when the load starves MD, so s never collapses} 600 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 70 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 540 100 0 0 {name=l38 lab=a}
C {lab_pin.sym} 580 130 0 1 {name=l39 lab=s}
C {lab_pin.sym} 580 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MT
W=0.5
L=2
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
T {tail base: 8 units} 600 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 270 0 1 {name=l41 lab=s}
C {lab_pin.sym} 540 300 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 580 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 580 300 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 500 0 0 {name=MIT0P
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
T {bit inverter} 600 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 470 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 540 500 0 0 {name=l46 lab=T0}
C {lab_pin.sym} 580 530 0 1 {name=l47 lab=tb0}
C {lab_pin.sym} 580 500 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 700 0 0 {name=MIT0N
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
C {lab_pin.sym} 580 670 0 1 {name=l49 lab=tb0}
C {lab_pin.sym} 540 700 0 0 {name=l50 lab=T0}
C {lab_pin.sym} 580 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 580 700 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MW0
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
T {a set bit opens its switch and removes its units} 600 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 870 0 1 {name=l53 lab=s}
C {lab_pin.sym} 540 900 0 0 {name=l54 lab=tb0}
C {lab_pin.sym} 580 930 0 1 {name=l55 lab=u0}
C {lab_pin.sym} 580 900 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1100 0 0 {name=MT0
W=0.5
L=2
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
T {1 tail units} 600 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1070 0 1 {name=l57 lab=u0}
C {lab_pin.sym} 540 1100 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 580 1130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 580 1100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -300 0 0 {name=MIT1P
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
C {lab_pin.sym} 1040 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1000 -300 0 0 {name=l62 lab=T1}
C {lab_pin.sym} 1040 -270 0 1 {name=l63 lab=tb1}
C {lab_pin.sym} 1040 -300 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -100 0 0 {name=MIT1N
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
C {lab_pin.sym} 1040 -130 0 1 {name=l65 lab=tb1}
C {lab_pin.sym} 1000 -100 0 0 {name=l66 lab=T1}
C {lab_pin.sym} 1040 -70 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1040 -100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 100 0 0 {name=MW1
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
C {lab_pin.sym} 1040 70 0 1 {name=l69 lab=s}
C {lab_pin.sym} 1000 100 0 0 {name=l70 lab=tb1}
C {lab_pin.sym} 1040 130 0 1 {name=l71 lab=u1}
C {lab_pin.sym} 1040 100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MT1
W=0.5
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 270 0 1 {name=l73 lab=u1}
C {lab_pin.sym} 1000 300 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1040 330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1040 300 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 500 0 0 {name=MIT2P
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
C {lab_pin.sym} 1040 470 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1000 500 0 0 {name=l78 lab=T2}
C {lab_pin.sym} 1040 530 0 1 {name=l79 lab=tb2}
C {lab_pin.sym} 1040 500 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 700 0 0 {name=MIT2N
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
C {lab_pin.sym} 1040 670 0 1 {name=l81 lab=tb2}
C {lab_pin.sym} 1000 700 0 0 {name=l82 lab=T2}
C {lab_pin.sym} 1040 730 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1040 700 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 900 0 0 {name=MW2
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
C {lab_pin.sym} 1040 870 0 1 {name=l85 lab=s}
C {lab_pin.sym} 1000 900 0 0 {name=l86 lab=tb2}
C {lab_pin.sym} 1040 930 0 1 {name=l87 lab=u2}
C {lab_pin.sym} 1040 900 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1100 0 0 {name=MT2
W=0.5
L=2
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
C {lab_pin.sym} 1040 1070 0 1 {name=l89 lab=u2}
C {lab_pin.sym} 1000 1100 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1040 1130 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1040 1100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -300 0 0 {name=MIT3P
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
C {lab_pin.sym} 1500 -330 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1460 -300 0 0 {name=l94 lab=T3}
C {lab_pin.sym} 1500 -270 0 1 {name=l95 lab=tb3}
C {lab_pin.sym} 1500 -300 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -100 0 0 {name=MIT3N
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
C {lab_pin.sym} 1500 -130 0 1 {name=l97 lab=tb3}
C {lab_pin.sym} 1460 -100 0 0 {name=l98 lab=T3}
C {lab_pin.sym} 1500 -70 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1500 -100 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 100 0 0 {name=MW3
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
C {lab_pin.sym} 1500 70 0 1 {name=l101 lab=s}
C {lab_pin.sym} 1460 100 0 0 {name=l102 lab=tb3}
C {lab_pin.sym} 1500 130 0 1 {name=l103 lab=u3}
C {lab_pin.sym} 1500 100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=MT3
W=0.5
L=2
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
C {lab_pin.sym} 1500 270 0 1 {name=l105 lab=u3}
C {lab_pin.sym} 1460 300 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1500 330 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1500 300 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 500 0 0 {name=MNL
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
T {one unit into the load diode} 1520 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 470 0 1 {name=l109 lab=vl}
C {lab_pin.sym} 1460 500 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1500 530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1500 500 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 700 0 0 {name=MLD
W=0.42
L=6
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
T {load diode, L ten times that of ML} 1520 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 670 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1460 700 0 0 {name=l114 lab=vl}
C {lab_pin.sym} 1500 730 0 1 {name=l115 lab=vl}
C {lab_pin.sym} 1500 700 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 900 0 0 {name=MLG
W=0.42
L=9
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
T {guard: widens the diode by two thirds, so CAL cuts the load to 0.6} 1520 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 870 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1460 900 0 0 {name=l118 lab=vl}
C {lab_pin.sym} 1500 930 0 1 {name=l119 lab=vg}
C {lab_pin.sym} 1500 900 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1100 0 0 {name=MGS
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
T {guard switch} 1520 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1070 0 1 {name=l121 lab=vl}
C {lab_pin.sym} 1460 1100 0 0 {name=l122 lab=CAL}
C {lab_pin.sym} 1500 1130 0 1 {name=l123 lab=vg}
C {lab_pin.sym} 1500 1100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -300 0 0 {name=ML
W=0.42
L=0.62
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
T {load: about 700 nA in saturation, 2.6 times the code 15 tail} 1980 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 -330 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1920 -300 0 0 {name=l126 lab=vl}
C {lab_pin.sym} 1960 -270 0 1 {name=l127 lab=det}
C {lab_pin.sym} 1960 -300 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -100 0 0 {name=MPK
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
T {MASK parks det at VDD} 1980 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 -130 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1920 -100 0 0 {name=l130 lab=maskb}
C {lab_pin.sym} 1960 -70 0 1 {name=l131 lab=det}
C {lab_pin.sym} 1960 -100 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1940 100 0 0 {name=MIMP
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
T {mask inverter} 1980 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 70 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1920 100 0 0 {name=l134 lab=MASK}
C {lab_pin.sym} 1960 130 0 1 {name=l135 lab=maskb}
C {lab_pin.sym} 1960 100 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 300 0 0 {name=MIMN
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
C {lab_pin.sym} 1960 270 0 1 {name=l137 lab=maskb}
C {lab_pin.sym} 1920 300 0 0 {name=l138 lab=MASK}
C {lab_pin.sym} 1960 330 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1960 300 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 500 0 0 {name=MI1P
W=1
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
T {skewed inverter: trips once det falls about 0.35 V} 1980 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 470 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1920 500 0 0 {name=l142 lab=det}
C {lab_pin.sym} 1960 530 0 1 {name=l143 lab=o}
C {lab_pin.sym} 1960 500 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 700 0 0 {name=MI1N
W=0.5
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {two units of sink} 1980 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 670 0 1 {name=l145 lab=o}
C {lab_pin.sym} 1920 700 0 0 {name=l146 lab=VBN}
C {lab_pin.sym} 1960 730 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1960 700 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1940 900 0 0 {name=MI2P
W=0.42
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
T {buffer, long to limit the crowbar while o settles} 1980 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 870 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1920 900 0 0 {name=l150 lab=o}
C {lab_pin.sym} 1960 930 0 1 {name=l151 lab=ob}
C {lab_pin.sym} 1960 900 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1100 0 0 {name=MI2N
W=0.42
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
C {lab_pin.sym} 1960 1070 0 1 {name=l153 lab=ob}
C {lab_pin.sym} 1920 1100 0 0 {name=l154 lab=o}
C {lab_pin.sym} 1960 1130 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1960 1100 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MI3P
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
C {lab_pin.sym} 2420 -330 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l158 lab=ob}
C {lab_pin.sym} 2420 -270 0 1 {name=l159 lab=FIRE}
C {lab_pin.sym} 2420 -300 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MI3N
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
C {lab_pin.sym} 2420 -130 0 1 {name=l161 lab=FIRE}
C {lab_pin.sym} 2380 -100 0 0 {name=l162 lab=ob}
C {lab_pin.sym} 2420 -70 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=l164 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=MIWP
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
T {write enable inverter} 2280 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 70 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 2220 100 0 0 {name=l234 lab=WEC}
C {lab_pin.sym} 2260 130 0 1 {name=l235 lab=wecb}
C {lab_pin.sym} 2260 100 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=MIWN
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
C {lab_pin.sym} 2260 270 0 1 {name=l237 lab=wecb}
C {lab_pin.sym} 2220 300 0 0 {name=l238 lab=WEC}
C {lab_pin.sym} 2260 330 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2260 300 0 1 {name=l240 lab=VSS}
