v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xarray"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
B 5 -122.5 -107.5 -117.5 -102.5 {name=VDD dir=inout}
L 7 -120 -105 -100 -105 {}
T {VDD} -95 -111 0 0 0.2 0.2 {}
B 5 -122.5 -77.5 -117.5 -72.5 {name=VSS dir=inout}
L 7 -120 -75 -100 -75 {}
T {VSS} -95 -81 0 0 0.2 0.2 {}
B 5 -122.5 -47.5 -117.5 -42.5 {name=G1 dir=inout}
L 7 -120 -45 -100 -45 {}
T {G1} -95 -51 0 0 0.2 0.2 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=VBP dir=inout}
L 7 -120 -15 -100 -15 {}
T {VBP} -95 -21 0 0 0.2 0.2 {}
B 5 -122.5 12.5 -117.5 17.5 {name=PD dir=in}
L 7 -120 15 -100 15 {}
T {PD} -95 9 0 0 0.2 0.2 {}
B 5 -122.5 42.5 -117.5 47.5 {name=PD_B dir=in}
L 7 -120 45 -100 45 {}
T {PD_B} -95 39 0 0 0.2 0.2 {}
B 5 -122.5 72.5 -117.5 77.5 {name=HI dir=in}
L 7 -120 75 -100 75 {}
T {HI} -95 69 0 0 0.2 0.2 {}
B 5 -122.5 102.5 -117.5 107.5 {name=HI_B dir=in}
L 7 -120 105 -100 105 {}
T {HI_B} -95 99 0 0 0.2 0.2 {}
B 5 117.5 -47.5 122.5 -42.5 {name=IOUT0 dir=inout}
L 7 100 -45 120 -45 {}
T {IOUT0} 95 -51 0 1 0.2 0.2 {}
B 5 117.5 -17.5 122.5 -12.5 {name=IOUT1 dir=inout}
L 7 100 -15 120 -15 {}
T {IOUT1} 95 -21 0 1 0.2 0.2 {}
B 5 117.5 12.5 122.5 17.5 {name=IOUT2 dir=inout}
L 7 100 15 120 15 {}
T {IOUT2} 95 9 0 1 0.2 0.2 {}
B 5 117.5 42.5 122.5 47.5 {name=IOUT3 dir=inout}
L 7 100 45 120 45 {}
T {IOUT3} 95 39 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} 30 110 0 0 0.25 0.25 {}
