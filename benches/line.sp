humbias line sensitivity over the supply range
.include humbias_load.spice
.include ../spice/humbias_ctrl.spice
.include ../spice/humbias_array.spice
.include ../spice/humbias.spice

.param range_hi=0

* SUPPLY AND PINS
* The supply ramps up to 1.62 V, settles, then climbs slowly to 1.98 V.
vsupply supply 0 pwl(0 0 10u 1.62 400u 1.62 450u 1.98)
rsupply supply VDD 1
ren VDD EN 10k
vrange rangesrc 0 pwl(0 0 10u {1.62*range_hi} 400u {1.62*range_hi} 450u {1.98*range_hi})
rrange rangesrc RANGE 10k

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
.meas tran vds1_v avg v(xdut.xarray.xcore.n1) from=300u to=400u
.meas tran vds2_v avg par('v(xdut.xarray.xcore.n2)-v(xdut.xarray.xcore.x)') from=300u to=400u
.meas tran vds2_minus_vds1_mv param='(vds2_v-vds1_v)*1000'

* GROUP-B CURRENT AT 1.98 V
* Drain-side segment of the first group-B cascode of each output, channel, junction and GIDL current, times nine.
* At low range this is the leakage of the off cascodes.
.control
save all
save @m.xdut.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[id] @m.xdut.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[igidl]
save @m.xdut.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[igidl]
save @m.xdut.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[id] @m.xdut.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[igidl]
save @m.xdut.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[id] @m.xdut.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[igidl]
run
let group_b = 9e12*(abs(@m.xdut.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b0_pa avg group_b from=700u to=800u
let group_b = 9e12*(abs(@m.xdut.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b1_pa avg group_b from=700u to=800u
let group_b = 9e12*(abs(@m.xdut.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b2_pa avg group_b from=700u to=800u
let group_b = 9e12*(abs(@m.xdut.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b3_pa avg group_b from=700u to=800u
quit
.endc
.end
