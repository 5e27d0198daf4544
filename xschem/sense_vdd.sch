v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD rail sensor: slow series pfet and replica rail, matched source-driven detector pair,} -700 -620 0 0 0.3 0.3 {}
T {self-cascoded mirror, tails of identical units, 4-bit trim of series unit stacks, guard, clamped detector node} -700 -585 0 0 0.3 0.3 {}
T {unit: nfet W 0.42 L 4 on VBN, about 30 nA at tt; a stack of n units in series carries 1/n of a unit} -700 -550 0 0 0.25 0.25 {}
C {iopin.sym} -700 -480 0 0 {name=p1 lab=VDD}
N -700 -480 -640 -480 {lab=VDD}
C {lab_pin.sym} -640 -480 0 1 {name=lp1 lab=VDD}
C {iopin.sym} -700 -450 0 0 {name=p2 lab=VDDV}
N -700 -450 -640 -450 {lab=VDDV}
C {lab_pin.sym} -640 -450 0 1 {name=lp2 lab=VDDV}
C {iopin.sym} -700 -420 0 0 {name=p3 lab=VSS}
N -700 -420 -640 -420 {lab=VSS}
C {lab_pin.sym} -640 -420 0 1 {name=lp3 lab=VSS}
C {ipin.sym} -700 -390 0 0 {name=p4 lab=VBN}
N -700 -390 -640 -390 {lab=VBN}
C {lab_pin.sym} -640 -390 0 1 {name=lp4 lab=VBN}
C {ipin.sym} -700 -360 0 0 {name=p5 lab=WEC}
N -700 -360 -640 -360 {lab=WEC}
C {lab_pin.sym} -640 -360 0 1 {name=lp5 lab=WEC}
C {ipin.sym} -700 -330 0 0 {name=p6 lab=T0}
N -700 -330 -640 -330 {lab=T0}
C {lab_pin.sym} -640 -330 0 1 {name=lp6 lab=T0}
C {ipin.sym} -700 -300 0 0 {name=p7 lab=T1}
N -700 -300 -640 -300 {lab=T1}
C {lab_pin.sym} -640 -300 0 1 {name=lp7 lab=T1}
C {ipin.sym} -700 -270 0 0 {name=p8 lab=T2}
N -700 -270 -640 -270 {lab=T2}
C {lab_pin.sym} -640 -270 0 1 {name=lp8 lab=T2}
C {ipin.sym} -700 -240 0 0 {name=p9 lab=T3}
N -700 -240 -640 -240 {lab=T3}
C {lab_pin.sym} -640 -240 0 1 {name=lp9 lab=T3}
C {ipin.sym} -700 -210 0 0 {name=p10 lab=CAL}
N -700 -210 -640 -210 {lab=CAL}
C {lab_pin.sym} -640 -210 0 1 {name=lp10 lab=CAL}
C {ipin.sym} -700 -180 0 0 {name=p11 lab=MASK}
N -700 -180 -640 -180 {lab=MASK}
C {lab_pin.sym} -640 -180 0 1 {name=lp11 lab=MASK}
C {opin.sym} -700 -150 0 0 {name=p12 lab=FIRE}
N -700 -150 -640 -150 {lab=FIRE}
C {lab_pin.sym} -640 -150 0 1 {name=lp12 lab=FIRE}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MS
W=0.42
L=1.0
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
N 220 -330 260 -330 {lab=VDD}
C {lab_pin.sym} 260 -330 0 1 {name=l1 lab=VDD}
N 180 -300 140 -300 {lab=VSS}
C {lab_pin.sym} 140 -300 0 0 {name=l2 lab=VSS}
N 220 -270 260 -270 {lab=VDDV}
C {lab_pin.sym} 260 -270 0 1 {name=l3 lab=VDDV}
N 220 -300 260 -300 {lab=VDD}
C {lab_pin.sym} 260 -300 0 1 {name=l4 lab=VDD}
T {series device: about 35 kohm on the column's rail, tau 3 to 5 ns} 290 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MR
W=0.42
L=1.0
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
N 220 -70 260 -70 {lab=VDD}
C {lab_pin.sym} 260 -70 0 1 {name=l5 lab=VDD}
N 180 -40 140 -40 {lab=VSS}
C {lab_pin.sym} 140 -40 0 0 {name=l6 lab=VSS}
N 220 -10 260 -10 {lab=vrep}
C {lab_pin.sym} 260 -10 0 1 {name=l7 lab=vrep}
N 220 -40 260 -40 {lab=VDD}
C {lab_pin.sym} 260 -40 0 1 {name=l8 lab=VDD}
T {replica series device, same size as MS} 290 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MB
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
model=pfet_01v8
spiceprefix=X
}
N 220 190 260 190 {lab=VDD}
C {lab_pin.sym} 260 190 0 1 {name=l9 lab=VDD}
N 180 220 140 220 {lab=wecb}
C {lab_pin.sym} 140 220 0 0 {name=l10 lab=wecb}
N 220 250 260 250 {lab=VDDV}
C {lab_pin.sym} 260 250 0 1 {name=l11 lab=VDDV}
N 220 220 260 220 {lab=VDD}
C {lab_pin.sym} 260 220 0 1 {name=l12 lab=VDD}
T {write bypass: holds VDDV at VDD while WEC is high} 290 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MIWP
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
N 220 450 260 450 {lab=VDD}
C {lab_pin.sym} 260 450 0 1 {name=l13 lab=VDD}
N 180 480 140 480 {lab=WEC}
C {lab_pin.sym} 140 480 0 0 {name=l14 lab=WEC}
N 220 510 260 510 {lab=wecb}
C {lab_pin.sym} 260 510 0 1 {name=l15 lab=wecb}
N 220 480 260 480 {lab=VDD}
C {lab_pin.sym} 260 480 0 1 {name=l16 lab=VDD}
T {WEC inverter for the bypass gate} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MIWN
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
N 220 710 260 710 {lab=wecb}
C {lab_pin.sym} 260 710 0 1 {name=l17 lab=wecb}
N 180 740 140 740 {lab=WEC}
C {lab_pin.sym} 140 740 0 0 {name=l18 lab=WEC}
N 220 770 260 770 {lab=VSS}
C {lab_pin.sym} 260 770 0 1 {name=l19 lab=VSS}
N 220 740 260 740 {lab=VSS}
C {lab_pin.sym} 260 740 0 1 {name=l20 lab=VSS}
T {WEC inverter for the bypass gate} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MDS
W=1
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
N 220 970 260 970 {lab=ms}
C {lab_pin.sym} 260 970 0 1 {name=l21 lab=ms}
N 180 1000 140 1000 {lab=vg}
C {lab_pin.sym} 140 1000 0 0 {name=l22 lab=vg}
N 220 1030 260 1030 {lab=ss}
C {lab_pin.sym} 260 1030 0 1 {name=l23 lab=ss}
N 220 1000 260 1000 {lab=VSS}
C {lab_pin.sym} 260 1000 0 1 {name=l24 lab=VSS}
T {sense detector, source-driven, weak inversion at 150 nA} 290 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=MDR
W=1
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
N 220 1230 260 1230 {lab=mr}
C {lab_pin.sym} 260 1230 0 1 {name=l25 lab=mr}
N 180 1260 140 1260 {lab=vg}
C {lab_pin.sym} 140 1260 0 0 {name=l26 lab=vg}
N 220 1290 260 1290 {lab=sr}
C {lab_pin.sym} 260 1290 0 1 {name=l27 lab=sr}
N 220 1260 260 1260 {lab=VSS}
C {lab_pin.sym} 260 1260 0 1 {name=l28 lab=VSS}
T {reference detector, same as MDS} 290 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1520 0 0 {name=MKS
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
N 220 1490 260 1490 {lab=det}
C {lab_pin.sym} 260 1490 0 1 {name=l29 lab=det}
N 180 1520 140 1520 {lab=vc}
C {lab_pin.sym} 140 1520 0 0 {name=l30 lab=vc}
N 220 1550 260 1550 {lab=ms}
C {lab_pin.sym} 260 1550 0 1 {name=l31 lab=ms}
N 220 1520 260 1520 {lab=VSS}
C {lab_pin.sym} 260 1520 0 1 {name=l32 lab=VSS}
T {minimum cascode: keeps the MDS drain off det} 290 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1780 0 0 {name=MKR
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
N 220 1750 260 1750 {lab=vpm}
C {lab_pin.sym} 260 1750 0 1 {name=l33 lab=vpm}
N 180 1780 140 1780 {lab=vc}
C {lab_pin.sym} 140 1780 0 0 {name=l34 lab=vc}
N 220 1810 260 1810 {lab=mr}
C {lab_pin.sym} 260 1810 0 1 {name=l35 lab=mr}
N 220 1780 260 1780 {lab=VSS}
C {lab_pin.sym} 260 1780 0 1 {name=l36 lab=VSS}
T {minimum cascode, matches MKS} 290 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2040 0 0 {name=MP1A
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
model=pfet_01v8
spiceprefix=X
}
N 220 2010 260 2010 {lab=VDD}
C {lab_pin.sym} 260 2010 0 1 {name=l37 lab=VDD}
N 180 2040 140 2040 {lab=vpm}
C {lab_pin.sym} 140 2040 0 0 {name=l38 lab=vpm}
N 220 2070 260 2070 {lab=xm}
C {lab_pin.sym} 260 2070 0 1 {name=l39 lab=xm}
N 220 2040 260 2040 {lab=VDD}
C {lab_pin.sym} 260 2040 0 1 {name=l40 lab=VDD}
T {mirror input, L 1, wide for matching} 290 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=MP1B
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
N 220 2270 260 2270 {lab=xm}
C {lab_pin.sym} 260 2270 0 1 {name=l41 lab=xm}
N 180 2300 140 2300 {lab=vpm}
C {lab_pin.sym} 140 2300 0 0 {name=l42 lab=vpm}
N 220 2330 260 2330 {lab=vpm}
C {lab_pin.sym} 260 2330 0 1 {name=l43 lab=vpm}
N 220 2300 260 2300 {lab=VDD}
C {lab_pin.sym} 260 2300 0 1 {name=l44 lab=VDD}
T {self-cascode of the mirror input} 290 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2560 0 0 {name=MP2A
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
model=pfet_01v8
spiceprefix=X
}
N 220 2530 260 2530 {lab=VDD}
C {lab_pin.sym} 260 2530 0 1 {name=l45 lab=VDD}
N 180 2560 140 2560 {lab=vpm}
C {lab_pin.sym} 140 2560 0 0 {name=l46 lab=vpm}
N 220 2590 260 2590 {lab=y}
C {lab_pin.sym} 260 2590 0 1 {name=l47 lab=y}
N 220 2560 260 2560 {lab=VDD}
C {lab_pin.sym} 260 2560 0 1 {name=l48 lab=VDD}
T {mirror output, same as MP1A} 290 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=MP2B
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
N 740 -330 780 -330 {lab=y}
C {lab_pin.sym} 780 -330 0 1 {name=l49 lab=y}
N 700 -300 660 -300 {lab=vpm}
C {lab_pin.sym} 660 -300 0 0 {name=l50 lab=vpm}
N 740 -270 780 -270 {lab=det}
C {lab_pin.sym} 780 -270 0 1 {name=l51 lab=det}
N 740 -300 780 -300 {lab=VDD}
C {lab_pin.sym} 780 -300 0 1 {name=l52 lab=VDD}
T {self-cascode of the mirror output, narrow to keep det small} 810 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -40 0 0 {name=MCL
W=0.42
L=0.25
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
N 740 -70 780 -70 {lab=det}
C {lab_pin.sym} 780 -70 0 1 {name=l53 lab=det}
N 700 -40 660 -40 {lab=vfd}
C {lab_pin.sym} 660 -40 0 0 {name=l54 lab=vfd}
N 740 -10 780 -10 {lab=VSS}
C {lab_pin.sym} 780 -10 0 1 {name=l55 lab=VSS}
N 740 -40 780 -40 {lab=VDD}
C {lab_pin.sym} 780 -40 0 1 {name=l56 lab=VDD}
T {clamp: det rests about 0.3 V (125 C) above the first stage's trip} 810 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MD1
W=10
L=0.25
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
N 740 190 780 190 {lab=VDD}
C {lab_pin.sym} 780 190 0 1 {name=l57 lab=VDD}
N 700 220 660 220 {lab=vfd1}
C {lab_pin.sym} 660 220 0 0 {name=l58 lab=vfd1}
N 740 250 780 250 {lab=vfd1}
C {lab_pin.sym} 780 250 0 1 {name=l59 lab=vfd1}
N 740 220 780 220 {lab=VDD}
C {lab_pin.sym} 780 220 0 1 {name=l60 lab=VDD}
T {wide diode, weak inversion: sets the clamp gate with MD2} 810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MD2
W=10
L=0.25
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
N 740 450 780 450 {lab=vfd1}
C {lab_pin.sym} 780 450 0 1 {name=l61 lab=vfd1}
N 700 480 660 480 {lab=vfd}
C {lab_pin.sym} 660 480 0 0 {name=l62 lab=vfd}
N 740 510 780 510 {lab=vfd}
C {lab_pin.sym} 780 510 0 1 {name=l63 lab=vfd}
N 740 480 780 480 {lab=vfd1}
C {lab_pin.sym} 780 480 0 1 {name=l64 lab=vfd1}
T {wide diode in its own well} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 740 0 0 {name=MND
W=0.42
L=5.0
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
N 740 710 780 710 {lab=vfd}
C {lab_pin.sym} 780 710 0 1 {name=l65 lab=vfd}
N 700 740 660 740 {lab=VBN}
C {lab_pin.sym} 660 740 0 0 {name=l66 lab=VBN}
N 740 770 780 770 {lab=VSS}
C {lab_pin.sym} 780 770 0 1 {name=l67 lab=VSS}
N 740 740 780 740 {lab=VSS}
C {lab_pin.sym} 780 740 0 1 {name=l68 lab=VSS}
T {one unit of current for the clamp diodes} 810 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=MPB
W=10
L=0.25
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
N 740 970 780 970 {lab=VDD}
C {lab_pin.sym} 780 970 0 1 {name=l69 lab=VDD}
N 700 1000 660 1000 {lab=vfd1}
C {lab_pin.sym} 660 1000 0 0 {name=l70 lab=vfd1}
N 740 1030 780 1030 {lab=vc}
C {lab_pin.sym} 780 1030 0 1 {name=l71 lab=vc}
N 740 1000 780 1000 {lab=VDD}
C {lab_pin.sym} 780 1000 0 1 {name=l72 lab=VDD}
T {copies the diode current into the gate bias stack} 810 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1260 0 0 {name=MN3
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
N 740 1230 780 1230 {lab=vc}
C {lab_pin.sym} 780 1230 0 1 {name=l73 lab=vc}
N 700 1260 660 1260 {lab=vc}
C {lab_pin.sym} 660 1260 0 0 {name=l74 lab=vc}
N 740 1290 780 1290 {lab=vb}
C {lab_pin.sym} 780 1290 0 1 {name=l75 lab=vb}
N 740 1260 780 1260 {lab=VSS}
C {lab_pin.sym} 780 1260 0 1 {name=l76 lab=VSS}
T {cascode gate bias, replica of MKS} 810 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1520 0 0 {name=MN2
W=0.42
L=0.6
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
N 740 1490 780 1490 {lab=vb}
C {lab_pin.sym} 780 1490 0 1 {name=l77 lab=vb}
N 700 1520 660 1520 {lab=vb}
C {lab_pin.sym} 660 1520 0 0 {name=l78 lab=vb}
N 740 1550 780 1550 {lab=vh}
C {lab_pin.sym} 780 1550 0 1 {name=l79 lab=vh}
N 740 1520 780 1520 {lab=VSS}
C {lab_pin.sym} 780 1520 0 1 {name=l80 lab=VSS}
T {detector gate bias, replica of MDS at a sixth of its current} 810 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1780 0 0 {name=MN1
W=0.42
L=2.0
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
N 740 1750 780 1750 {lab=vh}
C {lab_pin.sym} 780 1750 0 1 {name=l81 lab=vh}
N 700 1780 660 1780 {lab=vh}
C {lab_pin.sym} 660 1780 0 0 {name=l82 lab=vh}
N 740 1810 780 1810 {lab=VSS}
C {lab_pin.sym} 780 1810 0 1 {name=l83 lab=VSS}
N 740 1780 780 1780 {lab=VSS}
C {lab_pin.sym} 780 1780 0 1 {name=l84 lab=VSS}
T {tail headroom: sources rest about 0.4 V above VSS} 810 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2040 0 0 {name=MLK
W=0.42
L=8.0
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
N 740 2010 780 2010 {lab=vg}
C {lab_pin.sym} 780 2010 0 1 {name=l85 lab=vg}
N 700 2040 660 2040 {lab=vc}
C {lab_pin.sym} 660 2040 0 0 {name=l86 lab=vc}
N 740 2070 780 2070 {lab=vb}
C {lab_pin.sym} 780 2070 0 1 {name=l87 lab=vb}
N 740 2040 780 2040 {lab=VSS}
C {lab_pin.sym} 780 2040 0 1 {name=l88 lab=VSS}
T {leaker from vb to the detector gates, tens of Mohm} 810 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2300 0 0 {name=US[4:0]
W=0.42
L=2.5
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
N 740 2270 780 2270 {lab=ss}
C {lab_pin.sym} 780 2270 0 1 {name=l89 lab=ss}
N 700 2300 660 2300 {lab=VBN}
C {lab_pin.sym} 660 2300 0 0 {name=l90 lab=VBN}
N 740 2330 780 2330 {lab=VSS}
C {lab_pin.sym} 780 2330 0 1 {name=l91 lab=VSS}
N 740 2300 780 2300 {lab=VSS}
C {lab_pin.sym} 780 2300 0 1 {name=l92 lab=VSS}
T {sense tail: 5 units} 810 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2560 0 0 {name=UR[5:0]
W=0.42
L=2.5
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
N 740 2530 780 2530 {lab=sr}
C {lab_pin.sym} 780 2530 0 1 {name=l93 lab=sr}
N 700 2560 660 2560 {lab=VBN}
C {lab_pin.sym} 660 2560 0 0 {name=l94 lab=VBN}
N 740 2590 780 2590 {lab=VSS}
C {lab_pin.sym} 780 2590 0 1 {name=l95 lab=VSS}
N 740 2560 780 2560 {lab=VSS}
C {lab_pin.sym} 780 2560 0 1 {name=l96 lab=VSS}
T {reference tail: 6 units} 810 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=UT0[7:0]
W=0.42
L=2.5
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
N 1260 -330 1300 -330 {lab=st0_7,st0_6,st0_5,st0_4,st0_3,st0_2,st0_1,st0}
C {lab_pin.sym} 1300 -330 0 1 {name=l97 lab=st0_7,st0_6,st0_5,st0_4,st0_3,st0_2,st0_1,st0}
N 1220 -300 1180 -300 {lab=VBN}
C {lab_pin.sym} 1180 -300 0 0 {name=l98 lab=VBN}
N 1260 -270 1300 -270 {lab=VSS,st0_7,st0_6,st0_5,st0_4,st0_3,st0_2,st0_1}
C {lab_pin.sym} 1300 -270 0 1 {name=l99 lab=VSS,st0_7,st0_6,st0_5,st0_4,st0_3,st0_2,st0_1}
N 1260 -300 1300 -300 {lab=VSS}
C {lab_pin.sym} 1300 -300 0 1 {name=l100 lab=VSS}
T {T0: 8 units in series, an eighth of a unit} 1330 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -40 0 0 {name=MIT0P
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
N 1260 -70 1300 -70 {lab=VDD}
C {lab_pin.sym} 1300 -70 0 1 {name=l101 lab=VDD}
N 1220 -40 1180 -40 {lab=T0}
C {lab_pin.sym} 1180 -40 0 0 {name=l102 lab=T0}
N 1260 -10 1300 -10 {lab=tb0}
C {lab_pin.sym} 1300 -10 0 1 {name=l103 lab=tb0}
N 1260 -40 1300 -40 {lab=VDD}
C {lab_pin.sym} 1300 -40 0 1 {name=l104 lab=VDD}
T {trim bit inverter} 1330 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=MIT0N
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
N 1260 190 1300 190 {lab=tb0}
C {lab_pin.sym} 1300 190 0 1 {name=l105 lab=tb0}
N 1220 220 1180 220 {lab=T0}
C {lab_pin.sym} 1180 220 0 0 {name=l106 lab=T0}
N 1260 250 1300 250 {lab=VSS}
C {lab_pin.sym} 1300 250 0 1 {name=l107 lab=VSS}
N 1260 220 1300 220 {lab=VSS}
C {lab_pin.sym} 1300 220 0 1 {name=l108 lab=VSS}
T {trim bit inverter} 1330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 480 0 0 {name=MWS0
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
N 1260 450 1300 450 {lab=ss}
C {lab_pin.sym} 1300 450 0 1 {name=l109 lab=ss}
N 1220 480 1180 480 {lab=tb0}
C {lab_pin.sym} 1180 480 0 0 {name=l110 lab=tb0}
N 1260 510 1300 510 {lab=st0}
C {lab_pin.sym} 1300 510 0 1 {name=l111 lab=st0}
N 1260 480 1300 480 {lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l112 lab=VSS}
T {trim switch into the sense tail} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=MWR0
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
N 1260 710 1300 710 {lab=sr}
C {lab_pin.sym} 1300 710 0 1 {name=l113 lab=sr}
N 1220 740 1180 740 {lab=T0}
C {lab_pin.sym} 1180 740 0 0 {name=l114 lab=T0}
N 1260 770 1300 770 {lab=st0}
C {lab_pin.sym} 1300 770 0 1 {name=l115 lab=st0}
N 1260 740 1300 740 {lab=VSS}
C {lab_pin.sym} 1300 740 0 1 {name=l116 lab=VSS}
T {trim switch into the reference tail} 1330 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=UT1[3:0]
W=0.42
L=2.5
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
N 1260 970 1300 970 {lab=st1_3,st1_2,st1_1,st1}
C {lab_pin.sym} 1300 970 0 1 {name=l117 lab=st1_3,st1_2,st1_1,st1}
N 1220 1000 1180 1000 {lab=VBN}
C {lab_pin.sym} 1180 1000 0 0 {name=l118 lab=VBN}
N 1260 1030 1300 1030 {lab=VSS,st1_3,st1_2,st1_1}
C {lab_pin.sym} 1300 1030 0 1 {name=l119 lab=VSS,st1_3,st1_2,st1_1}
N 1260 1000 1300 1000 {lab=VSS}
C {lab_pin.sym} 1300 1000 0 1 {name=l120 lab=VSS}
T {T1: 4 units in series, a quarter of a unit} 1330 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1260 0 0 {name=MIT1P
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
N 1260 1230 1300 1230 {lab=VDD}
C {lab_pin.sym} 1300 1230 0 1 {name=l121 lab=VDD}
N 1220 1260 1180 1260 {lab=T1}
C {lab_pin.sym} 1180 1260 0 0 {name=l122 lab=T1}
N 1260 1290 1300 1290 {lab=tb1}
C {lab_pin.sym} 1300 1290 0 1 {name=l123 lab=tb1}
N 1260 1260 1300 1260 {lab=VDD}
C {lab_pin.sym} 1300 1260 0 1 {name=l124 lab=VDD}
T {trim bit inverter} 1330 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1520 0 0 {name=MIT1N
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
N 1260 1490 1300 1490 {lab=tb1}
C {lab_pin.sym} 1300 1490 0 1 {name=l125 lab=tb1}
N 1220 1520 1180 1520 {lab=T1}
C {lab_pin.sym} 1180 1520 0 0 {name=l126 lab=T1}
N 1260 1550 1300 1550 {lab=VSS}
C {lab_pin.sym} 1300 1550 0 1 {name=l127 lab=VSS}
N 1260 1520 1300 1520 {lab=VSS}
C {lab_pin.sym} 1300 1520 0 1 {name=l128 lab=VSS}
T {trim bit inverter} 1330 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1780 0 0 {name=MWS1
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
N 1260 1750 1300 1750 {lab=ss}
C {lab_pin.sym} 1300 1750 0 1 {name=l129 lab=ss}
N 1220 1780 1180 1780 {lab=tb1}
C {lab_pin.sym} 1180 1780 0 0 {name=l130 lab=tb1}
N 1260 1810 1300 1810 {lab=st1}
C {lab_pin.sym} 1300 1810 0 1 {name=l131 lab=st1}
N 1260 1780 1300 1780 {lab=VSS}
C {lab_pin.sym} 1300 1780 0 1 {name=l132 lab=VSS}
T {trim switch into the sense tail} 1330 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2040 0 0 {name=MWR1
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
N 1260 2010 1300 2010 {lab=sr}
C {lab_pin.sym} 1300 2010 0 1 {name=l133 lab=sr}
N 1220 2040 1180 2040 {lab=T1}
C {lab_pin.sym} 1180 2040 0 0 {name=l134 lab=T1}
N 1260 2070 1300 2070 {lab=st1}
C {lab_pin.sym} 1300 2070 0 1 {name=l135 lab=st1}
N 1260 2040 1300 2040 {lab=VSS}
C {lab_pin.sym} 1300 2040 0 1 {name=l136 lab=VSS}
T {trim switch into the reference tail} 1330 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2300 0 0 {name=UT2[1:0]
W=0.42
L=2.5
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
N 1260 2270 1300 2270 {lab=st2_1,st2}
C {lab_pin.sym} 1300 2270 0 1 {name=l137 lab=st2_1,st2}
N 1220 2300 1180 2300 {lab=VBN}
C {lab_pin.sym} 1180 2300 0 0 {name=l138 lab=VBN}
N 1260 2330 1300 2330 {lab=VSS,st2_1}
C {lab_pin.sym} 1300 2330 0 1 {name=l139 lab=VSS,st2_1}
N 1260 2300 1300 2300 {lab=VSS}
C {lab_pin.sym} 1300 2300 0 1 {name=l140 lab=VSS}
T {T2: 2 units in series, half a unit} 1330 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2560 0 0 {name=MIT2P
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
N 1260 2530 1300 2530 {lab=VDD}
C {lab_pin.sym} 1300 2530 0 1 {name=l141 lab=VDD}
N 1220 2560 1180 2560 {lab=T2}
C {lab_pin.sym} 1180 2560 0 0 {name=l142 lab=T2}
N 1260 2590 1300 2590 {lab=tb2}
C {lab_pin.sym} 1300 2590 0 1 {name=l143 lab=tb2}
N 1260 2560 1300 2560 {lab=VDD}
C {lab_pin.sym} 1300 2560 0 1 {name=l144 lab=VDD}
T {trim bit inverter} 1330 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -300 0 0 {name=MIT2N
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
N 1780 -330 1820 -330 {lab=tb2}
C {lab_pin.sym} 1820 -330 0 1 {name=l145 lab=tb2}
N 1740 -300 1700 -300 {lab=T2}
C {lab_pin.sym} 1700 -300 0 0 {name=l146 lab=T2}
N 1780 -270 1820 -270 {lab=VSS}
C {lab_pin.sym} 1820 -270 0 1 {name=l147 lab=VSS}
N 1780 -300 1820 -300 {lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l148 lab=VSS}
T {trim bit inverter} 1850 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -40 0 0 {name=MWS2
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
N 1780 -70 1820 -70 {lab=ss}
C {lab_pin.sym} 1820 -70 0 1 {name=l149 lab=ss}
N 1740 -40 1700 -40 {lab=tb2}
C {lab_pin.sym} 1700 -40 0 0 {name=l150 lab=tb2}
N 1780 -10 1820 -10 {lab=st2}
C {lab_pin.sym} 1820 -10 0 1 {name=l151 lab=st2}
N 1780 -40 1820 -40 {lab=VSS}
C {lab_pin.sym} 1820 -40 0 1 {name=l152 lab=VSS}
T {trim switch into the sense tail} 1850 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 220 0 0 {name=MWR2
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
N 1780 190 1820 190 {lab=sr}
C {lab_pin.sym} 1820 190 0 1 {name=l153 lab=sr}
N 1740 220 1700 220 {lab=T2}
C {lab_pin.sym} 1700 220 0 0 {name=l154 lab=T2}
N 1780 250 1820 250 {lab=st2}
C {lab_pin.sym} 1820 250 0 1 {name=l155 lab=st2}
N 1780 220 1820 220 {lab=VSS}
C {lab_pin.sym} 1820 220 0 1 {name=l156 lab=VSS}
T {trim switch into the reference tail} 1850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 480 0 0 {name=UT3_0
W=0.42
L=2.5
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
N 1780 450 1820 450 {lab=st3}
C {lab_pin.sym} 1820 450 0 1 {name=l157 lab=st3}
N 1740 480 1700 480 {lab=VBN}
C {lab_pin.sym} 1700 480 0 0 {name=l158 lab=VBN}
N 1780 510 1820 510 {lab=VSS}
C {lab_pin.sym} 1820 510 0 1 {name=l159 lab=VSS}
N 1780 480 1820 480 {lab=VSS}
C {lab_pin.sym} 1820 480 0 1 {name=l160 lab=VSS}
T {T3: one unit} 1850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 740 0 0 {name=MIT3P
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
N 1780 710 1820 710 {lab=VDD}
C {lab_pin.sym} 1820 710 0 1 {name=l161 lab=VDD}
N 1740 740 1700 740 {lab=T3}
C {lab_pin.sym} 1700 740 0 0 {name=l162 lab=T3}
N 1780 770 1820 770 {lab=tb3}
C {lab_pin.sym} 1820 770 0 1 {name=l163 lab=tb3}
N 1780 740 1820 740 {lab=VDD}
C {lab_pin.sym} 1820 740 0 1 {name=l164 lab=VDD}
T {trim bit inverter} 1850 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MIT3N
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
N 1780 970 1820 970 {lab=tb3}
C {lab_pin.sym} 1820 970 0 1 {name=l165 lab=tb3}
N 1740 1000 1700 1000 {lab=T3}
C {lab_pin.sym} 1700 1000 0 0 {name=l166 lab=T3}
N 1780 1030 1820 1030 {lab=VSS}
C {lab_pin.sym} 1820 1030 0 1 {name=l167 lab=VSS}
N 1780 1000 1820 1000 {lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l168 lab=VSS}
T {trim bit inverter} 1850 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1260 0 0 {name=MWS3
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
N 1780 1230 1820 1230 {lab=ss}
C {lab_pin.sym} 1820 1230 0 1 {name=l169 lab=ss}
N 1740 1260 1700 1260 {lab=tb3}
C {lab_pin.sym} 1700 1260 0 0 {name=l170 lab=tb3}
N 1780 1290 1820 1290 {lab=st3}
C {lab_pin.sym} 1820 1290 0 1 {name=l171 lab=st3}
N 1780 1260 1820 1260 {lab=VSS}
C {lab_pin.sym} 1820 1260 0 1 {name=l172 lab=VSS}
T {trim switch into the sense tail} 1850 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1520 0 0 {name=MWR3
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
N 1780 1490 1820 1490 {lab=sr}
C {lab_pin.sym} 1820 1490 0 1 {name=l173 lab=sr}
N 1740 1520 1700 1520 {lab=T3}
C {lab_pin.sym} 1700 1520 0 0 {name=l174 lab=T3}
N 1780 1550 1820 1550 {lab=st3}
C {lab_pin.sym} 1820 1550 0 1 {name=l175 lab=st3}
N 1780 1520 1820 1520 {lab=VSS}
C {lab_pin.sym} 1820 1520 0 1 {name=l176 lab=VSS}
T {trim switch into the reference tail} 1850 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1780 0 0 {name=UG0
W=0.42
L=2.5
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
N 1780 1750 1820 1750 {lab=gu}
C {lab_pin.sym} 1820 1750 0 1 {name=l177 lab=gu}
N 1740 1780 1700 1780 {lab=VBN}
C {lab_pin.sym} 1700 1780 0 0 {name=l178 lab=VBN}
N 1780 1810 1820 1810 {lab=VSS}
C {lab_pin.sym} 1820 1810 0 1 {name=l179 lab=VSS}
N 1780 1780 1820 1780 {lab=VSS}
C {lab_pin.sym} 1820 1780 0 1 {name=l180 lab=VSS}
T {guard: one unit added to the sense tail while CAL is high} 1850 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2040 0 0 {name=MWG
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
N 1780 2010 1820 2010 {lab=ss}
C {lab_pin.sym} 1820 2010 0 1 {name=l181 lab=ss}
N 1740 2040 1700 2040 {lab=CAL}
C {lab_pin.sym} 1700 2040 0 0 {name=l182 lab=CAL}
N 1780 2070 1820 2070 {lab=gu}
C {lab_pin.sym} 1820 2070 0 1 {name=l183 lab=gu}
N 1780 2040 1820 2040 {lab=VSS}
C {lab_pin.sym} 1820 2040 0 1 {name=l184 lab=VSS}
T {guard switch} 1850 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2300 0 0 {name=MF1
W=0.42
L=0.25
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
N 1780 2270 1820 2270 {lab=VDD}
C {lab_pin.sym} 1820 2270 0 1 {name=l185 lab=VDD}
N 1740 2300 1700 2300 {lab=det}
C {lab_pin.sym} 1700 2300 0 0 {name=l186 lab=det}
N 1780 2330 1820 2330 {lab=o}
C {lab_pin.sym} 1820 2330 0 1 {name=l187 lab=o}
N 1780 2300 1820 2300 {lab=VDD}
C {lab_pin.sym} 1820 2300 0 1 {name=l188 lab=VDD}
T {first stage: standard pfet on det} 1850 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2560 0 0 {name=MF2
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
model=nfet_01v8
spiceprefix=X
}
N 1780 2530 1820 2530 {lab=o}
C {lab_pin.sym} 1820 2530 0 1 {name=l189 lab=o}
N 1740 2560 1700 2560 {lab=VBN}
C {lab_pin.sym} 1700 2560 0 0 {name=l190 lab=VBN}
N 1780 2590 1820 2590 {lab=VSS}
C {lab_pin.sym} 1820 2590 0 1 {name=l191 lab=VSS}
N 1780 2560 1820 2560 {lab=VSS}
C {lab_pin.sym} 1820 2560 0 1 {name=l192 lab=VSS}
T {first stage sink, conducts only once o has risen} 1850 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -300 0 0 {name=MI1P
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
N 2300 -330 2340 -330 {lab=VDD}
C {lab_pin.sym} 2340 -330 0 1 {name=l193 lab=VDD}
N 2260 -300 2220 -300 {lab=o}
C {lab_pin.sym} 2220 -300 0 0 {name=l194 lab=o}
N 2300 -270 2340 -270 {lab=ob}
C {lab_pin.sym} 2340 -270 0 1 {name=l195 lab=ob}
N 2300 -300 2340 -300 {lab=VDD}
C {lab_pin.sym} 2340 -300 0 1 {name=l196 lab=VDD}
T {buffer} 2370 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -40 0 0 {name=MI1N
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
N 2300 -70 2340 -70 {lab=ob}
C {lab_pin.sym} 2340 -70 0 1 {name=l197 lab=ob}
N 2260 -40 2220 -40 {lab=o}
C {lab_pin.sym} 2220 -40 0 0 {name=l198 lab=o}
N 2300 -10 2340 -10 {lab=VSS}
C {lab_pin.sym} 2340 -10 0 1 {name=l199 lab=VSS}
N 2300 -40 2340 -40 {lab=VSS}
C {lab_pin.sym} 2340 -40 0 1 {name=l200 lab=VSS}
T {buffer} 2370 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 220 0 0 {name=MI2P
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
N 2300 190 2340 190 {lab=VDD}
C {lab_pin.sym} 2340 190 0 1 {name=l201 lab=VDD}
N 2260 220 2220 220 {lab=ob}
C {lab_pin.sym} 2220 220 0 0 {name=l202 lab=ob}
N 2300 250 2340 250 {lab=FIRE}
C {lab_pin.sym} 2340 250 0 1 {name=l203 lab=FIRE}
N 2300 220 2340 220 {lab=VDD}
C {lab_pin.sym} 2340 220 0 1 {name=l204 lab=VDD}
T {FIRE driver} 2370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 480 0 0 {name=MI2N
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
N 2300 450 2340 450 {lab=FIRE}
C {lab_pin.sym} 2340 450 0 1 {name=l205 lab=FIRE}
N 2260 480 2220 480 {lab=ob}
C {lab_pin.sym} 2220 480 0 0 {name=l206 lab=ob}
N 2300 510 2340 510 {lab=VSS}
C {lab_pin.sym} 2340 510 0 1 {name=l207 lab=VSS}
N 2300 480 2340 480 {lab=VSS}
C {lab_pin.sym} 2340 480 0 1 {name=l208 lab=VSS}
T {FIRE driver} 2370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 740 0 0 {name=MLC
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
N 2300 710 2340 710 {lab=VDD}
C {lab_pin.sym} 2340 710 0 1 {name=l209 lab=VDD}
N 2260 740 2220 740 {lab=vb}
C {lab_pin.sym} 2220 740 0 0 {name=l210 lab=vb}
N 2300 770 2340 770 {lab=det}
C {lab_pin.sym} 2340 770 0 1 {name=l211 lab=det}
N 2300 740 2340 740 {lab=VSS}
C {lab_pin.sym} 2340 740 0 1 {name=l212 lab=VSS}
T {lower clamp: holds det, and so ss, up when the sense tail wins} 2370 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1000 0 0 {name=MIMP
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
N 2300 970 2340 970 {lab=VDD}
C {lab_pin.sym} 2340 970 0 1 {name=l213 lab=VDD}
N 2260 1000 2220 1000 {lab=MASK}
C {lab_pin.sym} 2220 1000 0 0 {name=l214 lab=MASK}
N 2300 1030 2340 1030 {lab=maskb}
C {lab_pin.sym} 2340 1030 0 1 {name=l215 lab=maskb}
N 2300 1000 2340 1000 {lab=VDD}
C {lab_pin.sym} 2340 1000 0 1 {name=l216 lab=VDD}
T {MASK inverter} 2370 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1260 0 0 {name=MIMN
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
N 2300 1230 2340 1230 {lab=maskb}
C {lab_pin.sym} 2340 1230 0 1 {name=l217 lab=maskb}
N 2260 1260 2220 1260 {lab=MASK}
C {lab_pin.sym} 2220 1260 0 0 {name=l218 lab=MASK}
N 2300 1290 2340 1290 {lab=VSS}
C {lab_pin.sym} 2340 1290 0 1 {name=l219 lab=VSS}
N 2300 1260 2340 1260 {lab=VSS}
C {lab_pin.sym} 2340 1260 0 1 {name=l220 lab=VSS}
T {MASK inverter} 2370 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1520 0 0 {name=MMK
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
N 2300 1490 2340 1490 {lab=VDD}
C {lab_pin.sym} 2340 1490 0 1 {name=l221 lab=VDD}
N 2260 1520 2220 1520 {lab=maskb}
C {lab_pin.sym} 2220 1520 0 0 {name=l222 lab=maskb}
N 2300 1550 2340 1550 {lab=det}
C {lab_pin.sym} 2340 1550 0 1 {name=l223 lab=det}
N 2300 1520 2340 1520 {lab=VDD}
C {lab_pin.sym} 2340 1520 0 1 {name=l224 lab=VDD}
T {holds det at VDD while MASK is high} 2370 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1780 0 0 {name=CR model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
N 2280 1750 2280 1720 {lab=vrep}
C {lab_pin.sym} 2280 1720 0 1 {name=l225 lab=vrep}
N 2280 1810 2280 1840 {lab=VSS}
C {lab_pin.sym} 2280 1840 0 1 {name=l226 lab=VSS}
T {replica load: the column's rail less the coupling caps on vrep} 2320 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 2040 0 0 {name=CSS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 2280 2010 2280 1980 {lab=VDDV}
C {lab_pin.sym} 2280 1980 0 1 {name=l227 lab=VDDV}
N 2280 2070 2280 2100 {lab=ss}
C {lab_pin.sym} 2280 2100 0 1 {name=l228 lab=ss}
T {50 fF: couples VDDV onto the sense source} 2320 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 2300 0 0 {name=CSR model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 2280 2270 2280 2240 {lab=vrep}
C {lab_pin.sym} 2280 2240 0 1 {name=l229 lab=vrep}
N 2280 2330 2280 2360 {lab=sr}
C {lab_pin.sym} 2280 2360 0 1 {name=l230 lab=sr}
T {50 fF: couples the replica onto the reference source} 2320 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 2560 0 0 {name=CG model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 2280 2530 2280 2500 {lab=vrep}
C {lab_pin.sym} 2280 2500 0 1 {name=l231 lab=vrep}
N 2280 2590 2280 2620 {lab=vg}
C {lab_pin.sym} 2280 2620 0 1 {name=l232 lab=vg}
T {50 fF: couples the replica onto both detector gates} 2320 2520 0 0 0.2 0.2 {}
