v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flag latches: set-dominant SR latch per sensor, reset pulse on the rising edge of CLR, FLAG = FP or FN} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=FIREP}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=FIREN}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=MASK}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=CLR}
C {opin.sym} -300 -220 0 0 {name=p7 lab=FP}
C {opin.sym} -300 -190 0 0 {name=p8 lab=FN}
C {opin.sym} -300 -160 0 0 {name=p9 lab=FLAG}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MIMP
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
T {mask inverter} 140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=MASK}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=maskb}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MIMN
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
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=maskb}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=MASK}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MD1P
W=0.42
L=0.4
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
T {delay line, L=0.4 for a reset pulse of about 0.3 ns} 140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=CLR}
C {lab_pin.sym} 120 130 0 1 {name=l11 lab=c1}
C {lab_pin.sym} 120 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MD1N
W=0.42
L=0.4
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
C {lab_pin.sym} 120 270 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 80 300 0 0 {name=l14 lab=CLR}
C {lab_pin.sym} 120 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MD2P
W=0.42
L=0.4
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
C {lab_pin.sym} 120 470 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 120 530 0 1 {name=l19 lab=c2}
C {lab_pin.sym} 120 500 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MD2N
W=0.42
L=0.4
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
C {lab_pin.sym} 120 670 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 80 700 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 120 730 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 700 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MD3P
W=0.42
L=0.4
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
C {lab_pin.sym} 120 870 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 80 900 0 0 {name=l26 lab=c2}
C {lab_pin.sym} 120 930 0 1 {name=l27 lab=c3}
C {lab_pin.sym} 120 900 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MD3N
W=0.42
L=0.4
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
C {lab_pin.sym} 120 1070 0 1 {name=l29 lab=c3}
C {lab_pin.sym} 80 1100 0 0 {name=l30 lab=c2}
C {lab_pin.sym} 120 1130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 120 1100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MRP1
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
T {rstb = CLR nand c3, low for the pulse} 600 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -330 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 540 -300 0 0 {name=l34 lab=CLR}
C {lab_pin.sym} 580 -270 0 1 {name=l35 lab=rstb}
C {lab_pin.sym} 580 -300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=MRP2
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
C {lab_pin.sym} 580 -130 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 540 -100 0 0 {name=l38 lab=c3}
C {lab_pin.sym} 580 -70 0 1 {name=l39 lab=rstb}
C {lab_pin.sym} 580 -100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MRN1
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
C {lab_pin.sym} 580 70 0 1 {name=l41 lab=rstb}
C {lab_pin.sym} 540 100 0 0 {name=l42 lab=CLR}
C {lab_pin.sym} 580 130 0 1 {name=l43 lab=r1}
C {lab_pin.sym} 580 100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MRN2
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
C {lab_pin.sym} 580 270 0 1 {name=l45 lab=r1}
C {lab_pin.sym} 540 300 0 0 {name=l46 lab=c3}
C {lab_pin.sym} 580 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 580 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=MHP1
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
T {FP latch: fpb = not((FP and rstb) or (FIREP and maskb))} 600 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 470 0 1 {name=l49 lab=fpb}
C {lab_pin.sym} 540 500 0 0 {name=l50 lab=FP}
C {lab_pin.sym} 580 530 0 1 {name=l51 lab=hp}
C {lab_pin.sym} 580 500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 700 0 0 {name=MHP2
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
C {lab_pin.sym} 580 670 0 1 {name=l53 lab=hp}
C {lab_pin.sym} 540 700 0 0 {name=l54 lab=rstb}
C {lab_pin.sym} 580 730 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 700 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MSP1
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
T {set path: no pull-up is on while it is, so set wins} 600 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 870 0 1 {name=l57 lab=fpb}
C {lab_pin.sym} 540 900 0 0 {name=l58 lab=FIREP}
C {lab_pin.sym} 580 930 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 580 900 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1100 0 0 {name=MSP2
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
C {lab_pin.sym} 580 1070 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 540 1100 0 0 {name=l62 lab=maskb}
C {lab_pin.sym} 580 1130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 580 1100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -300 0 0 {name=MUP1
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
C {lab_pin.sym} 1040 -330 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1000 -300 0 0 {name=l66 lab=FP}
C {lab_pin.sym} 1040 -270 0 1 {name=l67 lab=up}
C {lab_pin.sym} 1040 -300 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -100 0 0 {name=MUP2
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
C {lab_pin.sym} 1040 -130 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1000 -100 0 0 {name=l70 lab=rstb}
C {lab_pin.sym} 1040 -70 0 1 {name=l71 lab=up}
C {lab_pin.sym} 1040 -100 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=MUP3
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
C {lab_pin.sym} 1040 70 0 1 {name=l73 lab=up}
C {lab_pin.sym} 1000 100 0 0 {name=l74 lab=FIREP}
C {lab_pin.sym} 1040 130 0 1 {name=l75 lab=fpb}
C {lab_pin.sym} 1040 100 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 300 0 0 {name=MUP4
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
C {lab_pin.sym} 1040 270 0 1 {name=l77 lab=up}
C {lab_pin.sym} 1000 300 0 0 {name=l78 lab=maskb}
C {lab_pin.sym} 1040 330 0 1 {name=l79 lab=fpb}
C {lab_pin.sym} 1040 300 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 500 0 0 {name=MOPP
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
T {FP output} 1060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 470 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1000 500 0 0 {name=l82 lab=fpb}
C {lab_pin.sym} 1040 530 0 1 {name=l83 lab=FP}
C {lab_pin.sym} 1040 500 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 700 0 0 {name=MOPN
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
C {lab_pin.sym} 1040 670 0 1 {name=l85 lab=FP}
C {lab_pin.sym} 1000 700 0 0 {name=l86 lab=fpb}
C {lab_pin.sym} 1040 730 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1040 700 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 900 0 0 {name=MHN1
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
T {FN latch: fnb = not((FN and rstb) or (FIREN and maskb))} 1060 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 870 0 1 {name=l89 lab=fnb}
C {lab_pin.sym} 1000 900 0 0 {name=l90 lab=FN}
C {lab_pin.sym} 1040 930 0 1 {name=l91 lab=hn}
C {lab_pin.sym} 1040 900 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1100 0 0 {name=MHN2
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
C {lab_pin.sym} 1040 1070 0 1 {name=l93 lab=hn}
C {lab_pin.sym} 1000 1100 0 0 {name=l94 lab=rstb}
C {lab_pin.sym} 1040 1130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1040 1100 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -300 0 0 {name=MSN1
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
T {set path: no pull-up is on while it is, so set wins} 1520 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -330 0 1 {name=l97 lab=fnb}
C {lab_pin.sym} 1460 -300 0 0 {name=l98 lab=FIREN}
C {lab_pin.sym} 1500 -270 0 1 {name=l99 lab=sn}
C {lab_pin.sym} 1500 -300 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -100 0 0 {name=MSN2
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
C {lab_pin.sym} 1500 -130 0 1 {name=l101 lab=sn}
C {lab_pin.sym} 1460 -100 0 0 {name=l102 lab=maskb}
C {lab_pin.sym} 1500 -70 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1500 -100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 100 0 0 {name=MUN1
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
C {lab_pin.sym} 1500 70 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1460 100 0 0 {name=l106 lab=FN}
C {lab_pin.sym} 1500 130 0 1 {name=l107 lab=un}
C {lab_pin.sym} 1500 100 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 300 0 0 {name=MUN2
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
C {lab_pin.sym} 1500 270 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l110 lab=rstb}
C {lab_pin.sym} 1500 330 0 1 {name=l111 lab=un}
C {lab_pin.sym} 1500 300 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 500 0 0 {name=MUN3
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
C {lab_pin.sym} 1500 470 0 1 {name=l113 lab=un}
C {lab_pin.sym} 1460 500 0 0 {name=l114 lab=FIREN}
C {lab_pin.sym} 1500 530 0 1 {name=l115 lab=fnb}
C {lab_pin.sym} 1500 500 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 700 0 0 {name=MUN4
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
C {lab_pin.sym} 1500 670 0 1 {name=l117 lab=un}
C {lab_pin.sym} 1460 700 0 0 {name=l118 lab=maskb}
C {lab_pin.sym} 1500 730 0 1 {name=l119 lab=fnb}
C {lab_pin.sym} 1500 700 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 900 0 0 {name=MONP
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
T {FN output} 1520 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 870 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1460 900 0 0 {name=l122 lab=fnb}
C {lab_pin.sym} 1500 930 0 1 {name=l123 lab=FN}
C {lab_pin.sym} 1500 900 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1100 0 0 {name=MONN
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
C {lab_pin.sym} 1500 1070 0 1 {name=l125 lab=FN}
C {lab_pin.sym} 1460 1100 0 0 {name=l126 lab=fnb}
C {lab_pin.sym} 1500 1130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1500 1100 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -300 0 0 {name=MFP1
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
T {FLAG = fpb nand fnb, drives the wire to the core pin} 1980 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 -330 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1920 -300 0 0 {name=l130 lab=fpb}
C {lab_pin.sym} 1960 -270 0 1 {name=l131 lab=FLAG}
C {lab_pin.sym} 1960 -300 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -100 0 0 {name=MFP2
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
C {lab_pin.sym} 1960 -130 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1920 -100 0 0 {name=l134 lab=fnb}
C {lab_pin.sym} 1960 -70 0 1 {name=l135 lab=FLAG}
C {lab_pin.sym} 1960 -100 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=MFN1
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
C {lab_pin.sym} 1960 70 0 1 {name=l137 lab=FLAG}
C {lab_pin.sym} 1920 100 0 0 {name=l138 lab=fpb}
C {lab_pin.sym} 1960 130 0 1 {name=l139 lab=f1}
C {lab_pin.sym} 1960 100 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 300 0 0 {name=MFN2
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
C {lab_pin.sym} 1960 270 0 1 {name=l141 lab=f1}
C {lab_pin.sym} 1920 300 0 0 {name=l142 lab=fnb}
C {lab_pin.sym} 1960 330 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1960 300 0 1 {name=l144 lab=VSS}
