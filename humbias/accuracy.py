import argparse
import csv
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

from humbias import tcomp_candidates as grid

sys.path.insert(0, str(grid.ROOT / "benches"))
import plots  # noqa: E402
import records  # noqa: E402

CONFIG = "signoff/humbias.toml"
BENCH = "lo"
RUN = pathlib.Path("build/tcomp_records")
COMMAND = "make tcomp-records"
JOBS = 4

MODES = (0, 1)
TEMPS = grid.TEMPS
SUPPLIES = grid.SUPPLIES
SWEEP_TEMPS = (0.0, 10.0, 20.0, 27.0, 40.0, 50.0, 60.0, 70.0)
PLOT_CORNERS = ("tt", "ss", "ff")
OUTPUTS = tuple(f"iout{index}_na" for index in range(4))

SPREAD_ROW = "hi_spread"
SPREAD_SAMPLES = 30
SPREAD_LIMIT_PCT = 1.5



class AccuracyError(RuntimeError):
    pass


# POINTS

def accuracy_points(supplies_of):
    """Every corner at each temperature and both supply ends, then the reference."""
    points = [(corner, temp, vdd) for corner in supplies_of for temp in TEMPS for vdd in SUPPLIES]
    return points + [grid.reference(supplies_of)]


def sweep_points(supplies_of):
    return [(corner, temp, supplies_of[corner]) for corner in PLOT_CORNERS for temp in SWEEP_TEMPS]


def needed(supplies_of):
    """Every (corner, temperature, supply) that the record and the plot read, each once."""
    found = accuracy_points(supplies_of)
    own = [(corner, temp, vdd) for corner, vdd in supplies_of.items() for temp in (TEMPS[0], TEMPS[-1])]
    for point in own + sweep_points(supplies_of):
        if point not in found:
            found.append(point)
    return found


# SIMULATION OUTPUT

def read_runs(text, supplies_of):
    """Output currents of every lo run, keyed by TCOMP, corner, temperature and supply."""
    runs = {}
    for line, corner, at, figures in grid.printed_runs(text, BENCH, supplies_of, ("tcomp", "temp"), OUTPUTS,
                                                       AccuracyError):
        if at["tcomp"] not in MODES:
            raise AccuracyError(f"run without a TCOMP of 0 or 1: {line}")
        key = (int(at["tcomp"]), (corner, at["temp"], at["vdd"]))
        if key in runs:
            raise AccuracyError(f"repeated run with TCOMP = {key[0]} at {grid.point_name(key[1])}")
        currents = np.array([figures[name] for name in OUTPUTS])
        if not np.all(currents > 0.0):
            raise AccuracyError(f"run at {grid.point_name(key[1])} has an output without current: {line}")
        runs[key] = currents
    return runs


def check_runs(runs, supplies_of):
    wanted = [(mode, point) for mode in MODES for point in needed(supplies_of)]
    absent = [f"TCOMP = {mode}, {grid.point_name(point)}" for mode, point in wanted if (mode, point) not in runs]
    if absent:
        raise AccuracyError(f"no run at {'; '.join(absent)}")
    extra = [f"TCOMP = {mode}, {grid.point_name(point)}" for mode, point in runs if (mode, point) not in wanted]
    if extra:
        raise AccuracyError(f"run outside the grid at {'; '.join(extra)}")


# FIGURES

def largest(values):
    """The entry of largest magnitude along the last axis, with its sign."""
    values = np.asarray(values, dtype=float)
    index = np.argmax(np.abs(values), axis=-1)
    return np.take_along_axis(values, np.expand_dims(index, -1), axis=-1)[..., 0]


def deviations(runs, mode, points, reference_point):
    """Each point's deviation from the reference in percent, the worst of the four outputs, each
    against its own value at the reference."""
    currents = np.array([runs[mode, point] for point in points])
    return largest(grid.deviations_pct(currents, runs[mode, reference_point]))


def drifts(runs, mode, supplies_of):
    """Drift from 0 to 70 C at each corner's own supply, the worst of the four outputs."""
    return {corner: float(largest(grid.drift_pct(runs[mode, (corner, TEMPS[0], own)],
                                                 runs[mode, (corner, TEMPS[-1], own)])))
            for corner, own in supplies_of.items()}


def mode_figures(runs, mode, supplies_of):
    points = accuracy_points(supplies_of)
    reference_point = grid.reference(supplies_of)
    deviation = deviations(runs, mode, points, reference_point)
    try:
        total, where = grid.worst(deviation, points)
    except grid.CandidateError as error:
        raise AccuracyError(f"TCOMP = {mode}: {error}") from error
    return {"reference": float(np.mean(runs[mode, reference_point])), "deviation": deviation,
            "total": total, "where": where, "drift": drifts(runs, mode, supplies_of)}


def analyse(runs, supplies_of):
    check_runs(runs, supplies_of)
    return {mode: mode_figures(runs, mode, supplies_of) for mode in MODES}


