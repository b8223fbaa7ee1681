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
C {devices/ipin.sym} -880 -80 0 0 {name=p5 lab=TCOMP}
C {devices/iopin.sym} -880 -50 0 0 {name=p6 lab=IOUT0}
C {devices/iopin.sym} -880 -20 0 0 {name=p7 lab=IOUT1}
C {devices/iopin.sym} -880 10 0 0 {name=p8 lab=IOUT2}
C {devices/iopin.sym} -880 40 0 0 {name=p9 lab=IOUT3}

T {CONTROL} -520 -120 0 0 0.3 0.3 {}
C {humbias_ctrl.sym} -400 0 0 0 {name=xctrl}
C {devices/lab_pin.sym} -520 -60 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -520 -30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -520 0 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -520 30 0 0 {name=l4 lab=RANGE}
C {devices/lab_pin.sym} -520 60 0 0 {name=l5 lab=TCOMP}
C {devices/lab_pin.sym} -280 -75 0 1 {name=l6 lab=PD}
C {devices/lab_pin.sym} -280 -45 0 1 {name=l7 lab=PD_B}
C {devices/lab_pin.sym} -280 -15 0 1 {name=l8 lab=HI}
C {devices/lab_pin.sym} -280 15 0 1 {name=l9 lab=HI_B}
C {devices/lab_pin.sym} -280 45 0 1 {name=l10 lab=TC}
C {devices/lab_pin.sym} -280 75 0 1 {name=l11 lab=TC_B}
T {gate netlist from the logic flow, spice/humbias_ctrl.spice} -520 120 0 0 0.2 0.2 {}

T {ARRAY} -20 -300 0 0 0.3 0.3 {}
C {humbias_array.sym} 100 -100 0 0 {name=xarray}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -20 -190 0 0 {name=l14 lab=G1}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l16 lab=VBO}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l17 lab=VBC}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l18 lab=D3}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l19 lab=PD}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l20 lab=PD_B}
C {devices/lab_pin.sym} -20 20 0 0 {name=l21 lab=HI}
C {devices/lab_pin.sym} -20 50 0 0 {name=l22 lab=HI_B}
C {devices/lab_pin.sym} 220 -145 0 1 {name=l23 lab=IOUT0}
C {devices/lab_pin.sym} 220 -115 0 1 {name=l24 lab=IOUT1}
C {devices/lab_pin.sym} 220 -85 0 1 {name=l25 lab=IOUT2}
C {devices/lab_pin.sym} 220 -55 0 1 {name=l26 lab=IOUT3}

T {START-UP} -20 120 0 0 0.3 0.3 {}
C {humbias_startup.sym} 100 290 0 0 {name=xstartup}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -20 230 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l29 lab=G1}
C {devices/lab_pin.sym} -20 290 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l31 lab=VBC}
C {devices/lab_pin.sym} -20 350 0 0 {name=l32 lab=PD}
C {devices/lab_pin.sym} -20 380 0 0 {name=l33 lab=PD_B}
C {devices/lab_pin.sym} -20 410 0 0 {name=l34 lab=S}

T {COMPENSATION} 380 120 0 0 0.3 0.3 {}
C {humbias_tcomp.sym} 500 290 0 0 {name=xtcomp}
C {devices/lab_pin.sym} 380 170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 380 230 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 380 260 0 0 {name=l38 lab=VBC}
C {devices/lab_pin.sym} 380 290 0 0 {name=l39 lab=D3}
C {devices/lab_pin.sym} 380 320 0 0 {name=l40 lab=S}
C {devices/lab_pin.sym} 380 350 0 0 {name=l41 lab=TC}
C {devices/lab_pin.sym} 380 380 0 0 {name=l42 lab=TC_B}
C {devices/lab_pin.sym} 380 410 0 0 {name=l43 lab=VBO}
T {VBO follows VBP, or the compensated line once TC is high and the start-up has let go} 380 460 0 0 0.2 0.2 {}
