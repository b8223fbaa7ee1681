humbias start-up from a supply ramp
.include humbias_harness.spice

.param tramp=10u range_hi=0

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd*range_hi})

.tran 1u {tramp+800u}

* Only nets are probed: the start-up and the array are simulated from their extracted layouts,
* whose devices are renumbered. The release is read in the schematic-only diagnostic run.
.control
save v(supply) i(vsense0) i(vsense1) i(vsense2) i(vsense3)
run

* Every measure below is unset first. A measure that fails then leaves its name undefined, and the
* next line that uses it stops the run with an error instead of reusing the last output's value.

* RAMP END
let last = length(time) - 1
let top = 0.999*v(supply)[last]
unlet ramp_end
meas tran ramp_end when v(supply)=$&top rise=1
let settle_at = ramp_end + 200u
let final_from = ramp_end + 650u
let final_to = ramp_end + 750u

* OUTPUTS
* The peak is read from 10 ns on. The solver's first steps after t = 0 carried up to 35 nA at ff
* with a 10 us ramp, a figure that moved with the time grid and not with the circuit (design notes).
foreach out 0 1 2 3
  unlet final early peak last_out
  meas tran final avg i(vsense$out) from=$&final_from to=$&final_to
  meas tran early find i(vsense$out) at=$&settle_at
  let settle_err_pct = abs(early/final-1)*100
  print settle_err_pct
  let error = abs(i(vsense$out)/final-1)
  meas tran last_out when error=0.05 cross=last
  * An output already within 5% when the ramp ends has t5_us = 0.
  let t5_us = (last_out - ramp_end)*1e6
  if t5_us < 0
    let t5_us = 0
  end
  print t5_us
  meas tran peak max i(vsense$out) from=10n
  let peak_pct = peak/final*100
  print peak_pct
end
quit
.endc
.end
