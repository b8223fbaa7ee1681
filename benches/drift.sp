humbias low-range drift over temperature
.include humbias_harness.spice

.param tramp=10u

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 0

.control
option temp=0
tran 1u 500u
foreach out 0 1 2 3
  meas tran cold$out avg i(vsense$out) from=400u to=500u
end

option temp=70
tran 1u 500u
let drift_pct = 0
foreach out 0 1 2 3
  meas tran hot avg i(vsense$out) from=400u to=500u
  let cold = tran1.cold$out
  let drift_pct = max(drift_pct, abs(hot/cold-1)*100)
end
print drift_pct
quit
.endc
.end
