v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -800 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -780 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -780 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -780 -340 0 0 {name=p3 lab=VBO}
C {devices/ipin.sym} -780 -310 0 0 {name=p4 lab=VBC}
C {devices/ipin.sym} -780 -280 0 0 {name=p5 lab=HI}
C {devices/ipin.sym} -780 -250 0 0 {name=p6 lab=HI_B}
C {devices/iopin.sym} -780 -220 0 0 {name=p7 lab=IOUT0}
C {devices/iopin.sym} -780 -190 0 0 {name=p8 lab=IOUT1}
C {devices/iopin.sym} -780 -160 0 0 {name=p9 lab=IOUT2}
C {devices/iopin.sym} -780 -130 0 0 {name=p10 lab=IOUT3}

T {RANGE SWITCH} -400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -360 0 0 {name=MTN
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
C {devices/lab_pin.sym} -340 -390 0 1 {name=l1 lab=VBC}
C {devices/lab_pin.sym} -380 -360 0 0 {name=l2 lab=HI}
C {devices/lab_pin.sym} -340 -330 0 1 {name=l3 lab=VBC_B}
C {devices/lab_pin.sym} -340 -360 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -360 -240 0 0 {name=MTP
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
C {devices/lab_pin.sym} -340 -270 0 1 {name=l5 lab=VBC_B}
C {devices/lab_pin.sym} -380 -240 0 0 {name=l6 lab=HI_B}
C {devices/lab_pin.sym} -340 -210 0 1 {name=l7 lab=VBC}
C {devices/lab_pin.sym} -340 -240 0 1 {name=l8 lab=VDD}
T {transmission gate, 1/0.5 each. It carries
no DC current and only charges VBC_B.} -260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -120 0 0 {name=MPU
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
C {devices/lab_pin.sym} -340 -150 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l10 lab=HI}
C {devices/lab_pin.sym} -340 -90 0 1 {name=l11 lab=VBC_B}
C {devices/lab_pin.sym} -340 -120 0 1 {name=l12 lab=VDD}
T {pull-up 1/0.5, parks every group-B
cascode at VSG = 0 while HI is low} -260 -130 0 0 0.2 0.2 {}

T {OUTPUT 0} 160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=MA0[1:0]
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
C {devices/lab_pin.sym} 220 -390 0 1 {name=l101 lab=VDD,A0_MID}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l102 lab=VBO}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l103 lab=A0_MID,A0_CAS}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l104 lab=VDD}
T {group A, one unit of two 2.63/20 segments
in series (105 um2). The core mirror unit at
an inversion level near 10 at 20 nA, its area
set by the 1.1 % output matching budget.} 300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=MCA0
W=4
L=4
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
C {devices/lab_pin.sym} 220 -270 0 1 {name=l105 lab=A0_CAS}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l106 lab=VBC}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l107 lab=IOUT0}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l108 lab=VDD}
T {cascode 4/4 (16 um2), no matching needed.
W/L = 1 keeps VSD,sat near 0.1 V for the
output swing.} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -360 0 0 {name=MB0[17:0]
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
C {devices/lab_pin.sym} 720 -390 0 1 {name=l109 lab=VDD*9,B0_MID[8:0]}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l110 lab=VBO}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l111 lab=B0_MID[8:0],B0_CAS[8:0]}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l112 lab=VDD}
T {group B, nine units as in group A,
on only at high range} 800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MCBS00
W=4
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
C {devices/lab_pin.sym} 720 -270 0 1 {name=l113 lab=B0_CAS[0]}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l114 lab=VBC_B}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l115 lab=B0_STK[0]}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -140 0 0 {name=MCBD00
W=4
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
C {devices/lab_pin.sym} 720 -170 0 1 {name=l117 lab=B0_STK[0]}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l118 lab=VBC_B}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l119 lab=IOUT0}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l120 lab=VDD}
T {first cascode kept as two plain instances:
the diagnostic bench reads the leakage of MCBD00,
and ngspice can't probe a bracketed name} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MCBS0[8:1]
W=4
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
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l121 lab=B0_CAS[8:1]}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l122 lab=VBC_B}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l123 lab=B0_STK[8:1]}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -140 0 0 {name=MCBD0[8:1]
W=4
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
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l125 lab=B0_STK[8:1]}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l126 lab=VBC_B}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l127 lab=IOUT0}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l128 lab=VDD}
T {cascode per unit, two 4/2 segments in series
(16 um2). W/L as in group A gives both groups
the same VSD. The stack holds an off cascode
under 10 pA at ff, 1.98 V, 70 C.} 1100 -260 0 0 0.2 0.2 {}

