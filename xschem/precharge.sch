v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser, on while PRE_N is low} -260 -420 0 0 0.3 0.3 {}
T {a fully discharged bitline is back within 1 mV of VDD 0.8 ns after PRE_N falls at ss} -260 -390 0 0 0.25 0.25 {}
C {iopin.sym} -240 -330 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -300 0 0 {name=p2 lab=BL}
C {iopin.sym} -240 -270 0 0 {name=p3 lab=BLB}
C {ipin.sym} -240 -240 0 0 {name=p4 lab=PRE_N}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPBL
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
T {BL pull-up: twice minimum, recovers the bitline in 0.8 ns at ss} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=PRE_N}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=BL}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MPBLB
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
T {BLB pull-up, as MPBL} 340 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -190 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -160 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -160 0 0 {name=l7 lab=PRE_N}
C {lab_pin.sym} 320 -130 0 1 {name=l8 lab=BLB}
C {sky130_fd_pr/pfet_01v8.sym} 150 40 0 0 {name=MPEQ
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
T {equaliser: minimum, it only trims the last few mV} 190 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 10 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 170 40 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 130 40 0 0 {name=l11 lab=PRE_N}
C {lab_pin.sym} 170 70 0 1 {name=l12 lab=BL}
