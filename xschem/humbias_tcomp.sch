v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -380 -340 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -380 -310 0 0 {name=p4 lab=VBC}
C {devices/iopin.sym} -380 -280 0 0 {name=p5 lab=D3}
C {devices/ipin.sym} -380 -250 0 0 {name=p6 lab=S}
C {devices/ipin.sym} -380 -220 0 0 {name=p7 lab=TC}
C {devices/ipin.sym} -380 -190 0 0 {name=p8 lab=TC_B}
C {devices/iopin.sym} -380 -160 0 0 {name=p9 lab=VBO}

T {G1 REPLICA} -80 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -360 0 0 {name=MRA[6:0]
W=2.63
L=20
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
C {devices/lab_pin.sym} -20 -390 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l2 lab=VBPR}
C {devices/lab_pin.sym} -20 -330 0 1 {name=l3 lab=RMID[6:0]}
C {devices/lab_pin.sym} -20 -360 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -40 -280 0 0 {name=MRB[6:0]
W=2.63
L=20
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
C {devices/lab_pin.sym} -20 -310 0 1 {name=l5 lab=RMID[6:0]}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l6 lab=VBPR}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l7 lab=RP}
C {devices/lab_pin.sym} -20 -280 0 1 {name=l8 lab=VDD}
T {7 mirror units (140 nA) into 3 core units,
46.7 nA a unit against M1's 48 nA} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -180 0 0 {name=MRC
W=4.5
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
C {devices/lab_pin.sym} -20 -210 0 1 {name=l9 lab=RP}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l10 lab=VBC}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l11 lab=RS}
C {devices/lab_pin.sym} -20 -180 0 1 {name=l12 lab=VDD}
T {cascode at the density of MC1 (240 nA on 7.5 um)} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -80 0 0 {name=MRS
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
C {devices/lab_pin.sym} -20 -110 0 1 {name=l13 lab=RS}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l14 lab=TC_B}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l15 lab=GR}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l16 lab=VDD}
T {cuts the feed with TC low} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 20 0 0 {name=MRNC
W=3
L=2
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
C {devices/lab_pin.sym} -20 -10 0 1 {name=l17 lab=GR}
C {devices/lab_pin.sym} -60 20 0 0 {name=l18 lab=D3}
C {devices/lab_pin.sym} -20 50 0 1 {name=l19 lab=NR}
C {devices/lab_pin.sym} -20 20 0 1 {name=l20 lab=VSS}
T {cascode at M1C's density, so the replica's drain sits at VDS1} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 120 0 0 {name=MRN[2:0]
W=11.34
L=4.41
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
C {devices/lab_pin.sym} -20 90 0 1 {name=l21 lab=NR}
C {devices/lab_pin.sym} -60 120 0 0 {name=l22 lab=GR}
C {devices/lab_pin.sym} -20 150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -20 120 0 1 {name=l24 lab=VSS}
T {the core unit, 3 in parallel. GR copies G1, so X never loads G1} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 220 0 0 {name=MRD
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
C {devices/lab_pin.sym} -20 190 0 1 {name=l25 lab=GR}
C {devices/lab_pin.sym} -60 220 0 0 {name=l26 lab=TC_B}
C {devices/lab_pin.sym} -20 250 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -20 220 0 1 {name=l28 lab=VSS}
T {holds X off with TC low} 60 210 0 0 0.2 0.2 {}

T {X} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -360 0 0 {name=MXC
W=6.25
L=2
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
C {devices/lab_pin.sym} 660 -390 0 1 {name=l29 lab=VBPT}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l30 lab=D3}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l31 lab=NX}
C {devices/lab_pin.sym} 660 -360 0 1 {name=l32 lab=VSS}
T {XC on the core's cascode line, at M1C's density,
so that DIBL moves X as it moves M1} 760 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -240 0 0 {name=MX[8:0]
W=11.34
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
C {devices/lab_pin.sym} 660 -270 0 1 {name=l33 lab=NX}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l34 lab=GR}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 660 -240 0 1 {name=l36 lab=VSS}
T {9 units of 11.34/8, chosen by the candidate run (about 33 nA a unit).
The longer L lowers the threshold against the core unit's, which
takes most of the core's slope out of I_X} 760 -270 0 0 0.2 0.2 {}

T {VBPT DIODE} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -20 0 0 {name=MTA[7:0]
W=2.63
L=20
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
C {devices/lab_pin.sym} 660 -50 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l38 lab=VBPT}
C {devices/lab_pin.sym} 660 10 0 1 {name=l39 lab=TMID[7:0]}
C {devices/lab_pin.sym} 660 -20 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=MTB[7:0]
W=2.63
L=20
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
C {devices/lab_pin.sym} 660 30 0 1 {name=l41 lab=TMID[7:0]}
C {devices/lab_pin.sym} 620 60 0 0 {name=l42 lab=VBPT}
C {devices/lab_pin.sym} 660 90 0 1 {name=l43 lab=PT}
C {devices/lab_pin.sym} 660 60 0 1 {name=l44 lab=VDD}
T {8 mirror units at 20 nA each, the output bank's own unit,
so that each output unit mirrors I_T / 8} 760 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=MTC
W=5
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
C {devices/lab_pin.sym} 660 130 0 1 {name=l45 lab=PT}
C {devices/lab_pin.sym} 620 160 0 0 {name=l46 lab=VBC}
C {devices/lab_pin.sym} 660 190 0 1 {name=l47 lab=VBPT}
C {devices/lab_pin.sym} 660 160 0 1 {name=l48 lab=VDD}
T {cascode at MC2's density, so the diode units see the VSD of the core's diode} 760 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=MPT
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
C {devices/lab_pin.sym} 660 230 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 620 260 0 0 {name=l50 lab=TC}
C {devices/lab_pin.sym} 660 290 0 1 {name=l51 lab=VBPT}
C {devices/lab_pin.sym} 660 260 0 1 {name=l52 lab=VDD}
T {parks VBPT at VDD with TC low} 760 250 0 0 0.2 0.2 {}

T {BLEND} 1300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -360 0 0 {name=MBA[6:0]
W=2.63
L=20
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
C {devices/lab_pin.sym} 1360 -390 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1320 -360 0 0 {name=l54 lab=VBPR}
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l55 lab=BMID[6:0]}
C {devices/lab_pin.sym} 1360 -360 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -280 0 0 {name=MBB[6:0]
W=2.63
L=20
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
C {devices/lab_pin.sym} 1360 -310 0 1 {name=l57 lab=BMID[6:0]}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l58 lab=VBPR}
C {devices/lab_pin.sym} 1360 -250 0 1 {name=l59 lab=PB}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l60 lab=VDD}
T {7 mirror units of I_REF / 12 subtracted from I_X. The count
sets the slope: X alone still rises with temperature} 1460 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -180 0 0 {name=MBC
W=4.5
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
C {devices/lab_pin.sym} 1360 -210 0 1 {name=l61 lab=PB}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l62 lab=VBC}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l63 lab=BS}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -80 0 0 {name=MBS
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
C {devices/lab_pin.sym} 1360 -110 0 1 {name=l65 lab=BS}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l66 lab=S}
C {devices/lab_pin.sym} 1360 -50 0 1 {name=l67 lab=VBPT}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l68 lab=VDD}
T {Cuts the blend while S is high. The blend follows VBP, which the
injector forms long before X follows G1, and would hold VBPT at VDD
until X outgrows it. VBO then jumped to VDD at release.} 1460 -110 0 0 0.2 0.2 {}

