v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=G1 dir=inout}
L 7 -120 -60 -100 -60 {}
T {G1} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=D2 dir=inout}
L 7 -120 -30 -100 -30 {}
T {D2} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=D3 dir=inout}
L 7 -120 0 -100 0 {}
T {D3} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=PD dir=inout}
L 7 -120 30 -100 30 {}
T {PD} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
L 7 -120 60 -100 60 {}
T {VSS} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=N1 dir=inout}
L 7 100 -30 120 -30 {}
T {N1} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=N2 dir=inout}
L 7 100 0 120 0 {}
T {N2} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=X dir=inout}
L 7 100 30 120 30 {}
T {X} 95 24 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} 30 60 0 0 0.25 0.25 {}
