# startup_peak, attempt 6: a release tied to the core's X node, and a clamp that lets go earlier

Attempts 4 and 5 trade the two supply ends against each other because the floor and the hold current follow VDD. In the core, V(X) over n UT sets the inversion level, so a copy of M2 with its source on X, compared with a copy of M1, tells how far the core is from its final current at every corner and supply. These variants were run on the schematics (X made a port of the array and the start-up for the run), with the startup bench or a copy of it that also reads the start-up's inner nodes, 10 us ramp, both ranges, five corners, vdd = 1.62 and 1.98.

| Variant | Worst peak_pct | Worst t5_us | What went wrong |
|---|---|---|---|
| detector alone, gate on G1, PMOS mirror 4/8 | 567 (tt) | | the mirror's gate node lagged by about 20 us at a few nA |
| detector alone, gate on G1, mirror 1/1 | 359 (tt) | | with G1 still low both copies are off, and the injector pulls unseen |
| detector on a replica of G1 fed from VBP, 0.42/1 | 141 (tt) | | the final current fell 7.7%: the copy on X takes part of M4's current, more with DIBL |
| the same with 0.42/4.41 | 306 (fs_cold, 1.98 V) | | final current 7 to 12% low at every corner |
| clamp gated by the fast pull and S, so VBC goes free at the end of the fast pull | 199.7 (fs_cold, 1.98 V) | 129.1 | the fast pull's control rises at release and pulls VBC briefly down |
| that clamp with the detector stopping the hold while X is above its threshold, 8-segment hold | 230 (fs_cold, 1.98 V) | 103 | the core's own loop overshoots while G1 catches up, with no injection at all |
| the same, the detector also stopping the fast pull | 187.6 (fs_cold, 1.98 V) | 169.1 (sf_hot, 1.62 V) | |

A detector small enough not to move the core is too slow to stop a microampere injector, and once VBP has been pulled, the self-biased loop itself overshoots while G1 (about 30 pF) catches up. None of these variants was kept.
