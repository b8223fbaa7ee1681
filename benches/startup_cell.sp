humbias_startup pull and supply current with its pins driven
* Power-down released, as the control drives it with EN = 1.
vsupply VDD 0 pwl(0 0 10u {vdd})
vidd VDD vdd_startup 0

xdut vdd_startup 0 G1 VBP VBC X 0 VDD humbias_startup

* CORE PINS
* Core off until 300 us, then at its final point.
vg1 G1 0 pwl(0 0 300u 0 301u 0.45)
vx X 0 pwl(0 0 300u 0 301u 0.09)
vvbp VBP 0 pwl(0 0 10u {vdd-0.6} 300u {vdd-0.6} 301u {vdd-1.05})
vvbc VBC 0 pwl(0 0 10u 0.8 300u 0.8 301u {vdd-1.3})

.tran 1u 600u

* CORE OFF
.meas tran pull_ua avg par('-i(vvbp)*1e6') from=250u to=300u
.meas tran vbc_pull_ua avg par('-i(vvbc)*1e6') from=250u to=300u

* CORE AT ITS FINAL POINT
.meas tran idd_na avg par('i(vidd)*1e9') from=550u to=600u
.meas tran leak_na avg par('-i(vvbp)*1e9') from=550u to=600u
.end
