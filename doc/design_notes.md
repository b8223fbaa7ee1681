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

The M1C margin VDS - VDSAT is only 44 mV at ff, 1.98 V, 70 C (133 mV at tt, 197 mV at ss). At sf_hot (1.98 V, 70 C) it is 35 mV (`make diag`, doc/diagnostics.md). It holds every row but leaves little room. A gate line a little above D3 would widen it.

## Injector released after an overshoot

The first start-up compared one M1 unit against a fixed PMOS pull-up, and G1, which carries 75 core gates, lagged VBP while the injector pulled. The injector let go only once the outputs were at 4.6 to 15 times their final current, 20 to 23 times cold at 1.98 V with fs. The start-up was redesigned as follows.

- The release comparator is one M1 unit on G1 against a floor of 20 segments of 0.42/15 whose gates are on G1. The floor carries 20 to 58 nA with the core off and a tenth to a third of that at the final G1, so it fires from zero current and the sense wins well below the final current.
- A hold current flows through the injector, and a copy of about 8 mirror units on VBP (MPW) takes it over as the mirror current grows, so the pull fades near the final current. A fast pull of 1.3 to 2.4 uA acts while a copy of about 15 units (MPB) is still weaker than a 75 nA reference.
- The bench takes the release where the injector's own current falls below 5% of I_REF and prints peak_pct for every output.

Failures on the way, each from runs of the startup bench:
- A floor of 90 segments never turned on in time, because a long chain at a few nA charges S for more than 130 us. The floor is 20 segments, gated by G1.
- A narrow 1.3/20 copy on VBP carried far less than its W/L share of a mirror unit. The copies are 8/10 and 16/10, whose ratio to the unit holds within 7% over the corners.
- A 25/10 NMOS mirror gate took about 50 us to charge at 20 nA, which ended the fast pull late. It was replaced by a current comparison at a small node, and a 64-segment reference chain by one of 32.
- The fast-pull control node coupled up to VDD at power-up and delayed the pull by 20 to 40 us. The switch now sits between the copy and that node.
- A weak injector alone pushed VBP past its final value. At high range the cascodes stay off while VBC forms, so VBP kept sliding, with a peak of 2.3 times at tt. The hold copy MPW fixes most of that.
- After release the start-up drew 171 nA at tt (153 to 203 nA over the corners, a probe in its supply), against its 50 nA budget. With S low, the fast pull's own control turned MSTR back on, and MPW then drew its copy current into J. The switch MSWF on S now opens that path, and the start-up draws 9.5 nA at tt and 2.3 to 24.8 nA over the five corners.

startup_peak is still missed at high range with the 10 us ramp: 206.5% at fs_cold and 151.1% at ff. The hold level is a fixed NMOS current, which ss at 1.62 V and fs_cold at 1.98 V pull in opposite directions. The attempts are in doc/attempts/.

## Device names that ngspice can't probe

Vectored xschem instances netlist as names with brackets (XMCB0[3]), and ngspice can't save or measure an `@` parameter of such a device. The group-B cascodes are therefore named one by one (MCBS and MCBD, output then unit), so the diagnostic bench can read their leakage. Only the first drain-side segment of each output is named now, and the rest are bus instances.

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

## Layout of humbias_startup

The start-up is drawn by layout/humbias_startup.tcl in one Magic run of 2.5 s. Its 74 devices sit in a substrate-tap ring and an n-well-tie ring.

- The four NMOS chains (MLIM, MNB, MSTR and the VBC clamp MVC, 46 segments of 0.5/20) run in 23 rows of two segments, left to right and back. Consecutive segments share no diffusion and are joined by a metal1 strip, and a row turns on a metal1 riser outside its end. The gate strips of a row are joined along the top, and a metal1 spine over the first column joins the rows of a chain. A substrate tap strip after row 11 keeps every diffusion within 15 um of a tie.
- MSENSE stands at the foot of a column right of the chains, with MHOLD and MSWF beside it and MINJ, MSWL, MSWB and MNI above.
- In the n-well the floor chain (MPU, 17 segments of 0.42/15) runs in nine rows in the same way, and MPW and MPB stand beside it with MPUE and MPI on top of MPW.

Small devices rise into a zone of metal2 lanes above their row, one lane for each net. A tall device (MSENSE, MPW, MPB) takes its vias where its strips cross those lanes, and its gate is tapped on its lower gate strip. VSS and VDD lanes run to the nearer side of their ring, and every other net with lanes at more than one height gets a metal3 bus. Each bus goes on the nearest free track where no lane of its net, stretched to the bus, comes within metal2 spacing of a lane of another net, and the script stops on any lane that still does.

The cell is 59.7 by 66.3 um, 3,965 um2 by the area figure of `signoff run signoff/humbias_startup.toml`, against a budget of 5,000 um2. The NMOS chains set its height, and about 300 um2 above the column stays empty.

DRC in the kit's KLayout deck and in Magic's rules, LVS and extraction passed at the first run of the first circuit drawn, and so did the row. The clamp was first a 1/0.5 device in the column; as two segments of 0.5/20 there it widened the cell to 5,234 um2, over the budget, so it joined the chains. Single-segment chains and chains whose two ends fall on one row stop the script, because their end lanes collide, so every chain has an even count. On the final circuit `signoff run signoff/humbias_startup.toml` gives LVS with 74 devices and 7 ports, 534 fF of wiring and SIGNOFF PASS. The bench drives G1, VBP and VBC through the pins, VBC through 100 kOhm, holds the core off for 300 us and then at its final point (that run, extracted cell):

