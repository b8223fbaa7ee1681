# Humbias datasheet

Humbias is an always-on bias IP for the wake-up receiver of a low-power SKY130 radio. It is a MOS-only constant-inversion-level current reference with four sourcing outputs, each of 20 nA or 200 nA as the RANGE pin selects. The reference is a self-biased ACM core in which a triode NMOS takes the place of the resistor, so its current follows the sheet normalisation current I_SQ of the NMOS and not its threshold voltage. There is no trim, and every figure below is untrimmed. A static pin TCOMP selects a second mode in which the output bank mirrors a PTAT-compensated branch of the same core, whose outputs drift by 0.24% over 0 to 70 C instead of 12.2%.

Every matched device of the core, the mirror and the output bank is an integer count of one NMOS unit (11.34/4.41 um) or one PMOS unit (two 2.63/20 um segments in series), drawn as one common-centroid array. The unit counts come from the ACM sensitivity analysis of Sharma, *A Design Methodology for Low Power CMOS Current Source* (Chapter 4).

## Block diagram

```
                   humbias_array (drawn)
 VDD ──┬───────────────────────────────────────────────────────────────┐
       │ humbias_mirror            VBP, VBC   humbias_outbank          │
       │ cascoded PMOS 12:12:24  ─────┐  VBO  4 x (1 + 9) PMOS units ──┼──► IOUT0..IOUT3
       │ VBC bias                     │ ┌───► range at cascode gates   │
       │    │ G1    │ VBP    │ D3     │ │            ▲ HI, HI_B        │
       │ humbias_core M1..M4, cascodes M1C, M2C      │                 │
       └────┬───────┬────────┬────────┼─┼────────────┼─────────────────┘
         G1 │   VBP │     D3 │ VBP    │ │ VBO        │
            │       │        ▼        ▼ │            │
            │       │   humbias_tcomp (drawn): G1 replica, X, blend, VBPT diode,
            │       │   VBO on VBP or VBPT  ◄── S, TC, TC_B
            │       │ ▲ PD, PD_B                     │
       humbias_startup (drawn: senses G1, pulls VBP, │
                        holds VBC low while it pulls, S out)
 EN, RANGE, TCOMP ──► humbias_ctrl (sky130_fd_sc_hd) ── PD, PD_B, HI, HI_B, TC, TC_B
```