def drift_curves(runs, supplies_of):
    """Mean output current against temperature at each plotted corner's own supply, both modes."""
    return {(mode, corner): [(temp, float(np.mean(runs[mode, (corner, temp, vdd)])))
                             for corner_name, temp, vdd in sweep_points(supplies_of) if corner_name == corner]
            for mode in MODES for corner in PLOT_CORNERS}


# HIGH-RANGE SPREAD

def spread_figures(text, values_csv, count=SPREAD_SAMPLES):
    """The hi_spread row as printed, and the worst sample read back from values.csv."""
    rows = [row for row in records.row_lines(text) if row[0] == SPREAD_ROW]
    if len(rows) != 1:
        raise AccuracyError(f"expected one {SPREAD_ROW} row, found {len(rows)}")
    _, verdict, detail = rows[0]
    if not records.TCOMP_HIGH.search(detail):
        raise AccuracyError(f"{SPREAD_ROW} was not run with TCOMP = 1: {detail}")
    samples = sample_spreads(values_csv, count)
    worst_sample = max(samples, key=samples.get)
    printed = float(detail.split()[0])
    if abs(samples[worst_sample] / printed - 1.0) > 1e-3:
        raise AccuracyError(f"worst of values.csv is {samples[worst_sample]}, the row printed {printed}")
    return {"verdict": verdict, "detail": detail, "worst": samples[worst_sample], "sample": worst_sample,
            "median": float(np.median(list(samples.values())))}


def sample_spreads(values_csv, count):
    try:
        with open(values_csv, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == SPREAD_ROW]
        spreads = {row["where"]: float(row["value"]) for row in rows}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise AccuracyError(f"cannot read {SPREAD_ROW} from {values_csv}: {error}") from error
    if len(rows) != count or len(spreads) != count:
        raise AccuracyError(f"{values_csv} holds {len(rows)} {SPREAD_ROW} values, expected {count}")
    if not all(np.isfinite(list(spreads.values()))):
        raise AccuracyError(f"{values_csv} holds a {SPREAD_ROW} value that is not a number")
    return spreads


# RECORD

def signed(value):
    return f"{value:+.2f}%"


def pays(figures):
    """Whether TCOMP = 1 has the smaller total inaccuracy, and by what factor."""
    compensated, plain = abs(figures[1]["total"]), abs(figures[0]["total"])
    return compensated < plain, plain / compensated if compensated else float("inf")


def render(figures, spread, supplies_of, commands, jobs, wall_s, commit, record, plot):
    corner_names = list(supplies_of)
    points = accuracy_points(supplies_of)
    reference_name = grid.point_name(grid.reference(supplies_of))
    better, factor = pays(figures)
    lines = [
        "# Accuracy of both modes",
        "",
        f"Generated by `{COMMAND}` (python3 -m humbias.accuracy --out {record} --plot {plot}), not edited by hand.",
        "",
        "With TCOMP = 0 the outputs follow the core's I_SQ, near mu T^2, and with TCOMP = 1 the output bank "
        "mirrors the PTAT-compensated branch humbias_tcomp. This record gives the total inaccuracy of each mode "
        "at low range over the five locked corners, 0, 27 and 70 C and both ends of the supply (1.62 and 1.98 V), "
        f"that is the largest deviation from the mode's own value at {reference_name}. The array and the start-up "
        "were simulated from their extracted layouts and humbias_tcomp from its schematic, without mismatch. "
        "Each output is compared with its own value at the reference, and a point's deviation is the largest "
        "of the four.",
        "",
        "## Results",
        "",
        "Drift is the change from 0 to 70 C at each corner's own supply, the largest of the four outputs.",
        "",
        "| Figure | TCOMP = 0 | TCOMP = 1 |",
        "|---|---|---|",
        f"| Output at {reference_name} (nA, mean of the four) | {figures[0]['reference']:.3f} | "
        f"{figures[1]['reference']:.3f} |",
        "| Total inaccuracy | " + " | ".join(
            f"{signed(figures[mode]['total'])} ({grid.point_name(figures[mode]['where'])})" for mode in MODES) + " |",
    ]
    for corner in corner_names:
        lines.append(f"| Drift over 0 to 70 C, {corner} at {supplies_of[corner]:g} V | "
                     + " | ".join(signed(figures[mode]["drift"][corner]) for mode in MODES) + " |")
    lines.append("")
    if better:
        lines.append(f"The mode pays: TCOMP = 1 divides the total inaccuracy by {factor:.1f}, from "
                     f"{abs(figures[0]['total']):.2f}% to {abs(figures[1]['total']):.2f}%.")
    else:
        lines.append(f"The mode does not pay: its total inaccuracy of {abs(figures[1]['total']):.2f}% is "
                     f"{1 / factor:.1f} times that of TCOMP = 0 ({abs(figures[0]['total']):.2f}%).")
    lines += [
        "",
        f"![Output current against temperature]({os.path.relpath(plot, os.path.dirname(record) or '.')})",
        "",
        "The figure gives the mean of the four outputs at tt, ss and ff, each at its own supply, from 0 to 70 C.",
        "",
        "## High-range spread with TCOMP = 1",
        "",
        f"The spread among the four outputs within each sample (row {SPREAD_ROW}, at most "
        f"{SPREAD_LIMIT_PCT:g}%) was run at high range with TCOMP = 1 over {SPREAD_SAMPLES} fixed-seed mismatch "
        f"samples at tt. Its worst is {spread['worst']:.3f}% ({spread['sample']}), and the median of the samples "
        f"is {spread['median']:.3f}%. `signoff sim` printed:",
        "",
        f"| Row | Verdict | Worst and where |",
        "|---|---|---|",
        f"| {SPREAD_ROW} | {spread['verdict']} | {spread['detail']} |",
        "",
        "## Every point",
        "",
        "| Corner | Temperature (C) | VDD (V) | TCOMP = 0 (nA) | Deviation | TCOMP = 1 (nA) | Deviation |",
        "|---|---|---|---|---|---|---|",
    ]
    for index, point in enumerate(points):
        corner, temp, vdd = point
        cells = [f"{np.mean(figures[mode]['currents'][index]):.3f} | {signed(figures[mode]['deviation'][index])}"
                 for mode in MODES]
        lines.append(f"| {corner} | {temp:g} | {vdd:g} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Runs",
        "",
        f"The calls below ran one after another on {jobs} cores, {wall_s / 60:.1f} minutes wall time, on the "
        f"work tree at {commit} (git rev-parse, dirty if a file outside doc/ differed).",
        "",
        *[f"- `{command}`" for command in commands],
        "",
    ]
    return "\n".join(lines)


