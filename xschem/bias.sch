v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sensor bias: beta multiplier in weak inversion, start-up latch, VBN and VBP legs with boosters} -120 -560 0 0 0.35 0.35 {}
T {unit current about 76 nA in an nfet W=0.5 L=1 on VBN and 65 nA in a pfet W=0.5 L=1 on VBP (tt)} -120 -515 0 0 0.25 0.25 {}
T {lines designed for 8 pF each: 16 cells of up to 60 um2 gate area} -120 -485 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p2 lab=VSS}
C {opin.sym} 2480 0 0 0 {name=p3 lab=VBN}
C {opin.sym} 2480 100 0 0 {name=p4 lab=VBP}
N -200 -400 2400 -400 {}
N -200 400 2400 400 {}
T {START-UP} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -370 0 0 {name=MK1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 -370 0 1 {name=l1 lab=VDD}
T {core unit: pulls k high once the core runs} 100 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 -370 0 0 {name=l2 lab=p}
N 80 -340 80 100 {}
N 80 100 80 270 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=MK2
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
C {lab_pin.sym} 80 300 0 1 {name=l3 lab=VSS}
T {off device: k drifts low if the core stops} 40 340 0 0 0.2 0.2 {}
N 40 300 20 300 {}
N 20 300 20 400 {}
N 80 330 80 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 160 0 0 {name=CK model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {18 fF: holds k low} 180 130 0 0 0.2 0.2 {}
T {while VDD rises} 180 145 0 0 0.2 0.2 {}
N 80 100 160 100 {}
N 160 100 160 130 {}
N 160 190 160 400 {}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=k}
C {sky130_fd_pr/pfet_01v8.sym} 260 -370 0 0 {name=MSL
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -370 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MSD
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
C {lab_pin.sym} 280 300 0 1 {name=l6 lab=VSS}
T {inverter W=0.42 L=0.5:} 300 -320 0 0 0.2 0.2 {}
T {su high until k rises} 300 -305 0 0 0.2 0.2 {}
N 240 -370 200 -370 {}
N 200 -370 200 -100 {}
N 200 -100 200 300 {}
N 200 300 240 300 {}
N 80 -100 200 -100 {}
N 280 -340 280 -100 {}
N 280 -100 280 270 {}
N 280 330 280 400 {}
C {lab_pin.sym} 280 200 0 1 {name=l7 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=MSI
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
C {lab_pin.sym} 400 -100 0 1 {name=l8 lab=VSS}
T {injects into n1 while su is high} 420 -60 0 0 0.2 0.2 {}
N 280 -100 360 -100 {}
N 400 -130 400 -400 {}
N 400 -70 400 -40 {}
C {lab_pin.sym} 400 -40 0 1 {name=l9 lab=n1}
T {no current after start:} 0 -240 0 0 0.2 0.2 {}
T {k at VDD, su at VSS} 0 -225 0 0 0.2 0.2 {}
T {BETA MULTIPLIER} 560 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -370 0 1 {name=MPA[3:0]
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -370 0 0 {name=MPB[3:0]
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -370 0 1 {name=l11 lab=VDD}
T {4 + 4 core units W=0.5 L=2:} 480 -270 0 0 0.2 0.2 {}
T {L=2 against DIBL on the supply} 480 -255 0 0 0.2 0.2 {}
N 660 -370 700 -370 {}
N 700 -370 740 -370 {}
N 700 -370 700 -320 {}
N 700 -320 780 -320 {}
N 780 -340 780 -320 {}
N 780 -320 780 150 {}
N 620 -340 620 130 {}
C {lab_pin.sym} 700 -370 0 1 {name=l12 lab=p}
C {sky130_fd_pr/nfet_01v8.sym} 640 180 0 1 {name=MNA[3:0]
W=0.5
L=4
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
C {lab_pin.sym} 620 180 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MNB[31:0]
W=0.5
L=4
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
C {lab_pin.sym} 780 180 0 1 {name=l14 lab=VSS}
T {4 : 32 units W=0.5 L=4 (K = 8)} 480 70 0 0 0.2 0.2 {}
T {L=4 keeps VBP within 4 mV over 1.62 to 1.98 V} 480 85 0 0 0.2 0.2 {}
N 660 180 700 180 {}
N 700 180 740 180 {}
N 700 180 700 130 {}
N 700 130 620 130 {}
N 620 130 620 150 {}
N 620 210 620 400 {}
C {lab_pin.sym} 700 180 0 0 {name=l15 lab=n1}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 280 0 0 {name=R1
L=315
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {315 kohm: n Ut ln 8 / R} 800 260 0 0 0.2 0.2 {}
T {sets 76 nA a unit at tt} 800 275 0 0 0.2 0.2 {}
N 780 210 780 250 {}
N 780 310 780 400 {}
C {lab_pin.sym} 760 280 0 0 {name=l16 lab=VSS}
T {LINES} 1020 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -370 0 0 {name=MPN[5:0]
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 -370 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1040 -370 0 0 {name=l18 lab=p}
C {sky130_fd_pr/nfet_01v8.sym} 1060 370 0 0 {name=MDN[5:0]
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
C {lab_pin.sym} 1080 370 0 1 {name=l19 lab=VSS}
N 1040 370 1020 370 {}
N 1020 370 1020 320 {}
N 1020 320 1080 320 {}
N 1080 340 1080 320 {}
N 1080 -340 1080 0 {}
N 1080 0 1080 320 {}
T {6 + 6 units: load units} 900 100 0 0 0.2 0.2 {}
T {W=0.5 L=1 as diodes,} 900 115 0 0 0.2 0.2 {}
T {gm sets the last 40 mV} 900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -370 0 0 {name=MDP[5:0]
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
C {lab_pin.sym} 1200 -370 0 1 {name=l20 lab=VDD}
N 1160 -370 1140 -370 {}
N 1140 -370 1140 -320 {}
N 1140 -320 1200 -320 {}
N 1200 -340 1200 -320 {}
N 1200 -320 1200 100 {}
N 1200 100 1200 340 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 370 0 0 {name=MNP[5:0]
W=0.5
L=4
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
C {lab_pin.sym} 1200 370 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1160 370 0 0 {name=l22 lab=n1}
T {VBN BOOSTER} 1380 -460 0 0 0.3 0.3 {}
T {switches about 6 uA onto VBN while a load unit on VBN} 1340 -100 0 0 0.2 0.2 {}
T {carries less than half the core unit (VBN 35 mV low at tt)} 1340 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 370 0 0 {name=MUS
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
C {lab_pin.sym} 1420 370 0 1 {name=l23 lab=VSS}
T {load unit on VBN} 1290 410 0 0 0.2 0.2 {}
N 1380 370 1360 370 {}
N 1360 370 1360 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -370 0 1 {name=MUD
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
C {lab_pin.sym} 1420 -370 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -370 0 0 {name=MUM[1:0]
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
C {lab_pin.sym} 1580 -370 0 1 {name=l25 lab=VDD}
T {1 : 2 mirror: stops 35 mV short} 1440 -280 0 0 0.2 0.2 {}
N 1460 -370 1500 -370 {}
N 1500 -370 1540 -370 {}
N 1500 -370 1500 -320 {}
N 1500 -320 1420 -320 {}
N 1420 -340 1420 -320 {}
N 1420 -320 1420 340 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 370 0 0 {name=MUR
W=0.5
L=4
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
C {lab_pin.sym} 1580 370 0 1 {name=l26 lab=VSS}
T {core unit} 1490 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 370 0 0 {name=l27 lab=n1}
N 1580 -340 1580 -190 {}
N 1580 -190 1580 340 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -370 0 0 {name=MUL
W=6
L=0.5
nf=12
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
C {lab_pin.sym} 1680 -370 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1640 -370 0 0 {name=l29 lab=p}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -280 0 0 {name=MUE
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 -280 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1640 -280 0 0 {name=l31 lab=su}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -190 0 0 {name=MUW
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 -190 0 1 {name=l32 lab=VDD}
N 1680 -340 1680 -310 {}
N 1680 -250 1680 -220 {}
N 1640 -190 1580 -190 {}
N 1680 -160 1680 0 {}
T {limit: 12 fingers} 1710 -360 0 0 0.2 0.2 {}
T {of W=0.5 L=0.5} 1710 -345 0 0 0.2 0.2 {}
T {off while su is high} 1710 -270 0 0 0.2 0.2 {}
T {switch, small gate} 1710 -180 0 0 0.2 0.2 {}
T {for a fast turn-off} 1710 -165 0 0 0.2 0.2 {}
T {VBP BOOSTER} 1840 -460 0 0 0.3 0.3 {}
T {switches about 6 uA off VBP while a load unit on VBP} 2080 -130 0 0 0.2 0.2 {}
T {carries less than half the core unit (VBP 45 mV high at tt)} 2080 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -370 0 0 {name=MQS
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
C {lab_pin.sym} 1880 -370 0 1 {name=l33 lab=VDD}
T {load unit on VBP} 1900 -425 0 0 0.2 0.2 {}
N 1840 -370 1820 -370 {}
N 1820 -370 1820 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 370 0 1 {name=MQD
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
C {lab_pin.sym} 1880 370 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 370 0 0 {name=MQM[1:0]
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
C {lab_pin.sym} 2040 370 0 1 {name=l35 lab=VSS}
T {1 : 2 mirror: stops 45 mV short} 1880 440 0 0 0.2 0.2 {}
N 1920 370 1960 370 {}
N 1960 370 2000 370 {}
N 1960 370 1960 320 {}
N 1960 320 1880 320 {}
N 1880 340 1880 320 {}
N 1880 -340 1880 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -370 0 0 {name=MQR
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2040 -370 0 1 {name=l36 lab=VDD}
T {core unit} 2060 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -370 0 0 {name=l37 lab=p}
N 2040 -340 2040 190 {}
N 2040 190 2040 340 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 190 0 0 {name=MQW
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
C {lab_pin.sym} 2140 190 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 250 0 0 {name=MQE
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
C {lab_pin.sym} 2140 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2100 250 0 0 {name=l40 lab=k}
C {sky130_fd_pr/nfet_01v8.sym} 2120 310 0 0 {name=MQL
W=24
L=0.5
nf=48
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
C {lab_pin.sym} 2140 310 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2100 310 0 0 {name=l42 lab=n1}
N 2100 190 2040 190 {}
N 2140 160 2140 100 {}
N 2140 340 2140 400 {}
T {switch, small gate} 2170 180 0 0 0.2 0.2 {}
T {off until k is high} 2170 240 0 0 0.2 0.2 {}
T {limit: 48 fingers W=0.5 L=0.5} 2170 300 0 0 0.2 0.2 {}
N 1080 0 1360 0 {}
N 1360 0 1680 0 {}
N 1680 0 2480 0 {}
N 1200 100 1820 100 {}
N 1820 100 2140 100 {}
N 2140 100 2480 100 {}
