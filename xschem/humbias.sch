v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -900 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -880 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -880 -140 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -880 -110 0 0 {name=p4 lab=RANGE}
C {devices/iopin.sym} -880 -80 0 0 {name=p5 lab=IOUT0}
C {devices/iopin.sym} -880 -50 0 0 {name=p6 lab=IOUT1}
C {devices/iopin.sym} -880 -20 0 0 {name=p7 lab=IOUT2}
C {devices/iopin.sym} -880 10 0 0 {name=p8 lab=IOUT3}

T {CONTROL} -520 -100 0 0 0.3 0.3 {}
C {humbias_ctrl.sym} -400 0 0 0 {name=xctrl}
C {devices/lab_pin.sym} -520 -45 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -520 -15 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -520 15 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -520 45 0 0 {name=l4 lab=RANGE}
C {devices/lab_pin.sym} -280 -45 0 1 {name=l5 lab=PD}
C {devices/lab_pin.sym} -280 -15 0 1 {name=l6 lab=PD_B}
C {devices/lab_pin.sym} -280 15 0 1 {name=l7 lab=HI}
C {devices/lab_pin.sym} -280 45 0 1 {name=l8 lab=HI_B}
T {gate netlist from the logic flow, spice/humbias_ctrl.spice} -520 90 0 0 0.2 0.2 {}

T {ARRAY} -20 -260 0 0 0.3 0.3 {}
C {humbias_array.sym} 100 -100 0 0 {name=xarray}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -190 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l11 lab=G1}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l12 lab=VBP}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l13 lab=VBC}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l15 lab=PD_B}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l16 lab=HI}
C {devices/lab_pin.sym} -20 20 0 0 {name=l17 lab=HI_B}
C {devices/lab_pin.sym} 220 -145 0 1 {name=l18 lab=IOUT0}
C {devices/lab_pin.sym} 220 -115 0 1 {name=l19 lab=IOUT1}
C {devices/lab_pin.sym} 220 -85 0 1 {name=l20 lab=IOUT2}
C {devices/lab_pin.sym} 220 -55 0 1 {name=l21 lab=IOUT3}

T {START-UP} -20 120 0 0 0.3 0.3 {}
C {humbias_startup.sym} 100 250 0 0 {name=xstartup}
C {devices/lab_pin.sym} -20 160 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -20 190 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 lab=G1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 lab=VBC}
C {devices/lab_pin.sym} -20 310 0 0 {name=l27 lab=PD}
C {devices/lab_pin.sym} -20 340 0 0 {name=l28 lab=PD_B}
