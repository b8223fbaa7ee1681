# humbias

Humbias is an always-on bias IP for the wake-up receiver of a low-power SKY130 radio. A MOS-only constant-inversion-level current reference feeds four current outputs, and the RANGE pin selects 20 nA or 200 nA per output. The reference is a self-biased ACM core in which a triode NMOS (M4) takes the place of the resistor, so its current follows the sheet normalisation current I_SQ and not the threshold voltage. Its devices are integer counts of one NMOS and one PMOS unit, sized by the ACM sensitivity analysis of Sharma, *A Design Methodology for Low Power CMOS Current Source* (Chapter 4), because untrimmed output mismatch is the main figure.

```
                    humbias_array (drawn, one common-centroid array)
 VDD ──────┬──────────────────────────────────────────────────────────────────┐
           │ ┌─ humbias_mirror ────────┐ VBP, VBC  ┌─ humbias_outbank ──────┐ │
           │ │ cascoded PMOS, 12:12:24 ├──────────►│ 4 x (1 + 9) PMOS units ├─┼──► IOUT0..IOUT3
           │ │ VBC bias                │           │ range at cascode gates │ │    (each into a
           │ └──┬────────┬────────┬────┘           └───────────▲────────────┘ │     receiver diode)
           │ G1 (D1) VBP (D2)    D3                            │ HI, HI_B     │
           │ ┌──▼────────▼────────▼────┐                       │              │
           │ │ humbias_core M1..M4,    │ N1, N2, X (probes)    │              │
           │ │ cascodes M1C, M2C       │                       │              │
           │ └─────────────────────────┘                       │              │
           └───────────┬──────────┬──────────┬─────────────────┼──────────────┘
                    G1 │      VBP │      VBC │ ▲ PD, PD_B      │
           humbias_startup (drawn: senses G1, pulls VBP,       │
                            holds VBC low while it pulls)      │
 EN, RANGE ──► humbias_ctrl (sky130_fd_sc_hd) ── PD, PD_B, HI, HI_B
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input, static | 1 runs the reference, 0 powers it down with every output off |
| RANGE | input, static | 0 gives 20 nA per output, 1 gives 200 nA |
| IOUT0..IOUT3 | current outputs, sourcing | 0.3 V to VDD - 0.4 V, each into one receiver NMOS diode |

## Design

| Block | File | Contents |
|---|---|---|
| humbias_core | xschem/humbias_core.sch | M1 5 units in parallel, M2 70 in parallel (K = 14), M3 5 in series, M4 9 in series (D = 3.7), NMOS unit 11.34/4.41 um, cascodes M1C and M2C on D3 |
| humbias_mirror | xschem/humbias_mirror.sch | PMOS unit of two 2.63/20 um segments, 12 units in the diode branch, 12 in branch 1, 24 in branch 3 (k1 = 2), VBC bias fed from one uncascoded unit |
| humbias_outbank | xschem/humbias_outbank.sch | per output one unit on VBC and nine on VBC_B, each under its own cascode |
| humbias_array | xschem/humbias_array.sch, layout/humbias_array.tcl | core, mirror and output bank, drawn as one common-centroid unit array |
| humbias_startup | xschem/humbias_startup.sch, layout/humbias_startup.tcl | sense unit on G1 against a G1-gated floor, injector on VBP with a hold current that a VBP copy takes over, fast pull while VBP is far from its final value, and a clamp that holds VBC at VSS while the injector pulls |
| humbias_ctrl | rtl/humbias_ctrl.sv, flow/, spice/humbias_ctrl.spice | PD = not EN, HI = EN and RANGE, with complements, as synthesisable SystemVerilog; the kit's OpenROAD flow (sky130hd) places and routes it, and `make ctrl-netlist` writes its gate netlist for the transistor benches from the flow's final netlist (generated, committed with humbias/ctrl_netlist.py) |
| humbias | xschem/humbias.sch, xschem/humbias.sym, spice/humbias.spice | top level: array, start-up and control; the symbol places the IP as one block, and a test compares the schematic's netlist with spice/humbias.spice |
| model | model/humbias.va | Verilog-A model of the whole IP with the top level's ports, compiled by OpenVAF into build/model/humbias.osdi |

The unit counts and sizes come from the sizing tool (`make size TARGET=20n`), which writes design/humbias_units.toml with the area figure of merit of the thesis (Chapter 4). The control is placed and routed by the OpenROAD flow; the array and the start-up are drawn in Magic. Every bench includes benches/humbias_harness.spice (supply, pins, top level, receiver loads and probes) and holds only its stimulus and measurements.

## Layout

![humbias_array](doc/humbias_array.png)

`make gds` runs layout/humbias_array.tcl in Magic, which places the kit's own devices unit by unit and wires them with straight metal2 lanes and metal3 buses, and writes build/layout/humbias_array.gds. `make layout` then matches it with the schematic and extracts it (build/extracted/humbias_array.spice). The PMOS array (above) holds the mirror branches and the output groups in point-symmetric pairs, and the NMOS array (below) holds M1 spread through M2 and the interleaved M3 and M4 chains. Each array has a ring of dummies and a guard ring. The cell is about 170 by 231 um, 39,359 um2 by the area figure of `signoff run signoff/humbias_array.toml`, against a budget of 40,000 um2. `make layout-png` renders the pictures from the GDS.

![humbias_startup](doc/humbias_startup.png)

layout/humbias_startup.tcl draws the start-up in the same style (`make gds`). Its long NMOS chains (hold, reference, fast pull and the VBC clamp) run in rows of two 20 um segments, the sense and the switches stand in a column beside them, and the floor chain with the two VBP copies sits in the n-well above. A substrate ring and a well ring guard the two halves. The cell is about 60 by 68 um, 4,072 um2 by the area figure of `signoff run signoff/humbias_startup.toml`, against a budget of 5,000 um2.

## Results

The figures below come from the last whole `signoff run signoff/humbias.toml` (as `.ci/run` ran it on a clean clone of commit d73778a with an empty HOME; a run on the work tree of the same circuit gave the same table), with the array and the start-up simulated from their extracted layouts and the control from the flow's gate netlist (signoff prints such a mixed run as "on the schematic", because the nine logic cells have no layout of their own). The verdict of that run is SIGNOFF PASS: every row of the specification, the function rows, the model, the control logic and its flow, and the project's own start-up rows are met, and its faults check caught all three planted faults of that configuration. signoff/pending lists what is still open outside the locked corners: at two crossings of `make crossings` the project's own start-up rows miss (155.2% at ff, 0 C, 1.98 V and 164.2 us at ss, 70 C, 1.62 V).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Low-range output current | 12 to 28 nA | 18.89 to 21.61 nA | ss, ff |
| Output sigma/mean, low range, 30 samples | at most 4% (stretch 2%) | 1.35% | tt, output 3 |
| Spread among the four outputs, high range, 30 samples | at most 1.5% | 0.56% | tt, sample 2 |
| Line sensitivity, 1.62 to 1.98 V | at most 2 %/V | 0.31 %/V | ss, low range |
| Output swing, 0.3 V to VDD - 0.4 V | at most 2% | 0.0011% | ss |
| Start-up, 200 us after the ramp | at most 5% | 0.81% | ss, low range, 10 us ramp |
| Start-up peak (project's row), both ends of the supply | at most 150% | 139.9% | fs_cold, 1.98 V, high range, 10 us ramp |
| Start-up time to 5% (project's row), both ends of the supply | at most 150 us | 143.6 us | sf_hot, 1.62 V, low range, 10 us ramp |
| Start-up under mismatch, 30 samples, both ranges (project's row) | at most 5% | 0.86% | ss, low range, sample 27 |
| Supply current, high range | at most 2.5 uA | 1.85 uA | tt |
| Function through power-up, disable and re-enable | at most 10% at tt, 40% at every corner | 0.23% at tt, 8.05% | tt, ff |
| Drift over 0 to 70 C, low range (stretch) | at most 15% | 12.2% | tt |
| Verilog-A model against the transistors, low range, 1.8 V | at most 5% | 0.85% | ss |
| Control logic: bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| Control logic: worst slack at the flow's slow and fast corners | at least 0 ns | 4.37 ns, 4.44 ns | OpenROAD flow, sky130hd |
| Control logic: routing and antenna violations | 0 | 0 | OpenROAD flow |

The array alone (`signoff run signoff/humbias_array.toml`) passes DRC in the kit's KLayout deck and in Magic's rules, LVS (364 devices and 13 ports), extraction and its own row, 18.89 to 21.61 nA per output at tt, ss and ff with the core started from its gate lines, and it signs off with SIGNOFF PASS, its layout fault caught. The start-up alone (`signoff run signoff/humbias_startup.toml`) passes DRC, LVS (74 devices and 7 ports) and extraction, and draws at most 25 nA with its core pins at their final values, against a budget of 50 nA; it signs off with SIGNOFF PASS. Operating diagnostics on the schematic, with the start-up's release and its own supply current at both ends of the supply, are in doc/diagnostics.md (`make diag`), and the runs at the seven other crossings of supply and temperature are in doc/crossings.md (`make crossings`). The start-up's attempts are in doc/attempts/. The model's mismatch against the 30-sample transistor runs is in doc/spread.md (`make spread`).

![Start-up](doc/plot_startup.png)

The start-up pulls VBP through the dead zone of the mirror with VBC held at VSS, holds the mirror near its final current while G1 charges, and lets go once the G1 sense beats its floor. Its floor and hold current still follow the supply, so it lets go at 66 to 80% of the final current at 1.62 V and at 108 to 136% at 1.98 V (doc/diagnostics.md); the design notes record what was tried to make the release track I_REF.

## Use

The project needs the `signoff` command on the path, the tested sign-off of this machine, with ngspice, xschem, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The full datasheet is [doc/datasheet.md](doc/datasheet.md).

Set up and check the project with two commands. Each installs the Python packages of requirements.txt first (numpy, scipy, pytest) and builds the netlists and the layout it needs.

```
make bench CORNER=tt    # every transistor bench at one corner, on the extracted array and start-up, in one signoff sim call
make test               # the control flow and the compiled model, then sizing, netlist and logic tests, signoff run of every configuration in signoff/, and the pending list
```

| Target | What it does |
|---|---|
| `make netlist` | writes the SPICE netlist of every schematic to build/xschem/ |
| `make gds` | draws every cell of LAYOUT_CELLS in Magic (build/layout/CELL.gds) |
| `make layout` | draws every cell of LAYOUT_CELLS, then matches each with its schematic and extracts it with `signoff extract` (build/extracted/CELL.spice), and stops on a mismatch |
| `make bench CORNER=c JOBS=n` | every transistor bench at corner c in one `signoff sim` call, on n cores (all by default) |
| `make logic` | runs the Icarus benches of the control logic |
| `make flow` | runs the kit's OpenROAD flow on the control logic and prints its slacks and violations |
| `make ctrl-netlist` | rewrites spice/humbias_ctrl.spice from the flow's final netlist |
| `make model` | compiles the Verilog-A model and runs its bench at tt, which prints the model's parameters and its agreement with the transistors |
| `make spread` | runs the model over 2000 fixed-seed mismatch samples and compares it with the 30-sample transistor runs, with TCOMP = 0 and with TCOMP = 1 (doc/spread.md) |
| `make plots` | installs matplotlib (requirements-plots.txt), reruns the plot benches and redraws doc/plot_*.png (about 40 minutes) |
| `make mc` | the 30-sample mismatch benches alone |
| `make size TARGET=20n` | resizes the core and rewrites design/humbias_units.toml |
| `make kit` | repeats the PDK characterisation |
| `make diag`, `make crossings` | rewrite doc/diagnostics.md and doc/crossings.md |
| `make tcomp-candidates` | measures the candidates for the PTAT-compensated mode's device X beside the running core and rewrites doc/tcomp_candidates.md (about 20 minutes on 3 cores) |
| `make tcomp-records` | runs the TCOMP = 1 benches at the seven crossings, the low-range grid of both modes over the locked corners, temperature and supply ends, and hi_spread over 30 samples with TCOMP = 1, and rewrites doc/crossings_tcomp.md, doc/accuracy.md and doc/plot_drift.png (about 45 minutes on 4 cores) |
| `make layout-png` | redraws doc/humbias_array.png and doc/humbias_startup.png |

## Views

| View | File | Made by |
|---|---|---|
| Symbol | xschem/humbias.sym | drawn in xschem |
| Top schematic | xschem/humbias.sch | drawn in xschem; `make netlist` writes build/xschem/humbias.spice, which a test compares with spice/humbias.spice |
| Block schematics | xschem/humbias_core.sch, humbias_mirror.sch, humbias_outbank.sch, humbias_array.sch, humbias_startup.sch | drawn in xschem |
| SPICE top level | spice/humbias.spice | written by hand, checked against the schematic |
| Control gate netlist | spice/humbias_ctrl.spice | generated by humbias/ctrl_netlist.py from the OpenROAD flow |
| Layout | build/layout/humbias_array.gds, build/layout/humbias_startup.gds (not committed) | layout/humbias_array.tcl and layout/humbias_startup.tcl in Magic (`make gds`) |
| Extracted netlists | build/extracted/humbias_array.spice, build/extracted/humbias_startup.spice (not committed) | `make layout`, through `signoff extract` |
| Behavioural model | model/humbias.va, build/model/humbias.osdi (not committed) | written by hand, compiled by OpenVAF |
| Control RTL | rtl/humbias_ctrl.sv | written by hand |
