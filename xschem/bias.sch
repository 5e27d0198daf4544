v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -340 0 0 {name=p3 lab=VBN}
C {opin.sym} -300 -310 0 0 {name=p4 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1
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
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VSS}
T {core diode, 2 units} 160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M2
W=0.5
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=r1}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
T {K = 8: I = n Ut ln 8 / R, about 200 nA} 160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R1 L=360 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 1 {name=l9 lab=r1}
C {lab_pin.sym} 100 130 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l11 lab=VSS}
T {360 kOhm of high-resistance poly} 160 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 270 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 80 300 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 120 330 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 120 300 0 1 {name=l15 lab=VDD}
T {core mirror} 160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 470 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 120 530 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 120 500 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MSU1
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
C {lab_pin.sym} 120 670 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 120 730 0 1 {name=l22 lab=su}
C {lab_pin.sym} 120 700 0 1 {name=l23 lab=VDD}
T {start-up: weak pull-up, about 10 nA} 160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MSU2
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
C {lab_pin.sym} 120 870 0 1 {name=l24 lab=su}
C {lab_pin.sym} 80 900 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 120 930 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=l27 lab=VSS}
T {pulls su down once the core runs} 160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MSU3
W=0.42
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
C {lab_pin.sym} 120 1070 0 1 {name=l28 lab=n2}
C {lab_pin.sym} 80 1100 0 0 {name=l29 lab=su}
C {lab_pin.sym} 120 1130 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 120 1100 0 1 {name=l31 lab=VSS}
T {injects current until su falls} 160 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -300 0 0 {name=MP3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -330 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 500 -300 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 540 -270 0 1 {name=l34 lab=VBN}
C {lab_pin.sym} 540 -300 0 1 {name=l35 lab=VDD}
T {VBN branch, 300 nA} 580 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MN3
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
C {lab_pin.sym} 540 -130 0 1 {name=l36 lab=VBN}
C {lab_pin.sym} 500 -100 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 540 -70 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 540 -100 0 1 {name=l39 lab=VSS}
T {VBN diode, 3 units} 580 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MN4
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
C {lab_pin.sym} 540 70 0 1 {name=l40 lab=VBP}
C {lab_pin.sym} 500 100 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 540 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l43 lab=VSS}
T {VBP branch, 300 nA} 580 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MP4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 270 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 500 300 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 540 330 0 1 {name=l46 lab=VBP}
C {lab_pin.sym} 540 300 0 1 {name=l47 lab=VDD}
T {VBP diode, 3 units} 580 230 0 0 0.2 0.2 {}
T {Sensor bias: weak-inversion beta multiplier with start-up and line drivers} -300 -560 0 0 0.3 0.3 {}
T {VBN sets 100 nA in nfet W=0.5 L=1; VBP sets 100 nA in pfet W=0.5 L=1} -300 -520 0 0 0.25 0.25 {}
