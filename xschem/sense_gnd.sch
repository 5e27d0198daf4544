v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GND rail sensor: slow series NMOS with read bypass, leaking replica rail, source-driven PMOS pair on trimmed unit tails} -2300 -1320 0 0 0.35 0.35 {}
C {iopin.sym} -2300 -1160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2300 -1120 0 0 {name=p2 lab=GNDV}
C {iopin.sym} -2300 -1080 0 0 {name=p3 lab=VSS}
C {ipin.sym} -2300 -1040 0 0 {name=p4 lab=VBP}
C {ipin.sym} -2300 -1000 0 0 {name=p5 lab=RBYP}
C {ipin.sym} -2300 -960 0 0 {name=p6 lab=T0}
C {ipin.sym} -2300 -920 0 0 {name=p7 lab=T1}
C {ipin.sym} -2300 -880 0 0 {name=p8 lab=T2}
C {ipin.sym} -2300 -840 0 0 {name=p9 lab=T3}
C {ipin.sym} -2300 -800 0 0 {name=p10 lab=CAL}
C {ipin.sym} -2300 -760 0 0 {name=p11 lab=MASK}
C {opin.sym} -2300 -720 0 0 {name=p12 lab=FIRE}
T {GNDV} -1960 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} -1960 -800 0 0 {name=l1 lab=GNDV}
N -1960 -800 -1000 -800 {}
C {sky130_fd_pr/nfet_01v8.sym} -1880 -700 0 0 {name=MS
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
model=nfet_01v8
spiceprefix=X
}
N -1860 -700 -1840 -700 {}
C {lab_pin.sym} -1840 -700 0 1 {name=l2 lab=VSS}
N -1860 -730 -1860 -800 {}
N -1860 -670 -1860 -650 {}
C {lab_pin.sym} -1860 -650 0 0 {name=l3 lab=VSS}
N -1900 -700 -1920 -700 {}
C {lab_pin.sym} -1920 -700 0 0 {name=l4 lab=VDD}
T {series W0.42 L6: about 60 kohm, so} -1830 -760 0 0 0.15 0.15 {}
T {GNDV (about 110 fF) recovers in} -1830 -742 0 0 0.15 0.15 {}
T {about 5 ns and rests below 30 mV} -1830 -724 0 0 0.15 0.15 {}
T {with the array leakage at 125 C} -1830 -706 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -700 0 0 {name=MB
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
N -1480 -700 -1460 -700 {}
C {lab_pin.sym} -1460 -700 0 1 {name=l5 lab=VSS}
N -1480 -730 -1480 -800 {}
N -1480 -670 -1480 -650 {}
C {lab_pin.sym} -1480 -650 0 0 {name=l6 lab=VSS}
N -1520 -700 -1540 -700 {}
C {lab_pin.sym} -1540 -700 0 0 {name=l7 lab=RBYP}
T {bypass W4: shorts GNDV during} -1450 -760 0 0 0.15 0.15 {}
T {every access} -1450 -742 0 0 0.15 0.15 {}
T {replica rail} -1960 -410 0 0 0.2 0.2 {}
N -1880 -380 -700 -380 {}
C {lab_wire.sym} -1290 -380 0 0 {name=l8 lab=rep}
C {sky130_fd_pr/nfet_01v8.sym} -1880 -280 0 0 {name=MR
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
model=nfet_01v8
spiceprefix=X
}
N -1860 -280 -1840 -280 {}
C {lab_pin.sym} -1840 -280 0 1 {name=l9 lab=VSS}
N -1860 -310 -1860 -380 {}
N -1860 -250 -1860 -230 {}
C {lab_pin.sym} -1860 -230 0 0 {name=l10 lab=VSS}
N -1900 -280 -1920 -280 {}
C {lab_pin.sym} -1920 -280 0 0 {name=l11 lab=VDD}
T {same device as MS} -1830 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -280 0 0 {name=MBR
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
N -1480 -280 -1460 -280 {}
C {lab_pin.sym} -1460 -280 0 1 {name=l12 lab=VSS}
N -1480 -310 -1480 -380 {}
N -1480 -250 -1480 -230 {}
C {lab_pin.sym} -1480 -230 0 0 {name=l13 lab=VSS}
N -1520 -280 -1540 -280 {}
C {lab_pin.sym} -1540 -280 0 0 {name=l14 lab=RBYP}
T {same as MB, so that the RBYP} -1450 -250 0 0 0.15 0.15 {}
T {edges reach both rails alike} -1450 -232 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 -290 0 0 {name=CR model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
N -1120 -320 -1120 -380 {}
N -1120 -260 -1120 -240 {}
C {lab_pin.sym} -1120 -240 0 0 {name=l15 lab=VSS}
T {3.5x3.5 MIM: with the devices on the} -1090 -260 0 0 0.15 0.15 {}
T {replica it matches the tau of GNDV} -1090 -242 0 0 0.15 0.15 {}
T {copy of the off devices of the 16 cells (mult=16: a leakage} -1900 -600 0 0 0.15 0.15 {}
T {copy, not matched units), so that both rails rest alike} -1900 -582 0 0 0.15 0.15 {}
T {and rise alike when RBYP falls at 125 C} -1900 -564 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -480 0 0 {name=MLN
W=0.84
L=0.15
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
N -1680 -480 -1660 -480 {}
C {lab_pin.sym} -1660 -480 0 1 {name=l16 lab=VSS}
N -1680 -510 -1680 -530 {}
C {lab_pin.sym} -1680 -530 0 0 {name=l17 lab=VDD}
N -1680 -450 -1680 -380 {}
N -1720 -480 -1740 -480 {}
N -1740 -480 -1740 -380 {}
T {pull-downs} -1650 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1440 -480 0 0 {name=MLA
W=0.42
L=0.15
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
N -1420 -480 -1400 -480 {}
C {lab_pin.sym} -1400 -480 0 1 {name=l18 lab=VSS}
N -1420 -510 -1420 -530 {}
C {lab_pin.sym} -1420 -530 0 0 {name=l19 lab=VDD}
N -1420 -450 -1420 -380 {}
N -1460 -480 -1480 -480 {}
C {lab_pin.sym} -1480 -480 0 0 {name=l20 lab=VSS}
T {access} -1390 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -480 0 0 {name=MLP
W=0.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -1160 -480 -1140 -480 {}
C {lab_pin.sym} -1140 -480 0 1 {name=l21 lab=VDD}
N -1160 -510 -1160 -530 {}
C {lab_pin.sym} -1160 -530 0 0 {name=l22 lab=VDD}
N -1160 -450 -1160 -380 {}
N -1200 -480 -1220 -480 {}
C {lab_pin.sym} -1220 -480 0 0 {name=l23 lab=VDD}
T {pull-ups} -1130 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -740 0 0 {name=CS model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N -1000 -770 -1000 -800 {}
N -1000 -710 -1000 -680 {}
T {9x9 MIM: source coupling} -975 -790 0 0 0.15 0.15 {}
T {ratio about 0.93} -975 -772 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -500 2 0 {name=CF model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N -850 -470 -850 -380 {}
N -850 -530 -850 -620 {}
T {equal to CS} -825 -500 0 0 0.15 0.15 {}
N -1000 -680 2380 -680 {}
C {lab_wire.sym} -500 -680 0 0 {name=l24 lab=ss}
N -850 -620 1880 -620 {}
C {lab_wire.sym} -500 -620 0 0 {name=l25 lab=sr}
T {tail units: pfet W0.42 L3 on VBP, about 20 nA each, one size and one bin, so the rest balance} -320 -1150 0 0 0.15 0.15 {}
T {is a count of units: sense 17 - code, reference 6 + code, and 2 more in the sense tail while CAL is high} -320 -1132 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1000 0 0 {name=MUS[1:0]
W=0.42
L=3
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
N -280 -1000 -260 -1000 {}
C {lab_pin.sym} -260 -1000 0 1 {name=l26 lab=VDD}
N -280 -1030 -280 -1050 {}
C {lab_pin.sym} -280 -1050 0 0 {name=l27 lab=VDD}
N -320 -1000 -340 -1000 {}
C {lab_pin.sym} -340 -1000 0 0 {name=l28 lab=VBP}
N -280 -970 -280 -680 {}
T {sense} -250 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1000 0 0 {name=MUR[5:0]
W=0.42
L=3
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
N -80 -1000 -60 -1000 {}
C {lab_pin.sym} -60 -1000 0 1 {name=l29 lab=VDD}
N -80 -1030 -80 -1050 {}
C {lab_pin.sym} -80 -1050 0 0 {name=l30 lab=VDD}
N -120 -1000 -140 -1000 {}
C {lab_pin.sym} -140 -1000 0 0 {name=l31 lab=VBP}
N -80 -970 -80 -620 {}
T {reference} -50 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MU0
W=0.42
L=3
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
N 220 -1000 240 -1000 {}
C {lab_pin.sym} 240 -1000 0 1 {name=l32 lab=VDD}
N 220 -1030 220 -1050 {}
C {lab_pin.sym} 220 -1050 0 0 {name=l33 lab=VDD}
N 180 -1000 160 -1000 {}
C {lab_pin.sym} 160 -1000 0 0 {name=l34 lab=VBP}
T {1 unit} 250 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -850 0 0 {name=MWS0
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
N 220 -850 240 -850 {}
C {lab_pin.sym} 240 -850 0 1 {name=l35 lab=VDD}
N 220 -970 220 -880 {}
C {lab_wire.sym} 220 -925 0 0 {name=l36 lab=g0}
N 180 -850 160 -850 {}
C {lab_pin.sym} 160 -850 0 0 {name=l37 lab=T0}
N 220 -820 220 -680 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -850 0 1 {name=MWR0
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
N 380 -850 360 -850 {}
C {lab_pin.sym} 360 -850 0 0 {name=l38 lab=VDD}
N 380 -880 380 -930 {}
N 380 -930 220 -930 {}
N 380 -820 380 -620 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -900 0 1 {name=MIP0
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
N 520 -900 500 -900 {}
C {lab_pin.sym} 500 -900 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 540 -800 0 1 {name=MIN0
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
N 520 -800 500 -800 {}
C {lab_pin.sym} 500 -800 0 0 {name=l40 lab=VSS}
N 520 -930 520 -950 {}
C {lab_pin.sym} 520 -950 0 0 {name=l41 lab=VDD}
N 520 -770 520 -750 {}
C {lab_pin.sym} 520 -750 0 0 {name=l42 lab=VSS}
N 520 -870 520 -830 {}
C {lab_wire.sym} 520 -850 0 0 {name=l43 lab=tb0}
N 520 -850 420 -850 {}
N 560 -900 580 -900 {}
N 580 -900 580 -800 {}
N 580 -800 560 -800 {}
N 580 -850 600 -850 {}
C {lab_pin.sym} 600 -850 0 1 {name=l44 lab=T0}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MU1[1:0]
W=0.42
L=3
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
N 720 -1000 740 -1000 {}
C {lab_pin.sym} 740 -1000 0 1 {name=l45 lab=VDD}
N 720 -1030 720 -1050 {}
C {lab_pin.sym} 720 -1050 0 0 {name=l46 lab=VDD}
N 680 -1000 660 -1000 {}
C {lab_pin.sym} 660 -1000 0 0 {name=l47 lab=VBP}
T {2 units} 750 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -850 0 0 {name=MWS1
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
N 720 -850 740 -850 {}
C {lab_pin.sym} 740 -850 0 1 {name=l48 lab=VDD}
N 720 -970 720 -880 {}
C {lab_wire.sym} 720 -925 0 0 {name=l49 lab=g1}
N 680 -850 660 -850 {}
C {lab_pin.sym} 660 -850 0 0 {name=l50 lab=T1}
N 720 -820 720 -680 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -850 0 1 {name=MWR1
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
N 880 -850 860 -850 {}
C {lab_pin.sym} 860 -850 0 0 {name=l51 lab=VDD}
N 880 -880 880 -930 {}
N 880 -930 720 -930 {}
N 880 -820 880 -620 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -900 0 1 {name=MIP1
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
N 1020 -900 1000 -900 {}
C {lab_pin.sym} 1000 -900 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -800 0 1 {name=MIN1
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
N 1020 -800 1000 -800 {}
C {lab_pin.sym} 1000 -800 0 0 {name=l53 lab=VSS}
N 1020 -930 1020 -950 {}
C {lab_pin.sym} 1020 -950 0 0 {name=l54 lab=VDD}
N 1020 -770 1020 -750 {}
C {lab_pin.sym} 1020 -750 0 0 {name=l55 lab=VSS}
N 1020 -870 1020 -830 {}
C {lab_wire.sym} 1020 -850 0 0 {name=l56 lab=tb1}
N 1020 -850 920 -850 {}
N 1060 -900 1080 -900 {}
N 1080 -900 1080 -800 {}
N 1080 -800 1060 -800 {}
N 1080 -850 1100 -850 {}
C {lab_pin.sym} 1100 -850 0 1 {name=l57 lab=T1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MU2[3:0]
W=0.42
L=3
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
N 1220 -1000 1240 -1000 {}
C {lab_pin.sym} 1240 -1000 0 1 {name=l58 lab=VDD}
N 1220 -1030 1220 -1050 {}
C {lab_pin.sym} 1220 -1050 0 0 {name=l59 lab=VDD}
N 1180 -1000 1160 -1000 {}
C {lab_pin.sym} 1160 -1000 0 0 {name=l60 lab=VBP}
T {4 units} 1250 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -850 0 0 {name=MWS2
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
N 1220 -850 1240 -850 {}
C {lab_pin.sym} 1240 -850 0 1 {name=l61 lab=VDD}
N 1220 -970 1220 -880 {}
C {lab_wire.sym} 1220 -925 0 0 {name=l62 lab=g2}
N 1180 -850 1160 -850 {}
C {lab_pin.sym} 1160 -850 0 0 {name=l63 lab=T2}
N 1220 -820 1220 -680 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -850 0 1 {name=MWR2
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
N 1380 -850 1360 -850 {}
C {lab_pin.sym} 1360 -850 0 0 {name=l64 lab=VDD}
N 1380 -880 1380 -930 {}
N 1380 -930 1220 -930 {}
N 1380 -820 1380 -620 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -900 0 1 {name=MIP2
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
N 1520 -900 1500 -900 {}
C {lab_pin.sym} 1500 -900 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -800 0 1 {name=MIN2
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
N 1520 -800 1500 -800 {}
C {lab_pin.sym} 1500 -800 0 0 {name=l66 lab=VSS}
N 1520 -930 1520 -950 {}
C {lab_pin.sym} 1520 -950 0 0 {name=l67 lab=VDD}
N 1520 -770 1520 -750 {}
C {lab_pin.sym} 1520 -750 0 0 {name=l68 lab=VSS}
N 1520 -870 1520 -830 {}
C {lab_wire.sym} 1520 -850 0 0 {name=l69 lab=tb2}
N 1520 -850 1420 -850 {}
N 1560 -900 1580 -900 {}
N 1580 -900 1580 -800 {}
N 1580 -800 1560 -800 {}
N 1580 -850 1600 -850 {}
C {lab_pin.sym} 1600 -850 0 1 {name=l70 lab=T2}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1000 0 0 {name=MU3[7:0]
W=0.42
L=3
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
N 1720 -1000 1740 -1000 {}
C {lab_pin.sym} 1740 -1000 0 1 {name=l71 lab=VDD}
N 1720 -1030 1720 -1050 {}
C {lab_pin.sym} 1720 -1050 0 0 {name=l72 lab=VDD}
N 1680 -1000 1660 -1000 {}
C {lab_pin.sym} 1660 -1000 0 0 {name=l73 lab=VBP}
T {8 units} 1750 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -850 0 0 {name=MWS3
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
N 1720 -850 1740 -850 {}
C {lab_pin.sym} 1740 -850 0 1 {name=l74 lab=VDD}
N 1720 -970 1720 -880 {}
C {lab_wire.sym} 1720 -925 0 0 {name=l75 lab=g3}
N 1680 -850 1660 -850 {}
C {lab_pin.sym} 1660 -850 0 0 {name=l76 lab=T3}
N 1720 -820 1720 -680 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -850 0 1 {name=MWR3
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
N 1880 -850 1860 -850 {}
C {lab_pin.sym} 1860 -850 0 0 {name=l77 lab=VDD}
N 1880 -880 1880 -930 {}
N 1880 -930 1720 -930 {}
N 1880 -820 1880 -620 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -900 0 1 {name=MIP3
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
N 2020 -900 2000 -900 {}
C {lab_pin.sym} 2000 -900 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -800 0 1 {name=MIN3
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
N 2020 -800 2000 -800 {}
C {lab_pin.sym} 2000 -800 0 0 {name=l79 lab=VSS}
N 2020 -930 2020 -950 {}
C {lab_pin.sym} 2020 -950 0 0 {name=l80 lab=VDD}
N 2020 -770 2020 -750 {}
C {lab_pin.sym} 2020 -750 0 0 {name=l81 lab=VSS}
N 2020 -870 2020 -830 {}
C {lab_wire.sym} 2020 -850 0 0 {name=l82 lab=tb3}
N 2020 -850 1920 -850 {}
N 2060 -900 2080 -900 {}
N 2080 -900 2080 -800 {}
N 2080 -800 2060 -800 {}
N 2080 -850 2100 -850 {}
C {lab_pin.sym} 2100 -850 0 1 {name=l83 lab=T3}
T {switches and inverters W0.42 L0.15: a set bit moves its units from the sense to the reference tail} 240 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1000 0 0 {name=MUG[1:0]
W=0.42
L=3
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
N 2220 -1000 2240 -1000 {}
C {lab_pin.sym} 2240 -1000 0 1 {name=l84 lab=VDD}
N 2220 -1030 2220 -1050 {}
C {lab_pin.sym} 2220 -1050 0 0 {name=l85 lab=VDD}
N 2180 -1000 2160 -1000 {}
C {lab_pin.sym} 2160 -1000 0 0 {name=l86 lab=VBP}
T {guard} 2250 -980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -850 0 1 {name=MGS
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
N 2380 -850 2360 -850 {}
C {lab_pin.sym} 2360 -850 0 0 {name=l87 lab=VDD}
N 2220 -970 2220 -930 {}
N 2220 -930 2380 -930 {}
N 2380 -930 2380 -880 {}
C {lab_wire.sym} 2220 -950 0 0 {name=l88 lab=gg}
N 2380 -820 2380 -680 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -900 0 1 {name=MCP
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
N 2520 -900 2500 -900 {}
C {lab_pin.sym} 2500 -900 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -800 0 1 {name=MCN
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
N 2520 -800 2500 -800 {}
C {lab_pin.sym} 2500 -800 0 0 {name=l90 lab=VSS}
N 2520 -930 2520 -950 {}
C {lab_pin.sym} 2520 -950 0 0 {name=l91 lab=VDD}
N 2520 -770 2520 -750 {}
C {lab_pin.sym} 2520 -750 0 0 {name=l92 lab=VSS}
N 2520 -870 2520 -830 {}
C {lab_wire.sym} 2520 -850 0 0 {name=l93 lab=calb}
N 2520 -850 2420 -850 {}
N 2560 -900 2580 -900 {}
N 2580 -900 2580 -800 {}
N 2580 -800 2560 -800 {}
N 2580 -850 2600 -850 {}
C {lab_pin.sym} 2600 -850 0 1 {name=l94 lab=CAL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -480 0 1 {name=MDR
W=10
L=0.35
nf=2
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
N 1280 -480 1260 -480 {}
C {lab_pin.sym} 1260 -480 0 0 {name=l95 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -480 0 0 {name=MDS
W=10
L=0.35
nf=2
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
N 1720 -480 1740 -480 {}
C {lab_pin.sym} 1740 -480 0 1 {name=l96 lab=VDD}
N 1280 -620 1280 -510 {}
N 1720 -680 1720 -510 {}
N 1320 -480 1680 -480 {}
C {lab_wire.sym} 1500 -480 0 0 {name=l97 lab=gb}
T {pair: lvt W10 L0.35, weak inversion at} 1760 -560 0 0 0.15 0.15 {}
T {150 nA, about 40 mV per e-fold of} 1760 -542 0 0 0.15 0.15 {}
T {current driven at the source; the} 1760 -524 0 0 0.15 0.15 {}
T {coupling capacitors block its offset} 1760 -506 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -550 0 0 {name=MGB
W=0.42
L=3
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
N 1500 -550 1520 -550 {}
C {lab_pin.sym} 1520 -550 0 1 {name=l98 lab=VDD}
N 1500 -580 1500 -600 {}
C {lab_pin.sym} 1500 -600 0 0 {name=l99 lab=VDD}
N 1460 -550 1440 -550 {}
C {lab_pin.sym} 1440 -550 0 0 {name=l100 lab=VBP}
N 1500 -520 1500 -480 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -410 0 0 {name=MGL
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
model=nfet_01v8
spiceprefix=X
}
N 1500 -410 1520 -410 {}
C {lab_pin.sym} 1520 -410 0 1 {name=l101 lab=VSS}
N 1500 -480 1500 -440 {}
N 1460 -410 1440 -410 {}
N 1440 -410 1440 -460 {}
N 1440 -460 1500 -460 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -410 2 0 {name=CG model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 1600 -440 1600 -480 {}
N 1500 -380 1500 -330 {}
N 1600 -380 1600 -330 {}
N -700 -380 -700 -330 {}
N -700 -330 1600 -330 {}
T {gate bias: one unit into a W0.42 L8 diode} 1000 -540 0 0 0.15 0.15 {}
T {to the replica, a slow leaker; CG (8x8)} 1000 -522 0 0 0.15 0.15 {}
T {couples the replica onto the gates at} 1000 -504 0 0 0.15 0.15 {}
T {the source coupling ratio} 1000 -486 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -270 0 0 {name=MK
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
N 1720 -270 1740 -270 {}
C {lab_pin.sym} 1740 -270 0 1 {name=l102 lab=VDD}
N 1720 -450 1720 -300 {}
C {lab_wire.sym} 1720 -375 0 0 {name=l103 lab=ds}
N 1680 -270 1660 -270 {}
C {lab_pin.sym} 1660 -270 0 0 {name=l104 lab=VSS}
T {cascode W0.42 L0.15: keeps the} 1760 -300 0 0 0.15 0.15 {}
T {pair off the detector node} 1760 -282 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -150 0 1 {name=MC1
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 1280 -150 1260 -150 {}
C {lab_pin.sym} 1260 -150 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -150 0 0 {name=MC2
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 1720 -150 1740 -150 {}
C {lab_pin.sym} 1740 -150 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -30 0 1 {name=MM1
W=0.6
L=3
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
N 1280 -30 1260 -30 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -30 0 0 {name=MM2
W=0.6
L=3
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
N 1720 -30 1740 -30 {}
C {lab_pin.sym} 1740 -30 0 1 {name=l108 lab=VSS}
N 1280 -450 1280 -180 {}
C {lab_wire.sym} 1280 -315 0 0 {name=l109 lab=dr}
N 1720 -240 1720 -180 {}
C {lab_wire.sym} 1720 -210 0 0 {name=l110 lab=det}
N 1280 -120 1280 -60 {}
C {lab_wire.sym} 1280 -90 0 0 {name=l111 lab=x1}
N 1720 -120 1720 -60 {}
C {lab_wire.sym} 1720 -90 0 0 {name=l112 lab=x2}
N 1280 0 1280 20 {}
C {lab_pin.sym} 1280 20 0 0 {name=l113 lab=VSS}
N 1720 0 1720 20 {}
C {lab_pin.sym} 1720 20 0 0 {name=l114 lab=VSS}
N 1320 -150 1680 -150 {}
N 1320 -30 1680 -30 {}
N 1280 -210 1500 -210 {}
N 1500 -210 1500 -150 {}
N 1500 -150 1500 -30 {}
T {mirror W0.6 L3; lvt cascodes W0.42 L0.8 on} 1040 30 0 0 0.15 0.15 {}
T {the same gate hold both drains near 0.15 V} 1040 48 0 0 0.15 0.15 {}
N 1720 -210 2200 -210 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -120 2 0 {name=MCL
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 1860 -120 1840 -120 {}
C {lab_pin.sym} 1840 -120 0 0 {name=l115 lab=VSS}
N 1860 -150 1860 -210 {}
N 1860 -90 1860 -70 {}
C {lab_pin.sym} 1860 -70 0 0 {name=l116 lab=VDD}
N 1900 -120 1920 -120 {}
N 1920 -120 1920 80 {}
N 1920 80 1500 80 {}
N 1500 80 1500 -30 {}
T {clamp lvt W0.42 L0.8: holds the node about} 1770 110 0 0 0.15 0.15 {}
T {0.1 V above the mirror drain at rest} 1770 128 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -120 0 0 {name=MMK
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
N 2060 -120 2080 -120 {}
C {lab_pin.sym} 2080 -120 0 1 {name=l117 lab=VSS}
N 2060 -150 2060 -210 {}
N 2060 -90 2060 -70 {}
C {lab_pin.sym} 2060 -70 0 0 {name=l118 lab=VSS}
N 2020 -120 2000 -120 {}
C {lab_pin.sym} 2000 -120 0 0 {name=l119 lab=MASK}
T {MASK holds the} 2080 -60 0 0 0.15 0.15 {}
T {node low} 2080 -42 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -320 0 0 {name=M1L
W=2
L=0.55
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
N 2260 -320 2280 -320 {}
C {lab_pin.sym} 2280 -320 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -80 0 0 {name=M1N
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
N 2260 -80 2280 -80 {}
C {lab_pin.sym} 2280 -80 0 1 {name=l121 lab=VSS}
N 2260 -350 2260 -370 {}
C {lab_pin.sym} 2260 -370 0 0 {name=l122 lab=VDD}
N 2220 -320 2200 -320 {}
C {lab_pin.sym} 2200 -320 0 0 {name=l123 lab=VBP}
N 2260 -50 2260 -30 {}
C {lab_pin.sym} 2260 -30 0 0 {name=l124 lab=VSS}
N 2260 -290 2260 -110 {}
C {lab_wire.sym} 2260 -200 0 0 {name=l125 lab=o}
N 2200 -210 2200 -80 {}
N 2200 -80 2220 -80 {}
T {load W2 L0.55 on VBP: strong enough to} 2290 -370 0 0 0.15 0.15 {}
T {end FIRE within 5 ns once the node} 2290 -352 0 0 0.15 0.15 {}
T {falls; it draws only while FIRE is high} 2290 -334 0 0 0.15 0.15 {}
T {first stage W0.42 L0.15, standard Vt:} 2290 -40 0 0 0.15 0.15 {}
T {trips 0.50 to 0.73 V, at least 0.28 V} 2290 -22 0 0 0.15 0.15 {}
T {above the rest level; smallest gate} 2290 -4 0 0 0.15 0.15 {}
T {on the detector node} 2290 14 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -260 0 0 {name=M2P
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
N 2460 -260 2480 -260 {}
C {lab_pin.sym} 2480 -260 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -120 0 0 {name=M2N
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
N 2460 -120 2480 -120 {}
C {lab_pin.sym} 2480 -120 0 1 {name=l127 lab=VSS}
N 2460 -290 2460 -310 {}
C {lab_pin.sym} 2460 -310 0 0 {name=l128 lab=VDD}
N 2460 -90 2460 -70 {}
C {lab_pin.sym} 2460 -70 0 0 {name=l129 lab=VSS}
N 2460 -230 2460 -150 {}
N 2420 -260 2400 -260 {}
N 2400 -260 2400 -120 {}
N 2400 -120 2420 -120 {}
N 2260 -190 2400 -190 {}
N 2460 -190 2540 -190 {}
C {lab_pin.sym} 2540 -190 0 1 {name=l130 lab=FIRE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -480 0 0 {name=MQR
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
N 320 -620 320 -510 {}
N 320 -450 320 -420 {}
C {lab_pin.sym} 320 -420 0 0 {name=lqMQRv lab=VSS}
C {lab_pin.sym} 280 -480 0 0 {name=lqMQRg lab=gb}
N 320 -480 340 -480 {}
C {lab_pin.sym} 340 -480 0 1 {name=lqMQRb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -480 0 0 {name=MQS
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
N 520 -680 520 -510 {}
N 520 -450 520 -420 {}
C {lab_pin.sym} 520 -420 0 0 {name=lqMQSv lab=VSS}
C {lab_pin.sym} 480 -480 0 0 {name=lqMQSg lab=gb}
N 520 -480 540 -480 {}
C {lab_pin.sym} 540 -480 0 1 {name=lqMQSb lab=VDD}
T {clamps: lvt W1 L0.35, a tenth of the pair.} 260 -400 0 0 0.15 0.15 {}
T {When a code trips, the detector node runs to} 260 -382 0 0 0.15 0.15 {}
T {the rail and the sense source would follow it;} 260 -364 0 0 0.15 0.15 {}
T {they hold each source near rest, so a code that} 260 -346 0 0 0.15 0.15 {}
T {tripped recovers in about 100 ns, not microseconds} 260 -328 0 0 0.15 0.15 {}