| Corner | Pull on VBP, core off | VBC, core off | Supply current, final point | Leakage into VBP, final point |
|---|---|---|---|---|
| tt | 1.96 uA | 0.40 V | 11.5 nA | 0.65 pA |
| ss | 1.42 uA | 0.26 V | 3.8 nA | 0.49 pA |
| ff | 2.40 uA | 0.54 V | 25.4 nA | 0.97 pA |

The two-segment clamp sinks about 2 uA, so against 100 kOhm VBC sits a few hundred mV above VSS; in the circuit the VBC stack sources far less, and VBC stays within about 0.2 V of VSS while the injector pulls.

MSENSE's gate net and its width are each a field of its line in the script's device table, so a circuit fault on the sense is planted in the layout by changing that one line. Both planted variants (gate on VBP, and W = 1.134 um) drew, passed DRC and matched their own patched schematics in LVS. Against the unpatched schematic LVS failed as it should, with "port G1 lacks 1 nfet_01v8 gate" and with "XMSENSE is nfet_01v8 W=11.34 L=4.41 in the schematic and W=1.13 L=4.41 in the layout" (`signoff run --only drc,lvs` in scratch copies). At 1.134 um MSENSE is short enough to rise into the lane zone like the switches beside it. Both patches were rewritten for the final schematic and layout script and apply without fuzz.

The array's LVS matched 364 devices and 13 ports once VBC became a port of its schematic (`signoff run signoff/humbias_array.toml --only lvs`).

## Core probes two levels below the drawn cell

With the extracted array in the models configuration, lo failed at tt with "singular matrix: check node xdut.xarray.xcore.x" and "Transient op failed". signoff rewrites a probe one level below the drawn cell to the flat name (xdut.xcore.n1 becomes xdut.xcore_n1 when the array is the DUT), but here the drawn cell is xarray inside the top level, so v(xdut.xarray.xcore.n1) was left as written, and the `.meas` with `par()` on it made a floating node. N1, N2 and X are now ports of humbias_core on nets of the array, so the benches probe v(xdut.xarray.n1), which names the same net in the schematic and in the extraction.

## xschem exit code 10 beside a symbol

Once humbias_core.sym and humbias_mirror.sym existed, `make netlist` stopped with exit code 10 on their schematics, though a netlist was written. The symbols gave PD and PD_B the direction in while the schematics use iopin. With the directions equal, xschem exits 0.

## CPU time per bench at tt

We timed each bench of the first circuit once with `signoff sim signoff/humbias.toml BENCH --corner tt --samples 0` on an otherwise idle machine (swing at ss, its only corner). CPU seconds are user time of the whole command, which includes the kit's model load of each run.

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

The whole `signoff run signoff/humbias.toml` of the first circuit made 90 runs and took 1802 CPU seconds and 305 s of wall time on 8 cores.

## CPU time on the extracted array

With the extracted array (518 devices, 1984 capacitors) and the five corners, one `signoff run signoff/humbias.toml` took 12 min 48 s of wall time and 91.4 CPU minutes on 8 cores, faults check included. ngspice prints its elapsed time only for decks without a `.control` block that quits. For those, with all 8 cores busy, the runs of that sign-off took:

| Bench | Runs | ngspice s | s per run |
|---|---|---|---|
| lo | 35 | 1410 | 40.3 |
| hi | 30 | 1121 | 37.4 |
| line | 10 | 399 | 39.9 |
| supply | 1 | 46 | 46.1 |
| swing | 1 | 32 | 32.5 |

A run on the extracted array costs about three times one on the schematic. The lo, hi, line, supply and drift benches at tt alone, on 4 cores, took 96 s of wall time and 222 CPU seconds (`signoff sim signoff/humbias.toml lo hi line supply drift --corner tt --samples 0 -j 4`). `signoff run signoff/humbias_array.toml` takes about 35 s and `make layout` about 14 s.

The whole `.ci/run` on a clean clone of the commit that records the crossings, with an empty HOME, took 13 min 42 s of wall time and 89.6 CPU minutes on 8 cores. It ended SIGNOFF OPEN for humbias, with only the rows of signoff/pending open and the planted start-up fault caught, and SIGNOFF PASS for humbias_array.

## Model I_SQ from the saturated unit missed the corners

The first model bench took I_SQ of the single NMOS unit the way the sizing tool does, from the saturated gm/ID curve at if = 3, and scaled it by the committed core ratio from tt (0.729). It met model_agreement at tt (0.69%) and missed every other corner, by 8.9% at ss and fs_cold and by 11.5% at ff and sf_hot (`signoff sim signoff/humbias.toml model`). The cause is temperature, not process. From 0 to 70 C that I_SQ rises by 37%, while the core's current rises by 12%, close to mu T^2, so the core-to-unit ratio fell from 0.80 at 0 C to 0.65 at 70 C at every process. We now take the unit's I_SQ as n beta phit^2 / 2, with beta from the peak transconductance of the unit in triode at VDS = phit/2 (kit.read_unit), and the sizing tool commits the ratio of the core's I_SQ to that one at tt (mobility_ratio, 1.638). The bench then agrees within 0.85% at all five corners. It still reads one unit and a ratio from tt, never the array.

## Model bench run times

The transistor deck first ran from a `.control` block, which kept every node of the extracted array and took 107 CPU seconds. Saving only the sense currents broke the `par()` measures, which need ngspice's hidden nodes, so the deck runs in batch mode like signoff's own decks (about 60 s). The spread deck with the receiver diodes on 2000 instances grew ngspice to 5.2 GB and ran past 10 minutes, so every output there is held at 0.5 V, which g_out below 1e-4 per volt allows (9 s). OpenVAF rejects `units` as a name, which is a reserved word of Verilog-A.

## Control netlist from the flow

