v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sensor bias: weak-inversion beta multiplier with start-up, VBN and VBP diodes and a VBN pre-charge follower} -300 -520 0 0 0.3 0.3 {}
T {unit current about 50 nA: nfet W=0.5 L=1 on VBN, pfet W=0.5 L=1 on VBP} -300 -485 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -340 0 0 {name=p3 lab=VBN}
C {opin.sym} -300 -310 0 0 {name=p4 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPA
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
model=pfet_01v8
spiceprefix=X
}
T {core mirror, 4 units} 140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=p}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MNA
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
T {4 units at the unit current} 140 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPB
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=p}
C {lab_pin.sym} 120 130 0 1 {name=l11 lab=p}
C {lab_pin.sym} 120 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MNB
W=0.5
L=1
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {8 times MNA: n Ut ln 8 across R1} 140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 270 0 1 {name=l13 lab=p}
C {lab_pin.sym} 80 300 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 120 330 0 1 {name=l15 lab=r}
C {lab_pin.sym} 120 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 500 0 0 {name=R1 L=350 model=res_high_po_0p35 spiceprefix=X mult=1}
T {350 kohm: about 200 nA in each core branch} 140 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 470 0 1 {name=l17 lab=r}
C {lab_pin.sym} 100 530 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MSU0
W=0.42
L=20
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
T {start-up pull-up, about 100 nA} 140 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 670 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 120 730 0 1 {name=l22 lab=su0}
C {lab_pin.sym} 120 700 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MSU1
W=0.42
L=20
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
C {lab_pin.sym} 120 870 0 1 {name=l24 lab=su0}
C {lab_pin.sym} 80 900 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 120 930 0 1 {name=l26 lab=su}
C {lab_pin.sym} 120 900 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MSN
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
T {pulls su low once the core runs} 140 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1070 0 1 {name=l28 lab=su}
C {lab_pin.sym} 80 1100 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 120 1130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 120 1100 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -300 0 0 {name=MST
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
T {start-up current into n1 while su is high} 600 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -330 0 1 {name=l32 lab=n1}
C {lab_pin.sym} 540 -300 0 0 {name=l33 lab=su}
C {lab_pin.sym} 580 -270 0 1 {name=l34 lab=p}
C {lab_pin.sym} 580 -300 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=MPN
W=0.5
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {6 units into the VBN diode} 600 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -130 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 540 -100 0 0 {name=l37 lab=p}
C {lab_pin.sym} 580 -70 0 1 {name=l38 lab=VBN}
C {lab_pin.sym} 580 -100 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MDN
W=0.5
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {VBN diode, 6 units} 600 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 70 0 1 {name=l40 lab=VBN}
C {lab_pin.sym} 540 100 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 580 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 580 100 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MNP
W=0.5
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {6 units into the VBP diode} 600 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 270 0 1 {name=l44 lab=VBP}
C {lab_pin.sym} 540 300 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 580 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 580 300 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 500 0 0 {name=MDP
W=0.5
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {VBP diode, 6 units} 600 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 470 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 540 500 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 580 530 0 1 {name=l50 lab=VBP}
C {lab_pin.sym} 580 500 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 700 0 0 {name=MPX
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
model=pfet_01v8
spiceprefix=X
}
T {one unit for the follower gate} 600 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 670 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 540 700 0 0 {name=l53 lab=p}
C {lab_pin.sym} 580 730 0 1 {name=l54 lab=x}
C {lab_pin.sym} 580 700 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MFX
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
T {replica of MFN} 600 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 870 0 1 {name=l56 lab=x}
C {lab_pin.sym} 540 900 0 0 {name=l57 lab=x}
C {lab_pin.sym} 580 930 0 1 {name=l58 lab=y}
C {lab_pin.sym} 580 900 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1100 0 0 {name=MFY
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
T {2 units: y sits about 30 mV below VBN} 600 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1070 0 1 {name=l60 lab=y}
C {lab_pin.sym} 540 1100 0 0 {name=l61 lab=y}
C {lab_pin.sym} 580 1130 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 580 1100 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -300 0 0 {name=MFN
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
T {pre-charge follower: charges the 2 pF VBN line, nearly off once VBN is within 30 mV} 1060 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -330 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1000 -300 0 0 {name=l65 lab=x}
C {lab_pin.sym} 1040 -270 0 1 {name=l66 lab=VBN}
C {lab_pin.sym} 1040 -300 0 1 {name=l67 lab=VSS}
