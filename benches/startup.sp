humbias start-up from a supply ramp
.include humbias_load.spice
.include ../spice/humbias_ctrl.spice
.include ../spice/humbias_array.spice
.include ../spice/humbias.spice

.param tramp=10u range_hi=0

* SUPPLY AND PINS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply VDD 1
ren VDD EN 10k
vrange rangesrc 0 pwl(0 0 {tramp} {vdd*range_hi})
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

.tran 1u {tramp+800u}

.control
run

* RAMP END
* The ramp's end is read off the supply, because parameters do not reach this block.
let last = length(time) - 1
let top = 0.999*v(supply)[last]
meas tran ramp_end when v(supply)=$&top rise=1
let settle_at = ramp_end + 200u
let final_from = ramp_end + 650u
let final_to = ramp_end + 750u

* INJECTOR RELEASE
let half = v(supply)[last]/2
meas tran release when v(xdut.xstartup.s)=$&half fall=last

foreach out 0 1 2 3
  meas tran final avg i(vsense$out) from=$&final_from to=$&final_to
  meas tran early find i(vsense$out) at=$&settle_at
  let settle_err_pct = abs(early/final-1)*100
  print settle_err_pct
  let error = abs(i(vsense$out)/final-1)
  meas tran last_out when error=0.05 cross=last
  let t5_us = (last_out - ramp_end)*1e6
  print t5_us
  meas tran at_release find i(vsense$out) at=$&release
  let release_pct = at_release/final*100
  print release_pct
end
quit
.endc
.end
