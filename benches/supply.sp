humbias supply current at high range
.include humbias_harness.spice

.param tramp=10u

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd})

.tran 1u 500u

.meas tran idd_ua avg par('-i(vsupply)*1e6') from=400u to=500u
.meas tran iout0_na avg par('i(vsense0)*1e9') from=400u to=500u
.meas tran iout1_na avg par('i(vsense1)*1e9') from=400u to=500u
.meas tran iout2_na avg par('i(vsense2)*1e9') from=400u to=500u
.meas tran iout3_na avg par('i(vsense3)*1e9') from=400u to=500u
.end
