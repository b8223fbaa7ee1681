v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=G1}
C {devices/iopin.sym} -380 -370 0 0 {name=p2 lab=D2}
C {devices/iopin.sym} -380 -340 0 0 {name=p3 lab=D3}
C {devices/iopin.sym} -380 -310 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} -380 -280 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -380 -250 0 0 {name=p6 lab=N1}
C {devices/iopin.sym} -380 -220 0 0 {name=p7 lab=N2}
C {devices/iopin.sym} -380 -190 0 0 {name=p8 lab=X}
T {N1, N2 and X are ports, so that benches can probe
the core headroom on the extracted array} -360 -170 0 0 0.2 0.2 {}

T {BRANCH 1} -80 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -360 0 0 {name=M1C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -390 0 1 {name=l1 lab=G1}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l2 lab=D3}
C {devices/lab_pin.sym} -20 -330 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} -20 -360 0 1 {name=l4 lab=VSS}
T {Low-VT, so that with D3 on the gate VDS1 sits
near 0.25 V and VDS2 about VX lower.
A regular nfet would need W/L of
several hundred for the same VGS.} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -240 0 0 {name=M1[4:0]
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
C {devices/lab_pin.sym} -20 -270 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l6 lab=G1}
C {devices/lab_pin.sym} -20 -210 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -20 -240 0 1 {name=l8 lab=VSS}
T {5 units in parallel (S1 = 5 S)} 60 -250 0 0 0.2 0.2 {}

T {BRANCH 2} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -360 0 0 {name=M2C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -390 0 1 {name=l9 lab=D2}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l10 lab=D3}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l11 lab=N2}
C {devices/lab_pin.sym} 460 -360 0 1 {name=l12 lab=VSS}
T {equal to M1C} 540 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -240 0 0 {name=M2[69:0]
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
C {devices/lab_pin.sym} 460 -270 0 1 {name=l13 lab=N2}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l14 lab=G1}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l16 lab=VSS}
T {70 units in parallel, K = S2/S1 = 14} 540 -250 0 0 0.2 0.2 {}

T {BRANCH 3 AND M4} -80 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -40 0 0 {name=M3[4:0]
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
C {devices/lab_pin.sym} -20 -70 0 1 {name=l17 lab=D3,S3[3:0]}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l18 lab=D3}
C {devices/lab_pin.sym} -20 -10 0 1 {name=l19 lab=S3[3:0],X}
C {devices/lab_pin.sym} -20 -40 0 1 {name=l20 lab=VSS}
T {5 units in series (S3 = S/5), M = k1 S2/S3 = 700} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 100 0 0 {name=M4[8:0]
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
C {devices/lab_pin.sym} -20 70 0 1 {name=l21 lab=X,S4[7:0]}
C {devices/lab_pin.sym} -60 100 0 0 {name=l22 lab=D3}
C {devices/lab_pin.sym} -20 130 0 1 {name=l23 lab=S4[7:0],VSS}
C {devices/lab_pin.sym} -20 100 0 1 {name=l24 lab=VSS}
T {9 units in series (S4 = S/9), triode,
D = 1 + (S3/S4)(1 + k1)/k1 = 3.7} 60 90 0 0 0.2 0.2 {}
T {Every core device is the same unit, W = 11.34 L = 4.41 (50 um2).
Change W and L on M1 to M4 and the sense unit of the start-up together.} -80 180 0 0 0.2 0.2 {}

T {POWER-DOWN} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -40 0 0 {name=MPDG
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
C {devices/lab_pin.sym} 460 -70 0 1 {name=l25 lab=G1}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l26 lab=PD}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MPDD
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
C {devices/lab_pin.sym} 460 70 0 1 {name=l29 lab=D3}
C {devices/lab_pin.sym} 420 100 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 460 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 460 100 0 1 {name=l32 lab=VSS}
