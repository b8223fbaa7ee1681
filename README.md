# humbias

Humbias is an always-on bias IP for the wake-up receiver of a low-power SKY130 radio. A MOS-only constant-inversion-level current reference feeds four current outputs, and the RANGE pin selects 20 nA or 200 nA per output. The reference is a self-biased ACM core in which a triode NMOS (M4) takes the place of the resistor, so its current follows the sheet normalisation current I_SQ and not the threshold voltage. Its devices are integer counts of one NMOS and one PMOS unit, sized by the ACM sensitivity analysis of Sharma, *A Design Methodology for Low Power CMOS Current Source* (Chapter 4), because untrimmed output mismatch is the main figure. A static pin TCOMP switches the output bank over to a PTAT-compensated branch of the same core, humbias_tcomp, whose outputs hold within 0.76% over the corners, 0 to 70 C and the supply range, where the core's own outputs move by 7.8%.

```
                                          EN, RANGE, TCOMP (top edge, metal2)
 ┌──────────────────────────────────────────┼────┼─────┼────────┐
 │ 176.1 x 356.2 um, ring of VDD (metal3) under VSS (metal4)    │
 │                                          │    │     │        │
 │                ┌──────────────────┐    ┌─▼────▼─────▼─┐      │
 │                │ humbias_tcomp    │    │ humbias_ctrl │      │
 │                │ 57 x 110 um      │    │ 50 x 50 um,  │      │
 │  ┌───────────┐ │ G1 replica, X,   │    │ OpenROAD     │      │
 │  │ humbias_  │ │ blend, VBPT      │    │ (sky130hd)   │      │
 │  │ startup   │ │ diode, VBO on    │    └──────┬───────┘      │
 │  │ 60 x 66 um│ │ VBP or VBPT      │           │              │
 │  └─────┬─────┘ └────────┬─────────┘           │              │
 │ ═══════╪═ channel, one metal4 track a net ═══╪══════════════ │
 │   G1, VBP, VBC, VBO, D3, PD, PD_B, HI, HI_B, S, TC, TC_B     │
 │  ┌──────────────────────────────────────────────────────────┐│
 │  │ humbias_array, 170.7 x 230.6 um, common-centroid array   ││
 │  │ PMOS: humbias_mirror 12:12:24 with the VBC bias, and     ││
 │  │       humbias_outbank 4 x (1 + 9) units on VBO, each     ││
 │  │       under its cascode, range at the cascode gates      ││
 │  │ NMOS: humbias_core M1..M4, cascodes M1C and M2C on D3    ││
 │  └─────────────┬───────────────┬────────────────────────────┘│
 └────────────────┼───────────────┼─────────────────────────────┘
            IOUT0, IOUT2    IOUT1, IOUT3 (bottom edge, metal2)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input, static | 1 runs the reference, 0 powers it down with every output off |
| RANGE | input, static | 0 gives 20 nA per output, 1 gives 200 nA |
| TCOMP | input, static | 0: outputs follow I_SQ, as the core does; 1: PTAT-compensated outputs |
| IOUT0..IOUT3 | current outputs, sourcing | 0.3 V to VDD - 0.4 V, each into one receiver NMOS diode |

## Design

| Block | File | Contents |
|---|---|---|
| humbias_core | xschem/humbias_core.sch | M1 5 units in parallel, M2 70 in parallel (K = 14), M3 5 in series, M4 9 in series (D = 3.7), NMOS unit 11.34/4.41 um, cascodes M1C and M2C on D3 |
| humbias_mirror | xschem/humbias_mirror.sch | PMOS unit of two 2.63/20 um segments, 12 units in the diode branch, 12 in branch 1, 24 in branch 3 (k1 = 2), VBC bias fed from one uncascoded unit |
| humbias_outbank | xschem/humbias_outbank.sch | per output one unit on VBC and nine on VBC_B, each under its own cascode |
| humbias_array | xschem/humbias_array.sch, layout/humbias_array.tcl | core, mirror and output bank, drawn as one common-centroid unit array; the output bank's gate line VBO and the cascode line D3 are ports |
| humbias_startup | xschem/humbias_startup.sch, layout/humbias_startup.tcl | sense unit on G1 against a G1-gated floor, injector on VBP with a hold current that a VBP copy takes over, fast pull while VBP is far from its final value, and a clamp that holds VBC at VSS while the injector pulls; its node S is a port |
| humbias_tcomp | xschem/humbias_tcomp.sch, layout/humbias_tcomp.tcl | the PTAT-compensated branch: a G1 replica (7 mirror units into 3 core units), X (9 units of nfet_01v8 11.34/8 um), a blend of 7 mirror units subtracted from X's current, the VBPT diode of 8 mirror units, and the transmission gates that put VBO on VBP (TCOMP = 0, or while S is high) or on VBPT |
| humbias_ctrl | rtl/humbias_ctrl.sv, flow/, spice/humbias_ctrl.spice | PD = not EN, HI = EN and RANGE, TC = EN and TCOMP, with complements, as synthesisable SystemVerilog; the kit's OpenROAD flow (sky130hd) places and routes it, and `make ctrl-netlist` writes its gate netlist for the transistor benches from the flow's final netlist (generated, committed with humbias/ctrl_netlist.py) |
| humbias | xschem/humbias.sch, xschem/humbias.sym, spice/humbias.spice | top level: array, start-up, humbias_tcomp and control; the symbol places the IP as one block, and a test compares the schematic's netlist with spice/humbias.spice |
| model | model/humbias.va | Verilog-A model of the whole IP with the top level's ports, compiled by OpenVAF into build/model/humbias.osdi |

The unit counts and sizes come from the sizing tool (`make size TARGET=20n`), which writes design/humbias_units.toml with the area figure of merit of the thesis (Chapter 4). The tool also takes area multipliers for M1, M3, M4, group A and the replica feed, each unit becoming a square of units so that no ratio or inversion level moves, and reports each device's mismatch term in both modes and the gate area added to the nodes that the start-up moves. design/humbias_units.toml holds the point that `make startup-record` chose (doc/startup_record.md): M1, M3, M4 and group A at four times their area, 0.81% sigma/mean of one output with TCOMP = 0 and 1.79% with TCOMP = 1 by the tool's terms, against 1.38% and 2.12% as built, with a D3 pre-charge, a second fast pull and a hold step gated by D3 in the start-up. That point is not drawn yet, so the schematics, the layouts and every figure below are at the landed sizes (signoff/pending). The control is placed and routed by the OpenROAD flow; the array, the start-up and humbias_tcomp are drawn in Magic. X and its blend come from a run of five candidates beside the running core (`make tcomp-candidates`, doc/tcomp_candidates.md). Every bench includes benches/humbias_harness.spice (the top level, with the supply, pins, receiver loads and probes of benches/humbias_pins.spice) and holds only its stimulus and measurements. The macro's function bench includes the pins alone, because signoff supplies the extracted macro in place of the top level, and takes its stimulus and measurements from the same file as the function bench (benches/function_run.spice).

## Layout

![humbias_array](doc/humbias_array.png)

`make gds` runs layout/humbias_array.tcl in Magic, which places the kit's own devices unit by unit and wires them with straight metal2 lanes and metal3 buses, and writes build/layout/humbias_array.gds. `make layout` then matches it with the schematic and extracts it (build/extracted/humbias_array.spice). The PMOS array (above) holds the mirror branches and the output groups in point-symmetric pairs, and the NMOS array (below) holds M1 spread through M2 and the interleaved M3 and M4 chains. Each array has a ring of dummies and a guard ring. The output groups take their gate line VBO on their lower gate strips, and VBO leaves on a metal3 bus of its own to the array's top edge. The cell is about 170 by 231 um, 39,359 um2 by the area figure of `signoff run signoff/humbias_array.toml`, against a budget of 40,000 um2. `make layout-png` renders the pictures from the GDS.

![humbias_startup](doc/humbias_startup.png)

layout/humbias_startup.tcl draws the start-up in the same style (`make gds`). Its long NMOS chains (hold, reference, fast pull and the VBC clamp) run in rows of two 20 um segments, the sense and the switches stand in a column beside them, and the floor chain with the two VBP copies sits in the n-well above. A substrate ring and a well ring guard the two halves. The cell is about 60 by 68 um, 3,965 um2 by the area figure of `signoff run signoff/humbias_startup.toml`, against a budget of 5,000 um2.

![humbias_tcomp](doc/humbias_tcomp.png)

layout/humbias_tcomp.tcl draws the compensated branch for its slot beside the start-up and the control, at most 57 um wide. X's nine units stand in two NMOS rows at the bottom, with the replica's core units, XC and the replica's cascode at their ends, and the PMOS mirror units fill 22 rows above, one unit a row in the array's orientation, the VBPT diode's eight together. Every row ends in short dummies. The cascodes and switches stand in a column at the right, NMOS in a substrate pocket and PMOS in the well above it. VBP, VBC, D3, VBO, S, TC and TC_B leave on metal3 buses at the cell's bottom edge, and the rings' metal1 runs along both side edges. The cell is 57 by 110 um, 6,289 um2 by the area figure of `signoff run signoff/humbias_tcomp.toml`, against a budget of 8,000 um2.

![humbias](doc/humbias.png)

layout/humbias.tcl assembles the macro from the GDS of the drawn cells and the flow's control (`make layout`). The array sits at the bottom, and the start-up, humbias_tcomp and the control stand side by side along its 170 um top edge, where the array's inner pins end. A channel between the two holds one metal4 track for each inner net, which metal3 stubs reach from the pins at the cells' edges. VDD on metal3 and VSS on metal4 run as one stacked ring round the macro, strapped into every guard ring and into the control's metal5 stripes. The macro is 176.1 by 356.2 um, 62,736 um2 by the area figure of signoff's LVS check on the macro, against a budget of 65,000 um2. EN, RANGE and TCOMP leave at its top edge and IOUT0 to IOUT3 at its bottom edge, on metal2 under the ring, and the script writes the GDS and its LEF abstract (build/layout/humbias.gds and humbias.lef). The LEF gives the whole ring as the VDD and VSS pins, one port on each side, so a chip's router reaches the supply from any side.

## Results

The figures below come from the whole `signoff run signoff/humbias.toml` as `.ci/run` ran it on a clean clone of commit 04d942b with an empty HOME, and the `.ci/run` on a clean clone of commit 81663ea, which added the sizing tool's multipliers and the start-up record and changed no circuit, gave every figure of the table below again, with the array, the start-up and humbias_tcomp simulated from their extracted layouts and the control from the flow's gate netlist on the kit's logic cells, each extracted from the kit's own layout. The verdict of that run is SIGNOFF PASS: every row of the specification, the function rows, the model, the control logic and its flow, and the project's own rows of the start-up and of TCOMP = 1 are met, and its faults check caught all four planted faults of that configuration. The same `.ci/run` ended SIGNOFF PASS for the array, the start-up, humbias_tcomp and the macro as well. signoff/pending lists what is still open: the stretch limit of sigma/mean with TCOMP = 1 on two outputs, and the crossing outside the locked corners where the project's start-up time misses in each mode.

| Row | Limit | TCOMP = 0 | TCOMP = 1 |
|---|---|---|---|
| Low-range output current | 12 to 28 nA | 18.89 (ss) to 21.61 nA (ff) | 19.45 (ss) to 19.65 nA (fs_cold) |
| Output sigma/mean, low range, 30 samples at tt | at most 4% (stretch 2%) | 1.32%, output 3 | 2.06%, output 3 (stretch missed on outputs 1 and 3) |
| Spread among the four outputs, high range, 30 samples at tt | at most 1.5% | 0.49%, sample 7 | 0.49%, sample 7 (`make tcomp-records`) |
| Line sensitivity, 1.62 to 1.98 V | at most 2 %/V | 0.31 %/V, ss, low range | 0.50 %/V, ss, low range |
| Output swing, 0.3 V to VDD - 0.4 V, ss | at most 2% | within the limit, not settled | within the limit, not settled |
| Start-up, 200 us after ramps of 10 us and 1 ms | at most 5% | 0.83%, ss, low range, 10 us | 0.32%, ss, low range, 10 us |
| Start-up peak (project's row), both ends of the supply | at most 150% | 140.0%, fs_cold, 1.98 V, high range | 133.3%, fs_cold, 1.98 V, high range |
| Start-up time to 5% (project's row), both ends of the supply | at most 150 us | 144.5 us, sf_hot, 1.62 V, low range | 145.0 us, sf_hot, 1.62 V, low range |
| Start-up under mismatch, 30 samples at ss, both ranges (project's row) | at most 5% | 0.89%, low range, sample 1 | |
| Supply current, high range, tt | at most 2.5 uA | 1.85 uA | 2.27 uA |
| Function through power-up, disable and re-enable | at most 10% at tt, 40% at every corner | 0.23% at tt, 8.05% at ff | 2.26% at tt, 2.82% at sf_hot |
| Drift over 0 to 70 C, low range, tt | at most 15% (stretch); 3% with TCOMP = 1 | 12.2% | 0.23% |
| Verilog-A model against the transistors, low range, 1.8 V | at most 5% | 0.85%, ss | 0.66%, sf_hot |
| Control logic: bench failures, unknown outputs after reset | 0, 0 | 0, 0 (Icarus) | |
| Control logic: worst slack at the flow's slow and fast corners | at least 0 ns | 4.27 ns, 4.46 ns (OpenROAD flow, sky130hd) | |
| Control logic: routing and antenna violations | 0 | 0 | |

The swing figure is not given because the swing bench reads its 0.3 V end before the outputs settle (datasheet, Electrical characteristics). The project's start-up rows run ramps of 10 us and 100 us with TCOMP = 0 and the 10 us ramp with TCOMP = 1, and the worst case of each is the 10 us ramp. Over the five corners, 0, 27 and 70 C and both ends of the supply the low-range output moves by at most 7.80% from its value at tt, 27 C, 1.8 V with TCOMP = 0 and by 0.76% with TCOMP = 1 (doc/accuracy.md, `make tcomp-records`).

![Drift](doc/plot_drift.png)

The array alone (`signoff run signoff/humbias_array.toml`) passes DRC in the kit's KLayout deck and in Magic's rules, LVS (364 devices and 15 ports), extraction and its own row, 18.89 to 21.61 nA per output at tt, ss and ff with the core started from its gate lines, and it signs off with SIGNOFF PASS, its layout fault caught. The start-up alone (`signoff run signoff/humbias_startup.toml`) passes DRC, LVS (74 devices and 8 ports) and extraction, and draws at most 25 nA with its core pins at their final values, against a budget of 50 nA; it signs off with SIGNOFF PASS. humbias_tcomp alone (`signoff run signoff/humbias_tcomp.toml`) passes DRC, LVS (78 devices and 9 ports) and extraction, and its branch draws 419 to 458 nA at tt, ss and ff with VBP, VBC and D3 at their final values and TCOMP = 1, against a budget of 650 nA; it signs off with SIGNOFF PASS. The macro (`signoff run signoff/humbias_macro.toml`, in the same `.ci/run`) passes DRC, LVS against the top level with the control's gate netlist (610 devices and 9 ports), extraction (9,005 fF of wiring), the LEF check and its area goal of 65,000 um2 with 62,736 um2. Its function row on the extracted macro reads 0.23% (TCOMP = 0) and 2.27% (TCOMP = 1) at tt and at most 8.05% (ff, low range, TCOMP = 0) over tt, ss and ff, both ranges and both modes, against 40%. These agree within 0.001 points with the function rows of the IP's sign-off run on the leaf cells, at tt and at the worst case (ff), and it signs off with SIGNOFF PASS, its crossed-track fault caught by LVS. Operating diagnostics on the schematic, with the start-up's release and its own supply current at both ends of the supply, are in doc/diagnostics.md (`make diag`), and the runs at the seven other crossings of supply and temperature are in doc/crossings.md (`make crossings`); both were made before the mode was added. The crossings with TCOMP = 1 are in doc/crossings_tcomp.md (`make tcomp-records`, 10 us ramp only). The start-up's attempts are in doc/attempts/. The model's mismatch against the 30-sample transistor runs, in both modes, is in doc/spread.md (`make spread`).

![Start-up](doc/plot_startup.png)

The start-up pulls VBP through the dead zone of the mirror with VBC held at VSS, holds the mirror near its final current while G1 charges, and lets go once the G1 sense beats its floor. Its floor and hold current still follow the supply, so it lets go at 66 to 80% of the final current at 1.62 V and at 108 to 136% at 1.98 V (doc/diagnostics.md); the design notes record what was tried to make the release track I_REF.

## Use

The project needs the `signoff` command on the path, the tested sign-off of this machine, with ngspice, xschem, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The full datasheet is [doc/datasheet.md](doc/datasheet.md).

Set up and check the project with two commands. Each installs the Python packages of requirements.txt first (numpy, scipy, pytest), `make test` also matplotlib from requirements-plots.txt for its plot test, and each builds the netlists and the layout it needs.

```
make bench CORNER=tt    # every transistor bench at one corner, on the extracted array, start-up and humbias_tcomp, in one signoff sim call
make test               # the control flow and the compiled model, then sizing, netlist and logic tests, signoff run of every configuration in signoff/, and the pending list
```

| Target | What it does |
|---|---|
| `make netlist` | writes the SPICE netlist of every schematic to build/xschem/, and the macro's netlist for its LVS, the top level with the control's gate netlist (build/macro/humbias.spice) |
| `make gds` | draws every cell of LAYOUT_CELLS in Magic (build/layout/CELL.gds) |
| `make layout` | draws every cell of LAYOUT_CELLS, then matches each with its schematic and extracts it with `signoff extract` (build/extracted/CELL.spice), and stops on a mismatch; then assembles the macro (build/layout/humbias.gds and humbias.lef), after the flow, and matches and extracts it the same way (build/extracted/humbias.spice) |
| `make bench CORNER=c JOBS=n` | every transistor bench at corner c in one `signoff sim` call, on n cores (all by default) |
| `make logic` | runs the Icarus benches of the control logic |
| `make flow` | runs the kit's OpenROAD flow on the control logic and prints its slacks and violations |
| `make ctrl-netlist` | rewrites spice/humbias_ctrl.spice from the flow's final netlist |
| `make model` | compiles the Verilog-A model and runs its bench at tt, which prints the model's parameters and its agreement with the transistors |
| `make spread` | runs the model over 2000 fixed-seed mismatch samples and compares it with the 30-sample transistor runs, with TCOMP = 0 and with TCOMP = 1 (doc/spread.md) |
| `make plots` | installs matplotlib (requirements-plots.txt), reruns the plot benches and redraws doc/plot_*.png (about 40 minutes) |
| `make mc` | the 30-sample mismatch benches alone |
| `make size TARGET=20n` | resizes the core, applies the area multipliers of M1, M3, M4, group A and the replica feed, and rewrites design/humbias_units.toml with each mismatch term, one output's sigma in both modes and the gate area added to G1, D3, VBO, VBPR and GR |
| `make startup-record` | hangs the gate area of each candidate point of the multipliers on the landed netlist, runs the startup bench at sf_hot, fs_cold and the crossing at ss, 70 C with each start-up change tried, and rewrites doc/startup_record.md (about 40 minutes on 8 cores) |
| `make kit` | repeats the PDK characterisation |
| `make diag`, `make crossings` | rewrite doc/diagnostics.md and doc/crossings.md |
| `make tcomp-candidates` | measures the candidates for the PTAT-compensated mode's device X beside the running core and rewrites doc/tcomp_candidates.md (about 20 minutes on 3 cores) |
| `make tcomp-records` | runs the TCOMP = 1 benches at the seven crossings, the low-range grid of both modes over the locked corners, temperature and supply ends, and hi_spread over 30 samples with TCOMP = 1, and rewrites doc/crossings_tcomp.md, doc/accuracy.md and doc/plot_drift.png (about 45 minutes on 4 cores) |
| `make layout-png` | redraws the picture of every drawn cell and of the macro (doc/CELL.png, doc/humbias.png) |

## Views

| View | File | Made by |
|---|---|---|
| Symbol | xschem/humbias.sym | drawn in xschem |
| Top schematic | xschem/humbias.sch | drawn in xschem; `make netlist` writes build/xschem/humbias.spice, which a test compares with spice/humbias.spice |
| Block schematics | xschem/humbias_core.sch, humbias_mirror.sch, humbias_outbank.sch, humbias_array.sch, humbias_startup.sch, humbias_tcomp.sch | drawn in xschem |
| SPICE top level | spice/humbias.spice | written by hand, checked against the schematic |
| Control gate netlist | spice/humbias_ctrl.spice | generated by humbias/ctrl_netlist.py from the OpenROAD flow |
| Layout of the drawn cells | build/layout/humbias_array.gds, humbias_startup.gds, humbias_tcomp.gds (not committed) | layout/humbias_array.tcl, humbias_startup.tcl and humbias_tcomp.tcl in Magic (`make gds`) |
| Control layout | build/flow/work/results/sky130hd/humbias_ctrl/base/6_final.gds (not committed) | the OpenROAD flow, flow/config.mk and flow/io.tcl (`make flow`) |
| Macro GDS | build/layout/humbias.gds (not committed) | layout/humbias.tcl in Magic, placing the three drawn cells and the control's GDS (`make layout`) |
| Macro LEF | build/layout/humbias.lef (not committed) | Magic's LEF writer, in the same run of layout/humbias.tcl (`make layout`) |
| Extracted netlists | build/extracted/humbias_array.spice, humbias_startup.spice, humbias_tcomp.spice and humbias.spice, the whole macro (not committed) | `make layout`, through `signoff extract` on each cell's configuration and on signoff/humbias_macro.toml |
| Macro LVS netlist | build/macro/humbias.spice (not committed) | `make netlist`, from build/xschem/humbias.spice and spice/humbias_ctrl.spice |
| Behavioural model | model/humbias.va, build/model/humbias.osdi (not committed) | written by hand, compiled by OpenVAF |
| Control RTL | rtl/humbias_ctrl.sv | written by hand |
| Records of the mode | doc/tcomp_candidates.md, doc/accuracy.md, doc/crossings_tcomp.md, doc/plot_drift.png | generated by `make tcomp-candidates` (humbias/tcomp_candidates.py) and `make tcomp-records` (benches/records.py, humbias/accuracy.py, benches/plots.py) |
| Start-up record of the matching area | doc/startup_record.md | generated by `make startup-record` (humbias/startup_record.py, benches/startup_record.toml) |
