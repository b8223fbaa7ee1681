humbias start-up from a supply ramp
.include humbias_harness.spice

.param tramp=10u range_hi=0

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd*range_hi})

.tran 1u {tramp+800u}

.control
save v(supply) v(rangesrc) i(vsense0) i(vsense1) i(vsense2) i(vsense3)
save @m.xdut.xstartup.xminj.msky130_fd_pr__nfet_01v8[id]
run

* Every measure below is unset first. A measure that fails then leaves its name undefined, and the
* next line that uses it stops the run with an error instead of reusing the last output's value.

* RAMP END
* The ramp's end and the range are read off the sources, because parameters do not reach this block.
let last = length(time) - 1
let top = 0.999*v(supply)[last]
unlet ramp_end
meas tran ramp_end when v(supply)=$&top rise=1
let settle_at = ramp_end + 200u
let final_from = ramp_end + 650u
let final_to = ramp_end + 750u
let high = v(rangesrc)[last]/v(supply)[last]

* INJECTOR RELEASE
* I_REF is 12 low-range units or 1.2 high-range outputs, taken from the mean final output.
let final_sum = 0
foreach out 0 1 2 3
  unlet final
  meas tran final avg i(vsense$out) from=$&final_from to=$&final_to
  let final_sum = final_sum + final
end
let iref = final_sum/4*(12 - 10.8*high)
let injector = abs(@m.xdut.xstartup.xminj.msky130_fd_pr__nfet_01v8[id])
let release_at = 0.05*iref
unlet release
meas tran release when injector=$&release_at fall=last

foreach out 0 1 2 3
  unlet final early peak last_out at_release
  meas tran final avg i(vsense$out) from=$&final_from to=$&final_to
  meas tran early find i(vsense$out) at=$&settle_at
  let settle_err_pct = abs(early/final-1)*100
  print settle_err_pct
  let error = abs(i(vsense$out)/final-1)
  meas tran last_out when error=0.05 cross=last
  let t5_us = (last_out - ramp_end)*1e6
  print t5_us
  meas tran peak max i(vsense$out)
  let peak_pct = peak/final*100
  print peak_pct
  meas tran at_release find i(vsense$out) at=$&release
  let release_pct = at_release/final*100
  print release_pct
end
quit
.endc
.end
