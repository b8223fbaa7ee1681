# startup_peak, attempt 3: MPW 8/10, the circuit now in xschem/humbias_startup.sch

With MPW at 8/10 the locked startup row holds at every corner and startup_peak is met at tt, ss and sf_hot. The figures below are from one run of the circuit as committed, with the switch MSWF that opens the fast pull after release (`signoff sim signoff/humbias.toml startup function --corner tt,ss,ff,sf_hot,fs_cold --samples 0`). Before MSWF was added, the same benches gave 3.65% at ss and 206.3% at fs_cold.

| Corner | settle_err_pct worst | peak_pct worst |
|---|---|---|
| tt | 0.26 | 140.2 |
| ss | 3.49 | 109.3 |
| ff | 0.11 | 151.1 |
| sf_hot | 0.09 | 141.1 |
| fs_cold | 0.20 | 206.5 |

Every miss is at high range with the 10 us ramp. At power-up VBC sits high, so every cascode is off while the injector pulls VBP, and the outputs jump once VBC forms. The hold level is a fixed NMOS current, so it cannot suit both ss at 1.62 V and fs_cold at 1.98 V. What is left to try is a hold current that tracks I_REF (a small replica inside the start-up), or a VBC that starts low at power-up, which needs a change to the mirror.
