humbias output current against output voltage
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

* FORCED OUTPUTS
* Each output is held at 0.3 V, then moved slowly to VDD - 0.4 V.
vsense0 IOUT0 out0 0
vsense1 IOUT1 out1 0
vsense2 IOUT2 out2 0
vsense3 IOUT3 out3 0
vforce0 out0 0 pwl(0 0.3 400u 0.3 450u {vdd-0.4})
vforce1 out1 0 pwl(0 0.3 400u 0.3 450u {vdd-0.4})
vforce2 out2 0 pwl(0 0.3 400u 0.3 450u {vdd-0.4})
vforce3 out3 0 pwl(0 0.3 400u 0.3 450u {vdd-0.4})

.tran 1u 650u

* CURRENT AT EACH END OF THE SWING
.meas tran bottom0 avg i(vsense0) from=300u to=400u
.meas tran bottom1 avg i(vsense1) from=300u to=400u
.meas tran bottom2 avg i(vsense2) from=300u to=400u
.meas tran bottom3 avg i(vsense3) from=300u to=400u
.meas tran top0 avg i(vsense0) from=550u to=650u
.meas tran top1 avg i(vsense1) from=550u to=650u
.meas tran top2 avg i(vsense2) from=550u to=650u
.meas tran top3 avg i(vsense3) from=550u to=650u

.meas tran move_pct param='abs(top0/bottom0-1)*100'
.meas tran move_pct param='abs(top1/bottom1-1)*100'
.meas tran move_pct param='abs(top2/bottom2-1)*100'
.meas tran move_pct param='abs(top3/bottom3-1)*100'
.end
