humbias start-up from a supply ramp
.include humbias_harness.spice

.param tramp=10u range_hi=0

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd*range_hi})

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