T {OUTPUT 1} 1560 -460 0 0 0.3 0.3 {}
T {sizes as output 0} 1560 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -360 0 0 {name=MA1[1:0]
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
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l201 lab=VDD,A1_MID}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l202 lab=VBO}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l203 lab=A1_MID,A1_CAS}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=MCA1
W=4
L=4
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
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l205 lab=A1_CAS}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l206 lab=VBC}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l207 lab=IOUT1}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -360 0 0 {name=MB1[17:0]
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
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l209 lab=VDD*9,B1_MID[8:0]}
C {devices/lab_pin.sym} 2080 -360 0 0 {name=l210 lab=VBO}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l211 lab=B1_MID[8:0],B1_CAS[8:0]}
C {devices/lab_pin.sym} 2120 -360 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -240 0 0 {name=MCBS10
W=4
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
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l213 lab=B1_CAS[0]}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l214 lab=VBC_B}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l215 lab=B1_STK[0]}
C {devices/lab_pin.sym} 2120 -240 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -140 0 0 {name=MCBD10
W=4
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
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l217 lab=B1_STK[0]}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l218 lab=VBC_B}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l219 lab=IOUT1}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -240 0 0 {name=MCBS1[8:1]
W=4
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
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l221 lab=B1_CAS[8:1]}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l222 lab=VBC_B}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l223 lab=B1_STK[8:1]}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -140 0 0 {name=MCBD1[8:1]
W=4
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
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l225 lab=B1_STK[8:1]}
C {devices/lab_pin.sym} 2380 -140 0 0 {name=l226 lab=VBC_B}
C {devices/lab_pin.sym} 2420 -110 0 1 {name=l227 lab=IOUT1}
C {devices/lab_pin.sym} 2420 -140 0 1 {name=l228 lab=VDD}

T {OUTPUT 2} 2960 -460 0 0 0.3 0.3 {}
T {sizes as output 0} 2960 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -360 0 0 {name=MA2[1:0]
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
C {devices/lab_pin.sym} 3020 -390 0 1 {name=l301 lab=VDD,A2_MID}
C {devices/lab_pin.sym} 2980 -360 0 0 {name=l302 lab=VBO}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l303 lab=A2_MID,A2_CAS}
C {devices/lab_pin.sym} 3020 -360 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -240 0 0 {name=MCA2
W=4
L=4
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
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l305 lab=A2_CAS}
C {devices/lab_pin.sym} 2980 -240 0 0 {name=l306 lab=VBC}
C {devices/lab_pin.sym} 3020 -210 0 1 {name=l307 lab=IOUT2}
C {devices/lab_pin.sym} 3020 -240 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -360 0 0 {name=MB2[17:0]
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
C {devices/lab_pin.sym} 3520 -390 0 1 {name=l309 lab=VDD*9,B2_MID[8:0]}
C {devices/lab_pin.sym} 3480 -360 0 0 {name=l310 lab=VBO}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l311 lab=B2_MID[8:0],B2_CAS[8:0]}
C {devices/lab_pin.sym} 3520 -360 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -240 0 0 {name=MCBS20
W=4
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
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l313 lab=B2_CAS[0]}
C {devices/lab_pin.sym} 3480 -240 0 0 {name=l314 lab=VBC_B}
C {devices/lab_pin.sym} 3520 -210 0 1 {name=l315 lab=B2_STK[0]}
C {devices/lab_pin.sym} 3520 -240 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -140 0 0 {name=MCBD20
W=4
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
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l317 lab=B2_STK[0]}
C {devices/lab_pin.sym} 3480 -140 0 0 {name=l318 lab=VBC_B}
C {devices/lab_pin.sym} 3520 -110 0 1 {name=l319 lab=IOUT2}
C {devices/lab_pin.sym} 3520 -140 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -240 0 0 {name=MCBS2[8:1]
W=4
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
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l321 lab=B2_CAS[8:1]}
C {devices/lab_pin.sym} 3780 -240 0 0 {name=l322 lab=VBC_B}
C {devices/lab_pin.sym} 3820 -210 0 1 {name=l323 lab=B2_STK[8:1]}
C {devices/lab_pin.sym} 3820 -240 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -140 0 0 {name=MCBD2[8:1]
W=4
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
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l325 lab=B2_STK[8:1]}
C {devices/lab_pin.sym} 3780 -140 0 0 {name=l326 lab=VBC_B}
C {devices/lab_pin.sym} 3820 -110 0 1 {name=l327 lab=IOUT2}
C {devices/lab_pin.sym} 3820 -140 0 1 {name=l328 lab=VDD}

