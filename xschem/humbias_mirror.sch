v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -380 -340 0 0 {name=p3 lab=D1}
C {devices/iopin.sym} -380 -310 0 0 {name=p4 lab=D3}
C {devices/iopin.sym} -380 -280 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -380 -250 0 0 {name=p6 lab=VBC}
C {devices/iopin.sym} -380 -220 0 0 {name=p7 lab=PD}
C {devices/iopin.sym} -380 -190 0 0 {name=p8 lab=PD_B}

T {BRANCH 2 (DIODE)} -80 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -360 0 0 {name=MA2[11:0]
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
C {devices/lab_pin.sym} -60 -360 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -20 -330 0 1 {name=l3 lab=MID2[11:0]}
C {devices/lab_pin.sym} -20 -360 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -40 -280 0 0 {name=MB2[11:0]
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
C {devices/lab_pin.sym} -20 -310 0 1 {name=l5 lab=MID2[11:0]}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l7 lab=P2}
C {devices/lab_pin.sym} -20 -280 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -40 -180 0 0 {name=MC2
W=7.5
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
C {devices/lab_pin.sym} -20 -210 0 1 {name=l9 lab=P2}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l10 lab=VBC}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l11 lab=VBP}
C {devices/lab_pin.sym} -20 -180 0 1 {name=l12 lab=VDD}
T {12 units of two 2.63/20 segments in series
(about 100 um2, inversion level near 10 at 20 nA)} 60 -330 0 0 0.2 0.2 {}
T {cascode, no matching needed (15 um2)} 60 -190 0 0 0.2 0.2 {}

T {BRANCH 1 (k2 = 1)} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -360 0 0 {name=MA1[11:0]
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
C {devices/lab_pin.sym} 460 -390 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l15 lab=MID1[11:0]}
C {devices/lab_pin.sym} 460 -360 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -280 0 0 {name=MB1[11:0]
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
C {devices/lab_pin.sym} 460 -310 0 1 {name=l17 lab=MID1[11:0]}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l19 lab=P1}
C {devices/lab_pin.sym} 460 -280 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -180 0 0 {name=MC1
W=7.5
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
C {devices/lab_pin.sym} 460 -210 0 1 {name=l21 lab=P1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l22 lab=VBC}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l23 lab=D1}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l24 lab=VDD}
T {12 units} 540 -330 0 0 0.2 0.2 {}

T {BRANCH 3 (k1 = 2)} 800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -360 0 0 {name=MA3[23:0]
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
C {devices/lab_pin.sym} 860 -390 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 860 -330 0 1 {name=l27 lab=MID3[23:0]}
C {devices/lab_pin.sym} 860 -360 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -280 0 0 {name=MB3[23:0]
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
C {devices/lab_pin.sym} 860 -310 0 1 {name=l29 lab=MID3[23:0]}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 860 -250 0 1 {name=l31 lab=P3}
C {devices/lab_pin.sym} 860 -280 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -180 0 0 {name=MC3
W=15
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
C {devices/lab_pin.sym} 860 -210 0 1 {name=l33 lab=P3}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l34 lab=VBC}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l35 lab=D3}
C {devices/lab_pin.sym} 860 -180 0 1 {name=l36 lab=VDD}
T {24 units} 940 -330 0 0 0.2 0.2 {}
T {twice as wide as MC1 and MC2 for
the same VSG at twice the current} 940 -190 0 0 0.2 0.2 {}

T {VBC BIAS} -80 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 20 0 0 {name=MAF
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
C {devices/lab_pin.sym} -20 -10 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -60 20 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} -20 50 0 1 {name=l39 lab=MIDF}
C {devices/lab_pin.sym} -20 20 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -40 100 0 0 {name=MBF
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
C {devices/lab_pin.sym} -20 70 0 1 {name=l41 lab=MIDF}
C {devices/lab_pin.sym} -60 100 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} -20 130 0 1 {name=l43 lab=SINK}
C {devices/lab_pin.sym} -20 100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -40 200 0 0 {name=MNF
W=1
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
C {devices/lab_pin.sym} -20 170 0 1 {name=l45 lab=SINK}
C {devices/lab_pin.sym} -60 200 0 0 {name=l46 lab=SINK}
C {devices/lab_pin.sym} -20 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MNS[2:0]
W=1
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
C {devices/lab_pin.sym} 180 170 0 1 {name=l49 lab=VBC}
C {devices/lab_pin.sym} 140 200 0 0 {name=l50 lab=SINK}
C {devices/lab_pin.sym} 180 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 180 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 60 0 0 {name=MBC[2:0]
W=1.5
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
C {devices/lab_pin.sym} 180 30 0 1 {name=l53 lab=TOP,STACK[1:0]}
C {devices/lab_pin.sym} 140 60 0 0 {name=l54 lab=VBC}
C {devices/lab_pin.sym} 180 90 0 1 {name=l55 lab=STACK[1:0],VBC}
C {devices/lab_pin.sym} 180 60 0 1 {name=l56 lab=VDD}
T {feed: one uncascoded unit on VBP, so VBC
forms with VBP and not after a cascoded branch} -80 260 0 0 0.2 0.2 {}
T {sink 3 x 20 nA} 260 200 0 0 0.2 0.2 {}
T {three 1.5/20 segments in series at about 60 nA
leave 0.17 to 0.22 V across every mirror unit.
W stays above 1 um: narrower long pfets fail
the ss model check.} 260 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 160 -40 0 0 {name=MPDT
W=1.5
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
C {devices/lab_pin.sym} 180 -70 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l201 lab=PD}
C {devices/lab_pin.sym} 180 -10 0 1 {name=l202 lab=TOP}
C {devices/lab_pin.sym} 180 -40 0 1 {name=l203 lab=VDD}
T {opens the diode stack in power-down,
else it would feed MPDC from VDD} 260 -60 0 0 0.2 0.2 {}
T {POWER-DOWN} 640 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 20 0 0 {name=MPDP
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
C {devices/lab_pin.sym} 700 -10 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 660 20 0 0 {name=l58 lab=PD_B}
C {devices/lab_pin.sym} 700 50 0 1 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 700 20 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 140 0 0 {name=MPDC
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
C {devices/lab_pin.sym} 700 110 0 1 {name=l61 lab=VBC}
C {devices/lab_pin.sym} 660 140 0 0 {name=l62 lab=PD}
C {devices/lab_pin.sym} 700 170 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 700 140 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=MPDS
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
C {devices/lab_pin.sym} 700 230 0 1 {name=l65 lab=SINK}
C {devices/lab_pin.sym} 660 260 0 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 700 290 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 700 260 0 1 {name=l68 lab=VSS}
T {VBC parks low, so every cascode is on
when VBP comes back down after power-down} 780 130 0 0 0.2 0.2 {}
