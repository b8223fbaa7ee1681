humbias high-range spread among the four outputs
.include humbias_harness.spice

.param tramp=10u

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd})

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
