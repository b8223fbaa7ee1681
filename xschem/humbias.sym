v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
L 4 -100 -85 100 -85 {}
L 4 100 -85 100 85 {}
L 4 100 85 -100 85 {}
L 4 -100 85 -100 -85 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
L 7 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout}
L 7 -120 -30 -100 -30 {}
T {VSS} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=in}
L 7 -120 0 -100 0 {}
T {EN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=RANGE dir=in}
L 7 -120 30 -100 30 {}
T {RANGE} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TCOMP dir=in}
L 7 -120 60 -100 60 {}
T {TCOMP} -95 54 0 0 0.2 0.2 {}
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
T {@symname} -60 -105 0 0 0.25 0.25 {}
T {@name} 30 65 0 0 0.25 0.25 {}
