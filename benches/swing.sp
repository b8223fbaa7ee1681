humbias output current against output voltage
.include humbias_harness.spice

.param tramp=10u

* STIMULUS
* Each output is held at 0.3 V, then moved slowly to VDD - 0.4 V. The forcing source also feeds
* the receiver diode, so the sense source still reads the output's own current.
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd})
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
