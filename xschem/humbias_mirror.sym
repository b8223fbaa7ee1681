v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VDD dir=inout}
L 7 -120 -110 -100 -110 {}
T {VDD} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
L 7 -120 -80 -100 -80 {}
T {VSS} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=D1 dir=inout}
L 7 -120 -50 -100 -50 {}
T {D1} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D3 dir=inout}
L 7 -120 -20 -100 -20 {}
T {D3} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VBP dir=inout}
L 7 -120 10 -100 10 {}
T {VBP} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBC dir=inout}
L 7 -120 40 -100 40 {}
T {VBC} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=PD dir=inout}
L 7 -120 70 -100 70 {}
T {PD} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=PD_B dir=inout}
L 7 -120 100 -100 100 {}
T {PD_B} -95 94 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} 30 110 0 0 0.25 0.25 {}
