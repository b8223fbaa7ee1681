v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -680 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -680 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -680 -340 0 0 {name=p3 lab=G1}
C {devices/iopin.sym} -680 -310 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -680 -40 0 0 {name=p13 lab=VBC}
C {devices/iopin.sym} -680 -10 0 0 {name=p14 lab=VBO}
C {devices/iopin.sym} -680 20 0 0 {name=p15 lab=D3}
C {devices/ipin.sym} -680 -280 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -680 -250 0 0 {name=p6 lab=PD_B}
C {devices/ipin.sym} -680 -220 0 0 {name=p7 lab=HI}
C {devices/ipin.sym} -680 -190 0 0 {name=p8 lab=HI_B}
C {devices/iopin.sym} -680 -160 0 0 {name=p9 lab=IOUT0}
C {devices/iopin.sym} -680 -130 0 0 {name=p10 lab=IOUT1}
C {devices/iopin.sym} -680 -100 0 0 {name=p11 lab=IOUT2}
C {devices/iopin.sym} -680 -70 0 0 {name=p12 lab=IOUT3}

T {CORE} -320 -460 0 0 0.3 0.3 {}
C {humbias_core.sym} -200 -320 0 0 {name=xcore}
C {devices/lab_pin.sym} -320 -380 0 0 {name=l1 lab=G1}
C {devices/lab_pin.sym} -320 -350 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -320 -320 0 0 {name=l3 lab=D3}
C {devices/lab_pin.sym} -320 -290 0 0 {name=l4 lab=PD}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l24 lab=N1}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l26 lab=X}

T {MIRROR} 80 -460 0 0 0.3 0.3 {}
C {humbias_mirror.sym} 200 -300 0 0 {name=xmirror}
C {devices/lab_pin.sym} 80 -410 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l8 lab=G1}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l9 lab=D3}
C {devices/lab_pin.sym} 80 -290 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l11 lab=VBC}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l12 lab=PD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l13 lab=PD_B}
T {the mirror's D1 is the core's G1: M1C drains into the gate line} 80 -130 0 0 0.2 0.2 {}

T {OUTPUT BANK} 480 -460 0 0 0.3 0.3 {}
C {humbias_outbank.sym} 600 -260 0 0 {name=xoutbank}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l16 lab=VBO}
C {devices/lab_pin.sym} 480 -310 0 0 {name=l17 lab=VBC}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l18 lab=HI}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l19 lab=HI_B}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l20 lab=IOUT0}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l21 lab=IOUT1}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l22 lab=IOUT2}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l23 lab=IOUT3}
