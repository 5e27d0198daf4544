v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver: two tri-state inverters, BL = D and BLB = not D while WEC is high} -260 -420 0 0 0.3 0.3 {}
T {the cell access device limits the flip, so wider stacks gain nothing (the far cell flips in 0.3 ns at ss)} -260 -390 0 0 0.25 0.25 {}
C {iopin.sym} -240 -330 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -240 -270 0 0 {name=p3 lab=BL}
C {iopin.sym} -240 -240 0 0 {name=p4 lab=BLB}
C {ipin.sym} -240 -210 0 0 {name=p5 lab=D}
C {ipin.sym} -240 -180 0 0 {name=p6 lab=WEC}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPDB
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
T {D inverter} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNDB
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=db}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MPWB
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
T {WEC inverter} 340 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -160 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 280 -160 0 0 {name=l11 lab=WEC}
C {lab_pin.sym} 320 -130 0 1 {name=l12 lab=wecb}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNWB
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
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=wecb}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=WEC}
C {lab_pin.sym} 320 30 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MPBLE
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
T {pull-up stack: holds the high bitline at VDD} 640 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -350 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -320 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 580 -320 0 0 {name=l19 lab=wecb}
C {lab_pin.sym} 620 -290 0 1 {name=l20 lab=pbl}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MPBL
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
C {lab_pin.sym} 620 -190 0 1 {name=l21 lab=pbl}
C {lab_pin.sym} 620 -160 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=l23 lab=db}
C {lab_pin.sym} 620 -130 0 1 {name=l24 lab=BL}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNBL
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
model=nfet_01v8
spiceprefix=X
}
T {pull-down stack: each device 2.4 times the access width} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=BL}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=db}
C {lab_pin.sym} 620 30 0 1 {name=l28 lab=nbl}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNBLE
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l29 lab=nbl}
C {lab_pin.sym} 620 160 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l31 lab=WEC}
C {lab_pin.sym} 620 190 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 0 0 {name=MPBLBE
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
T {BLB stacks, as BL} 940 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -350 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 920 -320 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 880 -320 0 0 {name=l35 lab=wecb}
C {lab_pin.sym} 920 -290 0 1 {name=l36 lab=pblb}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MPBLB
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
C {lab_pin.sym} 920 -190 0 1 {name=l37 lab=pblb}
C {lab_pin.sym} 920 -160 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 880 -160 0 0 {name=l39 lab=D}
C {lab_pin.sym} 920 -130 0 1 {name=l40 lab=BLB}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNBLB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l41 lab=BLB}
C {lab_pin.sym} 920 0 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l43 lab=D}
C {lab_pin.sym} 920 30 0 1 {name=l44 lab=nblb}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNBLBE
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 1 {name=l45 lab=nblb}
C {lab_pin.sym} 920 160 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 880 160 0 0 {name=l47 lab=WEC}
C {lab_pin.sym} 920 190 0 1 {name=l48 lab=VSS}
