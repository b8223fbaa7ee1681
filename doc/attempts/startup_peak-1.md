# startup_peak, attempt 1: size of the VBP copy that takes over the hold current

The injector pulls VBP while a hold current of 16 segments of 0.5/20 (125 to 285 nA) flows through it. A PMOS copy of the mirror on VBP (MPW) feeds that hold current in place of the injector, so the pull fades as the mirror current grows and VBP waits while VBC forms instead of sliding past its final value. A larger copy lets go earlier, which cuts the overshoot at fs_cold and slows ss.

| MPW | ss settle_err_pct, high range, 10 us | fs_cold peak_pct, high range, 10 us | Run |
|---|---|---|---|
| 12/10 | 6.9 | 165 | plain ngspice on the startup deck with the cell swapped in, earlier array netlist |
| 10/10 | 4.3 | 185 | the same |
| 10/10 | 6.16 | 183 | `signoff sim signoff/humbias.toml startup --corner ss` and `--corner fs_cold` |

The scratch figures rank the options only: with the same copy, ss read 4.3% there and 6.16% under signoff. No copy size meets both the startup row at ss (at most 5%) and startup_peak at fs_cold (at most 150%).
