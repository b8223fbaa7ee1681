humbias line sensitivity over the supply range
.include humbias_harness.spice

.param range_hi=0

* STIMULUS
* The supply ramps up to 1.62 V, settles, then climbs slowly to 1.98 V.
vsupply supply 0 pwl(0 0 10u 1.62 400u 1.62 450u 1.98)
ven ensrc 0 pwl(0 0 10u 1.62 400u 1.62 450u 1.98)
vrange rangesrc 0 pwl(0 0 10u {1.62*range_hi} 400u {1.62*range_hi} 450u {1.98*range_hi})

.tran 1u 800u

* CURRENT AT EACH END OF THE RANGE
.meas tran low0 avg i(vsense0) from=300u to=400u
.meas tran low1 avg i(vsense1) from=300u to=400u
.meas tran low2 avg i(vsense2) from=300u to=400u
.meas tran low3 avg i(vsense3) from=300u to=400u
.meas tran high0 avg i(vsense0) from=700u to=800u
.meas tran high1 avg i(vsense1) from=700u to=800u
.meas tran high2 avg i(vsense2) from=700u to=800u
.meas tran high3 avg i(vsense3) from=700u to=800u

* PERCENT PER VOLT, EACH OUTPUT
.meas tran ls_pct_per_v param='abs(high0-low0)/(high0+low0)*200/0.36'
.meas tran ls_pct_per_v param='abs(high1-low1)/(high1+low1)*200/0.36'
.meas tran ls_pct_per_v param='abs(high2-low2)/(high2+low2)*200/0.36'
.meas tran ls_pct_per_v param='abs(high3-low3)/(high3+low3)*200/0.36'

* CORE HEADROOM AT 1.62 V
.meas tran vds1_v avg v(xdut.xarray.n1) from=300u to=400u
.meas tran vds2_v avg par('v(xdut.xarray.n2)-v(xdut.xarray.x)') from=300u to=400u
.meas tran vds2_minus_vds1_mv param='(vds2_v-vds1_v)*1000'

.end