The flow's `buffer_ports` puts a clkdlybuf4s15_1 on each of the six pins, so the control that the transistor benches simulate has nine cells rather than the four of the hand netlist. The function bench at tt gave 0.23% at low range and 0.19% at high range with it. Because the mismatch draws follow the order of the devices in the deck, the new netlist also gave every device of the 30-sample runs another draw: sigma/mean at low range became 1.34, 1.33, 1.12 and 1.35% against 1.16, 1.24, 1.14 and 1.48% before. The flow's make also took a stale 6_final as up to date, so flow/run.py cleans the work folder before every run. ABC reads its clock period in picoseconds, which the flow would have taken as 10 from the SDC, so the configuration sets ABC_CLOCK_PERIOD_IN_PS.

## Plots from 30-sample runs

`signoff sim --samples 30` prints each figure's range and sigma, not the samples, so the first `make plots` found no samples for the histogram. benches/plots.py reads iout0_na from each sample's run.log and fails unless their sigma/mean equals the printed lo_sigma_out0 row within 0.1%.

## Run times with the model, the logic and the flow

The whole `signoff run signoff/humbias.toml -j 5`, with the model bench at five corners, the two Icarus benches, the OpenROAD flow and three planted faults, took 32 min 51 s of wall time (1763 s for the rows, 212 s for the faults check). For its first 20 minutes `make spread` ran beside it on 3 cores, so both shared the 8 cores. That spread run took 20 min and wrote a doc/spread.md equal to the committed one, because the model's sigmas do not depend on the core's I_SQ. `make model` at tt took 79 s of wall time, with `make layout` before it.

## CI over 30 minutes on a slower host, and the KLU solver

The first `.ci/run` on a clean clone with the model, the logic and the flow took 30 min 26 s of wall time, green, over the 30 minutes it is allowed. The circuit had not changed since the run of 13 min 42 s, but one lo run now took 62 s on an idle machine against 40 s then with all 8 cores busy, so this host is slower, and about 190 CPU minutes went into the rows. ngspice's statistics (`.option acct`) on the lo deck at tt showed 18,429 Newton iterations over 1205 time points, with 33 s of the 49 s in loading the matrix and 12 s in factoring it. With `.option klu` in the bench harness the same deck took 32 s and gave the same currents to 7 digits. Over every bench at the five corners without samples (`signoff sim signoff/humbias.toml lo hi line swing startup supply function drift model --samples 0 -j 8`) lo, hi, supply, function, drift and model agreed to 4 or more digits; the transient figures moved by up to 2% of themselves (settling error at ss, high range, 3.37% to 3.44%; line sensitivity at ss, 0.410 to 0.416 %/V; start-up peak at fs_cold, 206.4% to 206.2%), which is the spread of the time step, not of the circuit. The plots, doc/diagnostics.md and doc/crossings.md were run with the default solver before this change.

The whole `.ci/run` on a clean clone of the commit that brought in KLU, with an empty HOME, then took 17 min 31 s of wall time: 817 s for the rows of humbias and 74 s for its faults check, with SIGNOFF OPEN for humbias (only startup_peak open, three planted faults caught) and SIGNOFF PASS for humbias_array. The datasheet and the README take their figures from that run. `make spread` rerun with KLU on 3 cores after that run wrote doc/spread.md unchanged, in about 8 minutes.

## Start-up, second version

