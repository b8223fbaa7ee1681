v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xstartup"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -100 {}
B 5 -122.5 -77.5 -117.5 -72.5 {name=VDD dir=inout}
L 7 -120 -75 -100 -75 {}
T {VDD} -95 -81 0 0 0.2 0.2 {}
B 5 -122.5 -47.5 -117.5 -42.5 {name=VSS dir=inout}
L 7 -120 -45 -100 -45 {}
T {VSS} -95 -51 0 0 0.2 0.2 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=G1 dir=inout}
L 7 -120 -15 -100 -15 {}
T {G1} -95 -21 0 0 0.2 0.2 {}
B 5 -122.5 12.5 -117.5 17.5 {name=VBP dir=inout}
L 7 -120 15 -100 15 {}
T {VBP} -95 9 0 0 0.2 0.2 {}
B 5 -122.5 102.5 -117.5 107.5 {name=VBC dir=inout}
L 7 -120 105 -100 105 {}
T {VBC} -95 99 0 0 0.2 0.2 {}
B 5 -122.5 132.5 -117.5 137.5 {name=X dir=inout}
L 7 -120 135 -100 135 {}
T {X} -95 129 0 0 0.2 0.2 {}
B 5 -122.5 42.5 -117.5 47.5 {name=PD dir=inout}
L 7 -120 45 -100 45 {}
T {PD} -95 39 0 0 0.2 0.2 {}
B 5 -122.5 72.5 -117.5 77.5 {name=PD_B dir=inout}
L 7 -120 75 -100 75 {}
T {PD_B} -95 69 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} 30 140 0 0 0.25 0.25 {}
