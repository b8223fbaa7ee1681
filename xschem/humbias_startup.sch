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
C {devices/iopin.sym} -380 -280 0 0 {name=p5 lab=VBC}
C {devices/iopin.sym} -380 -250 0 0 {name=p6 lab=X}
C {devices/iopin.sym} -380 -220 0 0 {name=p7 lab=PD}
C {devices/iopin.sym} -380 -190 0 0 {name=p8 lab=PD_B}

T {RELEASE DETECTOR} -80 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -380 0 0 {name=MSR
W=1.42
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
C {devices/lab_pin.sym} -20 -410 0 1 {name=l1 lab=R}
C {devices/lab_pin.sym} -60 -380 0 0 {name=l2 lab=G1}
C {devices/lab_pin.sym} -20 -350 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 -380 0 1 {name=l4 lab=VSS}
T {copy of one M1 unit on G1} 60 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -280 0 0 {name=MNC[2:0]
W=5.67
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
C {devices/lab_pin.sym} -20 -310 0 1 {name=l5 lab=T}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l6 lab=G1}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l7 lab=X}
C {devices/lab_pin.sym} -20 -280 0 1 {name=l8 lab=VSS}
T {copy of M2, its sources on the core's X} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -180 0 0 {name=MPR
W=4
L=8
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
C {devices/lab_pin.sym} -20 -210 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l10 lab=R}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l11 lab=R}
C {devices/lab_pin.sym} -20 -180 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -40 -80 0 0 {name=MPT
W=4
L=8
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
C {devices/lab_pin.sym} -20 -110 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l14 lab=R}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l15 lab=T}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l16 lab=VDD}
T {T rises once the M2 copy carries less than the M1 copy} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 20 0 0 {name=MTR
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
C {devices/lab_pin.sym} -20 -10 0 1 {name=l17 lab=T}
C {devices/lab_pin.sym} -60 20 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} -20 50 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -20 20 0 1 {name=l20 lab=VSS}
T {holds T low in power-down} 60 10 0 0 0.2 0.2 {}

T {INVERTER AND POWER-DOWN} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -380 0 0 {name=MPE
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
C {devices/lab_pin.sym} 660 -410 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l23 lab=E}
C {devices/lab_pin.sym} 660 -380 0 1 {name=l24 lab=VDD}
T {opens the inverter in power-down} 740 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -280 0 0 {name=MPI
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
C {devices/lab_pin.sym} 660 -310 0 1 {name=l25 lab=E}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l26 lab=T}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l27 lab=S}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -180 0 0 {name=MNI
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
C {devices/lab_pin.sym} 660 -210 0 1 {name=l29 lab=S}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l30 lab=T}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -80 0 0 {name=MNH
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
C {devices/lab_pin.sym} 660 -110 0 1 {name=l33 lab=S}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l36 lab=VSS}
T {holds S low in power-down} 740 -90 0 0 0.2 0.2 {}

T {INJECTOR} 1300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -380 0 0 {name=MINJ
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
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l38 lab=S}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l39 lab=J}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l40 lab=VSS}
T {the injector, on while S is high} 1440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -280 0 0 {name=MIL[1:0]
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
C {devices/lab_pin.sym} 1360 -310 0 1 {name=l41 lab=J,L0}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l42 lab=PD_B}
C {devices/lab_pin.sym} 1360 -250 0 1 {name=l43 lab=L0,VSS}
C {devices/lab_pin.sym} 1360 -280 0 1 {name=l44 lab=VSS}
T {limits the pull on VBP} 1440 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -180 0 0 {name=MVC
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
C {devices/lab_pin.sym} 1360 -210 0 1 {name=l45 lab=VBC}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l46 lab=S}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=l48 lab=VSS}
T {holds VBC low while the injector pulls} 1440 -190 0 0 0.2 0.2 {}
