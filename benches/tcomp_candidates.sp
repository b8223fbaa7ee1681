humbias PTAT-compensation candidates beside the running core
.include humbias_harness.spice

.param tramp=10u

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 0

* CORE BIAS COPIES
* ngspice 45 takes a flattened node name such as xdut.g1 as a controlling node, so the copies
* sense G1 and N1 with no port of their own and load neither.
egate gate 0 xdut.g1 0 1
edrain drain 0 xdut.xarray.n1 0 1

* CANDIDATES, FOUR UNITS EACH
vl8 drain dl8 0
xl8[0] dl8 gate 0 0 sky130_fd_pr__nfet_01v8 L=8 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl8[1] dl8 gate 0 0 sky130_fd_pr__nfet_01v8 L=8 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl8[2] dl8 gate 0 0 sky130_fd_pr__nfet_01v8 L=8 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl8[3] dl8 gate 0 0 sky130_fd_pr__nfet_01v8 L=8 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1

vl12 drain dl12 0
xl12[0] dl12 gate 0 0 sky130_fd_pr__nfet_01v8 L=12 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl12[1] dl12 gate 0 0 sky130_fd_pr__nfet_01v8 L=12 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl12[2] dl12 gate 0 0 sky130_fd_pr__nfet_01v8 L=12 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl12[3] dl12 gate 0 0 sky130_fd_pr__nfet_01v8 L=12 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1

vl20 drain dl20 0
xl20[0] dl20 gate 0 0 sky130_fd_pr__nfet_01v8 L=20 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl20[1] dl20 gate 0 0 sky130_fd_pr__nfet_01v8 L=20 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl20[2] dl20 gate 0 0 sky130_fd_pr__nfet_01v8 L=20 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xl20[3] dl20 gate 0 0 sky130_fd_pr__nfet_01v8 L=20 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1

vw2 drain dw2 0
xw2[0] dw2 gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xw2[1] dw2 gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xw2[2] dw2 gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xw2[3] dw2 gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vlvt drain dlvt 0
xlvt[0] dlvt gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xlvt[1] dlvt gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xlvt[2] dlvt gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xlvt[3] dlvt gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1

* The core's own unit, which gives M1's current per unit.
vunit drain dunit 0
xunit[0] dunit gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xunit[1] dunit gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xunit[2] dunit gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1
xunit[3] dunit gate 0 0 sky130_fd_pr__nfet_01v8 L=4.41 W=11.34 nf=1 ad=3.2886 as=3.2886 pd=23.26 ps=23.26 nrd=0.02557 nrs=0.02557 sa=0 sb=0 sd=0 mult=1 m=1

.tran 1u 500u

* CURRENT PER UNIT
.meas tran l8_na avg par('i(vl8)*1e9/4') from=400u to=500u
.meas tran l12_na avg par('i(vl12)*1e9/4') from=400u to=500u
.meas tran l20_na avg par('i(vl20)*1e9/4') from=400u to=500u
.meas tran w2_na avg par('i(vw2)*1e9/4') from=400u to=500u
.meas tran lvt_na avg par('i(vlvt)*1e9/4') from=400u to=500u
.meas tran unit_na avg par('i(vunit)*1e9/4') from=400u to=500u
.meas tran iout_na avg par('i(vsense0)*1e9') from=400u to=500u

* BIAS COPIES AGAINST THE CORE
* The generator rejects a run whose copies differ from G1 and N1, which a misspelt node would cause.
.meas tran vg1_v avg v(xdut.g1) from=400u to=500u
.meas tran vds1_v avg v(xdut.xarray.n1) from=400u to=500u
.meas tran gate_error_uv avg par('(v(gate)-v(xdut.g1))*1e6') from=400u to=500u
.meas tran drain_error_uv avg par('(v(drain)-v(xdut.xarray.n1))*1e6') from=400u to=500u

.end
