import argparse
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from humbias import model, size

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402

CONFIG = "benches/startup_record.toml"
RUN = pathlib.Path("build/startup_record")
COMMAND = "make startup-record"
RECORD = "doc/startup_record.md"
UNITS = ROOT / "design" / "humbias_units.toml"
JOBS = 4
WORKERS = 2

# CANDIDATE POINTS
# (M1, M3 and M4, group A, replica feed), each an area multiplier of the sizing tool, and the start-up
# changes tried against each, joined by "+" ("landed" is the start-up as drawn).
POINTS = ((1, 1, 1, 1), (4, 4, 4, 1), (1, 9, 9, 1), (4, 1, 4, 1), (4, 4, 1, 1), (4, 4, 4, 4))
TRIED = (
    *((point, "landed") for point in POINTS),
    *(((4, 4, 4, 1), variant) for variant in ("precharge", "pull", "hold_d3", "hold_tc", "precharge+pull",
                                               "precharge+pull+hold_d3")),
    ((1, 9, 9, 1), "precharge+pull+hold_d3"),
    ((4, 1, 4, 1), "precharge+pull"),
    ((4, 4, 1, 1), "precharge+pull"),
    ((4, 4, 4, 4), "precharge+pull+hold_d3"),
    ((4, 4, 4, 4), "precharge+pull+hold_d3+hold_tc"),
)

# CONDITIONS
# The latest settling at 1.62 V (sf_hot, and the crossing at ss, 70 C), the highest peak at 1.98 V
# (fs_cold), both ranges, with the 10 us ramp that is the worst case of every start-up row.
CALLS = (("sf_hot,ss_hot_high", 1.62), ("fs_cold", 1.98))
LOCKED = ("sf_hot", "fs_cold")
RANGES = (0, 1)
MODES = (0, 1)
RAMP = "10u"
SETTLE_MAX = 5.0  # %, the specification's start-up row
TIME_MAX = 150.0  # us, the project's startup_time rows
PEAK_MAX = 150.0  # %, the project's startup_peak rows
FIGURES = ("settle_err_pct", "t5_us", "peak_pct")

# TIMED RUNS
TIMED = (("lo", "tt", ()), ("startup", "tt", ("--at", "tramp=10u", "--at", "range_hi=0", "--at", "vdd=1.62")))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?$")


class RecordError(RuntimeError):
    pass


# LOADS
# Idle units of each device's own geometry take the gate area that a multiplier adds. Their drain,
# source and body sit on the device's source rail, so each channel sees the gate drive of the
# device it stands for. That overstates M3's share a little, whose chain sits above X and partly
# in saturation.

def key(point, variant):
    return "m{}_m34x{}_a{}_f{}_{}".format(*point, variant.replace("+", "-"))


def idle_units(design, point):
    """(gate node, device, width, length, count) of the idle units that stand for the added area."""
    m1, m34, group_a, feed = point
    n, nmos, pmos = design["core_counts"], design["nmos_unit"], design["pmos_unit"]
    segments = pmos["segments"]
    return [
        ("xdut.g1", "nfet_01v8", nmos["w_um"], nmos["l_um"], n["m1"] * (m1 - 1)),
        ("xdut.d3", "nfet_01v8", nmos["w_um"], nmos["l_um"], (n["m3"] + n["m4"]) * (m34 - 1)),
        ("xdut.vbo", "pfet_01v8", pmos["w_um"], pmos["segment_l_um"],
         segments * size.OUTPUTS * design["mirror_counts"]["group_a_per_output"] * (group_a - 1)),
        ("xdut.xtcomp.vbpr", "pfet_01v8", pmos["w_um"], pmos["segment_l_um"],
         segments * size.FEED_UNITS * (feed - 1)),
    ]


# The start-up's changes, hung on its nets in the same way.

def chain(name, top, gate, bottom, count, width=0.5, length=20):
    nodes = [top] + [f"{name}_{index}" for index in range(count - 1, 0, -1)] + [bottom]
    return [f"X{name}{index} {nodes[count - 1 - index]} {gate} {nodes[count - index]} 0 sky130_fd_pr__nfet_01v8 "
            f"L={length:g} W={width:g} nf=1" for index in range(count - 1, -1, -1)]


