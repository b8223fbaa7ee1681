humbias start-up waveforms for the datasheet
.include humbias_harness.spice

.param tramp=10u range_hi=0

* STIMULUS
vsupply supply 0 pwl(0 0 {tramp} {vdd})
ven ensrc 0 pwl(0 0 {tramp} {vdd})
vrange rangesrc 0 pwl(0 0 {tramp} {vdd*range_hi})

.tran 1u {tramp+790u}

.control
save v(supply) i(vsupply) i(vsense0) i(vsense1) i(vsense2) i(vsense3)
run

* WAVEFORMS
* The file lands in the run's own folder, where plots.py reads it.
set wr_singlescale
set wr_vecnames
wrdata startup_waves.txt v(supply) i(vsupply) i(vsense0) i(vsense1) i(vsense2) i(vsense3)

* SETTLED SUPPLY CURRENT
let last = length(time) - 1
let final_to = time[last]
let final_from = final_to - 100u
unlet idd
meas tran idd avg i(vsupply) from=$&final_from to=$&final_to
let idd_ua = -idd*1e6
print idd_ua
quit
.endc
.end
