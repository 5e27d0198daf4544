v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flag latches: one set-dominant latch for each sensor, a reset pulse on the rising edge of CLR, FLAG = FP or FN} -700 -1100 0 0 0.35 0.35 {}
C {iopin.sym} -700 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -940 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -900 0 0 {name=p3 lab=FIREP}
C {ipin.sym} -700 -860 0 0 {name=p4 lab=FIREN}
C {ipin.sym} -700 -820 0 0 {name=p5 lab=MASK}
C {ipin.sym} -700 -780 0 0 {name=p6 lab=CLR}
C {opin.sym} -700 -740 0 0 {name=p7 lab=FP}
C {opin.sym} -700 -700 0 0 {name=p8 lab=FN}
C {opin.sym} -700 -660 0 0 {name=p9 lab=FLAG}
C {sky130_fd_pr/pfet_01v8.sym} -300 -360 0 0 {name=MIMP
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
N -280 -360 -260 -360 {}
C {lab_pin.sym} -260 -360 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=MIMN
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
N -280 -240 -260 -240 {}
C {lab_pin.sym} -260 -240 0 1 {name=l2 lab=VSS}
N -280 -390 -280 -410 {}
C {lab_pin.sym} -280 -410 0 0 {name=l3 lab=VDD}
N -280 -210 -280 -190 {}
C {lab_pin.sym} -280 -190 0 0 {name=l4 lab=VSS}
N -280 -330 -280 -270 {}
C {lab_wire.sym} -280 -300 0 0 {name=l5 lab=maskb}
N -320 -360 -340 -360 {}
N -340 -360 -340 -240 {}
N -340 -240 -320 -240 {}
N -400 -300 -340 -300 {}
C {lab_pin.sym} -400 -300 0 0 {name=l6 lab=MASK}
N -280 -300 -200 -300 {}
C {lab_pin.sym} -200 -300 0 1 {name=l7 lab=maskb}
T {mask inverter, minimum} -250 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 240 0 0 {name=MD1P
W=0.42
L=0.8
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
N -280 240 -260 240 {}
C {lab_pin.sym} -260 240 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 360 0 0 {name=MD1N
W=0.42
L=0.8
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
N -280 360 -260 360 {}
C {lab_pin.sym} -260 360 0 1 {name=l9 lab=VSS}
N -280 210 -280 190 {}
C {lab_pin.sym} -280 190 0 0 {name=l10 lab=VDD}
N -280 390 -280 410 {}
C {lab_pin.sym} -280 410 0 0 {name=l11 lab=VSS}
N -280 270 -280 330 {}
C {lab_wire.sym} -280 300 0 0 {name=l12 lab=c1}
N -320 240 -340 240 {}
N -340 240 -340 360 {}
N -340 360 -320 360 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 240 0 0 {name=MD2P
W=0.42
L=0.8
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
N -40 240 -20 240 {}
C {lab_pin.sym} -20 240 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -60 360 0 0 {name=MD2N
W=0.42
L=0.8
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
N -40 360 -20 360 {}
C {lab_pin.sym} -20 360 0 1 {name=l14 lab=VSS}
N -40 210 -40 190 {}
C {lab_pin.sym} -40 190 0 0 {name=l15 lab=VDD}
N -40 390 -40 410 {}
C {lab_pin.sym} -40 410 0 0 {name=l16 lab=VSS}
N -40 270 -40 330 {}
C {lab_wire.sym} -40 300 0 0 {name=l17 lab=c2}
N -80 240 -100 240 {}
N -100 240 -100 360 {}
N -100 360 -80 360 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 240 0 0 {name=MD3P
W=0.42
L=0.8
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
N 200 240 220 240 {}
C {lab_pin.sym} 220 240 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 180 360 0 0 {name=MD3N
W=0.42
L=0.8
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
N 200 360 220 360 {}
C {lab_pin.sym} 220 360 0 1 {name=l19 lab=VSS}
N 200 210 200 190 {}
C {lab_pin.sym} 200 190 0 0 {name=l20 lab=VDD}
N 200 390 200 410 {}
C {lab_pin.sym} 200 410 0 0 {name=l21 lab=VSS}
N 200 270 200 330 {}
C {lab_wire.sym} 200 300 0 0 {name=l22 lab=c3}
N 160 240 140 240 {}
N 140 240 140 360 {}
N 140 360 160 360 {}
N -420 300 -340 300 {}
C {lab_pin.sym} -420 300 0 0 {name=l23 lab=CLR}
N -280 300 -100 300 {}
N -40 300 140 300 {}
T {delay line: three inverters with L 0.8 set the reset pulse to 0.6 ns at ff and 1.1 ns at ss;} -300 420 0 0 0.15 0.15 {}
T {at L 0.4 the 0.4 ns pulse at ss ended before FP fell, and the hold path set the latch again} -300 456 0 0 0.15 0.15 {}
T {c3 is CLR inverted and late, so rstb falls only while both are high} -300 438 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 210 0 0 {name=MRP1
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
N 480 210 500 210 {}
C {lab_pin.sym} 500 210 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 210 0 0 {name=MRP2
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
N 640 210 660 210 {}
C {lab_pin.sym} 660 210 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 340 0 0 {name=MRN1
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
N 640 340 660 340 {}
C {lab_pin.sym} 660 340 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 450 0 0 {name=MRN2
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
N 640 450 660 450 {}
C {lab_pin.sym} 660 450 0 1 {name=l27 lab=VSS}
N 480 180 480 160 {}
C {lab_pin.sym} 480 160 0 0 {name=l28 lab=VDD}
N 640 180 640 160 {}
C {lab_pin.sym} 640 160 0 0 {name=l29 lab=VDD}
N 640 480 640 500 {}
C {lab_pin.sym} 640 500 0 0 {name=l30 lab=VSS}
N 480 240 480 260 {}
N 480 260 640 260 {}
N 640 260 640 240 {}
N 640 260 640 310 {}
C {lab_wire.sym} 640 280 0 0 {name=l31 lab=rstb}
N 640 370 640 420 {}
C {lab_wire.sym} 640 395 0 0 {name=l32 lab=r1}
N 200 300 420 300 {}
N 420 300 420 210 {}
N 420 210 440 210 {}
N 420 300 420 450 {}
N 420 450 600 450 {}
N 600 210 580 210 {}
C {lab_pin.sym} 580 210 0 0 {name=l33 lab=CLR}
N 600 340 580 340 {}
C {lab_pin.sym} 580 340 0 0 {name=l34 lab=CLR}
N 640 260 760 260 {}
C {lab_pin.sym} 760 260 0 1 {name=l35 lab=rstb}
T {rstb = not (CLR and c3), minimum} 680 380 0 0 0.15 0.15 {}
T {FP latch} 1000 -880 0 0 0.25 0.25 {}
T {fpb = not ((FP and rstb) or (FIREP and maskb)); with rstb low and FIREP high no pull-up path} 1230 -900 0 0 0.15 0.15 {}
T {conducts, so set wins; set pair W0.84 pulls fpb down against the feedback pair in about 0.1 ns} 1230 -882 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -740 0 0 {name=MUP1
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
N 1020 -740 1040 -740 {}
C {lab_pin.sym} 1040 -740 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -740 0 0 {name=MUP2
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
N 1200 -740 1220 -740 {}
C {lab_pin.sym} 1220 -740 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -620 0 0 {name=MUP3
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
N 1020 -620 1040 -620 {}
C {lab_pin.sym} 1040 -620 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -620 0 0 {name=MUP4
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
N 1200 -620 1220 -620 {}
C {lab_pin.sym} 1220 -620 0 1 {name=l39 lab=VDD}
N 1020 -770 1020 -790 {}
C {lab_pin.sym} 1020 -790 0 0 {name=l40 lab=VDD}
N 1200 -770 1200 -790 {}
C {lab_pin.sym} 1200 -790 0 0 {name=l41 lab=VDD}
N 1020 -710 1020 -680 {}
N 1020 -680 1200 -680 {}
N 1200 -680 1200 -710 {}
C {lab_wire.sym} 1110 -680 0 0 {name=l42 lab=up}
N 1020 -680 1020 -650 {}
N 1200 -680 1200 -650 {}
N 1020 -590 1020 -560 {}
N 1020 -560 1200 -560 {}
N 1200 -560 1200 -590 {}
C {lab_wire.sym} 1110 -560 0 0 {name=l43 lab=fpb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -490 0 0 {name=MHP1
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
N 1020 -490 1040 -490 {}
C {lab_pin.sym} 1040 -490 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -390 0 0 {name=MHP2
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
N 1020 -390 1040 -390 {}
C {lab_pin.sym} 1040 -390 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -490 0 0 {name=MSP1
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
N 1200 -490 1220 -490 {}
C {lab_pin.sym} 1220 -490 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -390 0 0 {name=MSP2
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
N 1200 -390 1220 -390 {}
C {lab_pin.sym} 1220 -390 0 1 {name=l47 lab=VSS}
N 1020 -560 1020 -520 {}
N 1200 -560 1200 -520 {}
N 1020 -460 1020 -420 {}
C {lab_wire.sym} 1020 -440 0 0 {name=l48 lab=hp}
N 1200 -460 1200 -420 {}
C {lab_wire.sym} 1200 -440 0 0 {name=l49 lab=sp}
N 1020 -360 1020 -340 {}
C {lab_pin.sym} 1020 -340 0 0 {name=l50 lab=VSS}
N 1200 -360 1200 -340 {}
C {lab_pin.sym} 1200 -340 0 0 {name=l51 lab=VSS}
N 980 -740 960 -740 {}
C {lab_pin.sym} 960 -740 0 0 {name=l52 lab=FP}
N 980 -490 960 -490 {}
C {lab_pin.sym} 960 -490 0 0 {name=l53 lab=FP}
N 1160 -740 1140 -740 {}
C {lab_pin.sym} 1140 -740 0 0 {name=l54 lab=rstb}
N 980 -390 960 -390 {}
C {lab_pin.sym} 960 -390 0 0 {name=l55 lab=rstb}
N 980 -620 960 -620 {}
C {lab_pin.sym} 960 -620 0 0 {name=l56 lab=FIREP}
N 1160 -490 1140 -490 {}
C {lab_pin.sym} 1140 -490 0 0 {name=l57 lab=FIREP}
N 1160 -620 1140 -620 {}
C {lab_pin.sym} 1140 -620 0 0 {name=l58 lab=maskb}
N 1160 -390 1140 -390 {}
C {lab_pin.sym} 1140 -390 0 0 {name=l59 lab=maskb}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -620 0 0 {name=MOPP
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
N 1440 -620 1460 -620 {}
C {lab_pin.sym} 1460 -620 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -500 0 0 {name=MOPN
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
N 1440 -500 1460 -500 {}
C {lab_pin.sym} 1460 -500 0 1 {name=l61 lab=VSS}
N 1440 -650 1440 -670 {}
C {lab_pin.sym} 1440 -670 0 0 {name=l62 lab=VDD}
N 1440 -470 1440 -450 {}
C {lab_pin.sym} 1440 -450 0 0 {name=l63 lab=VSS}
N 1440 -590 1440 -530 {}
N 1200 -560 1380 -560 {}
N 1400 -620 1380 -620 {}
N 1380 -620 1380 -500 {}
N 1380 -500 1400 -500 {}
N 1440 -560 1500 -560 {}
C {lab_pin.sym} 1500 -560 0 1 {name=l64 lab=FP}
T {FN latch} 1000 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=MUN1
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
N 1020 260 1040 260 {}
C {lab_pin.sym} 1040 260 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 260 0 0 {name=MUN2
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
N 1200 260 1220 260 {}
C {lab_pin.sym} 1220 260 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 380 0 0 {name=MUN3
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
N 1020 380 1040 380 {}
C {lab_pin.sym} 1040 380 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 380 0 0 {name=MUN4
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
N 1200 380 1220 380 {}
C {lab_pin.sym} 1220 380 0 1 {name=l68 lab=VDD}
N 1020 230 1020 210 {}
C {lab_pin.sym} 1020 210 0 0 {name=l69 lab=VDD}
N 1200 230 1200 210 {}
C {lab_pin.sym} 1200 210 0 0 {name=l70 lab=VDD}
N 1020 290 1020 320 {}
N 1020 320 1200 320 {}
N 1200 320 1200 290 {}
C {lab_wire.sym} 1110 320 0 0 {name=l71 lab=un}
N 1020 320 1020 350 {}
N 1200 320 1200 350 {}
N 1020 410 1020 440 {}
N 1020 440 1200 440 {}
N 1200 440 1200 410 {}
C {lab_wire.sym} 1110 440 0 0 {name=l72 lab=fnb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 510 0 0 {name=MHN1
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
N 1020 510 1040 510 {}
C {lab_pin.sym} 1040 510 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 610 0 0 {name=MHN2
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
N 1020 610 1040 610 {}
C {lab_pin.sym} 1040 610 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 510 0 0 {name=MSN1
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
N 1200 510 1220 510 {}
C {lab_pin.sym} 1220 510 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 610 0 0 {name=MSN2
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
N 1200 610 1220 610 {}
C {lab_pin.sym} 1220 610 0 1 {name=l76 lab=VSS}
N 1020 440 1020 480 {}
N 1200 440 1200 480 {}
N 1020 540 1020 580 {}
C {lab_wire.sym} 1020 560 0 0 {name=l77 lab=hn}
N 1200 540 1200 580 {}
C {lab_wire.sym} 1200 560 0 0 {name=l78 lab=sn}
N 1020 640 1020 660 {}
C {lab_pin.sym} 1020 660 0 0 {name=l79 lab=VSS}
N 1200 640 1200 660 {}
C {lab_pin.sym} 1200 660 0 0 {name=l80 lab=VSS}
N 980 260 960 260 {}
C {lab_pin.sym} 960 260 0 0 {name=l81 lab=FN}
N 980 510 960 510 {}
C {lab_pin.sym} 960 510 0 0 {name=l82 lab=FN}
N 1160 260 1140 260 {}
C {lab_pin.sym} 1140 260 0 0 {name=l83 lab=rstb}
N 980 610 960 610 {}
C {lab_pin.sym} 960 610 0 0 {name=l84 lab=rstb}
N 980 380 960 380 {}
C {lab_pin.sym} 960 380 0 0 {name=l85 lab=FIREN}
N 1160 510 1140 510 {}
C {lab_pin.sym} 1140 510 0 0 {name=l86 lab=FIREN}
N 1160 380 1140 380 {}
C {lab_pin.sym} 1140 380 0 0 {name=l87 lab=maskb}
N 1160 610 1140 610 {}
C {lab_pin.sym} 1140 610 0 0 {name=l88 lab=maskb}
C {sky130_fd_pr/pfet_01v8.sym} 1420 380 0 0 {name=MONP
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
N 1440 380 1460 380 {}
C {lab_pin.sym} 1460 380 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 500 0 0 {name=MONN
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
N 1440 500 1460 500 {}
C {lab_pin.sym} 1460 500 0 1 {name=l90 lab=VSS}
N 1440 350 1440 330 {}
C {lab_pin.sym} 1440 330 0 0 {name=l91 lab=VDD}
N 1440 530 1440 550 {}
C {lab_pin.sym} 1440 550 0 0 {name=l92 lab=VSS}
N 1440 410 1440 470 {}
N 1200 440 1380 440 {}
N 1400 380 1380 380 {}
N 1380 380 1380 500 {}
N 1380 500 1400 500 {}
N 1440 440 1500 440 {}
C {lab_pin.sym} 1500 440 0 1 {name=l93 lab=FN}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -120 0 0 {name=MFP1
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
model=pfet_01v8
spiceprefix=X
}
N 1920 -120 1940 -120 {}
C {lab_pin.sym} 1940 -120 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -120 0 0 {name=MFP2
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
model=pfet_01v8
spiceprefix=X
}
N 2100 -120 2120 -120 {}
C {lab_pin.sym} 2120 -120 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 20 0 0 {name=MFN1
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
N 2100 20 2120 20 {}
C {lab_pin.sym} 2120 20 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 130 0 0 {name=MFN2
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
N 2100 130 2120 130 {}
C {lab_pin.sym} 2120 130 0 1 {name=l97 lab=VSS}
N 1920 -150 1920 -170 {}
C {lab_pin.sym} 1920 -170 0 0 {name=l98 lab=VDD}
N 2100 -150 2100 -170 {}
C {lab_pin.sym} 2100 -170 0 0 {name=l99 lab=VDD}
N 2100 160 2100 180 {}
C {lab_pin.sym} 2100 180 0 0 {name=l100 lab=VSS}
N 1920 -90 1920 -60 {}
N 1920 -60 2100 -60 {}
N 2100 -60 2100 -90 {}
N 2100 -60 2100 -10 {}
N 2100 50 2100 100 {}
C {lab_wire.sym} 2100 75 0 0 {name=l101 lab=f1}
N 2100 -60 2200 -60 {}
C {lab_pin.sym} 2200 -60 0 1 {name=l102 lab=FLAG}
N 1300 -560 1300 -300 {}
N 1300 -300 1780 -300 {}
N 1780 -300 1780 -120 {}
N 1780 -120 1880 -120 {}
N 1780 -120 1780 20 {}
N 1780 20 2060 20 {}
N 1300 440 1300 200 {}
N 1300 200 1820 200 {}
N 1820 200 1820 130 {}
N 1820 130 2060 130 {}
N 1820 130 1820 -200 {}
N 1820 -200 2040 -200 {}
N 2040 -200 2040 -120 {}
N 2040 -120 2060 -120 {}
T {FLAG driver W0.84: 8 fF of wire and a buf_1 at the pin in about 0.1 ns} 2140 -200 0 0 0.15 0.15 {}
