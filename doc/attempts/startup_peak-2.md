# startup_peak, attempt 2: a low-Vt hold device and a clamped sense node

The hold current is set by a long NMOS at full gate drive, so it moves about 2.3 times between ss at 1.62 V and fs_cold at 1.98 V, and the two corners pull its best value apart. A low-Vt hold device follows supply less, and clamping the sense node S fixes the hold device's drain voltage.

| Change | ss settle_err_pct, high range, 10 us | fs_cold peak_pct, high range, 10 us | Run |
|---|---|---|---|
| nfet_01v8_lvt hold, 24 segments | 12.1 | 140 | plain ngspice on the startup deck with the cell swapped in |
| nfet_01v8_lvt hold, 20 segments, MPW 12/10 | 7.0 | 161 | the same |
| S clamped to fix the hold device's drain voltage | 21 | 123 | the same |

Each change that brings fs_cold under 150% leaves ss outside the startup row (at most 5%), which is locked, so none was kept.
