v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier with a NOR set-reset output latch} -260 -420 0 0 0.3 0.3 {}
T {precharged while SAE is low, sb falls when BL > BLB and sets Q} -260 -390 0 0 0.25 0.25 {}
T {input offset sigma about 13 mV (16 mismatch samples at tt)} -260 -360 0 0 0.25 0.25 {}
C {iopin.sym} -240 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -240 0 0 {name=p3 lab=BL}
C {ipin.sym} -240 -210 0 0 {name=p4 lab=BLB}
C {ipin.sym} -240 -180 0 0 {name=p5 lab=SAE}
C {opin.sym} -240 -150 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 550 320 0 0 {name=MTAIL
W=2.0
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
T {tail switch} 590 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 570 290 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 570 320 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 530 320 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 570 350 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MINL
W=2.0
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
T {input pair: L = 0.3 for matching, about 5 fF on each bitline} 440 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 1 {name=l5 lab=dl}
C {lab_pin.sym} 420 160 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 380 160 0 0 {name=l7 lab=BL}
C {lab_pin.sym} 420 190 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=MINR
W=2.0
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
C {lab_pin.sym} 720 130 0 1 {name=l9 lab=dr}
C {lab_pin.sym} 720 160 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 680 160 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 720 190 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNL
W=2.0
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
T {latch pair: as wide as the inputs, since its mismatch dominated the offset at 1 um} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=rb}
C {lab_pin.sym} 420 30 0 1 {name=l16 lab=dl}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNR
W=2.0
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
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=rb}
C {lab_pin.sym} 720 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 720 30 0 1 {name=l20 lab=dr}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPL
W=1.68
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
C {lab_pin.sym} 420 -190 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 -160 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 380 -160 0 0 {name=l23 lab=rb}
C {lab_pin.sym} 420 -130 0 1 {name=l24 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MPR
W=1.68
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
C {lab_pin.sym} 720 -190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 720 -160 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 680 -160 0 0 {name=l27 lab=sb}
C {lab_pin.sym} 720 -130 0 1 {name=l28 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 0 {name=MPSB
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
T {reset of the four internal nodes} 140 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 80 -160 0 0 {name=l31 lab=SAE}
C {lab_pin.sym} 120 -130 0 1 {name=l32 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=MPRB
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
C {lab_pin.sym} 1020 -190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -160 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 -160 0 0 {name=l35 lab=SAE}
C {lab_pin.sym} 1020 -130 0 1 {name=l36 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPDL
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
C {lab_pin.sym} 120 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l39 lab=SAE}
C {lab_pin.sym} 120 30 0 1 {name=l40 lab=dl}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPDR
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
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l43 lab=SAE}
C {lab_pin.sym} 1020 30 0 1 {name=l44 lab=dr}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=MPSI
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
T {sb and rb drive equal inverter loads, so the latch state adds no offset} 1340 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1320 -160 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1280 -160 0 0 {name=l47 lab=sb}
C {lab_pin.sym} 1320 -130 0 1 {name=l48 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNSI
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
C {lab_pin.sym} 1320 -30 0 1 {name=l49 lab=s}
C {lab_pin.sym} 1320 0 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 1320 30 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=MPRI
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
C {lab_pin.sym} 1620 -190 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1620 -160 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1580 -160 0 0 {name=l55 lab=rb}
C {lab_pin.sym} 1620 -130 0 1 {name=l56 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNRI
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
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=r}
C {lab_pin.sym} 1620 0 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l59 lab=rb}
C {lab_pin.sym} 1620 30 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -320 0 0 {name=MPQIE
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
T {NOR latch: s sets, r resets} 1940 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -350 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1920 -320 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1880 -320 0 0 {name=l63 lab=r}
C {lab_pin.sym} 1920 -290 0 1 {name=l64 lab=pqi}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -160 0 0 {name=MPQI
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
C {lab_pin.sym} 1920 -190 0 1 {name=l65 lab=pqi}
C {lab_pin.sym} 1920 -160 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1880 -160 0 0 {name=l67 lab=qn}
C {lab_pin.sym} 1920 -130 0 1 {name=l68 lab=qi}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNQIR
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
C {lab_pin.sym} 1920 -30 0 1 {name=l69 lab=qi}
C {lab_pin.sym} 1920 0 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1880 0 0 0 {name=l71 lab=r}
C {lab_pin.sym} 1920 30 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=MNQI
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
C {lab_pin.sym} 1920 130 0 1 {name=l73 lab=qi}
C {lab_pin.sym} 1920 160 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1880 160 0 0 {name=l75 lab=qn}
C {lab_pin.sym} 1920 190 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -320 0 0 {name=MPQNE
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
C {lab_pin.sym} 2220 -350 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2220 -320 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2180 -320 0 0 {name=l79 lab=s}
C {lab_pin.sym} 2220 -290 0 1 {name=l80 lab=pqn}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -160 0 0 {name=MPQN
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
C {lab_pin.sym} 2220 -190 0 1 {name=l81 lab=pqn}
C {lab_pin.sym} 2220 -160 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2180 -160 0 0 {name=l83 lab=qi}
C {lab_pin.sym} 2220 -130 0 1 {name=l84 lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MNQNS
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
C {lab_pin.sym} 2220 -30 0 1 {name=l85 lab=qn}
C {lab_pin.sym} 2220 0 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l87 lab=s}
C {lab_pin.sym} 2220 30 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 160 0 0 {name=MNQN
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
C {lab_pin.sym} 2220 130 0 1 {name=l89 lab=qn}
C {lab_pin.sym} 2220 160 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2180 160 0 0 {name=l91 lab=qi}
C {lab_pin.sym} 2220 190 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -160 0 0 {name=MPQ
W=1.68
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
T {output inverter for 10 fF of wire and a pin buffer} 2540 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -190 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2520 -160 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2480 -160 0 0 {name=l95 lab=qn}
C {lab_pin.sym} 2520 -130 0 1 {name=l96 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNQ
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
C {lab_pin.sym} 2520 -30 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 2520 0 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l99 lab=qn}
C {lab_pin.sym} 2520 30 0 1 {name=l100 lab=VSS}