The first start-up missed its own peak row at high range (206% at fs_cold) and released at a level that followed the supply: about half the final current at 1.62 V and up to 1.4 times it at 1.98 V. We measured the injection at ss, 1.62 V, 0 C, low range, 10 us ramp on the schematic before changing anything else (a schematic-only copy of the startup bench that also saves the injector's current and node S, with the VBC clamp below already in):

| Phase | From, to (after the ramp's end) | What happens |
|---|---|---|
| S rises | 0 to 8 us | the floor chain charges S to the supply |
| Fast pull | 8 to 25 us | the injector sinks 1.2 to 1.35 uA and VBP falls from 1.58 V to 0.59 V |
| Hold | 25 to 62 us | the injector sinks about 0.1 uA, the outputs sit at 51 to 57%, G1 charges from 0.11 V to 0.44 V |
| Tail | 62 to 149 us | S falls at 60% of the final current and the core's own loop takes the outputs within 5% |

Most of the time went into the tail from a release at about half the final current, and the hold level sets that release. What changed, with the runs in doc/attempts/startup_peak-4.md to -7.md:

- VBC is held at VSS while the injector pulls (MVC, gate on S), so every cascode conducts during the pull and VBC rises to its bias from below after release. VBC became a port of humbias_array and humbias_startup. On the schematic the worst peak fell from 206% to 141%, and the locked startup row at ss from 3.44% to about 1%.
- On the extracted cells a 1/0.5 clamp pulled VBC from 1.9 V to VSS in about 0.1 us when S rose, and each cascode emptied its source node into its output: a spike of 372% at tt, 1.98 V. The clamp is now two segments of 0.5/20, and the spike is about 58%.
- The outputs then jumped by up to 130 points just after release at 1.98 V. Net probes placed the cause in the fast pull: MSWB cut the VBP copy MPB off BP at release, so the pull's control B rose while S was still partly on, and the pull fired once more through MINJ. MSWB now cuts the reference chain instead, so BP stays high after release. The worst peak on the extracted cells fell from 240% to 139%.
- With the jump gone, the hold chain went from 16 to 10 segments, which brings the slow cases at 1.62 V from 167 us to about 144 us, and the floor from 20 to 17 segments.
- A release detector on the core's X node tracked the final current in principle, but a copy of M2 on X either moved the core by 3 to 12% or was too slow to stop the injector. A clamp that lets VBC go at the end of the fast pull, a weaker clamp, and a MOS capacitor that slows S did not help either. None of these were kept.

The floor and the hold current are still set by devices at full gate drive, so the release still follows VDD: it comes at 66 to 80% of the final current at 1.62 V and at 108 to 136% at 1.98 V (doc/diagnostics.md), partly outside the window of two thirds to 1.25 times that the plan set. The peak and the time to 5% are met at both ends all the same, because the outputs no longer jump after release. A hold current that tracks I_REF needs a reference that exists before the core runs, such as a small replica of the core on VBP.

## Start-up peak read at the solver's first step

With the 10-segment hold the startup bench read 163.9% at ff, 1.98 V, low range, 10 us ramp. The maximum sat at 9.8 ps, the first step of the transient, when the supply had reached 2 uV. With the 12-segment hold, which conducts nothing that early, the same case read 106%, so the figure moved with the time grid and not with the circuit. The bench reads the peak from 10 ns on.

## make bench in one call

`make bench` called `signoff sim` once per bench, so each bench waited for the one before it and most cores sat idle. It now hands every bench of BENCHES to one call, which runs them side by side. On a fresh clone of the commit that made this change, with scipy and pytest not yet installed, `make bench CORNER=tt JOBS=3` took 3 min 36 s of wall time and 531 CPU seconds on 3 cores. That time covers the package install (10 s), the netlists, Magic (15 s), the extraction of the array (8 s) and the one `signoff sim` call (182 s), which made the 13 runs of the tt corner on the extracted array.

## Array bench without the VBC port

Once VBC became a port of humbias_array, the array's own bench still placed the cell with twelve pins, and every run of `signoff run signoff/humbias_array.toml` ended on "Too few parameters for subcircuit type humbias_array". The bench now names VBC as well, and the configuration signs off again with 18.89 to 21.61 nA per output.

## CI with both cells drawn

`.ci/run` on a clean clone of commit d73778a, with an empty HOME, took 17 min 19 s of wall time and 113 CPU minutes on 8 cores, with nothing else running. It ended SIGNOFF PASS for humbias (every row met on the extracted array and start-up, three planted faults caught), humbias_array (its layout fault caught) and humbias_startup. That clone had no shared folder beside it, so signoff reported the lock check as not applicable there; on the work tree the same `signoff run signoff/humbias.toml` passed the lock check, in 15 min 0 s.

The last `.ci/run`, on a clean clone of commit 0c39a06 beside the shared folder with an empty HOME, took 18 min 45 s of wall time and 124 CPU minutes, passed the lock check and ended SIGNOFF PASS for all three configurations, with the same spec table as the run above. Only docs and signoff/pending changed after it.

## Crossings with the second start-up

`make crossings` ran the lo, line, startup and function benches once at the seven crossings outside the locked corners, on the extracted cells (doc/crossings.md, 32 min on 8 cores). The specification's rows hold at all of them: the startup row within 0.49% and function within 8%. The project's own start-up rows, which run at both ends of the supply, miss at two of them. At ff, 0 C and 1.98 V the peak reaches 155.2% at high range with a 10 us ramp, where the hold current is largest and the core coldest; at ss, 70 C and 1.62 V the outputs need 164.2 us to come within 5% at low range, where the hold current is smallest. Both follow from the floor and the hold current conducting at full gate drive, and both stay in signoff/pending.

## Compensated branch, first cut

The branch was first simulated on its own netlist beside the schematic array, with the output bank's gates already on VBO (scratch runs of the lo and startup benches at tt, ss, ff, sf and fs, before the ports landed). With X as 9 units of 11.34/20 and a blend of 2 units against a 5-unit VBPT diode, the outputs read 16.83, 16.90 and 16.97 nA at 0, 27 and 70 C at tt, a drift of 0.83% but 15% below 20 nA. The candidate run (doc/tcomp_candidates.md) then chose X at 11.34/8 with a blend of 7 units, 9 X units and 8 VBPT diode units. Built, that branch drifts by -0.23% at tt and gives 19.56 nA, 2.4% below the search's 20.49 nA, because the replica runs 2.8% below M1's density and the search took the replica at exactly M1's (`signoff run signoff/humbias.toml`, drift_tcomp and lo_current_tcomp).

## VBO jumped to VDD at release

At fs_cold, 1.98 V, high range, 10 us ramp, the outputs in TCOMP = 1 peaked at 167% and fell to a third of their final value just after release. VBPT still sat at VDD when S fell, so joining VBO to it pulled the output line up. The blend units on VBP follow the injector, which forms VBP within a few microseconds, while X follows GR, which the replica charges at 140 nA through the gate area of X (about 23 us for 13 units of 11.34/20). Until X carried more than the blend, the blend held VBPT at VDD.

- Joining VBPT to VBP while S is high removed the peak, but the 6 diode units of VBPT then shared the injector's hold current with the core's diode, VBP sat higher during the hold, and t5 at ss, low range, grew from 159 to 184 us.
- The fix is a switch (MBS, on S) that cuts the blend while S is high, so VBPT forms from X alone, and an X of shorter units (11.34/8) with about a sixth of the gate area. t5 at ss is 138 us (low range) and 128 us (high range), and the peak at fs_cold is 134% (schematic runs).

## The branch's gates slowed the start-up of TCOMP = 0

With the replica feed and the blend (7 units each) on VBP, the start-up of TCOMP = 0 took 17 to 19 us longer at 1.62 V, because the injector and then the core's diode had 14 more mirror gates to move (schematic runs of the startup bench: t5 of 152.5 us at ss and 158.2 us at sf_hot, low range, against the project's 150 us). Both groups now take VBP through a gate line of their own, VBPR, which a transmission gate joins to VBP with TC high and a PMOS parks at VDD with TC low. t5 came back to 135.9 and 139.3 us on the schematic, and to 130.4 us at tt on the extracted array and start-up (`signoff sim signoff/humbias.toml startup --corner tt`).

## Mismatch with TCOMP = 1

The 30-sample lo run with TCOMP = 1 gave sigma/mean of 2.05, 2.02, 2.08 and 2.24% for the four outputs (`signoff run signoff/humbias.toml`), against 1.15 to 1.32% with TCOMP = 0. The rows at 4% are met and the stretch rows at 2% are not, so they stand in signoff/pending. The model puts the shared part of the branch at 1.59% at tt. The replica's three NMOS units give about 0.7% at X's gate and X's nine units about 0.3%, and the subtraction scales both by I_X / I_T = 1.86. Six replica units at M1's density would bring the shared part near 1.2%, for 140 nA more supply (2.41 uA at tt against 2.5), and six at half the density would need twice the X units and a new blend. Neither was tried in this cut.

## A row that repeats a row with a reason

The first whole sign-off run with the TCOMP = 1 rows ended SIGNOFF FAIL on one item: line_sensitivity_tcomp was not run, because the line bench sweeps its own supply and never uses {vdd}, and signoff wants a row on such a bench to say so in its reason, as the locked line_sensitivity row does. The row now carries that reason. Every other row was met and the four planted faults were caught (`signoff run signoff/humbias.toml` on the work tree, 49 minutes wall and 230 CPU-minutes with three other jobs on the cores).

## CI with the TCOMP = 1 rows

`.ci/run` on a clean clone of 08868a8 with an empty HOME and nothing else on the 8 cores was green in 30 min 46 s (211 CPU-minutes). The three configurations ended SIGNOFF PASS, and `signoff run signoff/humbias.toml` alone took 27 minutes (spec 1,596 s, faults 90 s). That is 12 minutes more than before the mode and just over the 30 minutes we aim at. The mode adds 103 runs of the whole circuit to the 215 runs and commands of TCOMP = 0 (run folders of that CI run): 35 of lo (30 of them mismatch samples), 40 of startup (10 from a 1 ms ramp), 10 each of line and function, 5 of the model and one each of drift, supply and swing.

## Layout of humbias_tcomp

humbias_tcomp is drawn by layout/humbias_tcomp.tcl in one Magic run of 3 s, in the start-up's style. It has to fit the strip above the array beside the start-up and the control, which leaves it at most 57 um of width, so the width is fixed and we kept the height as low as the PMOS rows allow. Its 78 devices and 48 dummies sit in a substrate ring and a well ring.

- X's nine units stand in two NMOS rows at the bottom, five and four, all with the drain on the left. The row of four ends with the replica's three core units and the row of five with XC and the replica's cascode, whose lower gate strips share the D3 lane. Dummies of X's own length would make the row of five 62 um long, so every row ends in a dummy of 11.34/0.5 um, tied off as the array's are.
- The PMOS mirror units take 22 rows, one unit of two 2.63/20 segments a row in the array's orientation, between dummies of 2.63/0.5 um. The VBPT diode fills rows 0 to 7, and the replica feed and the blend alternate in rows 8 to 21. At the array's row pitch of 3.92 um the cell would be 120 um tall. The units here are drawn without their lower gate contact, which allows a pitch of 3.5 um and leaves the channel as it is.
- The cascodes and switches stand in a column at the right, the NMOS switches in a substrate pocket beside the lower PMOS rows and the PMOS devices above it in the well, so both rings follow an L. Each cascode stands where its source strip crosses the drain lane of one row of its units, and that lane runs on to it. Lanes of the column then never cross a lane of the rows near its height.
- VBP, VBC, D3, VBO, S, TC and TC_B each leave on a metal3 bus that runs down to the cell's bottom edge and is labelled there. VDD and VSS are labelled on their rings' metal1, which runs along both side edges. VBPT and GR are labelled as probes.

| Port | Where |
|---|---|
| D3, VBC, VBP, VBO | metal3 bus ends at x = 47.7, 50.1, 50.9 and 51.7 um on the bottom edge |
| S, TC, TC_B | metal3 bus ends at x = 52.5, 53.3 and 54.1 um on the bottom edge |
| VSS | ring metal1 at x = 0.2 to 1.0 um, y = 0.1 to 27.0 um, and x = 56.0 to 56.8 um, y = 0.1 to 42.0 um |
| VDD | ring metal1 at x = 0.2 to 1.0 um, y = 28.2 to 110.1 um, and x = 56.0 to 56.8 um, y = 43.2 to 110.1 um |

The cell is 57.0 by 110.33 um, 6,289 um2 by the area figure of `signoff run signoff/humbias_tcomp.toml`, against a budget of 8,000 um2 and a height of at most 117 um. The 22 PMOS rows set the height, and the column above the cascodes, about 8 by 35 um, stays empty.

DRC in the kit's KLayout deck and in Magic's rules, LVS (78 devices and 9 ports) and extraction passed at the first run. The script's own checks stopped it twice on the way.

- Its bus check reported every pair of neighbouring tracks as a clash. Tracks 0.8 um apart come out 0.7999 um apart in floating point, so the check now compares with 0.79 um.
- The substrate ring's p+ implant reached 0.125 um below the ends of the port buses, so the GDS box began below the edge where the macro meets the ports. The ring's bottom strip moved up by 0.125 um, and the box now runs from 0 to 57 um and from 0 to 110.33 um, with the bus ends on its bottom edge.

The cell's bench drives VBP, VBC and D3 at their final values with TCOMP = 1, read from a low-range run of the whole IP at each corner (a scratch deck beside the lo bench, TCOMP = 1, the branch from its schematic), holds S low, TC high and TC_B low, and loads VBO with 23 pF, the gate capacitance of the output bank's 40 units at low range. The row holds the branch's supply current to 650 nA, the 2.5 uA of the specification less the 1.85 uA that the IP draws with TCOMP = 0 at tt, high range (`signoff sim signoff/humbias_tcomp.toml tcomp_cell`, extracted and with `--schematic`):

| Corner | VBP | VBC | D3 | Supply current, schematic | Supply current, extracted | VBO, extracted |
|---|---|---|---|---|---|---|
| tt | 0.7234 V | 0.5374 V | 0.7144 V | 436.02 nA | 436.05 nA | 0.7252 V |
| ss | 0.4936 V | 0.3244 V | 0.7330 V | 418.65 nA | 418.68 nA | 0.4916 V |
| ff | 0.9773 V | 0.7664 V | 0.6947 V | 458.24 nA | 458.27 nA | 0.9852 V |

VBO settles within 0.1 mV of the value that the whole IP gives it at each corner. `signoff run signoff/humbias_tcomp.toml` ends SIGNOFF PASS.

With the layout in signoff/humbias.toml, the TCOMP = 1 rows at tt on the extracted branch agree with the branch's schematic (`signoff sim signoff/humbias.toml BENCH --corner tt --at tcomp=1`, the schematic figures from the same call on a scratch configuration without the branch's layout):