CHANGES = {
    # D3 charged from VDD while S is high, at most about 250 nA through four 0.5/20 segments on PD_B,
    # by a switch whose small gate keeps S's own rise as it is
    "precharge": [*chain("pre", "vdd", "xdut.pd_b", "pre_mid", 4),
                  "XPRES pre_mid xdut.s xdut.d3 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1"],
    # a second fast pull beside MSTR, on its control B and its switch MSWF
    "pull": chain("pull", "xdut.xstartup.j", "xdut.xstartup.b", "xdut.xstartup.swf", 2),
    # a hold step beside MLIM that D3 gates, nearly the same at both supply ends, where MLIM's own
    # current follows VDD
    "hold_d3": chain("hold_d3", "xdut.xstartup.lim0", "xdut.d3", "0", 2),
    # a hold step beside MLIM that TC gates, half as much hold current again with TCOMP = 1
    "hold_tc": chain("hold_tc", "xdut.xstartup.lim0", "xdut.tc", "0", 20),
}


def changes(variant):
    return [] if variant == "landed" else [line for change in variant.split("+") for line in CHANGES[change]]


def load_lines(design, point, variant):
    lines = [f"* {key(point, variant)}, written by humbias/startup_record.py"]
    for node, device, width, length, count in idle_units(design, point):
        rail = "vdd" if device.startswith("pfet") else "0"
        name = node.split(".")[-1]
        lines += [model.device(f"XIDLE_{name}_{index}", rail, node, rail, rail, device, width, length)
                  for index in range(count)]
    return lines + [f"{line} {model.geometry(float(line.split('W=')[1].split()[0]))}" for line in changes(variant)]


def added_devices(design, point, variant):
    return sum(entry[-1] for entry in idle_units(design, point)) + len(changes(variant))


# RUNS

def calls(point, variant):
    """The signoff sim calls of one load: the hold step acts with TCOMP = 1 alone, and so does a feed
    that differs from the point without it, because TC parks VBPR at VDD with TCOMP = 0."""
    modes = (1,) if variant == "hold_tc" or point[3] > 1 else MODES
    for corners, supply in CALLS:
        yield corners, supply, modes


def simulate(load, corners, supply, modes, out, jobs):
    command = ["signoff", "sim", CONFIG, "startup", "-D", f"load={load}", "--corner", corners, "--samples", "0",
               "--at", f"tramp={RAMP}", "--at", f"vdd={supply:g}", "--at", "range_hi=" + ",".join(map(str, RANGES)),
               "--at", "tcomp=" + ",".join(map(str, modes)), "--out", str(out), "-j", str(jobs)]
    return command, run_sim(command)


