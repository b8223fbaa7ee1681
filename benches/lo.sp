humbias low-range output current
.include humbias_load.spice
.include ../spice/humbias_ctrl.spice
.include ../spice/humbias_array.spice
.include ../spice/humbias.spice

.param tramp=10u

* SUPPLY AND PINS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply VDD 1
ren VDD EN 10k
rrange RANGE 0 10k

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
.meas tran iout_na param='iout0_na'
.meas tran iout_na param='iout1_na'
.meas tran iout_na param='iout2_na'
.meas tran iout_na param='iout3_na'

* CORE HEADROOM
.meas tran vds1_v avg v(xdut.xarray.xcore.n1) from=400u to=500u
.meas tran vds2_v avg par('v(xdut.xarray.xcore.n2)-v(xdut.xarray.xcore.x)') from=400u to=500u
.meas tran vds2_minus_vds1_mv param='(vds2_v-vds1_v)*1000'

* CASCODE MARGIN
.control
save all @m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
run
let margin = @m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m1c_margin_v avg margin from=400u to=500u
let margin = @m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m2c_margin_v avg margin from=400u to=500u
quit
.endc
.end
