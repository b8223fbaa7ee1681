v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xstartup"
}
V {}
S {}
E {}
L 4 -100 -145 100 -145 {}
L 4 100 -145 100 145 {}
L 4 100 145 -100 145 {}
L 4 -100 145 -100 -145 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VDD dir=inout}
L 7 -120 -90 -100 -90 {}
T {VDD} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 7 -120 -60 -100 -60 {}
T {VSS} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=G1 dir=inout}
L 7 -120 -30 -100 -30 {}
T {G1} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBP dir=inout}
L 7 -120 0 -100 0 {}
T {VBP} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VBC dir=inout}
L 7 -120 30 -100 30 {}
T {VBC} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PD dir=inout}
L 7 -120 60 -100 60 {}
T {PD} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=PD_B dir=inout}
L 7 -120 90 -100 90 {}
T {PD_B} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=S dir=out}
L 7 -120 120 -100 120 {}
T {S} -95 114 0 0 0.2 0.2 {}
T {@symname} -60 -165 0 0 0.25 0.25 {}
T {@name} 30 125 0 0 0.25 0.25 {}
