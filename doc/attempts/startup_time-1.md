# startup_time, attempt 1: VBC held at VSS while the injector pulls

The landed start-up pulled VBP while VBC formed only through VBP, so every cascode stayed nearly off during the pull and the outputs jumped once VBC formed. A switch MVC (nfet_01v8 1/0.5, gate on the injector's control node S) now holds VBC at VSS while the injector is on, and VBC rises to its bias from below after release. Nothing else changed.

Runs: `signoff sim` of a schematic-only copy of the startup bench that also reads the injector's current (output 0 only), 10 us ramp, both ranges, at the five locked corners and at vdd = 1.62 and 1.98.

| Corner | t5_us at 1.62 V (low, high range) | t5_us at 1.98 V | peak_pct at 1.98 V | release at 1.62 V, 1.98 V |
|---|---|---|---|---|
| tt | 153.4, 139.8 | 47.3, 55.7 | 107.8, 110.8 | 55%, 106% |
| ss | 166.1, 152.8 | 58.8, 67.4 | 111.1, 115.8 | 53%, 110 to 113% |
| ff | 146.3, 131.6 | 49.2, 52.7 | 108.0, 109.2 | 56%, 106 to 108% |
| sf_hot | 166.7, 150.9 | 82.6, 65.0 | 100, 100 | 46 to 48%, 84 to 86% |
| fs_cold | 139.2, 126.4 | 89.5, 83.7 | 141.2, 140.3 | 65 to 67%, 138 to 140% |

The clamp removed the high-range overshoot: the worst peak fell from 206% to 141%, and the locked startup row at ss improved from 3.44% to about 1%. startup_time is missed at 1.62 V at tt, ss and sf_hot, worst 166.7 us. The release still follows the supply, from 46% at 1.62 V to 140% at 1.98 V.
