# Design notes

Short notes on what went wrong while the first cut was built, and what we changed. Figures name the run that gave them.

## Core current 26% low with the single-device I_SQ

The sizing tool first took I_SQ of nfet_01v8 from one device (gm/ID at if = 3, VDS = 0.9 V), 300 nA at L = 5.12 um. The core built from its unit (9.77/5.12, K = 14, M = 700, D = 3.7) ran at 178 nA instead of 240 nA, and every output at 14.9 nA (`signoff sim signoff/humbias.toml lo --corner tt`, first cut). The function row at tt read 25.7%. The core does not see the I_SQ of a single saturated device: M3 sits in moderate inversion, M4 in triode, M2 and M3 have their sources at V(X), and M1 and M2 run at VDS near 0.2 V.

We now close the sizing on a simulation of the NMOS core with ideal mirrors (`make size`, `[[core]]` rows in design/kit_tt.toml). The core's own I_SQ is 223 nA, 0.73 of the single-device figure, and nearly independent of L. The unit became 11.34/4.41 at the same 50 um2, and the outputs read 20.02 nA at tt (`signoff run signoff/humbias.toml`).

## Output currents ring under trapezoidal integration

The output currents are read through 0 V probes into the receiver diodes. With trapezoidal integration they alternated by about 4 nA from step to step around 250 nA. The configuration sets `method=gear` for every run.

## Narrow long devices fail the kit's ss check

pfet_01v8 at W <= 1 um with L of 10 to 20 um, and nfet_01v8 at 0.42/20, stop the ss run with "Pclm is not positive". The start-up pull-up therefore uses 0.42/15 segments and the injector 0.5/20.

## Supply current in power-down through the VBC stack

Without a switch at the top of the VBC diode stack, power-down still drew about 0.5 uA through the stack into the parked VBC. A PMOS on PD now opens the stack, and power-down draws 8.6 nA at tt (block run of the array and start-up).

## Cascode gate on D3 with regular-Vt cascodes

With nfet_01v8 cascodes gated from D3, VDS1 came out at 0.10 to 0.19 V, below 5 thermal voltages at 70 C, and raising it needed a W/L of several hundred. M1C and M2C are nfet_01v8_lvt 5/2. VDS1 is now 0.235 to 0.275 V and VDS2 0.160 to 0.189 V over the three corners. VDS2 sits V(X) below VDS1 (74 to 86 mV) because both cascodes share one gate line.

The M1C margin VDS - VDSAT is only 44 mV at ff, 1.98 V, 70 C (133 mV at tt, 197 mV at ss). It holds the row today but leaves little room. A gate line a little above D3 would widen it.

## Injector releases after an overshoot

The start-up sense compares one M1 unit against a long PMOS pull-up whose gate is on PD. G1 lags VBP while the injector pulls, so the injector lets go only after the core has overshot. Output current at release is 4.6 to 15 times its final value with a 10 us ramp, and the loop then settles from above. The 5% point still comes 112 to 142 us after the ramp at the three corners, inside the 200 us of the startup row. A pull-up that tracks I_REF would release closer to the final current. It is not designed yet.

## Device names that ngspice can't probe

Vectored xschem instances netlist as names with brackets (XMCB0[3]), and ngspice can't save or measure an `@` parameter of such a device. The group-B cascodes are therefore named one by one (MCBS and MCBD, output then unit), so the line bench can read their leakage.

## Array bench settled towards zero current

The array alone is started by an initial condition on its gate lines instead of the start-up cell. With G1 at 0.43 V and VBP at VDD - 0.75 V the outputs read 1.36 nA at tt and 0.10 nA at ss after 500 us, and only ff reached 21.6 nA (`signoff sim` of the array bench at tt, ss and ff, first try). The mirror's gate line sits 1.00 to 1.13 V below VDD over the five corners (`make diag`), so the first guess started the PMOS side about 40 times below its final current, where the loop falls to its zero-current state. The bench now starts both lines a little beyond their final values (G1 at 0.5 V, VSG at 1.15 V), so the loop settles from above, and the outputs read 20.02, 18.87 and 21.58 nA at tt, ss and ff.