| Row at tt | Extracted | Schematic |
|---|---|---|
| lo_current_tcomp | 19.555 nA | 19.555 nA |
| drift_tcomp | 0.23% | 0.23% |
| startup_time_tcomp | 130.47 us | 130.66 us |
| startup_peak_tcomp | 128.66% | 127.74% |

The planted fault with X at the core's length now changes X's line in the layout script as well, and is built with `make netlist layout`. In a scratch copy the patched layout passed DRC and matched the patched schematic, and drift_tcomp missed with 12.02% at tt (limit 3%). X's pitch and the dummies after it follow X's length in the script, so that the fault changes that one line.

## Layout of the macro

layout/humbias.tcl reads the GDS of the array, the start-up, humbias_tcomp and the control as the flow wrote it, and places them in one Magic run of about 5 s. The array sits at the bottom, and the start-up, humbias_tcomp and the control stand side by side along its 170 um top edge, in the order of their ports: the start-up beside the array's PD pin at the left, humbias_tcomp over VBO and VBC, and the control over HI at the right. Between the array and that strip a channel holds one metal4 track for each of the twelve inner nets, 0.8 um apart. The array's ports rise to their tracks on metal3, the start-up's and humbias_tcomp's drop on metal3 from their bottom edges, and the control's drop on metal2 from its bottom side. VDD on metal3 and VSS on metal4 run as one 1.2 um ring, 1.5 um outside the cells, with a strap at each guard-ring label of the array, the start-up and humbias_tcomp, and into the control's metal5 stripes through a via4 in its empty right margin. The ports of the start-up and of humbias_tcomp were brought to their bottom edges in their own scripts.

