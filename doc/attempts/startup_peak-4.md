# startup_peak, attempt 4: VBC held at VSS while the injector pulls, and the hold and floor retuned

Attempts 1 to 3 found the cause of the high-range overshoot: VBC formed only through VBP, so every cascode stayed nearly off while the injector pulled VBP, and the outputs jumped once VBC formed. A switch MVC (nfet_01v8 1/0.5, gate on the injector's control node S) now holds VBC at VSS while the injector is on, and VBC rises to its bias from below after release.

Runs: `signoff sim` of a schematic-only copy of the startup bench that also reads the injector's current (output 0 only), 10 us ramp, both ranges, at the five locked corners and at vdd = 1.62 and 1.98, with the start-up and the array from their schematics.

| Hold chain (0.5/20 segments) | Floor chain (0.42/15 segments) | Worst peak_pct | Worst t5_us |
|---|---|---|---|
| 16 | 20 | 141.2 (fs_cold, 1.98 V) | 166.7 (sf_hot, 1.62 V, low range) |
| 14 | 17 | 146.8 (fs_cold, 1.98 V) | 160.3 (sf_hot, 1.62 V) |
| 13 | 20 | 152.4 (fs_cold, 1.98 V) | 156.9 (sf_hot, 1.62 V) |
| 12 | 20 | 151.1 (fs_cold, 1.98 V) | 152.9 (sf_hot, 1.62 V) |
| 12 | 17 | 149.9 (fs_cold, 1.98 V) | 152.8 (sf_hot, 1.62 V) |

The clamp cut the worst peak from 206% to 141% and the locked startup row at ss from 3.44% to about 1%. Each hold current that brings the slow cases at 1.62 V under 150 us puts fs_cold at 1.98 V near 150%, because the hold chain and the floor conduct at full gate drive and follow VDD. With the 12-segment hold and the 17-segment floor, the whole startup bench on the schematic (`signoff sim signoff/humbias.toml startup --schematic --samples 0`, every output) gave startup_peak 155.9% at fs_cold, 1.98 V, low range, 10 us ramp, and startup_time 152.9 us at sf_hot, 1.62 V.
