humbias operating diagnostics, schematic only
.include humbias_harness.spice

.param tramp=10u

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 0

.tran 1u 500u

* GATE LINES AND CORE HEADROOM
.meas tran vg1_v avg v(xdut.g1) from=400u to=500u
.meas tran vsg_bp_v avg par('v(VDD)-v(xdut.vbp)') from=400u to=500u
.meas tran vds1_v avg v(xdut.xarray.n1) from=400u to=500u
.meas tran vds2_v avg par('v(xdut.xarray.n2)-v(xdut.xarray.x)') from=400u to=500u

* CASCODE MARGIN AND GROUP-B LEAKAGE
* Device parameters exist only on the schematic: extraction renumbers devices.
* Leakage is the drain-side segment of the first group-B cascode of each output (channel, junction
* and GIDL current) times nine. At low range every group-B cascode is off.
.control
save all
save @m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[igidl]
save @m.xdut.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[igidl]
save @m.xdut.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[igidl]
save @m.xdut.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[igidl]
run

let margin = @m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m1c_margin_v avg margin from=400u to=500u
let margin = @m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m2c_margin_v avg margin from=400u to=500u

let group_b = 9e12*(abs(@m.xdut.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b0_pa avg group_b from=400u to=500u
let group_b = 9e12*(abs(@m.xdut.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b1_pa avg group_b from=400u to=500u
let group_b = 9e12*(abs(@m.xdut.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b2_pa avg group_b from=400u to=500u
let group_b = 9e12*(abs(@m.xdut.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[id])+abs(@m.xdut.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xdut.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b3_pa avg group_b from=400u to=500u
quit
.endc
.end
