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
C {devices/iopin.sym} -380 -280 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} -380 -250 0 0 {name=p6 lab=PD_B}

T {SENSE} -80 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -360 0 0 {name=MPU[33:0]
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
C {devices/lab_pin.sym} -20 -390 0 1 {name=l1 lab=VDD,PULL[32:0]}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} -20 -330 0 1 {name=l3 lab=PULL[32:0],S}
C {devices/lab_pin.sym} -20 -360 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -40 -220 0 0 {name=MSENSE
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
C {devices/lab_pin.sym} -20 -250 0 1 {name=l5 lab=S}
C {devices/lab_pin.sym} -60 -220 0 0 {name=l6 lab=G1}
C {devices/lab_pin.sym} -20 -190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -20 -220 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 -220 0 0 {name=MHOLD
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
C {devices/lab_pin.sym} 180 -250 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 180 -190 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 180 -220 0 1 {name=l12 lab=VSS}
T {pull-up of 34 0.42/15 segments in series, about 21 nA at tt.
It must stay below the sense current at ff, 1.98 V, 70 C,
where the pull-up is strongest against the core.} 60 -390 0 0 0.2 0.2 {}
T {copy of one M1 unit, reads G1 and never VBP} 60 -160 0 0 0.2 0.2 {}

T {INJECTOR} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -360 0 0 {name=MINJ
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
C {devices/lab_pin.sym} 460 -390 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l14 lab=S}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 -360 0 1 {name=l16 lab=VSS}
T {long channel limits the pull on VBP to 2 to 3 uA} 540 -370 0 0 0.2 0.2 {}
