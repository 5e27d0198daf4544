v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier with a NOR set-reset output latch} -260 -420 0 0 0.3 0.3 {}
T {precharged while SAE is low; sb falls when BL > BLB and sets Q} -260 -390 0 0 0.25 0.25 {}
T {input offset sigma about 13 mV (16 mismatch samples at tt)} -260 -360 0 0 0.25 0.25 {}
C {iopin.sym} -240 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -240 0 0 {name=p3 lab=BL}
C {ipin.sym} -240 -210 0 0 {name=p4 lab=BLB}
C {ipin.sym} -240 -180 0 0 {name=p5 lab=SAE}
C {opin.sym} -240 -150 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 150 320 0 0 {name=MTAIL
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
T {tail switch} 190 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 290 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 170 320 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 130 320 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 170 350 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MINL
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
T {input pair: L = 0.3 for matching, about 4 fF on each bitline} 40 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=dl}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=BL}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MINR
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
C {lab_pin.sym} 320 130 0 1 {name=l9 lab=dr}
C {lab_pin.sym} 320 160 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 320 190 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNL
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
T {latch pair: as wide as the inputs, since its mismatch dominated the offset at 1 um} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=rb}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=dl}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNR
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
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=rb}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 320 30 0 1 {name=l20 lab=dr}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPL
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
C {lab_pin.sym} 20 -190 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l23 lab=rb}
C {lab_pin.sym} 20 -130 0 1 {name=l24 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MPR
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
C {lab_pin.sym} 320 -190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 320 -160 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 280 -160 0 0 {name=l27 lab=sb}
C {lab_pin.sym} 320 -130 0 1 {name=l28 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} -300 -160 0 0 {name=MPSB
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
T {reset of the four internal nodes} -260 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -280 -160 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -320 -160 0 0 {name=l31 lab=SAE}
C {lab_pin.sym} -280 -130 0 1 {name=l32 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MPRB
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
C {lab_pin.sym} 620 -190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 -160 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=l35 lab=SAE}
C {lab_pin.sym} 620 -130 0 1 {name=l36 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MPDL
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
C {lab_pin.sym} -280 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -280 0 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l39 lab=SAE}
C {lab_pin.sym} -280 30 0 1 {name=l40 lab=dl}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPDR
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
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=SAE}
C {lab_pin.sym} 620 30 0 1 {name=l44 lab=dr}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MPSI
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
T {sb and rb drive equal inverter loads, so the latch state adds no offset} 940 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 920 -160 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 880 -160 0 0 {name=l47 lab=sb}
C {lab_pin.sym} 920 -130 0 1 {name=l48 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNSI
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
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=s}
C {lab_pin.sym} 920 0 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 920 30 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=MPRI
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
C {lab_pin.sym} 1220 -190 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1220 -160 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1180 -160 0 0 {name=l55 lab=rb}
C {lab_pin.sym} 1220 -130 0 1 {name=l56 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNRI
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
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=r}
C {lab_pin.sym} 1220 0 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=rb}
C {lab_pin.sym} 1220 30 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -320 0 0 {name=MPQIE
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
T {NOR latch: s sets, r resets} 1540 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -350 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1520 -320 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1480 -320 0 0 {name=l63 lab=r}
C {lab_pin.sym} 1520 -290 0 1 {name=l64 lab=pqi}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MPQI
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
C {lab_pin.sym} 1520 -190 0 1 {name=l65 lab=pqi}
C {lab_pin.sym} 1520 -160 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1480 -160 0 0 {name=l67 lab=qn}
C {lab_pin.sym} 1520 -130 0 1 {name=l68 lab=qi}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNQIR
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
C {lab_pin.sym} 1520 -30 0 1 {name=l69 lab=qi}
C {lab_pin.sym} 1520 0 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l71 lab=r}
C {lab_pin.sym} 1520 30 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MNQI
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
C {lab_pin.sym} 1520 130 0 1 {name=l73 lab=qi}
C {lab_pin.sym} 1520 160 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1480 160 0 0 {name=l75 lab=qn}
C {lab_pin.sym} 1520 190 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -320 0 0 {name=MPQNE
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
C {lab_pin.sym} 1820 -350 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1820 -320 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1780 -320 0 0 {name=l79 lab=s}
C {lab_pin.sym} 1820 -290 0 1 {name=l80 lab=pqn}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -160 0 0 {name=MPQN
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
C {lab_pin.sym} 1820 -190 0 1 {name=l81 lab=pqn}
C {lab_pin.sym} 1820 -160 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1780 -160 0 0 {name=l83 lab=qi}
C {lab_pin.sym} 1820 -130 0 1 {name=l84 lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNQNS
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
C {lab_pin.sym} 1820 -30 0 1 {name=l85 lab=qn}
C {lab_pin.sym} 1820 0 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l87 lab=s}
C {lab_pin.sym} 1820 30 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MNQN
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
C {lab_pin.sym} 1820 130 0 1 {name=l89 lab=qn}
C {lab_pin.sym} 1820 160 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1780 160 0 0 {name=l91 lab=qi}
C {lab_pin.sym} 1820 190 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -160 0 0 {name=MPQ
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
T {output inverter for 10 fF of wire and a pin buffer} 2140 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -190 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2120 -160 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2080 -160 0 0 {name=l95 lab=qn}
C {lab_pin.sym} 2120 -130 0 1 {name=l96 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNQ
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
C {lab_pin.sym} 2120 -30 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 2120 0 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l99 lab=qn}
C {lab_pin.sym} 2120 30 0 1 {name=l100 lab=VSS}
