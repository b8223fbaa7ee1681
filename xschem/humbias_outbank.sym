v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VDD dir=inout}
L 7 -120 -140 -100 -140 {}
T {VDD} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VSS dir=inout}
L 7 -120 -110 -100 -110 {}
T {VSS} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VBO dir=in}
L 7 -120 -80 -100 -80 {}
T {VBO} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VBC dir=in}
L 7 -120 -50 -100 -50 {}
T {VBC} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=HI dir=in}
L 7 -120 -20 -100 -20 {}
T {HI} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=HI_B dir=in}
L 7 -120 10 -100 10 {}
T {HI_B} -95 4 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=IOUT0 dir=inout}
L 7 100 -80 120 -80 {}
T {IOUT0} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=IOUT1 dir=inout}
L 7 100 -50 120 -50 {}
T {IOUT1} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=IOUT2 dir=inout}
L 7 100 -20 120 -20 {}
T {IOUT2} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=IOUT3 dir=inout}
L 7 100 10 120 10 {}
T {IOUT3} 95 4 0 1 0.2 0.2 {}
T {@symname} -60 -180 0 0 0.25 0.25 {}
T {@name} 30 140 0 0 0.25 0.25 {}
