# humbias

Humbias is an always-on bias IP for the wake-up receiver of a low-power SKY130 radio. A MOS-only constant-inversion-level current reference feeds four current outputs, and the RANGE pin selects 20 nA or 200 nA per output. The reference is a self-biased ACM core in which a triode NMOS (M4) takes the place of the resistor, so its current follows the sheet normalisation current I_SQ and not the threshold voltage. Its devices are integer counts of one NMOS and one PMOS unit, sized by the ACM sensitivity analysis of Sharma, *A Design Methodology for Low Power CMOS Current Source* (Chapter 4), because untrimmed output mismatch is the main figure.

```
 VDD ──────┬──────────────────────────┬───────────────────────────────┐
           │ humbias_mirror           │ VBP, VBC                       │
           │ cascoded PMOS, 12:12:24  ├────► humbias_outbank ──────────┼──► IOUT0..IOUT3
           │ VBC bias                 │      4 x (1 + 9) PMOS units,   │    (each into a
           └──┬────────┬────────┬─────┘      range at cascode gates    │     receiver diode)
        G1 (D1)  VBP (D2)      D3                    ▲ HI, HI_B          │
           ┌──▼────────▼────────▼─────┐              │                   │
           │ humbias_core M1..M4,     │──► humbias_startup (senses G1)   │
           │ cascodes M1C, M2C        │          ▲ pulls VBP             │
           └──────────────────────────┘          │                       │
 EN, RANGE ──► humbias_ctrl (sky130_fd_sc_hd) ───┴── PD, PD_B, HI, HI_B ─┘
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
| humbias_startup | xschem/humbias_startup.sch | sense unit on G1 against a long pull-up, injector on VBP |
| humbias_outbank | xschem/humbias_outbank.sch | per output one unit on VBC and nine on VBC_B, each under its own cascode |
| humbias_array | spice/humbias_array.spice | core and mirror, the cell to be drawn as one common-centroid array |
| humbias_ctrl | spice/humbias_ctrl.spice | PD = not EN, HI = EN and RANGE, with complements, on sky130_fd_sc_hd cells |
| humbias | spice/humbias.spice | top level |

The unit counts and sizes come from the sizing tool (`make size TARGET=20n`), which writes design/humbias_units.toml. The output bank schematic is typed out by xschem/humbias_outbank.py from that file.

## Results

All figures are on the schematic (no layout is extracted yet), from `signoff run signoff/humbias.toml` at commit 1abaca2, whose circuit and benches are unchanged since. The verdict of that run is SIGNOFF OPEN: every transistor row is met, and the rows of the model, the control RTL and its flow are open because those parts are not built yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Low-range output current | 12 to 28 nA | 18.87 to 21.58 nA | ss, ff |
| Output sigma/mean, low range, 30 samples | at most 4% (stretch 2%) | 1.34% | tt, output 2 |
| Spread among the four outputs, high range | at most 1.5% | 0.44% | tt, sample 12 |
| Line sensitivity | at most 2 %/V | 0.20 %/V | ss, low range |
| Output swing, 0.3 V to VDD - 0.4 V | at most 2% | 0.013% | ss |
| Start-up, 200 us after the ramp | at most 5% | 0.74% | ss, low range, 10 us ramp |
| Supply current, high range | at most 2.5 uA | 1.86 uA | tt |
| Function through power-up, disable and re-enable | at most 10% at tt, 40% at every corner | 0.26% at tt, 7.9% | tt, ff |
| Drift over 0 to 70 C, low range (stretch) | at most 15% | 12.1% | tt |

## Use

The project needs the `signoff` command on the path, with ngspice, xschem and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make bench CORNER=tt    # every bench at the typical corner
make test               # sizing and netlist tests, signoff run, then the pending list
```

`make size TARGET=20n` resizes the core, `make mc` runs the 30-sample mismatch benches, and `make kit` repeats the PDK characterisation. The layout, the Verilog-A model and `make layout`, `make model` and `make spread` are not built yet. signoff/pending lists them.