| Block | Contents |
|---|---|
| humbias_core | M1 (5 units in parallel), M2 (70 in parallel, K = 14), M3 (5 in series), M4 (9 in series, triode), lvt cascodes M1C and M2C on D3 |
| humbias_mirror | cascoded PMOS mirror with 12 units in the diode branch, 12 in branch 1 and 24 in branch 3, and the VBC bias |
| humbias_outbank | per output one unit on VBC and nine on VBC_B, each under its own cascode |
| humbias_startup | G1 sense against a G1-gated floor, injector on VBP with a hold current, fast pull while VBP is far from its final value, and a clamp that holds VBC at VSS while the injector pulls; drawn in Magic (layout/humbias_startup.tcl) |
| humbias_tcomp | the PTAT-compensated branch: a replica of G1 (7 mirror units into 3 core units), X (9 units of nfet_01v8 11.34/8 um on the replica's gate), a blend of 7 mirror units subtracted from X's current, the VBPT diode of 8 mirror units, and the transmission gates that put the output bank's gate line VBO on VBP or VBPT; drawn in Magic (layout/humbias_tcomp.tcl) |
| humbias_ctrl | PD = not EN, HI = EN and RANGE, TC = EN and TCOMP, with complements: synthesisable SystemVerilog (rtl/humbias_ctrl.sv) placed and routed by the kit's OpenROAD flow on sky130_fd_sc_hd cells, 14 cells with the pin buffers |

The reference current I_REF is 240 nA, carried by 12 mirror units, so one output unit carries 20 nA. At high range the nine group-B units of each output join its group-A unit.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | only supply |
| VSS | ground | 0 V | |
| EN | input, static | VSS or VDD | 1 runs the reference, 0 powers it down with every output off |
| RANGE | input, static | VSS or VDD | 0 gives 20 nA per output, 1 gives 200 nA |
| TCOMP | input, static | VSS or VDD | 0: outputs follow I_SQ, as the core does; 1: PTAT-compensated outputs |
| IOUT0..IOUT3 | current output, sourcing | 0.3 V to VDD - 0.4 V | each feeds one receiver NMOS diode |

The symbol is xschem/humbias.sym, and its schematic xschem/humbias.sch places the control, the array, the start-up and humbias_tcomp exactly as the SPICE top level spice/humbias.spice does. A testbench includes spice/humbias.spice and spice/humbias_ctrl.spice with the netlists of the array, the start-up and humbias_tcomp (`make netlist` writes them to build/xschem/).

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 1.62 | 1.98 | V |
| Temperature | 0 | 70 | C |
| Output voltage | 0.3 | VDD - 0.4 | V |
| Supply ramp time | 10 | 1000 | us |

Supply ramps start from 0 V. A supply that dips part way and returns is not covered by the start-up figures: after such a dip the outputs can still be more than 5% off their final value 200 us after the supply returns, as runs of the extracted macro that no bench of the project repeats have shown.

EN, RANGE and TCOMP are static and must sit at a rail. Every output is characterised into an NMOS diode (nfet_01v8, 1/2 um) with 100 fF of wiring, which stands for its receiver stage.

## Electrical characteristics

Unless a row says otherwise, the figures come from the last whole sign-off run, `signoff run signoff/humbias.toml` as `.ci/run` ran it on a clean clone of commit 04d942b with an empty HOME, on the extracted array, start-up and humbias_tcomp at the five corners below, with the control simulated from the gate netlist that the OpenROAD flow wrote on the kit's logic cells, each extracted from the kit's own layout. Every figure in this section is from transistors. Typical is tt. Min and max are over the five corners, or over the corners and conditions the row names.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt | tt | 1.8 V | 27 C |
| ss | ss, res and cap high | 1.62 V | 0 C |
| ff | ff, res and cap low | 1.98 V | 70 C |
| sf_hot | sf (fast NMOS, slow PMOS) | 1.98 V | 70 C |
| fs_cold | fs (slow NMOS, fast PMOS) | 1.98 V | 0 C |

| Parameter | Conditions | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Output current, low range | RANGE = 0, each output | 18.89 (ss) | 20.05 | 21.61 (ff) | nA | lo |
| Output current, high range | RANGE = 1, each output, on phase of the function bench | 188.8 (ss) | 200.4 | 216.0 (ff) | nA | function |
| Output current, powered down | EN = 0, either range | 0.044 (ss) | 0.047 | 0.056 (sf_hot) | nA | function |
| Output error through power-up, disable and re-enable | against 20 nA or 200 nA | 0.19 | 0.23 | 8.05 (ff) | % | function |
| Line sensitivity | 1.62 to 1.98 V, both ranges | 0.17 (ff, high range) | 0.19 to 0.26 | 0.31 (ss, low range) | %/V | line |
| Current change over the output range | 0.3 V to VDD - 0.4 V, high range, ss only | | | within the limit, not settled | % | swing |
| Drift over temperature | 0 to 70 C, low range, tt only | | 12.2 | | % | drift |
| Supply current, high range | tt only, all four outputs into their diodes | | 1.85 | | uA | supply |
| Supply current, low range | tt only, all four outputs into their diodes | | 1.13 | | uA | plot_startup (see below) |
| Settling error 200 us after the ramp | ramps of 10 us and 1 ms, both ranges | 0.0007 | 0.02 to 0.03 (10 us) | 0.83 (ss, low range, 10 us) | % | startup |
| Time to within 5% after the ramp | ramps of 10 us and 100 us, both ranges, VDD 1.62 and 1.98 V | 26 (sf_hot, 1.98 V, high range, 100 us) | 44 to 55 at 1.8 V, 10 us; 53 to 130 at 1.62 and 1.98 V | 144.5 (sf_hot, 1.62 V, low range, 10 us) | us | startup |
| Peak output over its final value | ramps of 10 us and 100 us, both ranges, VDD 1.62 and 1.98 V | 100 | 100 to 102 at 1.8 V, 10 us; up to 128 at 1.98 V | 140.0 (fs_cold, 1.98 V, high range, 10 us) | % | startup |
| Model against transistors | low range, 1.8 V, each output | 0.21 (tt) | 0.21 | 0.85 (ss) | % | model |
| Control logic: bench failures, unknown outputs after reset | Icarus, every input combination and the analog benches' sequences | | 0, 0 | | | logic |
| Control logic: worst slack, slow and fast Liberty corners | 10 ns virtual clock, 2 ns input and output delays, 5% derate | | 4.27, 4.46 | | ns | flow |
| Control logic: routing and antenna violations | sky130hd, routed | | 0 | | | flow |

The low-range supply current is not a row of the supply bench, whose RANGE pin is tied high. It was read from the plot-only start-up deck over the last 100 us of an 800 us run at tt (`signoff sim benches/plots.toml plot_startup --corner tt --samples 0 --at range_hi=0,1`, extracted array). The same run read 1.85 uA at high range, equal to the supply bench. The design notes (Supply current in power-down through the VBC stack) record 8.6 nA at tt from a block run of the array and the start-up, which does not bound the IP. While EN is low the start-up's node BP is left undriven, and after EN falls the IP was seen to draw far more than that in the start-up's inverter until leakage moved BP to a rail, in runs of the extracted macro that no bench of the project repeats.

The swing bench reads its 0.3 V end while the outputs still settle from power-up, which hides most of the change, so its figure is not given, in either mode. The sign-off run reads both modes' rows within their limit of 2%.

The time to 5% and the peak are the project's rows startup_time and startup_peak of the same sign-off run, which run the startup bench at both ends of the supply at every corner; the typical figures at 1.8 V are from the same bench's runs for the locked startup row (t5_us and peak_pct in their run logs). With the 1 ms ramp every output is within 5% before the ramp ends, at every corner. The peak is read from 10 ns after the ramp starts (design notes, Start-up peak read at the solver's first step). The model row is the model bench of the same run, whose five corners read 0.21% (tt), 0.85% (ss), 0.62% (ff), 0.56% (sf_hot) and 0.77% (fs_cold). The control rows are the Icarus benches and the OpenROAD flow of the same run; the flow times its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, not the five corners of the table above.

### With TCOMP = 1

The same run holds the project's own rows with TCOMP = 1 (rows named *_tcomp in signoff/humbias.toml), on the same extracted cells.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Output current, low range | RANGE = 0, each output | 19.45 (ss) | 19.56 | 19.65 (fs_cold) | nA | lo |
| Drift over temperature | 0 to 70 C, low range, tt only | | 0.23 | | % | drift |
| Output error through power-up, disable and re-enable | against 20 nA or 200 nA | 1.74 | 2.27 | 2.82 (sf_hot, high range) | % | function |
| Line sensitivity | 1.62 to 1.98 V, both ranges | 0.35 (ff, high range) | 0.40 to 0.45 | 0.50 (ss, low range) | %/V | line |
| Current change over the output range | 0.3 V to VDD - 0.4 V, high range, ss only | | | within the limit, not settled | % | swing |
| Supply current, high range | tt only, all four outputs into their diodes | | 2.27 | | uA | supply |
| Settling error 200 us after the ramp | ramps of 10 us and 1 ms, both ranges | 0.0001 | 0.0002 to 0.003 (10 us) | 0.32 (ss, low range, 10 us) | % | startup |
| Time to within 5% after the ramp | 10 us ramp, both ranges, VDD 1.62 and 1.98 V | 74 (sf_hot, 1.98 V, high range) | 46 to 58 at 1.8 V; 86 to 131 at 1.62 and 1.98 V | 145.0 (sf_hot, 1.62 V, low range) | us | startup |
| Peak output over its final value | 10 us ramp, both ranges, VDD 1.62 and 1.98 V | 100 | 101 to 103 at 1.8 V; up to 129 at 1.98 V | 133.3 (fs_cold, 1.98 V, high range) | % | startup |
| Model against transistors | low range, 1.8 V, each output | 0.37 (tt) | 0.37 | 0.66 (sf_hot) | % | model |

The figures at 1.8 V in the start-up rows are those of the runs for startup_tcomp, read from their run logs. Over the five corners, both ends of the supply and 0, 27 and 70 C, the low-range output moves by at most 0.76% from its value at tt, 27 C, 1.8 V, against 7.80% with TCOMP = 0 (doc/accuracy.md, `make tcomp-records`).

## Mismatch

Every sample draws Vth mismatch in every device with a fixed seed, on the extracted array, in the last whole sign-off run.

| Figure | Samples | Result | Limit | Run |
|---|---|---|---|---|
| sigma/mean of IOUT0, IOUT1, IOUT2, IOUT3 across samples, low range | 30 | 1.21%, 1.15%, 1.18%, 1.32% | 4% (stretch 2%) | `signoff run signoff/humbias.toml` (lo) |
| sigma/mean among the four outputs within a sample, high range | 30 | 0.10% to 0.49% (sample 7) | 1.5% in every sample | `signoff run signoff/humbias.toml` (hi) |
| Settling error 200 us after a 10 us ramp, ss, both ranges | 30 | 0.43% to 0.89% (low range, sample 1) | 5% in every sample | `signoff run signoff/humbias.toml` (startup) |
| sigma/mean of IOUT0, IOUT1, IOUT2, IOUT3 across samples, low range, TCOMP = 1 | 30 | 1.79%, 2.01%, 1.85%, 2.06% | 4% (stretch 2%, missed by IOUT1 and IOUT3) | `signoff run signoff/humbias.toml` (lo) |
| sigma/mean among the four outputs within a sample, high range, TCOMP = 1 | 30 | 0.10% to 0.49% (sample 7) | 1.5% in every sample | `make tcomp-records` (doc/accuracy.md) |
| sigma/mean of each output, low range, model | 2000 | 1.38% to 1.41% | | `make spread` (doc/spread.md) |
| mean spread among the four outputs, high range, model against transistors | 2000, 30 | 0.238% against 0.240% | | `make spread` (doc/spread.md) |
| sigma/mean of each output, low range, TCOMP = 1, model | 2000 | 2.10% to 2.14% | | `make spread` (doc/spread.md) |

The 95% interval of a sigma estimated from 30 samples runs from about 0.80 to 1.34 times the estimate, so the worst output with TCOMP = 0 (1.32%) stays below the 2% stretch limit at the top of its interval (1.77%). With TCOMP = 1 the outputs lie near the stretch limit, two of them a little over it, and well inside the 4% limit. The draws moved when humbias_tcomp was drawn (2.02% to 2.24% in the run before), which shows how loose a 30-sample figure is at this level. The replica of G1 and X are common to the four outputs, and the blend subtracts 7 units of I_REF / 12 from X's current, so the errors of the replica and of X reach the outputs 1.86 times larger (I_X / I_T at tt). The model puts that shared part at 1.59% at tt, against 1.1% for the core. The model's 2000 samples fall inside the 90% interval of the 30 transistor samples for all five figures with TCOMP = 0 and all four with TCOMP = 1 (doc/spread.md).

The sizing tool's terms at the landed sizes point to M1, M3 and group A with TCOMP = 0 (0.65%, 0.65% and 0.78% of one output) and to the replica's three NMOS units with TCOMP = 1 (1.28%). The point that `make startup-record` chose puts M1, M3, M4 and group A at four times their area, which takes one output to 0.81% with TCOMP = 0 and 1.79% with TCOMP = 1 by the tool's terms. It is not drawn yet, and the figures above are those of the landed sizes.

## Plots

`make plots` runs the benches behind these plots through `signoff sim` and redraws them (benches/plots.py). Each run has its own folder under build/plots/. The supply, temperature and mismatch plots were run before the bench harness took the KLU solver, which moved the settled output currents by less than 0.01% (design notes, CI over 30 minutes on a slower host, and the KLU solver), and before the second start-up, which does not change the settled currents (lo at tt reads 20.05 nA in both). The start-up plot was redrawn with the second start-up and KLU.

![Output current against supply](plot_supply.png)

Output current against supply at tt, low range, extracted array (`signoff sim signoff/humbias.toml lo --corner tt --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98`). Without mismatch the four outputs lie on one line.

![Output current against temperature](plot_temperature.png)

Output current against temperature at tt, low range, extracted array (`signoff sim signoff/humbias.toml lo --corner tt --samples 0 --at temp=0,10,20,27,40,50,60,70`).

![Start-up](plot_startup.png)

Start-up from a 10 us supply ramp at tt, both ranges, extracted array and start-up (`signoff sim benches/plots.toml plot_startup --corner tt --samples 0 --at range_hi=0,1`, redrawn with the second start-up by `python3 benches/plots.py --out doc startup`). The outputs rise to their final value without overshoot. In the first microsecond, while the supply ramp starts, they swing by about 20 nA either way, and the steps between 15 and 60 us are the fast pull and the hold of the injection. The deck benches/plot_startup.sp writes its waveforms into its own run folder.

![Mismatch histogram](plot_mismatch.png)

IOUT0 at low range over 30 fixed-seed samples at tt, extracted array (`signoff sim signoff/humbias.toml lo --corner tt --samples 30`). IOUT0 has a sigma/mean of 1.34%, as in the mismatch table.

## PTAT-compensated mode

With TCOMP = 0 every output follows the core's I_SQ and rises by 12.2% from 0 to 70 C, which keeps a receiver stage at its inversion level. With TCOMP = 1 the output bank mirrors the diode of humbias_tcomp instead, whose current has the core's slope cancelled. The core and its mirror run as they do in TCOMP = 0.

- A replica of G1, 7 mirror units into 3 core units under a cascode on D3, makes GR, a copy of M1's gate voltage, so that G1 keeps its own load.
- X, 9 units of nfet_01v8 at 11.34/8 um, sits on GR behind a cascode on D3. Its threshold lies about 10 mV below the core unit's, which takes most of the core's slope out of its current (X alone drifts by 5.5% over 0 to 70 C at tt).
- A blend of 7 mirror units on VBP subtracts a share of I_REF from X's current, which cancels the rest. The VBPT diode of 8 mirror units carries I_T = I_X - I_B, and every output unit mirrors I_T / 8.
- While the start-up's S is high, the output bank's gate line VBO stays on VBP and the blend is cut, so the injector pulls the output bank as in TCOMP = 0. At release VBO moves to VBPT. With TCOMP = 0 or EN = 0 the branch is switched off and VBPT is parked at VDD, and its gates leave VBP through a gate line of their own, so it draws nothing and does not slow the start-up.

X and its blend were chosen by a run of five candidates beside the running core at the five corners, 0, 27 and 70 C and both supply ends (doc/tcomp_candidates.md, `make tcomp-candidates`). The longer units have the lower threshold in this kit. L = 8 um gave the least total inaccuracy (0.71% by that run, against 0.97% at 12 um and 1.04% at 20 um) with the least gate area, a narrower W drifted by 17%, and the lvt device over-compensated with no blend in reach.

| Figure | TCOMP = 0 | TCOMP = 1 | Run |
|---|---|---|---|
| Low-range output at tt, 27 C, 1.8 V | 20.05 nA | 19.56 nA | sign-off run (lo) |
| Drift over 0 to 70 C, tt | 12.2% | 0.23% | sign-off run (drift) |
| Total inaccuracy: five corners, 0, 27 and 70 C, 1.62 and 1.98 V | 7.80% | 0.76% | doc/accuracy.md |
| Supply current, high range, tt | 1.85 uA | 2.27 uA | sign-off run (supply) |
| sigma/mean of one output, low range, 30 samples | 1.15% to 1.32% | 1.79% to 2.06% | sign-off run (lo) |
| Line sensitivity, worst | 0.31 %/V | 0.50 %/V | sign-off run (line) |
| Time to within 5%, worst, 10 us ramp | 144.5 us | 145.0 us | sign-off run (startup) |
| Peak over final value, worst | 140.0% | 133.3% | sign-off run (startup) |

The mode buys a tenth of the total inaccuracy and costs 0.42 uA of supply (the replica's 140 nA and X's 300 nA), about 0.7 points of sigma/mean, and 2.4% of output level at tt, which the integer blend leaves (the output error of the function bench is 2.3% at tt against 0.2%). Its start-up is as fast as that of TCOMP = 0. At the seven crossings of the supply and temperature ranges outside the five corners the mode meets every row but the project's own start-up time at ss, 70 C, 1.62 V, the same point where TCOMP = 0 misses it (doc/crossings_tcomp.md, `make tcomp-records`).

## Physical

Humbias is delivered as one hard macro of 176.13 by 356.19 um (62,736 um2, against a budget of 65,000 um2), drawn by layout/humbias.tcl in Magic from the three drawn cells and the control's GDS from the OpenROAD flow. `make layout` writes the GDS (build/layout/humbias.gds), its LEF abstract (build/layout/humbias.lef, CLASS BLOCK, origin at 0, 0) and the extracted netlist (build/extracted/humbias.spice).

![humbias](humbias.png)

The array sits at the bottom. The start-up, humbias_tcomp and the control stand in a strip along its 170 um top edge, and the twelve nets between them (G1, VBP, VBC, VBO, D3, PD, PD_B, HI, HI_B, S, TC and TC_B) run on one metal4 track each in a channel between the array and the strip. A ring of VDD on metal3 under VSS on metal4, 1.2 um wide, runs round the macro and is strapped into every guard ring and into the control's metal5 stripes. Every substrate tie is VSS, and the macro uses metal1 to metal5. The origins below are those of the cells' own coordinates in the macro.

| Cell | Origin (um) | Size (um) | Area (um2) | LVS |
|---|---|---|---|---|
| humbias_array | 2.53, 2.53 | about 170.7 by 230.6 | 39,359 | 364 devices, 15 ports |
| humbias_startup | 2.60, 242.99 | about 59.7 by 66.5 | 3,958 | 74 devices, 8 ports |
| humbias_tcomp | 64.36, 243.16 | 57.0 by 110.3 | 6,289 | 78 devices, 9 ports |
| humbias_ctrl | 123.43, 243.16 | 50 by 50 | | 14 cells |

The pins as the LEF gives them (x and y in um from the macro's origin):

| Pin | Direction | Use | Side | Metal | Shape |
|---|---|---|---|---|---|
| VDD | inout | power | ring, every side | met3 | the ring, 1.2 um wide (four ports) |
| VSS | inout | ground | ring, every side | met4 | the ring, 1.2 um wide (four ports) |
| EN | input | signal | top | met2 | x 155.25 to 155.55 |
| RANGE | input | signal | top | met2 | x 145.13 to 145.43 |
| TCOMP | input | signal | top | met2 | x 150.19 to 150.49 |
| IOUT0 | output | analog | bottom | met2 | x 42.28 to 42.58 |
| IOUT1 | output | analog | bottom | met2 | x 91.08 to 91.38 |
| IOUT2 | output | analog | bottom | met2 | x 45.48 to 45.78 |
| IOUT3 | output | analog | bottom | met2 | x 93.48 to 93.78 |

The VDD and VSS pins are the whole ring, one port on each of its four sides, so a power strap from the chip's grid can land on the ring from any side. Every other shape inside the ring is obstruction in the LEF. The signal pins cross under the ring on metal2.

Each drawn cell passes DRC in the kit's KLayout deck and in Magic's rules, and LVS against its schematic, in its own `signoff run`, and the macro passes both as a whole, with the control's gate netlist in its LVS (610 devices and 9 ports, `signoff run signoff/humbias_macro.toml` in the `.ci/run` on a clean clone of commit 04d942b).

![humbias_array](humbias_array.png)

![humbias_startup](humbias_startup.png)

![humbias_tcomp](humbias_tcomp.png)

### The extracted macro

`signoff run signoff/humbias_macro.toml` runs the function bench (power-up, disable at 400 us and re-enable at 500 us) on the extracted macro, control and all, at tt, ss and ff, both ranges and both modes. The figure is the worst output error against 20 nA or 200 nA over the three settled windows (`signoff run signoff/humbias_macro.toml` in the `.ci/run` on a clean clone of commit 04d942b, which ended SIGNOFF PASS).

| Corner | TCOMP = 0, low range | TCOMP = 0, high range | TCOMP = 1, low range | TCOMP = 1, high range |
|---|---|---|---|---|
| tt | 0.23% | 0.19% | 2.23% | 2.27% |
| ss | 5.55% | 5.57% | 2.78% | 2.80% |
| ff | 8.05% | 7.99% | 1.95% | 2.01% |

The limit is that of the function row, 40% at every corner. These figures agree within 0.001 points with the function rows of the IP's sign-off run, which simulates the extracted cells under the hand-written top level, so the wiring that the macro adds (the channel, the ring and its straps, and the control's routing, in 9,005 fF of extracted wiring for the whole macro) moves no figure by more than that.

## Model

A Verilog-A model of the whole IP (model/humbias.va) has the ports of the top level and is compiled by OpenVAF (`make build/model/humbias.osdi`, into build/). It follows these equations.

```
I_REF  = r_core I_SQ S2 if2(K, M, D)          if2 from G(if2) = 0 for the drawn K, M and D
I_OUTk = I_REF / 12 x N_k(RANGE) x (1 + LS (VDD - 1.8)) x (1 + g_out (V_OUTk - V_nom)) x (1 + e_core + e_k) x EN
e_core = sqrt((S_dVth12 s12)^2 + (S_dVth34 s34)^2 + s_k1^2 + s_k2^2) x z_core    one draw a sample, shared
e_k    = s_unit x z_k / sqrt(N_k)                                                one draw an output
```

With TCOMP = 1 the outputs mirror the VBPT diode of the compensated branch instead.

```
i_R    = N_RP (I_REF / 12) / N_RN                     replica unit current, N_RP mirror units into N_RN core units
i_x    = i_R (S_X / S_u) exp(dVT / (n phi_t))         one X unit, gate on the replica
I_T    = N_X i_x - n_B I_REF / 12                     VBPT diode current, blend subtracted
I_OUTk = I_T / N_T x N_k(RANGE) x (1 + LS (VDD - 1.8)) x (1 + g_out (V_OUTk - V_nom)) x (1 + e_core + e_tc + e_k) x EN
e_tc   = sqrt((w_X s_RP)^2 + (w_X sqrt(s_VT,RN^2 + s_VT,X^2) / (n phi_t))^2 + (w_B s_B)^2) x z_tc    one draw a sample, shared
w_X    = N_X i_x / I_T,  w_B = n_B (I_REF / 12) / I_T
e_k    = s_unit,T x z_k / sqrt(N_k)                                                              output unit against the N_T diode units
```

N_k is 1 at low range and 10 at high range. EN, RANGE and TCOMP act through smooth steps, and the outputs follow the supply with a first-order lag of time constant tau0. The counts N_RP, N_RN, N_X, n_B and N_T and the ratio S_X / S_u are read from the schematic of humbias_tcomp (7, 3, 9, 7 and 8, and 0.551 for X of 11.34/8 against the core unit of 11.34/4.41). Because the blend subtracts, the errors of the replica and of X grow by w_X (1.86 at tt) and the blend's by w_B (0.86). The sigmas of the branch are those of the kit's threshold mismatch over each group's gate area, with the mirror unit's gm/ID for the PMOS groups. With TCOMP = 1 the supply also carries the replica's and X's currents. The sensitivities and sigmas are those of the sizing tool (design/humbias_units.toml). I_SQ is n beta phit^2 / 2 of one NMOS unit, with beta from its peak transconductance in triode at VDS = phit/2, and r_core is the sizing tool's ratio of the core's I_SQ to that one at tt (1.638).

The model bench (`make model` at tt, and every corner in the sign-off run) takes I_SQ and n at the corner from a run of one NMOS unit, never from the array, and fits LS and g_out from one output unit and its cascode. It then runs the model and the whole extracted circuit in the low-range bench's conditions. `make model` printed at tt:

| Parameter | Value |
|---|---|
| I_SQ of one unit, triode | 136 nA |
| n | 1.441 |
| r_core | 1.638 |
| if2 | 0.005988 |
| I_REF of the model | 240.03 nA |
| LS | 0.0052 %/V |
| g_out | -0.0077 %/V |
| Each output, model and transistors | 20.003 and 20.046 nA (0.21%) |

With TCOMP = 1 the bench also takes dVT and n from a run of one X unit beside one core unit, both at M1's drain voltage from the sizing tool's core run (0.252 V), with the gate swept through weak inversion. n is the core unit's slope at the replica's unit current, and dVT is the value that gives X's current per square over the core unit's at that current. The same bench at tt with TCOMP = 1, in the sign-off run (row model_agreement_tcomp), printed:

| Parameter | Value |
|---|---|
| dVT | 9.98 mV |
| n | 1.574 |
| i_x of one X unit | 32.87 nA |
| I_T | 155.86 nA |
| One sigma of e_tc | 1.59% |
| Each output, model and transistors | 19.483 and 19.555 nA (0.37%) |

Over the five corners of the sign-off run the model is within 0.85% of the transistors (limit 5%), as the electrical characteristics give. With TCOMP = 1, in the same run, it is within 0.66% (sf_hot), and dVT runs from 9.55 mV (sf_hot) to 10.29 mV (fs_cold) over the five corners. Its mismatch agrees with the transistors' on the five figures of doc/spread.md with TCOMP = 0 and the four with TCOMP = 1 (`make spread`, 2000 model samples against 30 transistor samples at tt, 16 minutes on 3 cores beside other runs). The defaults in model/humbias.va are the tt figures above for I_SQ, r_core, if2, LS, g_out, dVT and n, and the draws are 0, so an instance with no parameters is the nominal part at tt.

To use the model in ngspice, load the compiled file with `pre_osdi` in a .control block of the netlist (a relative path is taken from the netlist's folder) or with `osdi` in .spiceinit. Then give it a model card (`.model humbias_va humbias`) and place it with an N instance whose nodes follow the port order above. For another corner set i_sq from a run of one NMOS unit there, and for TCOMP = 1 also dvt and n_x from the run of one X unit beside it. For mismatch set the instance parameters z_core, z_tc and z0 to z3 to standard normal draws, one z_core and one z_tc a sample and one z_k an output.

The model's line term is fitted from one output unit with its bias held, so it leaves out the core's own supply dependence: 0.0052 %/V against 0.19 to 0.41 %/V of the transistors, under 0.15% over the whole supply range. Its start-up is a single lag, without the injector's peak.

## Not covered

- The start-up's floor and hold current follow the supply, so its release moves from 66 to 80% of the final current at 1.62 V to 108 to 136% at 1.98 V (doc/diagnostics.md, made before the mode was added). The peak and the time to 5% are met at both ends of the supply at the five locked corners, by 10 points and 5 us at the worst. At two crossings outside them they are not: 155.2% at ff, 0 C, 1.98 V and 164.2 us at ss, 70 C, 1.62 V (doc/crossings.md, made before the mode was added, signoff/pending). With TCOMP = 1 the time to 5% misses at the second of them (163.7 us at ss, 70 C, 1.62 V, low range, doc/crossings_tcomp.md), and the crossings of the mode were run with the 10 us ramp only.
- With TCOMP = 1 two of the four outputs miss the 2% stretch limit of sigma/mean (2.01% and 2.06%, signoff/pending).
- The output swing is measured at ss only, and the supply current and drift at tt only, as the specification asks. The low-range supply current comes from a plot deck, not from a sign-off row.
- The supply current in power-down is not bounded (see the paragraph under the table of Electrical characteristics).
- In the sign-off run of the IP the control is simulated from its gate netlist on the kit's extracted logic cells, without the flow's wiring. Only the macro's own row simulates the control as drawn, and that row is the function bench alone.
- The records of the mode (doc/accuracy.md, doc/crossings_tcomp.md) were made with humbias_tcomp simulated from its schematic, before it was drawn.
- The model leaves out the core's line sensitivity and the start-up peak (see Model).
- Noise was not simulated.