def run_sim(command):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    # A missed row exits 1 after the whole report, and is judged below like every other figure
    lines = result.stdout.rstrip().splitlines()
    if result.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise RecordError(f"{' '.join(command)} failed with exit {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def worst(value):
    """The largest of the four outputs from a printed figure, a number or a range low..high."""
    match = FIGURE.match(value)
    if not match:
        raise RecordError(f"unreadable figure {value!r}")
    return float(match.group(2) or match.group(1))


def read_runs(text, corners, supply, modes):
    """Worst figure of the four outputs at each corner, range and mode of one call."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith("startup "):
            continue
        where, _, figures = line[len("startup "):].partition(": ")
        corner, *settings = where.split()
        at = dict(setting.split("=", 1) for setting in settings)
        try:
            condition = (corner, float(at["vdd"]), int(float(at["range_hi"])), int(float(at["tcomp"])))
        except (KeyError, ValueError):
            raise RecordError(f"run without its supply, range or mode: {line}") from None
        values = dict(pair.split("=", 1) for pair in figures.split(", "))
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise RecordError(f"run at {where} printed no {', '.join(missing)}")
        if condition in runs:
            raise RecordError(f"run at {where} printed twice")
        runs[condition] = {name: worst(values[name]) for name in FIGURES}
    expected = {(corner, supply, level, mode) for corner in corners.split(",") for level in RANGES for mode in modes}
    if set(runs) != expected:
        absent = sorted(expected - set(runs))
        raise RecordError(f"no run at {absent}" if absent else f"unexpected runs {sorted(set(runs) - expected)}")
    return runs


INSTANCES = {"": "humbias", "xstartup": "humbias_startup", "xtcomp": "humbias_tcomp"}
HUNG = re.compile(r"\bxdut\.(?:(\w+)\.)?(\w+)\b")


def check_decks(out, load_file):
    """Every run's deck must include the load it was meant to carry, and every net that the load names
    must be a net of the subcircuit that it names, or ngspice would make it a new floating node."""
    decks = list(pathlib.Path(out).glob("spec/startup/*/run.sp"))
    if not decks:
        raise RecordError(f"no run decks under {out}")
    missing = [str(deck) for deck in decks if str(load_file.resolve()) not in deck.read_text()]
    if missing:
        raise RecordError(f"decks without {load_file}: {', '.join(missing)}")
    deck = decks[0]
    netlist = (deck.read_text() + (deck.parent / "cells.spice").read_text()).lower()
    for instance, net in set(HUNG.findall(load_file.read_text().lower())):
        body = re.search(rf"^\.subckt {INSTANCES[instance]} (.*?)^\.ends", netlist, re.S | re.M)
        if not body or not re.search(rf"(?<![\w\[.]){re.escape(net)}(?![\w\[])", body.group(1)):
            raise RecordError(f"{load_file} hangs units on xdut.{instance + '.' if instance else ''}{net}, "
                              f"which is no net of {INSTANCES[instance]}")


def run_load(point, variant, jobs):
    name = key(point, variant)
    runs, commands = {}, []
    for index, (corners, supply, modes) in enumerate(calls(point, variant)):
        out = RUN / name / f"call{index}"
        command, text = simulate(name, corners, supply, modes, out, jobs)
        check_decks(ROOT / out, ROOT / RUN / f"{name}.spice")
        runs.update(read_runs(text, corners, supply, modes))
        commands.append(command)
    return runs, commands


def timed_run(bench, corner, settings, load):
    start = time.monotonic()
    command = ["signoff", "sim", CONFIG, bench, "-D", f"load={load}", "--corner", corner, "--samples", "0",
               *settings, "--out", str(RUN / "timed" / f"{bench}_{load}"), "-j", "1"]
    run_sim(command)
    return command, time.monotonic() - start


# JUDGEMENT

def verdict(runs):
    """Missed limits of one load: the start-up rows at the locked corners, the specification's row at
    the crossing, where the project's own rows already stand open."""
    missed = []
    for (corner, supply, level, mode), figures in sorted(runs.items()):
        where = f"{corner}, {supply:g} V, {'high' if level else 'low'} range, TCOMP = {mode}"
        if figures["settle_err_pct"] > SETTLE_MAX:
            missed.append(f"settling {figures['settle_err_pct']:.2f}% at {where}")
        if corner in LOCKED and figures["t5_us"] > TIME_MAX:
            missed.append(f"t5 {figures['t5_us']:.1f} us at {where}")
        if corner in LOCKED and figures["peak_pct"] > PEAK_MAX:
            missed.append(f"peak {figures['peak_pct']:.1f}% at {where}")
    return missed


def point_multipliers(point):
    m1, m34, group_a, feed = point
    return {"m1": m1, "m3": m34, "m4": m34, "group_a": group_a, "feed": feed}


def sigma(units, point):
    """One output's sigma/mean at low range in both modes, by the sizing tool's terms."""
    table = units["compensated_branch"]
    branch = {"weights": {"x": table["weight_x"], "blend": table["weight_blend"]}, "n_x": table["n_x"],
              "vt": table["vt_v"], "dvt_mv": table["dvt_mv"], "i_t_na": table["i_t_na"]}
    sized = size.multiply(size.design_from_units(units), point_multipliers(point), branch)
    return sized["output_low"], sized["branch"]["output_low"]


def choose(results, sigmas):
    """The load of least one-output sigma that misses nothing, with TCOMP = 0 first, then with TCOMP = 1,
    then the fewer added devices."""
    held = [(*sigmas[point], added, point, variant) for (point, variant), (runs, added) in results.items()
            if not verdict(runs)]
    if not held:
        raise RecordError("no point tried holds the start-up rows")
    return min(held)[3:]


# RECORD

def condition_name(corner, supply):
    names = {"sf_hot": "sf_hot", "ss_hot_high": "ss, 70 C", "fs_cold": "fs_cold"}
    return f"{names.get(corner, corner)}, {supply:g} V"


def render(units, sigmas, results, commands, timed, chosen, minutes, jobs):
    landed_t0, landed_t1 = sigmas[POINTS[0]]
    lines = [
        "# Start-up against the matching area", "",
        f"Generated by `{COMMAND}` (python3 -m humbias.startup_record), not edited by hand.", "",
        "Area where the sizing tool's mismatch terms are costs gate capacitance on G1 (M1), D3 (M3 and M4), "
        "VBO (group A, on VBP while the injector pulls) and VBPR (the replica feed, on VBP through TC with "
        "TCOMP = 1). Each candidate point below was measured on the landed netlist, with the array, the "
        "start-up and humbias_tcomp extracted, by hanging idle units of each device's own geometry on those "
        "nets, as many as the multipliers add. Their drain, source and body sit on the device's source rail "
        "(VSS for the NMOS units, VDD for the PMOS units), so each channel sees the gate drive of the device "
        "it stands for, which overstates the load of M3's chain, partly in saturation above X. The start-up's "
        "changes are hung on its own nets in the same way. The figures are the worst of the four outputs from "
        "the startup bench with a 10 us ramp, the worst ramp of every start-up row.", "",
        f"A load holds when the settling error 200 us after the ramp is at most {SETTLE_MAX:g}% everywhere "
        f"(the specification's row), and t5 and the peak are at most {TIME_MAX:g} us and {PEAK_MAX:g}% at "
        "sf_hot and fs_cold (the project's rows). The crossing at ss, 70 C, 1.62 V is held to the "
        "specification's row only, because the project's own rows already miss there on the landed circuit "
        "(signoff/pending).", "",
        "## Candidate points", "",
        "sigma is one output's sigma/mean at low range by the sizing tool's terms (`make size` with the "
        "point's multipliers). The added gate area and device count are those of the idle units.", "",
        "| Point (M1, M3 and M4, group A, feed) | sigma, TCOMP = 0 | sigma, TCOMP = 1 | G1 | D3 | VBO | VBPR | Devices |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point in POINTS:
        areas = size.gate_areas(size.design_from_units(units), point_multipliers(point))
        lines.append(f"| {point_label(point)} | {sigmas[point][0]:.3f}% | {sigmas[point][1]:.3f}% | "
                     + " | ".join(f"{areas[node + '_added']:.0f} um2" for node in ("g1", "d3", "vbo", "vbpr"))
                     + f" | {added_devices(units, point, 'landed')} |")
    lines += ["", "## Start-up changes", "",
              "Each change is hung on the start-up's nets beside the landed devices, and a variant joins "
              "changes with a plus sign.", "",
              "- precharge: D3 is charged from VDD while S is high, through four 0.5/20 NMOS segments on PD_B "
              "that hold it to about 250 nA and a 0.42/1 switch on S, whose small gate leaves S's own rise as "
              "it is. A switch of two 0.5/20 segments on S was tried first and delayed the pull, because its "
              "20 um2 of gate doubled the load on S.",
              "- pull: a second fast pull of two 0.5/20 segments beside MSTR, on its control B and its switch MSWF.",
              "- hold_d3: a hold step of two 0.5/20 segments beside MLIM with their gates on D3, which carries "
              "nearly the same current at both ends of the supply once D3 has formed, where MLIM's own current "
              "follows VDD.",
              "- hold_tc: 20 segments of MLIM's 0.5/20 beside its 10, gated by TC, half as much hold current again "
              "with TCOMP = 1. It is run with TCOMP = 1 only.", "",
              "A point whose feed multiplier is above one runs with TCOMP = 1 only, because TC parks VBPR at VDD "
              "with TCOMP = 0 and those runs equal the point's without the feed.", "",
              "## Worst of each load", "",
              "| Point | Variant | t5, sf_hot 1.62 V | t5, ss 70 C 1.62 V | Peak, fs_cold 1.98 V | Settling, worst | Verdict |",
              "|---|---|---|---|---|---|---|"]
    for (point, variant), (runs, _) in results.items():
        def worst_of(corner, figure):
            values = [figures[figure] for (where, *_), figures in runs.items() if where == corner]
            return max(values)
        missed = verdict(runs)
        lines.append(f"| {point_label(point)} | {variant} | {worst_of('sf_hot', 't5_us'):.1f} us | "
                     f"{worst_of('ss_hot_high', 't5_us'):.1f} us | {worst_of('fs_cold', 'peak_pct'):.1f}% | "
                     f"{max(figures['settle_err_pct'] for figures in runs.values()):.2f}% | "
                     + (f"misses in {len(missed)} of {3 * len(runs)} figures" if missed else "holds") + " |")
    lines += ["", "Each miss of a load that misses, in the order of the runs:", ""]
    lines += [f"- {point_label(point)}, {variant}: " + "; ".join(verdict(runs)) + "."
              for (point, variant), (runs, _) in results.items() if verdict(runs)]
    lines += ["", "## Every run", "",
              "Each cell gives t5 (us), the peak (%) and the settling error at 200 us (%), the worst of the four "
              "outputs.", "",
              "| Point | Variant | Corner | Low range, TCOMP = 0 | High range, TCOMP = 0 | Low range, TCOMP = 1 | High range, TCOMP = 1 |",
              "|---|---|---|---|---|---|---|"]
    for (point, variant), (runs, _) in results.items():
        for corner, supply in sorted({(where[0], where[1]) for where in runs}):
            cells = []
            for mode in MODES:
                for level in RANGES:
                    figures = runs.get((corner, supply, level, mode))
                    cells.append("not run" if figures is None else
                                 f"{figures['t5_us']:.1f} / {figures['peak_pct']:.1f} / {figures['settle_err_pct']:.2f}")
            lines.append(f"| {point_label(point)} | {variant} | {condition_name(corner, supply)} | " + " | ".join(cells) + " |")
    point, variant = chosen
    lines += ["", "## Choice", "",
              f"The point of least one-output sigma whose start-up holds is {point_label(point)} with the start-up "
              f"{'as landed' if variant == 'landed' else 'variant ' + variant}: {sigmas[point][0]:.3f}% with "
              f"TCOMP = 0 and {sigmas[point][1]:.3f}% with TCOMP = 1 by the sizing tool, against "
              f"{landed_t0:.3f}% and {landed_t1:.3f}% as landed.", ""]
    lines += ["## Run time", "",
              "The lo bench at tt and the startup bench at tt, 1.62 V, low range, 10 us ramp were timed with the "
              "landed netlist and with the chosen load, each as a `signoff sim` call on one core that makes the "
              "bench's two runs (TCOMP = 0 and 1) one after the other, model loads included. The four calls ran "
              "side by side on four cores with nothing else running. The time of a run follows the solver's steps "
              "more than the device count, so a call with more devices can take less time.", "",
              "| Bench, two runs | Landed | Chosen load | Change |", "|---|---|---|---|"]
    for bench, (landed_s, chosen_s) in timed.items():
        lines.append(f"| {bench} | {landed_s:.0f} s | {chosen_s:.0f} s | {100 * (chosen_s / landed_s - 1):+.0f}% |")
    lines += ["", "## Runs", "",
              f"The {sum(len(entry) for entry in commands.values())} calls of the loads ran {WORKERS} at a time "
              f"on {jobs} cores each, {minutes:.1f} minutes wall time, on the work tree at {records.work_tree()} "
              "(git rev-parse, dirty if a file outside doc/ differed). The calls of the landed point were:", ""]
    lines += [f"- `{' '.join(command)}`" for command in commands[(POINTS[0], "landed")]]
    return "\n".join(lines) + "\n"


def point_label(point):
    return "({}, {}, {}, {})".format(*point)


# MAIN

def record(out, jobs):
    units = tomllib.loads(UNITS.read_text())
    folder = ROOT / RUN
    folder.mkdir(parents=True, exist_ok=True)
    for point, variant in TRIED:
        (folder / f"{key(point, variant)}.spice").write_text("\n".join(load_lines(units, point, variant)) + "\n")

    start = time.monotonic()
    done = records.run_all({entry: (run_load, (*entry, jobs), {}) for entry in TRIED}, WORKERS)
    minutes = (time.monotonic() - start) / 60
    results = {entry: (runs, added_devices(units, *entry)) for entry, (runs, _) in done.items()}
    commands = {entry: command for entry, (_, command) in done.items()}
    sigmas = {point: sigma(units, point) for point in POINTS}
    chosen = choose(results, sigmas)

    chosen_key = key(*chosen)
    timed_calls = records.run_all({(bench, load): (timed_run, (bench, corner, settings, load), {})
                                   for bench, corner, settings in TIMED
                                   for load in (key(POINTS[0], "landed"), chosen_key)}, 2 * len(TIMED))
    seconds = {entry: value[1] for entry, value in timed_calls.items()}
    timed = {bench: (seconds[bench, key(POINTS[0], "landed")], seconds[bench, chosen_key]) for bench, _, _ in TIMED}
    pathlib.Path(out).write_text(render(units, sigmas, results, commands, timed, chosen, minutes, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.startup_record",
                                     description="start-up of each candidate point of the matching area")
    parser.add_argument("--out", default=RECORD)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores of each signoff sim call")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        record(options.out, options.jobs)
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"humbias.startup_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