| Cell | Origin (um) |
|---|---|
| humbias_array | 2.530, 2.530 |
| humbias_startup | 2.600, 242.985 |
| humbias_tcomp | 64.360, 243.160 |
| humbias_ctrl | 123.430, 243.155 |

The macro is 176.13 by 356.19 um, 62,736 um2 against the budget of 65,000 um2. With a configuration of the macro alone under build/ (`signoff run ... --only drc,lvs,lef`), DRC found no violation in the kit's deck and in Magic's rules, LVS matched 610 devices and the 9 ports, and the LEF check found 9 pins and no metal outside a PIN or OBS. With the array's PD and PD_B joins crossed in the script, the macro still drew DRC-clean and LVS failed on the two nets. The pins as Magic's LEF writer gives them:

| Pin | Side | Metal |
|---|---|---|
| VDD | ring, left side | met3 |
| VSS | ring, left side | met4 |
| EN, RANGE, TCOMP | top | met2 |
| IOUT0..IOUT3 | bottom | met2 |

These went wrong on the way.

- Stretching every inner bus of the array to its top edge would have moved G1 off its track, because B3_CAS3 climbs past it, and PD off its pinned track, because of B2_CAS0. Such a net now leaves from its lane nearest the edge on the free track nearest that lane's taps, and every other bus keeps the track it had. `signoff run signoff/humbias_array.toml` still gives SIGNOFF PASS with 364 devices, 39,359 um2 and 18.89 to 21.61 nA at the three corners.
- In the start-up, VBP's bus could not be stretched down, although LIM0's bus beside it is exactly 0.8 um away. The script's track positions are sums of 0.8 um steps, and the difference came out at 0.7999999 um. The stretch compares against 0.795 um. `signoff run signoff/humbias_startup.toml` gives SIGNOFF PASS with 74 devices and 8 ports, 543 fF of wiring and 3.8 to 25.4 nA.
- With its outputs on the bottom side and its inputs on the top side, the flow's pin placer bunched each group 0.92 um apart, even over a range of the side. PLACE_PINS_ARGS now asks for 5 um, and the outputs stand 5.06 um apart. The slacks are 4.27 ns (slow) and 4.46 ns (fast), with 14 cells and no violation (`make flow`), and spice/humbias_ctrl.spice did not change.
- The macro's first DRC gave 18 Magic markers of licon.8a, two in each of the nine clkdlybuf4s15_1 cells of the control, and none in the kit's KLayout deck. The flow merges the cells' layouts from the platform's copy of the library, where two poly contacts of that cell have 0.07 um of poly against 0.08 um. The kit's copy has them mended, and flow/config.mk now sets GDS_FILES to it with `override`, because the platform's settings are read after the design's.
- The VSS port lost its direction and use in the LEF while its label shared one box with VDD's, because `port use` and `port class` act on the first label in the box, which was VDD's. The two labels now stand apart on the ring.

