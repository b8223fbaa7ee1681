# startup_time, attempt 2: a stronger hold current

With the clamp of attempt 1, the slow cases at 1.62 V release at about half the final current and then spend about 100 us in the core's own tail. The hold current sets the level that the injector holds the mirror at before release, so a shorter hold chain (more current) should release later and closer to the final current. The cost is more overshoot at 1.98 V, where the hold current is largest.

Runs as in attempt 1 (output 0, 10 us ramp, both ranges, five corners, vdd = 1.62 and 1.98).

| Hold chain (0.5/20 segments) | Floor chain (0.42/15 segments) | Worst t5_us | Worst peak_pct |
|---|---|---|---|
| 16 (attempt 1) | 20 | 166.7 (sf_hot, 1.62 V, low range) | 141.2 (fs_cold, 1.98 V) |
| 14 | 17 | 160.3 (sf_hot, 1.62 V) | 146.8 (fs_cold, 1.98 V) |
| 13 | 20 | 156.9 (sf_hot, 1.62 V) | 152.4 (fs_cold, 1.98 V) |
| 12 | 20 | 152.9 (sf_hot, 1.62 V) | 151.1 (fs_cold, 1.98 V) |

A weaker floor (26 segments with a 16-segment hold) made the slow cases worse, 172.6 us at ss, because the release came later without a higher hold level. Each hold current that brings sf_hot at 1.62 V under 150 us puts fs_cold at 1.98 V over 150%, since the hold chain conducts at full gate drive and its current follows VDD.