T {LINE SELECT} 1300 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 120 0 0 {name=MSP1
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
C {devices/lab_pin.sym} 1360 90 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l70 lab=TC_B}
C {devices/lab_pin.sym} 1360 150 0 1 {name=l71 lab=SM}
C {devices/lab_pin.sym} 1360 120 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 220 0 0 {name=MSP2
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
C {devices/lab_pin.sym} 1360 190 0 1 {name=l73 lab=SM}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l74 lab=S}
C {devices/lab_pin.sym} 1360 250 0 1 {name=l75 lab=SEL}
C {devices/lab_pin.sym} 1360 220 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=MSN1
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
C {devices/lab_pin.sym} 1360 290 0 1 {name=l77 lab=SEL}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l78 lab=TC_B}
C {devices/lab_pin.sym} 1360 350 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1360 320 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 420 0 0 {name=MSN2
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
C {devices/lab_pin.sym} 1360 390 0 1 {name=l81 lab=SEL}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l82 lab=S}
C {devices/lab_pin.sym} 1360 450 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1360 420 0 1 {name=l84 lab=VSS}
T {SEL = TC and not S: VBO stays on VBP while the injector pulls} 1460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 520 0 0 {name=MIP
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
C {devices/lab_pin.sym} 1360 490 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l86 lab=SEL}
C {devices/lab_pin.sym} 1360 550 0 1 {name=l87 lab=SEL_B}
C {devices/lab_pin.sym} 1360 520 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 620 0 0 {name=MIN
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
C {devices/lab_pin.sym} 1360 590 0 1 {name=l89 lab=SEL_B}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l90 lab=SEL}
C {devices/lab_pin.sym} 1360 650 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1360 620 0 1 {name=l92 lab=VSS}

