# startup_time, attempt 3: a release detector on the core's X node

Attempts 1 and 2 trade the two supply ends against each other because the floor and the hold current follow VDD. In the core, V(X) divided by n UT sets the inversion level, so a comparison of a copy of M2 (gate on a replica of G1, source on X) against a copy of M1 releases at a fixed fraction of the final current at every corner and supply. We tried it with X as a port of the array and the start-up: a PMOS copy on VBP fed a diode-connected NMOS replica of G1, a 7:1 copy of it with its source on X pulled the comparator node against a second PMOS copy, and an inverter drove the injector and the VBC clamp.

Runs: `signoff sim` of the schematic-only startup copy at tt (both ranges, 10 us ramp), then at the five corners and vdd = 1.62 and 1.98.

| Variant | Result |
|---|---|
| G1 itself as the replica's gate, PMOS mirror 4/8 | the mirror's gate node lagged by about 20 us at a few nA; released at 567% of the final current |
| G1 as the gate, mirror 1/1 | 359%: with G1 still low, both copies are off and the detector sees nothing while the injector pulls |
| replica of G1 fed from VBP, 0.42/1 devices | 141% at tt, but the final current fell 7.7%: the copy on X takes about 3% of M4's current, and its short channel raises that with DIBL |
| the same with 0.42/4.41 devices | final current 7 to 12% low at every corner, peak 306% at fs_cold, 1.98 V |

A copy that draws current from X moves the core it is meant to sense, and one small enough not to do so is too slow to stop a microampere injector. The detector was dropped, X stays an inner net of the array, and the start-up keeps the floor and hold of attempt 2 with a 12-segment hold and a 17-segment floor, as committed. On the committed schematic the startup bench gives 152.9 us at sf_hot, 1.62 V, low range, 10 us ramp (`signoff sim signoff/humbias.toml startup --schematic --samples 0`), with startup_peak at 155.9% at fs_cold, 1.98 V, low range, 10 us ramp.
