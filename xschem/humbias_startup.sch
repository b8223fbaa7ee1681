v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -380 -340 0 0 {name=p3 lab=G1}
C {devices/iopin.sym} -380 -310 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -380 -220 0 0 {name=p7 lab=VBC}
C {devices/iopin.sym} -380 -280 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} -380 -250 0 0 {name=p6 lab=PD_B}
C {devices/opin.sym} -380 -190 0 0 {name=p8 lab=S}

T {RELEASE COMPARATOR} -80 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -380 0 0 {name=MPUE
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
C {devices/lab_pin.sym} -20 -410 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -60 -380 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} -20 -350 0 1 {name=l3 lab=FT}
C {devices/lab_pin.sym} -20 -380 0 1 {name=l4 lab=VDD}
T {opens the floor in power-down} 60 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -280 0 0 {name=MPU[16:0]
W=0.42
L=15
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
C {devices/lab_pin.sym} -20 -310 0 1 {name=l5 lab=FT,FLOOR[15:0]}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l6 lab=G1}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l7 lab=FLOOR[15:0],S}
C {devices/lab_pin.sym} -20 -280 0 1 {name=l8 lab=VDD}
T {floor of 17 segments of 0.42/15 with the gates on G1. It fires from zero current,
and the sense wins below the final current at every corner. With 20 segments the
release came later at 1.62 V, where the start-up already settles last} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -180 0 0 {name=MSENSE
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
C {devices/lab_pin.sym} -20 -210 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l10 lab=G1}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 -180 0 1 {name=l12 lab=VSS}
T {copy of one M1 unit, reads G1 and never VBP} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -80 0 0 {name=MHOLD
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
C {devices/lab_pin.sym} -20 -110 0 1 {name=l13 lab=S}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l16 lab=VSS}
T {holds the injector off in power-down} 60 -90 0 0 0.2 0.2 {}

T {INJECTOR} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -380 0 0 {name=MINJ
W=1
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
C {devices/lab_pin.sym} 660 -410 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l18 lab=S}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l19 lab=J}
C {devices/lab_pin.sym} 660 -380 0 1 {name=l20 lab=VSS}
T {the injector, on while S is high} 740 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -280 0 0 {name=MPW
W=8
L=10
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
C {devices/lab_pin.sym} 660 -310 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l23 lab=J}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l24 lab=VDD}
T {about 8 mirror units on VBP. Its current feeds MLIM in place of the injector,
so the pull on VBP fades as the mirror nears its final current
and VBP waits while VBC forms instead of sliding past it.} 740 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -180 0 0 {name=MSWL
W=1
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
C {devices/lab_pin.sym} 660 -210 0 1 {name=l25 lab=J}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l26 lab=S}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l27 lab=LIM0}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l28 lab=VSS}
T {no hold current after release} 740 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -80 0 0 {name=MLIM[9:0]
W=0.5
L=20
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
C {devices/lab_pin.sym} 660 -110 0 1 {name=l29 lab=LIM0,LIM[8:0]}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l30 lab=PD_B}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l31 lab=LIM[8:0],VSS}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l32 lab=VSS}
T {hold current, 10 segments of 0.5/20 at full gate drive. It follows VDD, so more
would overshoot at 1.98 V and less would settle late at 1.62 V} 740 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 640 20 0 0 {name=MVC[1:0]
W=0.5
L=20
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
C {devices/lab_pin.sym} 660 -10 0 1 {name=l94 lab=VBC,VC[0:0]}
C {devices/lab_pin.sym} 620 20 0 0 {name=l95 lab=S}
C {devices/lab_pin.sym} 660 50 0 1 {name=l96 lab=VC[0:0],VSS}
C {devices/lab_pin.sym} 660 20 0 1 {name=l97 lab=VSS}
T {holds VBC at VSS while the injector pulls, so every cascode conducts.
After release VBC rises to its bias from below through its own diode.
Two long segments let VBC fall over about a microsecond: a 1/0.5 clamp
emptied the cascodes' source nodes into the outputs as a 3.7 times spike} 740 10 0 0 0.2 0.2 {}

T {FAST PULL} 1300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -380 0 0 {name=MSTR[1:0]
W=0.5
L=20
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
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l33 lab=J,FAST}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l35 lab=FAST,SWF}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l36 lab=VSS}
T {1.3 to 2.4 uA while VBP is far above its final value} 1440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -280 0 0 {name=MPB
W=16
L=10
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
C {devices/lab_pin.sym} 1360 -310 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 1360 -250 0 1 {name=l39 lab=BP}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l40 lab=VDD}
T {about 15 mirror units on VBP. It outruns MNB near a quarter
of the final current and ends the fast pull.} 1440 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -180 0 0 {name=MSWB
W=1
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
C {devices/lab_pin.sym} 1360 -210 0 1 {name=l41 lab=BP}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l42 lab=S}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l43 lab=BQ}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=l44 lab=VSS}
T {cuts the reference chain after release, so BP stays high and the fast
pull cannot fire again while S falls. On the MPB side instead, it let B
rise before S had fallen, and the pull dropped VBP by about 50 mV at release} 1440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -80 0 0 {name=MNB[31:0]
W=0.5
L=20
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
C {devices/lab_pin.sym} 1360 -110 0 1 {name=l45 lab=BQ,REF[30:0]}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l46 lab=PD_B}
C {devices/lab_pin.sym} 1360 -50 0 1 {name=l47 lab=REF[30:0],VSS}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l48 lab=VSS}
T {reference for MPB, 32 segments of 0.5/20, about 75 nA} 1440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 20 0 0 {name=MPI
W=1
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
C {devices/lab_pin.sym} 1360 -10 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l50 lab=BP}
C {devices/lab_pin.sym} 1360 50 0 1 {name=l51 lab=B}
C {devices/lab_pin.sym} 1360 20 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 0 {name=MNI
W=1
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
C {devices/lab_pin.sym} 1360 90 0 1 {name=l53 lab=B}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l54 lab=BP}
C {devices/lab_pin.sym} 1360 150 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1360 120 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 260 0 0 {name=MSWF
W=1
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
C {devices/lab_pin.sym} 1360 230 0 1 {name=l90 lab=SWF}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l91 lab=S}
C {devices/lab_pin.sym} 1360 290 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1360 260 0 1 {name=l93 lab=VSS}
T {opens the fast pull after release, so that no path from J to VSS
is left, whatever B does in power-down} 1440 230 0 0 0.2 0.2 {}
