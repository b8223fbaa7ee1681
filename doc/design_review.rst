Design review
=============

The plan was reviewed twice before any circuit existed, once more, with the plan for the layout, after the first circuit had met every transistor row on the schematic, again, with the plan for the second start-up and the macro, after the drawn array had signed off, and once more, with the plan for the PTAT-compensated mode, after the drawn start-up had signed off (R23 to R27; R28 came from reading that sign-off report). A fifth review read the plan for matching in both modes after the macro had signed off (R29 to R33), and reading the landed macro's LEF and layout added R34 and R35. Each finding came with a failing case, worked by hand or, in the last review, taken from runs of the landed design, and the plan was changed for every one that held. The table keeps the finding, how bad it was, what we changed, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow start-up. At ss, 0 C, low range, tau0 = C(VBP)/gm was above 40 us once the 36 group-B mirror units in triode were counted, and a release at one third of the final current left 5.6 to 7.5 tau0 of trajectory, so outputs reached 5% 270 to 400 us after the ramp against 200 us.
     - blocks startup
     - I_REF raised to 12 units (240 nA), PMOS unit at an inversion level near 10, injector released at two thirds of the final current or later, tau0 budget of 25 us counting triode gates. The sizing tool reports tau0.
     - startup bench at every corner, 10 us and 1 ms ramps, both ranges, printing t5_us and release_pct
   * - R2
     - Lock-up after re-enable. With VBC parked at VDD in power-down, EN 1 to 0 to 1 left every cascode off and the VBC sink unfed, so all outputs stayed at zero. A power-up from 0 V hides it.
     - blocks function
     - VBC parks at VSS in power-down. The VBC sink is fed from an uncascoded unit on VBP. The start-up sense reads G1 through an NMOS copy of M1.
     - function bench (EN 1, 0, 1) at every corner and both ranges, printing err_reen_pct
   * - R3
     - Branch-2 headroom. At ss, 1.62 V, 0 C, VBP is near 0.5 V, too low to hold VDS2 at VGS1 with M2C saturated, so I_REF followed VDD through M2's Early voltage at 2 to 5 %/V.
     - blocks line_sensitivity at ss
     - M1C and M2C on one gate line from the core, holding VDS1 and VDS2 near 0.15 to 0.25 V.
     - lo and line benches print vds1_v, vds2_v and vds2_minus_vds1_mv; line runs at every corner
   * - R4
     - PMOS unit beyond the model bins. A 100 um2 unit in one device needs L of 40 to 60 um, and every 01v8 bin ends at L = 20.2 um, so one such device voids the run.
     - blocks CI
     - Every PMOS unit is two 20 um segments in series. No device written by the sizing tool or drawn in a schematic is longer than 20 um.
     - tests in test_size.py and test_netlist.py
   * - R5
     - Sweep points with no root. G tends to ln(D/K) at low current, so D >= K has no sign change (K = 8, D = 9), and a small M fails at the top. A tool that stops at every bracket failure aborts its own sweep, and one that skips silently hides garbled input.
     - blocks CI
     - The sweep checks the bracket first, then skips and counts the point. An explicit point that does not bracket, a bisection that does not converge and a sweep with no feasible point stop the tool with an error.
     - tests in test_acm.py and test_size.py
   * - R6
     - Group-B leakage. At 0.2 nA per off cascode, the leakage and its rise with VDD gave about 5 %/V at ff, 70 C, low range, on its own.
     - can block line_sensitivity
     - At most 10 pA per off group-B cascode at ff, 70 C. Each group-B cascode is a stack of two 4/2 segments.
     - line bench prints group_b0_pa to group_b3_pa at every corner
   * - R7
     - The drawn array was never held to DRC and LVS, because the only configuration is of kind models.
     - blocks CI once drawn
     - The array gets a configuration of kind analog of its own with DRC, LVS and extraction, and the models configuration simulates its extracted netlist.
     - drc, lvs and pex of signoff/humbias_array.toml; the planted layout fault, which must fail lvs
   * - S1
     - The output bank stays schematic. Only core and mirror were to be drawn and extracted, so hi_spread and output_swing, which come from the output units and their cascodes, could pass with no extracted output device.
     - binding rows judged on the wrong netlist
     - The array's first floorplan holds the 40 output mirror units and their cascodes beside core and mirror, and goes through DRC, LVS and extraction with them. Binding rows stay pending until they run on that extracted netlist.
     - lvs of signoff/humbias_array.toml; every binding row of signoff/humbias.toml runs on the extracted array
   * - R8
     - Start-up overshoot. The injector let go only once the outputs were at 4.6 to 15 times their final current, and 20 to 23 times cold at 1.98 V with the kit's fs. G1 carries 75 core gates and lags VBP while the injector pulls, and the release threshold was a fixed pull-up. The release printed at half the supply understated the overshoot.
     - degrades, risks startup at a corner
     - The release tracks I_REF with a small fixed floor. The bench takes the release where the injector's own current falls below 5% of the final diode current.
     - startup bench prints peak_pct and release_pct; the project's row startup_peak, at most 150% at every corner, both ramps and both ranges
   * - R9
     - Sense contest at the skews. Cold at 1.98 V with slow NMOS and fast PMOS, the pull-up gains on the sense unit, and a pull-up that wins keeps the injector on.
     - can block lo_current and function
     - Corners sf_hot and fs_cold added to the lock. The start-up redesign of R8 makes the release track I_REF.
     - every row at the five corners; the project's row startup_mismatch, 30 samples at ss; `make crossings` at the seven other crossings, doc/crossings.md
   * - R10
     - Device probes on an extracted netlist. lo.sp and line.sp read @m parameters, and extraction renumbers devices, so every run on the drawn array would end on an ngspice error.
     - blocks CI once drawn
     - Binding benches probe nets only. VDS - VDSAT of M1C and M2C and the group-B leakage move to the diagnostic bench, which runs on the schematic.
     - lo and line on the extracted array at every corner; `make diag`, doc/diagnostics.md
   * - R11
     - LVS reference. The array netlist held core and mirror with seven ports while the output bank, which is drawn with them, sat beside it at the top level.
     - blocks the layout
     - humbias_array is an xschem schematic of core, mirror and output bank with the ports VDD, VSS, G1, VBP, PD, PD_B, HI, HI_B and IOUT0 to IOUT3. The top level places array, start-up and control. The estimated wire loads left the three drawn cells.
     - lvs of signoff/humbias_array.toml
   * - R12
     - Circular model fit. An I_SQ fitted on the array folds if2, K, M and D into one scale factor, so no fault inside the array can fail model_agreement.
     - model_agreement can never fail
     - I_SQ and n come from one NMOS unit at each corner, with the sizing tool's committed core ratio, and only LS and g_out are fitted.
     - model bench at every corner (model_agreement); the planted fault startup_sense_tenth_width moves every output by about 10% while the prediction stays
   * - R13
     - Model mismatch structure. One draw per output for every term makes the core's mismatch private to each output, so the model's spread among outputs is about 1.4% against 0.1 to 0.44% on transistors.
     - the model misstates the main figure
     - The core terms are drawn once a sample and shared; the unit term is drawn per output over the square root of its unit count.
     - make spread (doc/spread.md), per-output sigma/mean and the mean spread at high range against the 30-sample runs with their 90% intervals
   * - R14
     - Sizing tool gaps. The ratios test computed K and M inside the test, the tool computed them inline twice, and the area figure of merit was missing.
     - a required test tested nothing
     - acm.core_products gives K and M for the tool and the test. The tool writes the area figure of merit with the unit counts.
     - test_thesis_example_products; the thesis example's figure of merit within 5% (1.487 against 1.55) in test_acm.py
   * - R15
     - Device probe in the start-up bench. startup.sp finds the release from the injector's own current (@m.xdut.xstartup.xminj...[id]). Once the start-up is drawn, its extraction renumbers the devices, so that line ends every startup run on an ngspice error (20 runs at the corners, 60 under mismatch) and the binding startup row fails. It is R10 again, in the start-up.
     - blocks startup and CI once drawn
     - The startup bench probes nets only and takes settle_err_pct, t5_us and peak_pct from the outputs. The release is read in the diagnostic bench, which runs on the schematic.
     - startup.sp with net probes only, on the extracted start-up at every corner; `make diag` prints the release (doc/diagnostics.md)
   * - R16
     - Faults on a schematic that is no longer simulated. startup_sense_on_vbp and startup_sense_tenth_width patch only the start-up's schematic and are built with `make netlist`. Once the start-up is drawn, the benches simulate its extraction, so function_tt stays near 0.23% and model_agreement under 0.85%, and the faults check fails.
     - blocks CI once drawn
     - Each circuit fault patches the start-up's layout script as it patches the schematic, and its build draws the layout.
     - the circuit faults, which edit layout/humbias_startup.tcl and build with the layout; the faults check of signoff/humbias.toml must catch both
   * - R17
     - Release window up to the peak limit. A release at up to 1.5 times the final current lets the outputs stand at 150% at the release itself, because the sensed core current trails the outputs while branch 1 charges G1. At fs_cold, low range, 10 us ramp, the landed start-up released at 147.1 to 147.9% and the outputs peaked at 148.8 to 149.7%.
     - degrades, puts startup_peak at risk
     - In part. The release still follows VDD (R22) and lies at 66 to 80% of the final current at 1.62 V and 108 to 136% at 1.98 V. The outputs no longer rise after it: VBC is held at VSS while the injector pulls, and the fast pull can no longer fire again while S falls (doc/attempts/startup_peak-4.md to -7.md). startup_peak is met at every corner and both ends of the supply, worst 139.9%.
     - startup_peak at every corner and crossing; release_pct in `make diag`
   * - R18
     - A start-up time budget with no design change behind it. At ss, low range, 10 us ramp, the landed start-up releases 82 us after the ramp at 54% of the final current, and the outputs take another 99 us to come within 5% (t5 of 181 us, a time constant near 45 us). Moving the release to two thirds alone still leaves t5 near 175 us. At ss, high range, t5 is 189 us, and 30 mismatch samples of another seed give 184 to 197 us with a settling error of up to 4.54% at 200 us.
     - degrades, leaves 0.46 points of the startup row under mismatch
     - The injection was measured at ss (design notes, Start-up, second version). VBC is held at VSS while the injector pulls, and the hold chain went from 16 to 10 segments, so the outputs sit nearer their final value before release. The project's own rows startup_time (t5 at most 150 us at every corner and both ends of the supply, both ranges, ramps of 10 us and 100 us) and startup_mismatch at both ranges.
     - startup_time; startup_mismatch at ss, 30 samples, both ranges
   * - R19
     - Macro area. The array is 170.5 by 230.4 um and the control 50 by 50 um. Placed along the long edge the two alone take 50,803 um2, and along the short edge 47,808 um2, which leaves 2 um on each side for a ring of two nets in 0.05 mm2. The array's inner pins are labels on metal3 buses inside the cell, not at its edge.
     - the area budget fails with a usual ring
     - Start-up and control are placed along the 170 um edge, the ring is stacked (VDD on metal3 over VSS on metal4), and the array brings its inner pins to that edge. The macro's budget is 0.055 mm2.
     - area of signoff/humbias_macro.toml, once the macro is drawn. The macro is not built yet.
   * - R20
     - Benches run one after another. `make bench CORNER=tt` called `signoff sim` once for each bench, so a fresh clone took 363 s with most cores idle, against 116 s for the same rows in one call.
     - degrades a newcomer's first run
     - `make bench` hands every bench of BENCHES to one `signoff sim` call.
     - the time of `make bench CORNER=tt` on a fresh clone in the design notes
   * - R21
     - `make layout` only drew the GDS. The specification's `make layout` draws the layout, matches it with netgen and extracts it, while the Makefile stopped at the GDS and left the match and the extraction to `signoff run`.
     - a required make target is incomplete
     - `make layout` draws every cell of LAYOUT_CELLS and runs `signoff extract` on each, which matches it with netgen, writes build/extracted/CELL.spice and stops on a mismatch. `make gds` only draws, and layout faults are built with it, because a build that fails counts as no catch.
     - `make layout` in CI; the layout fault of signoff/humbias_array.toml, built with `make gds` and caught by lvs
   * - R22
     - A release that follows the supply. At 1.62 V the start-up lets go at 50 to 65% of the final current, and the outputs come within 5% 160 to 199 us after a 10 us ramp. At 1.98 V it lets go at 110 to 126%, and the outputs peak at up to 208%. At one point inside the supply and temperature ranges the binding startup row reads 4.88% at 200 us with no mismatch. The floor that sets the release is a PMOS from VDD, whose current grows with the supply while I_REF does not.
     - can block the startup row inside the supply range
     - Not fixed: the floor and the hold current still conduct at full gate drive. A detector on the core's X node that tracks I_REF was tried and dropped, because a copy of M2 on X moved the core by 3 to 12% (doc/attempts/startup_peak-6.md). The project's own start-up rows run at both ends of the supply at every corner, and both are met (startup_peak 139.9%, startup_time 143.6 us at worst).
     - startup_peak and startup_time at vdd = 1.62 and 1.98 V at every corner; release_pct at both supplies in `make diag`
   * - R23
     - Only X pulls the output line at power-up in TCOMP = 1. At ss, 1.62 V, 0 C, low range, 10 us ramp, VBO starts near VDD, about 12 pC must leave it through X's 230 nA at most, so t5 comes to 160 to 220 us against 150 us (own row) and 200 us (binding), and C(VBP) falls from 53.7 to about 22 pF under a start-up tuned for the former.
     - blocks startup in TCOMP = 1
     - VBO stays on VBP while the start-up's S is high, in either mode, and moves to VBPT at release. S is a port of humbias_startup. The blend is cut while S is high, because it forms with VBP long before X forms with GR and held VBPT at VDD at release (design notes).
     - startup_tcomp, startup_peak_tcomp and startup_time_tcomp at every corner, the last two at both supply ends
   * - R24
     - The blend subtracts. PMOS units on VBP source into the VBPT node that X sinks from, so an over-compensated X gets no zero slope from them, and a corner that lowers dVT by 8 mV leaves 9.4 nA per output at 70 C.
     - blocks drift_tcomp, can block lo_current_tcomp
     - PMOS units on VBP are the blend of an under-compensated X only, and the candidate record gives each candidate its blend with its sign. The chosen X (11.34/8) is under-compensated, so its blend subtracts.
     - drift_tcomp at tt, lo_current_tcomp at every corner, doc/tcomp_candidates.md
   * - R25
     - A shorter X moves the threshold the wrong way in this kit, and a long X on G1 puts up to 3,700 um2 of gate on G1, which would add some 35 us to the start-up of TCOMP = 0.
     - blocks the drift row, can break a met row in TCOMP = 0
     - The candidates are L = 8, 12 and 20 um, a narrower W and lvt, each with its gate area. X sits on GR, a replica of G1 fed from VBP, so G1 keeps its load in both modes.
     - doc/tcomp_candidates.md; startup_time in both modes
   * - R26
     - The mismatch budget counted M1 once. With X on G1, M1's threshold acts through I_REF and again through G1.
     - degrades the stretch row
     - X sits on the replica, whose own three units count once, and the model's mismatch coefficients follow the built branch, with I_X's share amplified by I_X / I_T.
     - lo_sigma_tcomp_out0 to 3 and their stretch rows, 30 samples at tt; `make spread` in both modes
   * - R27
     - The branch does not fit the macro. The free slot beside the start-up and the control is 60.5 by 68 um, and a 6,000 um2 cell takes the macro over 0.055 mm2.
     - blocks the macro's area check
     - humbias_tcomp at most 0.008 mm2, the macro with it at most 0.065 mm2. The chosen X has 544 um2 of gate, against 2,950 um2 for the first cut at L = 20 um.
     - the areas of signoff/humbias_tcomp.toml and signoff/humbias_macro.toml, once drawn. Neither is built yet.
   * - R28
     - Every figure of signoff/humbias.toml read "on the schematic", although the array and the start-up were simulated extracted, because the control's logic cells had no layout.
     - a figure that does not say where it comes from
     - The logic cells are listed with parasitics = "c", the kit's own layout extracted. While humbias_tcomp stays schematic, every run that holds it still reads "on the schematic", and the README says so.
     - the report of signoff/humbias.toml
   * - R29
     - The sizing that reaches 0.9% costs the start-up more time than it has. Only (M1, M3 and M4, group A) at (4, 4, 4) or (1, 9, 9) bring one output under 0.9%, and the landed start-up had 5.5 us left at sf_hot, 1.62 V. With the added gate area hung on the landed netlist, t5 came to 175.2 us at (4, 4, 4) and 358.5 us at (1, 9, 9).
     - blocks startup_time, can block the startup row at a crossing
     - No multiplier of two. The sizing tool takes square multipliers and stops on any other. `make startup-record` measures each point and each start-up change on the landed netlist, and chose (4, 4, 4) with a D3 pre-charge held to about 250 nA, a second fast pull and a hold step gated by D3: 147.0 us at sf_hot, 144.3% at fs_cold, 1.98 V, and 0.805% for one output by the sizing tool. The design file holds that point. Open until the point and the start-up changes are drawn and the start-up rows run on them.
     - doc/startup_record.md; design/humbias_units.toml; the multiplier tests of tests/test_size.py; startup, startup_time and startup_peak in both modes once drawn
   * - R30
     - X's gate line forms after the release if GR carries more gate per nA of feed current than G1 per nA of branch 1.
     - blocks the start-up rows with TCOMP = 1
     - GR is a node of the sizing tool, which writes its gate area per nA (6.9 um2) beside G1's (18.8 um2 at the chosen point), and a test holds GR's below G1's. The replica and X keep their size in this step.
     - gate_area_um2 in design/humbias_units.toml and its test; the start-up rows with TCOMP = 1 after each step
   * - R31
     - The feed and the blend load VBP with TCOMP = 1, through TC from power-up.
     - blocks startup_time_tcomp
     - Measured: with the feed at four times (2,209 um2 more on VBPR) t5 with TCOMP = 1 came to 193.8 us at sf_hot, and 165.1 us with the three start-up changes. A hold step on TC took it to 124.1 us but the peak at fs_cold, 1.98 V to 173.2%. The feed stays at one and the blend keeps its count. Leading the blend's current to VSS while S is high is left to the step that moves the branch's PMOS units.
     - doc/startup_record.md; startup_time_tcomp and startup_peak_tcomp at every locked corner
   * - R32
     - Nothing buys a worst-of-30 spread of 0.5%.
     - would block a budget by chance
     - The budget stays the specification's 1.5% in every sample, and the model's mean spread within a sample, held to the transistors by `make spread`. Nothing changed in this step.
     - hi_spread; doc/spread.md
   * - R33
     - The CI estimate leaves out the devices that the multipliers add.
     - blocks CI's 30-minute aim
     - One lo call and one startup call (two runs each) were timed with the chosen point's 81 idle units and the start-up changes. The time of a run followed the solver more than the device count (doc/startup_record.md, Run time). The trim of each bench is left to the characterisation step.
     - the timed runs of doc/startup_record.md; the time of `.ci/run` on a clean clone
   * - R34
     - The macro's LEF gave VDD and VSS on the ring's left side only.
     - degrades integration
     - VDD and VSS are labelled at the middle of every side of the ring, and the LEF gives each pin four ports, the whole ring. Closed.
     - the LEF of `make layout`, read once after the change; the LEF check of signoff/humbias_macro.toml
   * - R35
     - The VBPT diode, the blend and the feed stand in humbias_tcomp, some 100 um from the array, so a gradient across the macro reaches every output with TCOMP = 1 and no Monte Carlo run shows it.
     - degrades the main figure, unseen
     - Not changed in this step. The branch's PMOS units join the array's pattern when the array is drawn again, and the replica and X are interleaved after that.
     - the array's and humbias_tcomp's layout scripts; lo_sigma_tcomp
   * - R36
     - The documents took a block run's power-down current for the IP's, gave a swing figure read before settling, and ignored supply dips.
     - misleads integration
     - Reworded in the README and datasheet; no circuit or bench changed.
     - the datasheet
