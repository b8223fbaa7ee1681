# startup_peak, attempt 7: no second fast pull at release

Net probes of the extracted cells at tt, 1.98 V, high range, 10 us ramp (a copy of the startup bench that also writes VBP, G1 and VBC) showed the order of events at the jump of attempt 5: VBP fell by about 50 mV within 0.5 us of the release, before VBC or G1 had moved. The cause was the fast pull. At release S falls and MSWB, then between the VBP copy MPB and the node BP, cut MPB off, so the reference chain pulled BP low and the pull's control B rose while S, and with it MINJ and MSWF, was still partly on. The fast pull fired once more through MINJ.

MSWB now sits between BP and the reference chain MNB, and MPB feeds BP directly. After release the reference chain carries no current, as before, but BP stays high and B stays low, so the fast pull cannot fire again.

| Start-up | Worst peak_pct | Worst t5_us | Run |
|---|---|---|---|
| attempt 5 (MSWB on the MPB side, 12-segment hold) | 248.4 (fs_cold, 1.98 V) | 119.8 | copy of the startup bench, extracted cells, 10 us ramp, five corners, both supplies |
| MSWB on the MNB side, 12-segment hold | 138.8 (fs_cold, 1.98 V) | 157.5 (ss, 1.62 V, low range) | the same |
| MSWB on the MNB side, 10-segment hold | 163.9 (ff, 1.98 V, low range), 140 elsewhere | 143.6 (sf_hot, 1.62 V, low range) | `signoff sim signoff/humbias.toml startup --samples 0`, extracted cells |
| MSWB on the MNB side, 8-segment hold | 161.8 (fs_cold, 1.98 V) | 124.5 | copy of the startup bench, as above |

With the jump gone, the hold current could be raised again for the slow cases at 1.62 V. The 163.9% of the 10-segment hold at ff, 1.98 V, low range was read at 9.8 ps, the solver's first steps after t = 0: with the 12-segment hold the same case read 106% although nothing in the hold conducts that early. The startup bench now reads the peak from 10 ns on. The committed start-up has the 10-segment hold.
