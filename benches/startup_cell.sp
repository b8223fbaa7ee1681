humbias_startup pull, clamp and supply current with its pins driven
* Power-down released, as the control drives it with EN = 1.
vsupply VDD 0 pwl(0 0 10u {vdd})
vidd VDD vdd_startup 0

xdut vdd_startup 0 G1 VBP VBC 0 VDD S humbias_startup

* CORE PINS
* Core off until 300 us, then at its final point. VBC is fed through 100 kOhm, so that the
* clamp's pull shows as a voltage, and it sits at VDD - 1.3 V once the clamp lets go.
vg1 G1 0 pwl(0 0 300u 0 301u 0.43)
vvbp VBP 0 pwl(0 0 10u {vdd-0.6} 300u {vdd-0.6} 301u {vdd-1.05})
vvbc vbc_source 0 pwl(0 0 10u {vdd-1.3})
rvbc vbc_source VBC 100k

.tran 1u 600u

* CORE OFF
.meas tran pull_ua avg par('-i(vvbp)*1e6') from=250u to=300u
.meas tran vbc_v avg v(VBC) from=250u to=300u

* CORE AT ITS FINAL POINT
.meas tran idd_na avg par('i(vidd)*1e9') from=550u to=600u
.meas tran leak_na avg par('-i(vvbp)*1e9') from=550u to=600u
.end
