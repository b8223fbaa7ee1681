humbias low-range drift over temperature
.include humbias_load.spice
.include ../spice/humbias_ctrl.spice
.include ../spice/humbias_array.spice
.include ../spice/humbias.spice

.param tramp=10u

* SUPPLY AND PINS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply VDD 1
ren VDD EN 10k
rrange RANGE 0 10k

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
