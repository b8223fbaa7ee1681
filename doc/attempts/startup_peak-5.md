# startup_peak, attempt 5: the clamp on the extracted cells

With both cells drawn, the circuit of attempt 4 peaked at 372% at tt, 1.98 V, high range (`signoff sim signoff/humbias.toml startup --corner tt --samples 0`, extracted array and start-up). The peak was a spike of about 0.1 us when S rose, 3 us after the ramp: VBC had already followed VDD up through its diode stack, and the 1/0.5 clamp pulled it from 1.9 V to VSS at once, so every cascode emptied its source node into its output.

The clamp became two segments of 0.5/20 (about 2 uA), so VBC falls over about a microsecond and the spike falls to about 58% of the final current. The whole startup bench then gave, on the extracted cells (`signoff sim signoff/humbias.toml startup --samples 0`):

| Supply | Worst peak_pct | Worst t5_us |
|---|---|---|
| 1.62 V | 138.4 (fs_cold, high range, 10 us ramp) | 112.8 (fs_cold, low range) |
| 1.98 V | 240.5 (fs_cold, high range, 100 us ramp) | 118.3 (ss, low range) |

startup_time and the locked startup row (worst 0.33%) are met everywhere; startup_peak is missed at 1.98 V at every corner but ss. Net probes of the top level at fs_cold, 1.98 V, high range (with the 16-segment hold of the table below) show the outputs at about 100% for the last 20 us of the hold, then a jump to 231% within 4 us of the release, with VBP 60 mV lower. We took it then for the cascodes' source nodes charging as VBC rose; attempt 7 found the real cause.

Two changes around it did not help, each run with the same probes on the extracted cells (output current of every output, 10 us ramp, five corners, both supplies):

| Change | Worst peak_pct | Worst t5_us |
|---|---|---|
| hold chain of 16 segments | 233.5 (fs_cold, 1.98 V) | 122.0 |
| a 4/4 MOS capacitor on S, to let the clamp go more slowly | 275.4 (fs_cold, 1.98 V) | 131.1 |