T {TRANSMISSION GATES} 2000 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 120 0 0 {name=MGPN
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
C {devices/lab_pin.sym} 2060 90 0 1 {name=l93 lab=VBO}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l94 lab=SEL_B}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l95 lab=VBP}
C {devices/lab_pin.sym} 2060 120 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 220 0 0 {name=MGPP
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
C {devices/lab_pin.sym} 2060 190 0 1 {name=l97 lab=VBP}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l98 lab=SEL}
C {devices/lab_pin.sym} 2060 250 0 1 {name=l99 lab=VBO}
C {devices/lab_pin.sym} 2060 220 0 1 {name=l100 lab=VDD}
T {VBO to VBP with SEL low, 1/0.5 each. No DC current
flows, so on-resistance only sets a fast edge} 2160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 320 0 0 {name=MGTN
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
C {devices/lab_pin.sym} 2060 290 0 1 {name=l101 lab=VBO}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l102 lab=SEL}
C {devices/lab_pin.sym} 2060 350 0 1 {name=l103 lab=VBPT}
C {devices/lab_pin.sym} 2060 320 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 420 0 0 {name=MGTP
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
C {devices/lab_pin.sym} 2060 390 0 1 {name=l105 lab=VBPT}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l106 lab=SEL_B}
C {devices/lab_pin.sym} 2060 450 0 1 {name=l107 lab=VBO}
C {devices/lab_pin.sym} 2060 420 0 1 {name=l108 lab=VDD}
T {VBO to VBPT with SEL high} 2160 310 0 0 0.2 0.2 {}

T {FEED LINE} 2000 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -360 0 0 {name=MGRN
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
C {devices/lab_pin.sym} 2060 -390 0 1 {name=l109 lab=VBPR}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l110 lab=TC}
C {devices/lab_pin.sym} 2060 -330 0 1 {name=l111 lab=VBP}
C {devices/lab_pin.sym} 2060 -360 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -260 0 0 {name=MGRP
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
C {devices/lab_pin.sym} 2060 -290 0 1 {name=l113 lab=VBP}
C {devices/lab_pin.sym} 2020 -260 0 0 {name=l114 lab=TC_B}
C {devices/lab_pin.sym} 2060 -230 0 1 {name=l115 lab=VBPR}
C {devices/lab_pin.sym} 2060 -260 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -160 0 0 {name=MPR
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
C {devices/lab_pin.sym} 2060 -190 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2020 -160 0 0 {name=l118 lab=TC}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l119 lab=VBPR}
C {devices/lab_pin.sym} 2060 -160 0 1 {name=l120 lab=VDD}
T {The replica feed and the blend take VBP through their own gate line, joined with
TC high and parked at VDD with TC low. Their 14 units on VBP itself slowed the
start-up of TCOMP = 0 by 17 to 19 us at 1.62 V.} 2160 -390 0 0 0.2 0.2 {}
