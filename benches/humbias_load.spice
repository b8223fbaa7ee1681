* receiver input diode and its wire
.subckt humbias_load OUT VSS
XM1 OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CWIRE OUT VSS 100f
.ends
