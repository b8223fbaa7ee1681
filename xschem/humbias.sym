v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
B 5 -122.5 -47.5 -117.5 -42.5 {name=VDD dir=inout}
L 7 -120 -45 -100 -45 {}
T {VDD} -95 -51 0 0 0.2 0.2 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=VSS dir=inout}
L 7 -120 -15 -100 -15 {}
T {VSS} -95 -21 0 0 0.2 0.2 {}
B 5 -122.5 12.5 -117.5 17.5 {name=EN dir=in}
L 7 -120 15 -100 15 {}
T {EN} -95 9 0 0 0.2 0.2 {}
B 5 -122.5 42.5 -117.5 47.5 {name=RANGE dir=in}
L 7 -120 45 -100 45 {}
T {RANGE} -95 39 0 0 0.2 0.2 {}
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
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} 30 50 0 0 0.25 0.25 {}
