humbias operating diagnostics, schematic only
.option klu
.include humbias_load.spice
.include ../spice/humbias_ctrl.spice

.param tramp=10u tcomp=0

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 0

* SUPPLY AND PINS
rsupply supply VDD 1
ren ensrc EN 10k
rrange rangesrc RANGE 10k
etcomp tcompsrc 0 supply 0 {tcomp}
rtcomp tcompsrc TCOMP 10k

* TOP LEVEL
* The blocks are placed here instead of through the harness, so that the start-up takes its supply
* through a probe of its own (vstartup). Keep these lines in step with spice/humbias.spice.
xctrl VDD 0 EN RANGE TCOMP PD PD_B HI HI_B TC TC_B humbias_ctrl
xarray VDD 0 G1 VBP VBO VBC D3 PD PD_B HI HI_B IOUT0 IOUT1 IOUT2 IOUT3 humbias_array
vstartup VDD VDD_STARTUP 0
xstartup VDD_STARTUP 0 G1 VBP VBC PD PD_B S humbias_startup
xtcomp VDD 0 VBP VBC D3 S TC TC_B VBO humbias_tcomp

* RECEIVER LOADS
vsense0 IOUT0 out0 0
vsense1 IOUT1 out1 0
vsense2 IOUT2 out2 0
vsense3 IOUT3 out3 0
xload0 out0 0 humbias_load
xload1 out1 0 humbias_load
xload2 out2 0 humbias_load
xload3 out3 0 humbias_load

.tran 1u 500u

* GATE LINES AND CORE HEADROOM
.meas tran vg1_v avg v(g1) from=400u to=500u
.meas tran vsg_bp_v avg par('v(VDD)-v(vbp)') from=400u to=500u
.meas tran vds1_v avg v(xarray.n1) from=400u to=500u
.meas tran vds2_v avg par('v(xarray.n2)-v(xarray.x)') from=400u to=500u

* CASCODE MARGIN AND GROUP-B LEAKAGE
* Device parameters exist only on the schematic: extraction renumbers devices.
* Leakage is the drain-side segment of the first group-B cascode of each output (channel, junction
* and GIDL current) times nine. At low range every group-B cascode is off.
.control
save all
save @m.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[id] @m.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[ibd] @m.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[igidl]
save @m.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[id] @m.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[ibd] @m.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[igidl]
save @m.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[id] @m.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[ibd] @m.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[igidl]
save @m.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[id] @m.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[ibd] @m.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[igidl]
save @m.xstartup.xminj.msky130_fd_pr__nfet_01v8[id]
run

let margin = @m.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xarray.xcore.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m1c_margin_v avg margin from=400u to=500u
let margin = @m.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xarray.xcore.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m2c_margin_v avg margin from=400u to=500u

let group_b = 9e12*(abs(@m.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[id])+abs(@m.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xarray.xoutbank.xmcbd00.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b0_pa avg group_b from=400u to=500u
let group_b = 9e12*(abs(@m.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[id])+abs(@m.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xarray.xoutbank.xmcbd10.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b1_pa avg group_b from=400u to=500u
let group_b = 9e12*(abs(@m.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[id])+abs(@m.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xarray.xoutbank.xmcbd20.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b2_pa avg group_b from=400u to=500u
let group_b = 9e12*(abs(@m.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[id])+abs(@m.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[ibd])+abs(@m.xarray.xoutbank.xmcbd30.msky130_fd_pr__pfet_01v8[igidl]))
meas tran group_b3_pa avg group_b from=400u to=500u

* START-UP RELEASE
* A measure that fails leaves its name undefined, and the next line that uses it stops the run.
* The ramp's end is read off the supply, because parameters do not reach this block.
let last = length(time) - 1
let top = 0.999*v(supply)[last]
unlet ramp_end
meas tran ramp_end when v(supply)=$&top rise=1

* The injector lets go when its own current falls below 5% of I_REF, 12 low-range outputs.
let final_sum = 0
foreach out 0 1 2 3
  unlet final
  meas tran final avg i(vsense$out) from=400u to=500u
  let final_sum = final_sum + final
end
let injector = abs(@m.xstartup.xminj.msky130_fd_pr__nfet_01v8[id])
let release_at = 0.05*12*final_sum/4
unlet release
meas tran release when injector=$&release_at fall=last
let release_us = (release - ramp_end)*1e6
print release_us

let release_sum = 0
foreach out 0 1 2 3
  unlet at_release
  meas tran at_release find i(vsense$out) at=$&release
  let release_sum = release_sum + at_release
end
let release_pct = release_sum/final_sum*100
print release_pct

* START-UP SUPPLY AFTER RELEASE
unlet startup_supply
meas tran startup_supply avg i(vstartup) from=400u to=500u
let startup_na = startup_supply*1e9
print startup_na
quit
.endc
.end