## Layout of humbias_array

The array is drawn by layout/humbias_array.tcl in one Magic run of about 14 s. These went wrong on the way to a clean `signoff run signoff/humbias_array.toml`.

- The first device of the script was never placed, because gencell in batch mode needs an edit cell ("Box tool must be present"). The script now selects and edits the top cell after loading it.
- Devices came out off centre. Magic's instance box leaves out the implants, so it differs from KLayout's. Placement now uses Magic's own box (diffusion and poly, or the n-well), and the script stops when a device's centre is off.
- One device sat 0.5 um off, because Tcl's integer division made 5/2 equal 2. The centre check caught it, and the script divides by 2.0.
- LVS found 182 nets against 202. The buses of the two cascode rows shared x positions, which shorted the B_CAS nets of outputs 0 and 2. The second row is shifted by 3 um, and buses are now checked for clashes in x and in height.
- DRC gave 8952 via.5a errors, because the 0.26 um via1 is wider than the 0.23 um metal1 strips. Every via1 now has a 0.32 um metal1 pad.
- LU.2 and LU.3 failed, with diffusion more than 15 um from a tap in arrays 170 um wide. Tap strips now run between NMOS rows 1 and 2 and rows 3 and 4, and through the PMOS array below row 0 and after rows 4, 10, 15, 20 and 26. Taps placed symmetrically about the middle NMOS row left row 4 17.7 um from both ties, so the NMOS strips sit 0.7 um off symmetry, which moves the M1 and M2 centroids 0.1 um apart.
- Labels written as xcore/N1 were lost in the extraction of a faulty layout. Inner nets are now labelled with plain names.
- The cell was 40,564 um2 once the taps were in, over the 40,000 um2 budget. Nets with a single terminal in a lane zone now share one lane, and pitches and margins were tightened, giving 39,359 um2.

## Core probes two levels below the drawn cell

With the extracted array in the models configuration, lo failed at tt with "singular matrix: check node xdut.xarray.xcore.x" and "Transient op failed". signoff rewrites a probe one level below the drawn cell to the flat name (xdut.xcore.n1 becomes xdut.xcore_n1 when the array is the DUT), but here the drawn cell is xarray inside the top level, so v(xdut.xarray.xcore.n1) was left as written, and the `.meas` with `par()` on it made a floating node. N1, N2 and X are now ports of humbias_core on nets of the array, so the benches probe v(xdut.xarray.n1), which names the same net in the schematic and in the extraction.

## xschem exit code 10 beside a symbol

Once humbias_core.sym and humbias_mirror.sym existed, `make netlist` stopped with exit code 10 on their schematics, though a netlist was written. The symbols gave PD and PD_B the direction in while the schematics use iopin. With the directions equal, xschem exits 0.

## CPU time per bench at tt

We timed each bench once with `signoff sim signoff/humbias.toml BENCH --corner tt --samples 0` on an otherwise idle machine (swing at ss, its only corner). CPU seconds are user time of the whole command, which includes the kit's model load of each run.

| Bench | Runs at tt | CPU s | CPU s per run |
|---|---|---|---|
| lo | 1 | 12.1 | 12.1 |
| hi | 1 | 10.8 | 10.8 |
| line | 2 (both ranges) | 26.5 | 13.2 |
| startup | 4 (two ramps, both ranges) | 35.2 | 8.8 |
| supply | 1 | 13.6 | 13.6 |
| function | 2 (both ranges) | 52.3 | 26.2 |
| drift | 1 (0 C and 70 C) | 26.4 | 26.4 |
| swing | 1 (at ss) | 11.5 | 11.5 |

The whole `signoff run signoff/humbias.toml` made 90 runs and took 1802 CPU seconds and 305 s of wall time on 8 cores, well inside CI's 30 minutes. Runs slow down by about 1.6 times when all 8 cores are busy (the 30-sample lo run took 625 CPU seconds, 20 s a run).