## Sign-off of the macro

signoff/humbias_macro.toml checks the macro that layout/humbias.tcl assembles: DRC, LVS of the whole macro, capacitance extraction, the LEF, and one row, the function bench on the extracted macro at tt, ss and ff, in both ranges and both modes (12 runs). LVS compares the layout with build/macro/humbias.spice, which make writes from xschem's top level and the control's gate netlist, and in which the top cell's .subckt and .ends lines are restored, because xschem comments them out. signoff has no area bar for an analog block, so the budget of 0.065 mm2 is a goal on humbias.area_um2.

signoff supplies the extracted macro as the subcircuit humbias, so the macro's deck (benches/function_macro.sp) must not bring the top level's netlists. The harness was split into the pins and loads (benches/humbias_pins.spice) and the top level around them, and the stimulus and measurements of the function bench moved into benches/function_run.spice, which both function decks include. The model bench takes the pins file where it used to drop the top level's includes from the harness. After the split, `signoff sim signoff/humbias.toml function --corner tt` printed the same figures as before it to every printed digit (0.228% and 0.191% with TCOMP = 0, 2.228% and 2.265% with TCOMP = 1, low and high range), and the model bench at tt did too.

The first LVS of the macro found 351 nets in the layout against 350 in the schematic: the n-well of humbias_tcomp was a net of its own, with 57 PMOS bodies and 26 PMOS sources and drains on it, because the macro script strapped only the array and the start-up to the ring. humbias_tcomp's rings now take straps down the gap beside the start-up, and LVS matches 610 devices and 9 ports.

`signoff run signoff/humbias_macro.toml -j 3` on the work tree at commit 4389c3a ended SIGNOFF PASS in 3 min 38 s of wall time and 9.2 CPU-minutes, 202 s of it in the spec check. The macro is 176.1 by 356.2 um, 62,736 um2, with 9,005 fF of wiring, and the planted fault with the array's PD and PD_B crossed on the channel tracks was caught by LVS. The function row on the extracted macro (limit 40%, and 10% at tt in the models configuration):

| Corner | TCOMP = 0, low range | TCOMP = 0, high range | TCOMP = 1, low range | TCOMP = 1, high range |
|---|---|---|---|---|
| tt | 0.23% | 0.19% | 2.23% | 2.27% |
| ss | 5.55% | 5.57% | 2.78% | 2.80% |
| ff | 8.05% | 7.99% | 1.95% | 2.01% |

On the schematic (`signoff sim signoff/humbias_macro.toml function --corner tt --schematic`) the same bench gave 0.15%, 0.08%, 2.33% and 2.37% at tt.

## CI with every cell drawn and the macro

`.ci/run` on a clean clone of 04d942b with an empty HOME and nothing else on the 8 cores was green in 35 min 41 s, 5 min 40 s over the 30 minutes we aim at. All five configurations ended SIGNOFF PASS, and pytest passed 238 tests. `signoff run signoff/humbias.toml` took 29.5 minutes of it (spec 1,646 s, faults 121 s), 81 s more than in the run before humbias_tcomp was drawn (spec 1,596 s, faults 90 s): the extracted branch in every TCOMP = 1 run, and fault builds that now draw and extract humbias_tcomp and the macro too. The macro's configuration took 3 minutes (its function row 124 s for 12 runs of the whole extracted IP), and those of the array, the start-up and humbias_tcomp a little over 1 minute together. The rest is the build, the flow run twice (once for the macro's GDS and once more by `make test`) and pytest.

- `make test` now takes the flow's results from the macro's build and no longer reruns the flow on its own, which saves about 45 s.
- With humbias_tcomp extracted, the 30-sample draws of the TCOMP = 1 lo run moved (1.79%, 2.01%, 1.85% and 2.06% sigma/mean, against 2.05%, 2.02%, 2.08% and 2.24% with the branch from its schematic), most likely because the extracted netlist orders the devices differently (not confirmed). The settled figures moved by at most 0.01%, and every row is met as before.
- The four layout scripts share their geometry helpers (layout/geometry.tcl: the grid, rectangles, vias, tap strips, labels and the device table lookups) instead of a copy in each script. The GDS of the array, the start-up, humbias_tcomp and the macro written after the move equal those written before it, shape for shape and label for label (a KLayout XOR of each pair), so the run above stands for them.

## Area multipliers in the sizing tool

