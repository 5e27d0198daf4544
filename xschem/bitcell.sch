v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T cell, ordinary logic rules; n-well and pull-up sources on VDDV} -260 -420 0 0 0.3 0.3 {}
T {cell ratio PD/PG = 2 keeps the read stable with the sensors in series} -260 -390 0 0 0.25 0.25 {}
C {iopin.sym} -240 -330 0 0 {name=p1 lab=BL}
C {iopin.sym} -240 -300 0 0 {name=p2 lab=BLB}
C {ipin.sym} -240 -270 0 0 {name=p3 lab=WL}
C {iopin.sym} -240 -240 0 0 {name=p4 lab=VDDV}
C {iopin.sym} -240 -210 0 0 {name=p5 lab=GNDV}
C {iopin.sym} -240 -180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPL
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
T {PU: minimum, weakest device so that writes win} 40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDV}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDDV}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=qb}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNL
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
T {PD: twice PG for a cell ratio of 2} 40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=q}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 20 -80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l8 lab=GNDV}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPR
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
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VDDV}
C {lab_pin.sym} 320 -200 0 1 {name=l10 lab=VDDV}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=q}
C {lab_pin.sym} 320 -170 0 1 {name=l12 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=MNR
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
C {lab_pin.sym} 320 -110 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 280 -80 0 0 {name=l14 lab=q}
C {lab_pin.sym} 320 -80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -50 0 1 {name=l16 lab=GNDV}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MAL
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
T {PG: minimum, sets the read current} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 20 80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 110 0 1 {name=l20 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MAR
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
C {lab_pin.sym} 320 50 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 280 80 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 320 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 110 0 1 {name=l24 lab=qb}
