v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xarray"
}
V {}
S {}
E {}
L 4 -100 -175 100 -175 {}
L 4 100 -175 100 175 {}
L 4 100 175 -100 175 {}
L 4 -100 175 -100 -175 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=VDD dir=inout}
L 7 -120 -150 -100 -150 {}
T {VDD} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VSS dir=inout}
L 7 -120 -120 -100 -120 {}
T {VSS} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=G1 dir=inout}
L 7 -120 -90 -100 -90 {}
T {G1} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBP dir=inout}
L 7 -120 -60 -100 -60 {}
T {VBP} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VBO dir=inout}
L 7 -120 -30 -100 -30 {}
T {VBO} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBC dir=inout}
L 7 -120 0 -100 0 {}
T {VBC} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=D3 dir=inout}
L 7 -120 30 -100 30 {}
T {D3} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PD dir=in}
L 7 -120 60 -100 60 {}
T {PD} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=PD_B dir=in}
L 7 -120 90 -100 90 {}
T {PD_B} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=HI dir=in}
L 7 -120 120 -100 120 {}
T {HI} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=HI_B dir=in}
L 7 -120 150 -100 150 {}
T {HI_B} -95 144 0 0 0.2 0.2 {}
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
T {@symname} -60 -195 0 0 0.25 0.25 {}
T {@name} 30 155 0 0 0.25 0.25 {}