`make size` now takes a multiplier for M1, M3, M4, group A and the replica feed. A multiplied device takes each of its units as a square of units (two by two, three by three), so every segment keeps the unit's geometry, and K, M, D, the ratios and the inversion levels do not move. A multiplier that is no square, or a series-by-parallel form with unequal sides such as 4x1, stops the tool with an error. The tool writes each device's own term (the output's error from that device's threshold alone), one output's sigma/mean at low range in both modes and the gate area that the multipliers add to G1, D3, VBO, VBPR and GR. The compensated branch's terms are weighted as the model weighs them, by the shares of X and the blend in I_T from one X unit beside one core unit at tt (dVT 9.98 mV, n 1.574, the same as the model bench's at tt). At unit area the tool gives 1.384% with TCOMP = 0 and 2.116% with TCOMP = 1, equal to the model's 1.38% and 2.12%. The terms with the most weight are then M1 and M3 (0.65% each), group A (0.78%) and the replica's three NMOS units (1.28% with TCOMP = 1).

The design file holds the point that the start-up record chose, (M1, M3 and M4, group A, feed) at (4, 4, 4, 1): 0.805% with TCOMP = 0 and 1.791% with TCOMP = 1. The schematics still draw every device at one, and the model reads its mismatch from the counts that the schematics draw, so it describes the circuit as built until the next step draws the point.

## Start-up against the matching area

The landed start-up had 5.5 us left at sf_hot, 1.62 V, and every multiplier took more than that. `make startup-record` (doc/startup_record.md) hangs the added gate area on G1, D3, VBO and VBPR of the landed netlist as idle units and runs the startup bench at sf_hot and ss, 70 C, both at 1.62 V, and at fs_cold, 1.98 V. With the landed start-up, (4, 4, 4, 1) gave t5 of 175.2 us at sf_hot, and (1, 9, 9, 1) 358.5 us, with the outputs still 61% to 77% off 200 us after the ramp at sf_hot and at the crossing. Waveforms of the worst case showed the cause. D3, with four times the gate of M3 and M4 (2,800 um2), formed some 25 us later than on the landed circuit, because branch 3 charges it at its hold current, and the release came 11 us later. From there the loop settled with a time constant near 40 us, as it does on the landed circuit.

We tried the start-up changes on scratch copies of the record's decks at sf_hot, 1.62 V, low range, TCOMP = 0 (t5) and at fs_cold, 1.98 V, high range, TCOMP = 0 (peak), with the transient cut at 400 us, before the record ran them.

| Change on (4, 4, 4, 1) | t5 at sf_hot | Peak at fs_cold |
|---|---|---|
| none | 174.9 us | 139.1% |
| D3 pre-charged by a 0.42/1 switch on S, straight from VDD | 180.1 us | |
| D3 pre-charged by two 0.5/20 segments on S | 166.0 us | |
| second fast pull | 167.9 us | |
| hold current 25% higher on PD_B | 155.5 us | 159.0% |
| D3 pre-charge held to about 250 nA, and a second fast pull | 159.4 us | 135.0% |
| the same, with a 0.5/20 hold step on D3 | 130.3 us | 154.6% |
| the same, with two 0.5/20 segments on D3 | 146.6 us | 144.0% |

- The fast pre-charge took D3 to S less a threshold, 0.80 V, above its final 0.68 V, and D3 then fell back through M3 and M4 after the release. The pre-charge is now held to about 250 nA by four 0.5/20 segments on PD_B, so M3 and M4 take it over near D3's final value.
- Two 0.5/20 segments on S gave their 20 um2 of gate to S, about as much as the VBC clamp, and S rose later, so the pull began later. The switch is now 0.42/1.
- A higher hold current releases nearer the final current at 1.62 V, but MLIM follows VDD, and the peak at 1.98 V went past 150%. The hold step now has its gate on D3, which sits near 0.68 V at both ends of the supply once the core has formed. A single 0.5/20 segment still gave 154.6%, and two segments hold both rows.

The record chose (4, 4, 4, 1) with the pre-charge, the second pull and the D3 hold step: 147.0 us at sf_hot, a 144.3% peak at fs_cold and 2.60% at 200 us at the crossing, against 145.0 us, 140.0% and 1.80% for the landed circuit and start-up. A step on TC cut t5 with TCOMP = 1 but gave peaks of 169% to 173% at fs_cold, and the feed at four missed by 15 us even with the other three changes, so the feed stays at one. (1, 9, 9, 1) misses by 18 us with the same three changes. (4, 4, 1, 1), at 1.049%, holds with the pre-charge and the second pull alone (146.6 us), and is the fallback if the D3 hold step does not hold once drawn. `make startup-record` took 38 minutes on 8 cores, 34.9 of them for the 34 calls of the loads. The idle units take each channel at the gate drive of the device that they stand for, which overstates M3's share, so these figures lean to the slow side.

## Supply pins of the macro's LEF

The LEF gave VDD and VSS as one strip each on the ring's left side, because Magic's LEF writer makes a port of the metal under each label and the script labelled the ring there only. The ring now takes a VDD label and a VSS label at the middle of every side, 2 um apart along it, because `port use` and `port class` act on the first label in the box. The LEF gives each of the two pins four ports, one on each side of the ring, and the obstruction on metal3 and metal4 no longer covers the ring. `signoff run signoff/humbias_macro.toml -j 2` on the work tree passed at the first run with SIGNOFF PASS (LVS 610 devices and 9 ports, the LEF check's 9 pins and no metal outside a pin or obstruction), in 332 s.

## CI with the multipliers in the sizing tool

`.ci/run` on a clean clone of 81663ea, with an empty HOME, a copy of shared/ beside it and nothing else running, was green in 49 min 40 s. All five configurations ended SIGNOFF PASS, pytest passed 283 tests, and the spec table of signoff/humbias.toml gave the same figures as the README's. The circuit and the benches did not change, yet the spec check of humbias took 2,336 s against 1,646 s in the run of 04d942b, and its faults check 197 s against 121 s. The landed lo call that the two runs of the start-up record timed took 119 s in one and 158 s in the other, on the same circuit, so we take the difference for this host's speed on the day, which we did not investigate further. The 30 minutes that CI aims at are left to the characterisation step, which times and trims each bench.

The last `.ci/run`, on a clean clone of 5a824a5 in the same way, was green in 46 min 6 s (spec 2,150 s and faults 162 s for humbias), with the five SIGNOFF PASS verdicts, 284 tests passed and the same spec table. The commits after 81663ea changed the start-up record's and the sizing tool's code without changing what they write, and added one test.
