v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist humbias_ctrl"
template="name=xctrl"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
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
B 5 117.5 -77.5 122.5 -72.5 {name=PD dir=out}
L 7 100 -75 120 -75 {}
T {PD} 95 -81 0 1 0.2 0.2 {}
B 5 117.5 -47.5 122.5 -42.5 {name=PD_B dir=out}
L 7 100 -45 120 -45 {}
T {PD_B} 95 -51 0 1 0.2 0.2 {}
B 5 117.5 -17.5 122.5 -12.5 {name=HI dir=out}
L 7 100 -15 120 -15 {}
T {HI} 95 -21 0 1 0.2 0.2 {}
B 5 117.5 12.5 122.5 17.5 {name=HI_B dir=out}
L 7 100 15 120 15 {}
T {HI_B} 95 9 0 1 0.2 0.2 {}
B 5 117.5 42.5 122.5 47.5 {name=TC dir=out}
L 7 100 45 120 45 {}
T {TC} 95 39 0 1 0.2 0.2 {}
B 5 117.5 72.5 122.5 77.5 {name=TC_B dir=out}
L 7 100 75 120 75 {}
T {TC_B} 95 69 0 1 0.2 0.2 {}
T {humbias_ctrl} -60 -120 0 0 0.25 0.25 {}
T {@name} 30 80 0 0 0.25 0.25 {}
