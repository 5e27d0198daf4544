v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD rail sensor: slow series pfet and replica rail, source-driven detector pair coupled to both rails,} -500 -1200 0 0 0.3 0.3 {}
T {self-cascoded mirror, unit tails with a 4-bit trim and a CAL guard, clamped detector node} -500 -1182 0 0 0.3 0.3 {}
T {unit: nfet W 0.42 L 2.5 on VBN; a stack of n units in series carries about 1/n of a unit} -500 -1130 0 0 0.22 0.22 {}
C {iopin.sym} -500 -1040 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -1000 0 0 {name=p2 lab=VDDV}
C {iopin.sym} -500 -960 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -920 0 0 {name=p4 lab=VBN}
C {ipin.sym} -500 -880 0 0 {name=p5 lab=WEC}
C {ipin.sym} -500 -840 0 0 {name=p6 lab=T0}
C {ipin.sym} -500 -800 0 0 {name=p7 lab=T1}
C {ipin.sym} -500 -760 0 0 {name=p8 lab=T2}
C {ipin.sym} -500 -720 0 0 {name=p9 lab=T3}
C {ipin.sym} -500 -680 0 0 {name=p10 lab=CAL}
C {ipin.sym} -500 -640 0 0 {name=p11 lab=MASK}
C {opin.sym} -500 -600 0 0 {name=p12 lab=FIRE}
T {write bypass} -40 -1010 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -850 0 0 {name=MIWP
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
T {WEC inverter,} 150 -900 0 0 0.15 0.15 {}
T {minimum} 150 -882 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -900 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 140 -850 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -720 0 0 {name=MIWN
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
T {minimum} 150 -700 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -670 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 140 -720 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -785 0 0 {name=l5 lab=WEC}
C {lab_wire.sym} 200 -820 0 0 {name=l6 lab=wecb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -850 0 0 {name=MB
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
T {bypass W1: holds VDDV} 330 -940 0 0 0.15 0.15 {}
T {at VDD while WEC is high} 330 -922 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -900 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 340 -850 0 1 {name=l8 lab=VDD}
T {series device and replica rail} 420 -1010 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -850 0 0 {name=MS
W=0.42
L=1.0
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
T {W0.42 L1: about 35 kohm, so VDDV} 530 -940 0 0 0.15 0.15 {}
T {(about 120 fF) recovers with tau 4 ns} 530 -922 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -900 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 -850 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 460 -850 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -850 0 0 {name=MR
W=0.42
L=1.0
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
T {replica of MS} 750 -800 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -900 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 740 -850 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 660 -850 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 300 -780 0 0 {name=l15 lab=VDDV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -650 0 0 {name=CR model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
T {6.5x6.5: replica load with} 830 -660 0 0 0.15 0.15 {}
T {CSR and CG on vrep} 830 -642 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -600 0 0 {name=l16 lab=VSS}
C {lab_wire.sym} 720 -600 0 0 {name=l17 lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -330 3 0 {name=CSR model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
T {7x7 (about 100 fF),} 960 -320 0 0 0.15 0.15 {}
T {equal to CSS} 960 -302 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -530 0 0 {name=CG model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
T {7x7: replica onto} 1300 -630 0 0 0.15 0.15 {}
T {the detector gates} 1300 -612 0 0 0.15 0.15 {}
T {reference branch} 1150 -1010 0 0 0.22 0.22 {}
T {sense branch} 1860 -1010 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 1 {name=MP1A
W=4.0
L=1.0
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
T {mirror W4 L1:} 1040 -920 0 0 0.15 0.15 {}
T {matching, rout} 1040 -902 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -810 0 1 {name=MP1B
W=0.42
L=1.0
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
T {self-cascode} 1040 -830 0 0 0.15 0.15 {}
T {W0.42 L1} 1040 -812 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MP2A
W=4.0
L=1.0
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
T {same as MP1A} 1950 -930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -810 0 0 {name=MP2B
W=0.42
L=1.0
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
T {narrow: keeps det small} 1950 -840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1180 -950 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1920 -950 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1160 -900 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1160 -810 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1940 -900 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1940 -810 0 1 {name=l23 lab=VDD}
C {lab_wire.sym} 1180 -855 0 0 {name=l24 lab=xm}
C {lab_wire.sym} 1920 -855 0 0 {name=l25 lab=y}
C {lab_wire.sym} 1400 -900 0 0 {name=l26 lab=vpm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -700 0 1 {name=MKR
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum lvt cascode} 1030 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -700 0 0 {name=MKS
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum lvt cascode:} 1950 -720 0 0 0.15 0.15 {}
T {keeps det near 1.7 fF} 1950 -702 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 -700 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1940 -700 0 1 {name=l28 lab=VSS}
C {lab_wire.sym} 1300 -700 0 0 {name=l29 lab=vb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 1 {name=MDR
W=1.0
L=0.25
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
T {same as MDS} 1060 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MDS
W=1.0
L=0.25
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
T {source-driven detector} 1950 -440 0 0 0.15 0.15 {}
T {W1 L0.25: weak inversion} 1950 -422 0 0 0.15 0.15 {}
T {at 150 nA, matched pair} 1950 -404 0 0 0.15 0.15 {}
C {lab_pin.sym} 1160 -400 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1940 -400 0 1 {name=l31 lab=VSS}
C {lab_wire.sym} 1180 -550 0 0 {name=l32 lab=mr}
C {lab_wire.sym} 1920 -550 0 0 {name=l33 lab=ms}
C {lab_wire.sym} 1300 -400 0 0 {name=l34 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -330 3 0 {name=CSS model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
T {7x7: VDDV onto} 1700 -300 0 0 0.15 0.15 {}
T {the sense source} 1700 -282 0 0 0.15 0.15 {}
T {gate bias} 1450 -1010 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -810 0 0 {name=MPB
W=2.0
L=0.25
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
T {copies the clamp} 1600 -870 0 0 0.15 0.15 {}
T {diode current} 1600 -852 0 0 0.15 0.15 {}
C {lab_pin.sym} 1570 -860 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1590 -810 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 -730 0 0 {name=MN3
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {replica of MKS} 1600 -760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1590 -730 0 1 {name=l37 lab=VSS}
C {lab_wire.sym} 1650 -770 0 0 {name=l38 lab=vc}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -640 0 0 {name=MN2
W=0.42
L=0.6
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
T {replica of MDS} 1440 -670 0 0 0.15 0.15 {}
T {at lower current} 1440 -652 0 0 0.15 0.15 {}
C {lab_pin.sym} 1590 -640 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 -550 0 0 {name=MN1
W=0.42
L=1.0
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
T {tail headroom} 1440 -580 0 0 0.15 0.15 {}
C {lab_pin.sym} 1590 -550 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1570 -500 0 0 {name=l41 lab=VSS}
C {lab_wire.sym} 1570 -595 0 0 {name=l42 lab=vh}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -560 2 0 {name=MLK
W=0.42
L=8.0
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
T {leaker L8: slow} 1600 -520 0 0 0.15 0.15 {}
T {DC path onto vg} 1600 -502 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 -560 0 0 {name=l43 lab=VSS}
T {reference tail:} 1100 -180 0 0 0.15 0.15 {}
T {5 units} 1100 -162 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -250 0 0 {name=UR[4:0]
W=0.42
L=2.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=US[5:0]
W=0.42
L=2.5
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
T {sense tail:} 1950 -200 0 0 0.15 0.15 {}
T {6 units} 1950 -182 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -250 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 1200 -250 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1860 -250 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1940 -250 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1920 -200 0 0 {name=l49 lab=VSS}
C {lab_wire.sym} 1180 -350 0 0 {name=l50 lab=sr}
C {lab_wire.sym} 1920 -350 0 0 {name=l51 lab=ss}
T {trim: each bit switches a unit stack into the reference tail} 200 -420 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=MWR0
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
T {switch,} 290 -260 0 0 0.15 0.15 {}
T {minimum} 290 -242 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 -250 0 0 {name=l52 lab=T0}
C {lab_pin.sym} 290 -250 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -130 0 0 {name=UT0[3:0]
W=0.42
L=2.5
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
T {4 in series: 1/4 unit} 295 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 -130 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 290 -130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 270 -205 0 0 {name=l56 lab=st0}
C {lab_pin.sym} 270 -175 0 0 {name=l57 lab=st0_3,st0_2,st0_1,st0}
C {lab_pin.sym} 270 -80 0 0 {name=l58 lab=VSS,st0_3,st0_2,st0_1}
C {sky130_fd_pr/nfet_01v8.sym} 450 -250 0 0 {name=MWR1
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
C {lab_pin.sym} 410 -250 0 0 {name=l59 lab=T1}
C {lab_pin.sym} 490 -250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -130 0 0 {name=UT1[1:0]
W=0.42
L=2.5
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
T {2 in series: 1/2 unit} 495 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 410 -130 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 490 -130 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 470 -205 0 0 {name=l63 lab=st1}
C {lab_pin.sym} 470 -175 0 0 {name=l64 lab=st1_1,st1}
C {lab_pin.sym} 470 -80 0 0 {name=l65 lab=VSS,st1_1}
C {sky130_fd_pr/nfet_01v8.sym} 650 -250 0 0 {name=MWR2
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
C {lab_pin.sym} 610 -250 0 0 {name=l66 lab=T2}
C {lab_pin.sym} 690 -250 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -130 0 0 {name=UT2
W=0.42
L=2.5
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
T {one unit} 695 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 610 -130 0 0 {name=l68 lab=VBN}
C {lab_pin.sym} 690 -130 0 1 {name=l69 lab=VSS}
C {lab_wire.sym} 670 -190 0 0 {name=l70 lab=st2}
C {lab_pin.sym} 670 -80 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -250 0 0 {name=MWR3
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
C {lab_pin.sym} 810 -250 0 0 {name=l72 lab=T3}
C {lab_pin.sym} 890 -250 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -130 0 0 {name=UT3[1:0]
W=0.42
L=2.5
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
T {2 in parallel: 2 units} 895 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 810 -130 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 890 -130 0 1 {name=l75 lab=VSS}
C {lab_wire.sym} 870 -190 0 0 {name=l76 lab=st3}
C {lab_pin.sym} 870 -80 0 0 {name=l77 lab=VSS}
T {guard} 2080 -420 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=MWG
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
T {CAL high: adds} 2150 -280 0 0 0.15 0.15 {}
T {1/2 unit to the} 2150 -262 0 0 0.15 0.15 {}
T {sense tail} 2150 -244 0 0 0.15 0.15 {}
C {lab_pin.sym} 2060 -250 0 0 {name=l78 lab=CAL}
C {lab_pin.sym} 2140 -250 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 -205 0 0 {name=l80 lab=gu}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -130 0 0 {name=UG[1:0]
W=0.42
L=2.5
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
T {2 in series} 2145 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 2060 -130 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 2140 -130 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2120 -175 0 0 {name=l83 lab=gu,gu_1}
C {lab_pin.sym} 2120 -80 0 0 {name=l84 lab=gu_1,VSS}
T {det clamp} 2000 -1010 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -650 0 0 {name=MCA
W=25
L=0.25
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
T {wide diodes in weak} 2090 -720 0 0 0.15 0.15 {}
T {inversion: vcl about} 2090 -702 0 0 0.15 0.15 {}
T {0.3 V under det's rest} 2090 -684 0 0 0.15 0.15 {}
C {lab_pin.sym} 2070 -700 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2090 -650 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -540 0 0 {name=MCB
W=38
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
T {second diode} 2090 -535 0 0 0.15 0.15 {}
C {lab_pin.sym} 2090 -540 0 1 {name=l87 lab=VDD}
C {lab_wire.sym} 2010 -700 0 0 {name=l88 lab=vfa}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -560 0 0 {name=MCM
W=0.42
L=10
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
T {L10: a few nA} 2220 -540 0 0 0.15 0.15 {}
T {into vfa} 2220 -522 0 0 0.15 0.15 {}
C {lab_pin.sym} 2140 -560 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 2200 -510 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2220 -560 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -430 0 0 {name=MCN
W=0.42
L=2.5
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
T {one unit} 2090 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 2010 -430 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 2070 -380 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2090 -430 0 1 {name=l94 lab=VSS}
C {lab_wire.sym} 2250 -560 0 0 {name=l95 lab=vcl}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -650 0 0 {name=MCL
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
T {W0.84: holds det} 2290 -600 0 0 0.15 0.15 {}
T {off the rail so the} 2290 -582 0 0 0.15 0.15 {}
T {mirror stays saturated} 2290 -564 0 0 0.15 0.15 {}
C {lab_pin.sym} 2340 -650 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 2320 -600 0 0 {name=l97 lab=VSS}
T {first stage and FIRE driver} 2380 -1010 0 0 0.22 0.22 {}
C {lab_wire.sym} 2150 -750 0 0 {name=l98 lab=det}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -750 0 0 {name=MF1
W=0.42
L=0.25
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
T {standard vt: trips} 2460 -830 0 0 0.15 0.15 {}
T {0.3 V under det's rest} 2460 -812 0 0 0.15 0.15 {}
C {lab_pin.sym} 2440 -800 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2460 -750 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 -600 0 0 {name=MF2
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt sink on VBN:} 2380 -540 0 0 0.15 0.15 {}
T {sets the trip} 2380 -522 0 0 0.15 0.15 {}
C {lab_pin.sym} 2380 -600 0 0 {name=l101 lab=VBN}
C {lab_pin.sym} 2440 -550 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2460 -600 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -600 0 0 {name=MMK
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
T {MASK holds} 2540 -540 0 0 0.15 0.15 {}
T {o low} 2540 -522 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 -600 0 0 {name=l104 lab=MASK}
C {lab_pin.sym} 2580 -550 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 2600 -600 0 1 {name=l106 lab=VSS}
C {lab_wire.sym} 2500 -680 0 0 {name=l107 lab=o}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -750 0 0 {name=MI1P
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
T {buffer, minimum} 2660 -830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -600 0 0 {name=MI1N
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt: turns on} 2650 -540 0 0 0.15 0.15 {}
T {early as o rises} 2650 -522 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -750 0 0 {name=MI2P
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
T {W0.84: drives the} 2900 -830 0 0 0.15 0.15 {}
T {flag latch's set} 2900 -812 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -600 0 0 {name=MI2N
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
T {minimum} 2870 -540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 -800 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 2740 -750 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2880 -800 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 2900 -750 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2720 -550 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2740 -600 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2880 -550 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2900 -600 0 1 {name=l115 lab=VSS}
C {lab_wire.sym} 2780 -680 0 0 {name=l116 lab=ob}
C {lab_pin.sym} 2960 -680 0 1 {name=l117 lab=FIRE}
N 120 -900 120 -880 {}
N 120 -850 140 -850 {}
N 120 -690 120 -670 {}
N 120 -720 140 -720 {}
N 60 -850 80 -850 {}
N 60 -850 60 -785 {}
N 60 -785 60 -720 {}
N 60 -720 80 -720 {}
N 20 -785 60 -785 {}
N 120 -820 120 -790 {}
N 120 -790 120 -750 {}
N 120 -790 200 -790 {}
N 200 -850 200 -790 {}
N 200 -850 280 -850 {}
N 320 -900 320 -880 {}
N 320 -850 340 -850 {}
N 520 -900 520 -880 {}
N 520 -850 540 -850 {}
N 460 -850 480 -850 {}
N 720 -900 720 -880 {}
N 720 -850 740 -850 {}
N 660 -850 680 -850 {}
N 320 -820 320 -780 {}
N 320 -780 520 -780 {}
N 520 -780 600 -780 {}
N 520 -820 520 -780 {}
N 300 -780 320 -780 {}
N 600 -780 600 -470 {}
N 600 -470 1770 -470 {}
N 1770 -470 1770 -330 {}
N 720 -820 720 -690 {}
N 720 -690 720 -560 {}
N 720 -560 720 -330 {}
N 720 -330 1090 -330 {}
N 720 -690 800 -690 {}
N 800 -690 800 -680 {}
N 800 -620 800 -600 {}
N 720 -560 1400 -560 {}
N 1180 -950 1180 -930 {}
N 1920 -950 1920 -930 {}
N 1160 -900 1180 -900 {}
N 1160 -810 1180 -810 {}
N 1920 -900 1940 -900 {}
N 1920 -810 1940 -810 {}
N 1180 -870 1180 -840 {}
N 1920 -870 1920 -840 {}
N 1220 -900 1250 -900 {}
N 1250 -900 1850 -900 {}
N 1850 -900 1880 -900 {}
N 1220 -810 1250 -810 {}
N 1250 -900 1250 -810 {}
N 1250 -810 1250 -750 {}
N 1180 -750 1250 -750 {}
N 1850 -900 1850 -810 {}
N 1850 -810 1880 -810 {}
N 1160 -700 1180 -700 {}
N 1920 -700 1940 -700 {}
N 1180 -780 1180 -750 {}
N 1180 -750 1180 -730 {}
N 1920 -780 1920 -750 {}
N 1920 -750 1920 -730 {}
N 1220 -700 1530 -700 {}
N 1530 -700 1570 -700 {}
N 1570 -700 1680 -700 {}
N 1680 -700 1880 -700 {}
N 1160 -400 1180 -400 {}
N 1920 -400 1940 -400 {}
N 1180 -670 1180 -430 {}
N 1920 -670 1920 -430 {}
N 1220 -400 1400 -400 {}
N 1400 -400 1680 -400 {}
N 1680 -400 1880 -400 {}
N 1400 -500 1400 -400 {}
N 1570 -860 1570 -840 {}
N 1570 -810 1590 -810 {}
N 1500 -810 1530 -810 {}
N 1500 -980 1500 -810 {}
N 1500 -980 2010 -980 {}
N 1570 -730 1590 -730 {}
N 1570 -780 1570 -770 {}
N 1570 -770 1570 -760 {}
N 1530 -770 1530 -730 {}
N 1530 -770 1570 -770 {}
N 1570 -770 1740 -770 {}
N 1740 -770 1740 -560 {}
N 1720 -560 1740 -560 {}
N 1570 -640 1590 -640 {}
N 1570 -700 1570 -670 {}
N 1530 -700 1530 -640 {}
N 1570 -550 1590 -550 {}
N 1570 -520 1570 -500 {}
N 1570 -610 1570 -595 {}
N 1570 -595 1570 -580 {}
N 1530 -595 1530 -550 {}
N 1530 -595 1570 -595 {}
N 1660 -560 1680 -560 {}
N 1680 -700 1680 -590 {}
N 1680 -530 1680 -400 {}
N 1120 -250 1140 -250 {}
N 1180 -250 1200 -250 {}
N 1180 -220 1180 -200 {}
N 1860 -250 1880 -250 {}
N 1920 -250 1940 -250 {}
N 1920 -220 1920 -200 {}
N 1180 -370 1180 -330 {}
N 1180 -330 1180 -300 {}
N 1180 -300 1180 -280 {}
N 1150 -330 1180 -330 {}
N 1920 -370 1920 -330 {}
N 1920 -330 1920 -300 {}
N 1920 -300 1920 -280 {}
N 1830 -330 1920 -330 {}
N 270 -300 470 -300 {}
N 470 -300 670 -300 {}
N 670 -300 870 -300 {}
N 870 -300 1180 -300 {}
N 270 -300 270 -280 {}
N 210 -250 230 -250 {}
N 270 -250 290 -250 {}
N 210 -130 230 -130 {}
N 270 -130 290 -130 {}
N 270 -220 270 -205 {}
N 270 -175 270 -160 {}
N 270 -100 270 -80 {}
N 470 -300 470 -280 {}
N 410 -250 430 -250 {}
N 470 -250 490 -250 {}
N 410 -130 430 -130 {}
N 470 -130 490 -130 {}
N 470 -220 470 -205 {}
N 470 -175 470 -160 {}
N 470 -100 470 -80 {}
N 670 -300 670 -280 {}
N 610 -250 630 -250 {}
N 670 -250 690 -250 {}
N 610 -130 630 -130 {}
N 670 -130 690 -130 {}
N 670 -220 670 -160 {}
N 670 -100 670 -80 {}
N 870 -300 870 -280 {}
N 810 -250 830 -250 {}
N 870 -250 890 -250 {}
N 810 -130 830 -130 {}
N 870 -130 890 -130 {}
N 870 -220 870 -160 {}
N 870 -100 870 -80 {}
N 1920 -300 2120 -300 {}
N 2120 -300 2120 -280 {}
N 2060 -250 2080 -250 {}
N 2120 -250 2140 -250 {}
N 2120 -220 2120 -205 {}
N 2060 -130 2080 -130 {}
N 2120 -130 2140 -130 {}
N 2120 -175 2120 -160 {}
N 2120 -100 2120 -80 {}
N 2070 -700 2070 -680 {}
N 2070 -650 2090 -650 {}
N 2070 -540 2090 -540 {}
N 2010 -650 2030 -650 {}
N 2010 -650 2010 -610 {}
N 2010 -610 2070 -610 {}
N 2010 -980 2010 -650 {}
N 2070 -620 2070 -610 {}
N 2070 -610 2070 -600 {}
N 2070 -600 2070 -570 {}
N 2070 -600 2200 -600 {}
N 2200 -600 2200 -590 {}
N 2140 -560 2160 -560 {}
N 2200 -530 2200 -510 {}
N 2200 -560 2220 -560 {}
N 2010 -430 2030 -430 {}
N 2070 -400 2070 -380 {}
N 2070 -430 2090 -430 {}
N 2010 -540 2030 -540 {}
N 2010 -540 2010 -490 {}
N 2010 -490 2070 -490 {}
N 2070 -510 2070 -490 {}
N 2070 -490 2070 -480 {}
N 2070 -480 2070 -460 {}
N 2070 -480 2250 -480 {}
N 2250 -650 2250 -480 {}
N 2250 -650 2280 -650 {}
N 2320 -650 2340 -650 {}
N 2320 -620 2320 -600 {}
N 1920 -750 2320 -750 {}
N 2320 -750 2400 -750 {}
N 2320 -750 2320 -680 {}
N 2440 -800 2440 -780 {}
N 2440 -750 2460 -750 {}
N 2380 -600 2400 -600 {}
N 2440 -570 2440 -550 {}
N 2440 -600 2460 -600 {}
N 2520 -600 2540 -600 {}
N 2580 -570 2580 -550 {}
N 2580 -600 2600 -600 {}
N 2440 -720 2440 -680 {}
N 2440 -680 2440 -630 {}
N 2440 -680 2580 -680 {}
N 2580 -680 2680 -680 {}
N 2580 -680 2580 -630 {}
N 2720 -800 2720 -780 {}
N 2720 -750 2740 -750 {}
N 2880 -800 2880 -780 {}
N 2880 -750 2900 -750 {}
N 2720 -570 2720 -550 {}
N 2720 -600 2740 -600 {}
N 2880 -570 2880 -550 {}
N 2880 -600 2900 -600 {}
N 2680 -750 2680 -680 {}
N 2680 -680 2680 -600 {}
N 2720 -720 2720 -680 {}
N 2720 -680 2720 -630 {}
N 2720 -680 2840 -680 {}
N 2840 -750 2840 -680 {}
N 2840 -680 2840 -600 {}
N 2880 -720 2880 -680 {}
N 2880 -680 2880 -630 {}
N 2880 -680 2960 -680 {}
N 2120 -300 2320 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -360 0 0 {name=MQR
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
N 600 -330 600 -300 {}
N 600 -390 600 -410 {}
C {lab_pin.sym} 600 -410 0 0 {name=lqMQRd lab=VDD}
N 560 -360 540 -360 {}
C {lab_pin.sym} 540 -360 0 0 {name=lqMQRg lab=vg}
N 600 -360 620 -360 {}
C {lab_pin.sym} 620 -360 0 1 {name=lqMQRb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -360 0 0 {name=MQS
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
N 2320 -330 2320 -300 {}
N 2320 -390 2320 -410 {}
C {lab_pin.sym} 2320 -410 0 0 {name=lqMQSd lab=VDD}
N 2280 -360 2260 -360 {}
C {lab_pin.sym} 2260 -360 0 0 {name=lqMQSg lab=vg}
N 2320 -360 2340 -360 {}
C {lab_pin.sym} 2340 -360 0 1 {name=lqMQSb lab=VSS}
T {clamp: W0.42 L8, as MQS; holds sr near} 630 -460 0 0 0.15 0.15 {}
T {rest like MQS, so both branches lose alike} 630 -442 0 0 0.15 0.15 {}
T {clamp: W0.42 L8, long so that it takes little} 2400 -420 0 0 0.15 0.15 {}
T {of the tail at rest. When a code trips, det} 2400 -402 0 0 0.15 0.15 {}
T {falls and ss would follow it to ground; the} 2400 -384 0 0 0.15 0.15 {}
T {clamp holds ss near rest, so the code recovers} 2400 -366 0 0 0.15 0.15 {}
T {in hundreds of ns, not microseconds} 2400 -348 0 0 0.15 0.15 {}
