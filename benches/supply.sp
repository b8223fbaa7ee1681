humbias supply current at high range
.include humbias_load.spice
.include ../spice/humbias_ctrl.spice
.include ../spice/humbias_array.spice
.include ../spice/humbias.spice

.param tramp=10u

* SUPPLY AND PINS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply VDD 1
ren VDD EN 10k
rrange VDD RANGE 10k

xdut VDD 0 EN RANGE IOUT0 IOUT1 IOUT2 IOUT3 humbias

* RECEIVER LOADS
vsense0 IOUT0 load0 0
vsense1 IOUT1 load1 0
vsense2 IOUT2 load2 0
vsense3 IOUT3 load3 0
xload0 load0 0 humbias_load
xload1 load1 0 humbias_load
xload2 load2 0 humbias_load
xload3 load3 0 humbias_load

.tran 1u 500u

.meas tran idd_ua avg par('-i(vsupply)*1e6') from=400u to=500u
.meas tran iout0_na avg par('i(vsense0)*1e9') from=400u to=500u
.meas tran iout1_na avg par('i(vsense1)*1e9') from=400u to=500u
.meas tran iout2_na avg par('i(vsense2)*1e9') from=400u to=500u
.meas tran iout3_na avg par('i(vsense3)*1e9') from=400u to=500u
.end
