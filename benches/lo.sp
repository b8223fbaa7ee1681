humbias low-range output current
.include humbias_harness.spice

.param tramp=10u

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 0

.tran 1u 500u

* OUTPUT CURRENTS
.meas tran iout0_na avg par('i(vsense0)*1e9') from=400u to=500u
.meas tran iout1_na avg par('i(vsense1)*1e9') from=400u to=500u
.meas tran iout2_na avg par('i(vsense2)*1e9') from=400u to=500u
.meas tran iout3_na avg par('i(vsense3)*1e9') from=400u to=500u
.meas tran iout_na param='iout0_na'
.meas tran iout_na param='iout1_na'
.meas tran iout_na param='iout2_na'
.meas tran iout_na param='iout3_na'

* CORE HEADROOM
.meas tran vds1_v avg v(xdut.xarray.n1) from=400u to=500u
.meas tran vds2_v avg par('v(xdut.xarray.n2)-v(xdut.xarray.x)') from=400u to=500u
.meas tran vds2_minus_vds1_mv param='(vds2_v-vds1_v)*1000'

.end