# RUN

def simulate(bench, corner_list, at, out, samples=0, jobs=JOBS):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corner_list), "--samples", str(samples),
               "--out", str(out), "-j", str(jobs)]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True, cwd=grid.ROOT)
    lines = result.stdout.rstrip().splitlines()
    # A missed row exits 1 after the whole report, and its figures are recorded like any others.
    if result.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise AccuracyError(f"{' '.join(command)} failed with exit {result.returncode}:\n"
                            f"{result.stdout}{result.stderr}")
    return " ".join(command), result.stdout


def temperatures(values):
    return "temp=" + ",".join(f"{value:g}" for value in values)


def calls(supplies_of):
    """The lo calls that cover needed() exactly once."""
    modes = "tcomp=" + ",".join(str(mode) for mode in MODES)
    between = [corner for corner, own in supplies_of.items() if own not in SUPPLIES]
    ends = [corner for corner in PLOT_CORNERS if supplies_of[corner] in SUPPLIES]
    found = [(list(supplies_of), [temperatures(TEMPS), "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES), modes],
              RUN / "ends")]
    if between:
        found.append((between, [temperatures(SWEEP_TEMPS), modes], RUN / "own"))
    if ends:
        found.append((ends, [temperatures(temp for temp in SWEEP_TEMPS if temp not in TEMPS), modes],
                      RUN / "sweep"))
    return found


def run(record, plot, jobs=JOBS):
    supplies_of = grid.corners()
    outside = [corner for corner, own in supplies_of.items() if own not in SUPPLIES and corner not in PLOT_CORNERS]
    if outside:
        raise AccuracyError(f"{', '.join(outside)} has its own supply between the ends and is not plotted")
    commands, texts = [], []
    start = time.monotonic()
    for corner_list, at, folder in calls(supplies_of):
        command, text = simulate(BENCH, corner_list, at, folder, jobs=jobs)
        commands.append(command)
        texts.append(text)
    runs = read_runs("\n".join(texts), supplies_of)
    figures = analyse(runs, supplies_of)

    command, text = simulate("hi", [grid.REFERENCE_CORNER], ["tcomp=1"], RUN / "hi", samples=SPREAD_SAMPLES,
                             jobs=jobs)
    commands.append(command)
    spread = spread_figures(text, RUN / "hi" / "spec" / "values.csv")
    wall_s = time.monotonic() - start

    points = accuracy_points(supplies_of)
    for mode in MODES:
        figures[mode]["currents"] = [runs[mode, point] for point in points]
    plots.drift_plot(drift_curves(runs, supplies_of), figures, pathlib.Path(plot))
    pathlib.Path(record).write_text(render(figures, spread, supplies_of, commands, jobs, wall_s, records.work_tree(),
                                           record, plot))
    return figures, spread, wall_s


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.accuracy",
                                     description="Total inaccuracy of both TCOMP modes, and hi_spread with TCOMP = 1")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    options = parser.parse_args(argv)
    try:
        figures, spread, wall_s = run(options.out, options.plot, options.jobs)
    except (AccuracyError, OSError) as error:
        print(f"humbias.accuracy: {error}", file=sys.stderr)
        return 1
    for mode in MODES:
        drift = ", ".join(f"{corner} {signed(value)}" for corner, value in figures[mode]["drift"].items())
        print(f"TCOMP = {mode}: total {signed(figures[mode]['total'])} at {grid.point_name(figures[mode]['where'])}; "
              f"drift {drift}")
    print(f"hi_spread with TCOMP = 1: {spread['verdict']}, {spread['detail']}")
    print(f"{wall_s / 60:.1f} minutes; wrote {options.out} and {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