T {OUTPUT 3} 4360 -460 0 0 0.3 0.3 {}
T {sizes as output 0} 4360 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -360 0 0 {name=MA3[1:0]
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
C {devices/lab_pin.sym} 4420 -390 0 1 {name=l401 lab=VDD,A3_MID}
C {devices/lab_pin.sym} 4380 -360 0 0 {name=l402 lab=VBO}
C {devices/lab_pin.sym} 4420 -330 0 1 {name=l403 lab=A3_MID,A3_CAS}
C {devices/lab_pin.sym} 4420 -360 0 1 {name=l404 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -240 0 0 {name=MCA3
W=4
L=4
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
C {devices/lab_pin.sym} 4420 -270 0 1 {name=l405 lab=A3_CAS}
C {devices/lab_pin.sym} 4380 -240 0 0 {name=l406 lab=VBC}
C {devices/lab_pin.sym} 4420 -210 0 1 {name=l407 lab=IOUT3}
C {devices/lab_pin.sym} 4420 -240 0 1 {name=l408 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -360 0 0 {name=MB3[17:0]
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
C {devices/lab_pin.sym} 4920 -390 0 1 {name=l409 lab=VDD*9,B3_MID[8:0]}
C {devices/lab_pin.sym} 4880 -360 0 0 {name=l410 lab=VBO}
C {devices/lab_pin.sym} 4920 -330 0 1 {name=l411 lab=B3_MID[8:0],B3_CAS[8:0]}
C {devices/lab_pin.sym} 4920 -360 0 1 {name=l412 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -240 0 0 {name=MCBS30
W=4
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
C {devices/lab_pin.sym} 4920 -270 0 1 {name=l413 lab=B3_CAS[0]}
C {devices/lab_pin.sym} 4880 -240 0 0 {name=l414 lab=VBC_B}
C {devices/lab_pin.sym} 4920 -210 0 1 {name=l415 lab=B3_STK[0]}
C {devices/lab_pin.sym} 4920 -240 0 1 {name=l416 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -140 0 0 {name=MCBD30
W=4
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
C {devices/lab_pin.sym} 4920 -170 0 1 {name=l417 lab=B3_STK[0]}
C {devices/lab_pin.sym} 4880 -140 0 0 {name=l418 lab=VBC_B}
C {devices/lab_pin.sym} 4920 -110 0 1 {name=l419 lab=IOUT3}
C {devices/lab_pin.sym} 4920 -140 0 1 {name=l420 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -240 0 0 {name=MCBS3[8:1]
W=4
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
C {devices/lab_pin.sym} 5220 -270 0 1 {name=l421 lab=B3_CAS[8:1]}
C {devices/lab_pin.sym} 5180 -240 0 0 {name=l422 lab=VBC_B}
C {devices/lab_pin.sym} 5220 -210 0 1 {name=l423 lab=B3_STK[8:1]}
C {devices/lab_pin.sym} 5220 -240 0 1 {name=l424 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -140 0 0 {name=MCBD3[8:1]
W=4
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
C {devices/lab_pin.sym} 5220 -170 0 1 {name=l425 lab=B3_STK[8:1]}
C {devices/lab_pin.sym} 5180 -140 0 0 {name=l426 lab=VBC_B}
C {devices/lab_pin.sym} 5220 -110 0 1 {name=l427 lab=IOUT3}
C {devices/lab_pin.sym} 5220 -140 0 1 {name=l428 lab=VDD}
