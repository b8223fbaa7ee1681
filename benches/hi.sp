humbias high-range spread among the four outputs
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

* OUTPUT CURRENTS
.meas tran iout0_na avg par('i(vsense0)*1e9') from=400u to=500u
.meas tran iout1_na avg par('i(vsense1)*1e9') from=400u to=500u
.meas tran iout2_na avg par('i(vsense2)*1e9') from=400u to=500u
.meas tran iout3_na avg par('i(vsense3)*1e9') from=400u to=500u

* SPREAD WITHIN THE SAMPLE
.meas tran mean_na param='(iout0_na+iout1_na+iout2_na+iout3_na)/4'
.meas tran spread_pct param='100/mean_na*sqrt(((iout0_na-mean_na)^2+(iout1_na-mean_na)^2+(iout2_na-mean_na)^2+(iout3_na-mean_na)^2)/3)'
.end
