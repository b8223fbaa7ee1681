import argparse
import dataclasses
import itertools
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "benches/records.toml"
LIMITS = ROOT / "signoff" / "humbias.limits.toml"
BENCH = "tcomp"
RUN = pathlib.Path("build/tcomp_candidates")
COMMAND = "make tcomp-candidates"
RECORD = "doc/tcomp_candidates.md"
JOBS = 3

TEMPS = (0.0, 27.0, 70.0)
SUPPLIES = (1.62, 1.98)
REFERENCE_CORNER = "tt"
REFERENCE_TEMP = 27.0

# BLEND SEARCH
TARGET_NA = 20.0
TARGET_TOLERANCE = 0.04
DRIFT_LIMIT_PCT = 3.0
DIODE_UNITS = range(4, 9)  # N_T
X_UNITS = range(1, 61)  # N_X
BLEND_UNITS = range(0, 16)  # n_B or n_C
COPY_ERROR_UV = 10.0  # bias copies against G1 and N1


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    device: str
    w_um: float
    l_um: float

    @property
    def figure(self):
        return f"{self.name}_na"

    @property
    def area_um2(self):
        return self.w_um * self.l_um


CANDIDATES = (
    Candidate("l8", "nfet_01v8", 11.34, 8.0),
    Candidate("l12", "nfet_01v8", 11.34, 12.0),
    Candidate("l20", "nfet_01v8", 11.34, 20.0),
    Candidate("w2", "nfet_01v8", 2.0, 4.41),
    Candidate("lvt", "nfet_01v8_lvt", 11.34, 4.41),
)
CORE_UNIT = Candidate("unit", "nfet_01v8", 11.34, 4.41)
OUTPUT = "iout_na"
COPY_ERRORS = ("gate_error_uv", "drain_error_uv")
FIGURES = (*(candidate.figure for candidate in CANDIDATES), CORE_UNIT.figure, OUTPUT, *COPY_ERRORS)

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CandidateError(RuntimeError):
    pass


# GRID

def corners(path=LIMITS):
    """Each locked corner's name and its own supply, in the order of the limits file."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
        found = {corner["name"]: float(corner["vdd"]) for corner in table["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CandidateError(f"cannot read the corners of {path}: {error}") from error
    if REFERENCE_CORNER not in found:
        raise CandidateError(f"{path} has no {REFERENCE_CORNER} corner")
    return found


def grid(supplies_of):
    """Every corner at each temperature, at both supply ends and at its own supply."""
    return [(corner, temp, vdd) for corner, own in supplies_of.items() for temp in TEMPS
            for vdd in sorted({*SUPPLIES, own})]


def reference(supplies_of):
    return REFERENCE_CORNER, REFERENCE_TEMP, supplies_of[REFERENCE_CORNER]


def point_name(point):
    corner, temp, vdd = point
    return f"{corner}, {temp:g} C, {vdd:g} V"


# SIMULATION OUTPUT

def printed_runs(text, bench, supplies_of, settings, names, error):
    """Corner, settings and named figures of every run that signoff printed for a bench.

    The supply is the corner's own unless the run sets vdd, every setting in settings must be
    given, and every named figure must be a number."""
    pattern = re.compile(rf"^{bench} (?P<where>[\w=. ]+): (?P<figures>\w+=\S+(?:, \w+=\S+)*)$")
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        match = pattern.match(line)
        if not match:
            raise error(f"unreadable line: {line}")
        corner, *given = match["where"].split()
        if corner not in supplies_of:
            raise error(f"run at unknown corner {corner}: {line}")
        at = {**dict.fromkeys(settings), "vdd": supplies_of[corner]}
        for setting in given:
            name, _, value = setting.partition("=")
            if name not in at or not NUMBER.fullmatch(value):
                raise error(f"unexpected setting {setting}: {line}")
            at[name] = float(value)
        unset = [name for name in settings if at[name] is None]
        if unset:
            raise error(f"run without {', '.join(unset)}: {line}")

        figures = dict(pair.split("=", 1) for pair in match["figures"].split(", "))
        missing = [name for name in names if name not in figures]
        if missing:
            raise error(f"run at {match['where']} printed no {', '.join(missing)}")
        garbled = [f"{name}={figures[name]}" for name in names if not NUMBER.fullmatch(figures[name])]
        if garbled:
            raise error(f"run at {match['where']} printed {', '.join(garbled)}")
        yield line, corner, at, {name: float(figures[name]) for name in names}


def read_runs(text, supplies_of):
    """Figures of every run of the bench, keyed by corner, temperature and supply."""
    runs = {}
    for _, corner, at, values in printed_runs(text, BENCH, supplies_of, ("temp",), FIGURES, CandidateError):
        point = (corner, at["temp"], at["vdd"])
        if point in runs:
            raise CandidateError(f"repeated run at {point_name(point)}")
        # A copy that differs from its core net means the source sensed another node.
        for name in COPY_ERRORS:
            if abs(values[name]) > COPY_ERROR_UV:
                raise CandidateError(f"run at {point_name(point)}: {name}={values[name]:g}")
        currents = [name for name in FIGURES if name not in COPY_ERRORS and values[name] <= 0.0]
        if currents:
            raise CandidateError(f"run at {point_name(point)}: no current in {', '.join(currents)}")
        runs[point] = values
    return runs


def check_grid(runs, points):
    absent = [point_name(point) for point in points if point not in runs]
    if absent:
        raise CandidateError(f"no run at {'; '.join(absent)}")
    extra = [point_name(point) for point in runs if point not in points]
    if extra:
        raise CandidateError(f"run outside the grid at {'; '.join(extra)}")


def series(runs, points, figure):
    return np.array([runs[point][figure] for point in points])


# FIGURES

def drift_pct(cold, hot):
    return 100.0 * (hot / cold - 1.0)


def deviations_pct(values, reference_value):
    return 100.0 * (np.asarray(values, dtype=float) / reference_value - 1.0)


def worst(deviations, points):
    """The deviation of largest magnitude, with its sign, and where it is."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.size == 0 or deviations.size != len(points) or not np.all(np.isfinite(deviations)):
        raise CandidateError("no finite deviations to take the worst of")
    index = int(np.argmax(np.abs(deviations)))
    return float(deviations[index]), points[index]


def summary(values, points, supplies_of):
    """Drift at each corner's own supply, spread at 27 C and total inaccuracy of one current."""
    values = np.asarray(values, dtype=float)
    index = {point: position for position, point in enumerate(points)}
    reference_value = values[index[reference(supplies_of)]]
    deviations = deviations_pct(values, reference_value)
    drift = {corner: drift_pct(values[index[corner, TEMPS[0], own]], values[index[corner, TEMPS[-1], own]])
             for corner, own in supplies_of.items()}
    warm = [position for position, point in enumerate(points) if point[1] == REFERENCE_TEMP]
    total, where = worst(deviations, points)
    return {"reference": float(reference_value), "drift": drift,
            "spread": (float(deviations[warm].min()), float(deviations[warm].max())),
            "total": abs(total), "total_signed": total, "where": where}


# BLEND

def blend_sign(x_drift_tt):
    """Units on VBP subtract from an X whose slope is still positive; core units add to one that overshoots."""
    return -1 if x_drift_tt >= 0.0 else 1


def blend_output(x, partner, x_units, blend_units, diode_units, sign):
    """Current per output unit, I_T / N_T, with I_T = N_X i_x - n_B i_u or N_X i_x + n_C i_1."""
    return (x_units * np.asarray(x, dtype=float) + sign * blend_units * np.asarray(partner, dtype=float)) / diode_units


def search_blend(x, partner, sign, points, supplies_of):
    """Of the blends within the tolerance of 20 nA at tt, the one with the least drift at tt, then the least
    total inaccuracy."""
    x, partner = np.asarray(x, dtype=float), np.asarray(partner, dtype=float)
    index = {point: position for position, point in enumerate(points)}
    reference_point = reference(supplies_of)
    own = supplies_of[REFERENCE_CORNER]
    at_reference = index[reference_point]
    cold, hot = index[REFERENCE_CORNER, TEMPS[0], own], index[REFERENCE_CORNER, TEMPS[-1], own]

    counts = np.array(list(itertools.product(DIODE_UNITS, X_UNITS, BLEND_UNITS)), dtype=float)
    diode_units, x_units, blend_units = (counts[:, column, None] for column in range(3))
    outputs = blend_output(x[None, :], partner[None, :], x_units, blend_units, diode_units, sign)
    positive = np.all(outputs > 0.0, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        near = np.abs(outputs[:, at_reference] / TARGET_NA - 1.0) <= TARGET_TOLERANCE
        drift = np.abs(drift_pct(outputs[:, cold], outputs[:, hot]))
        total = np.max(np.abs(outputs / outputs[:, at_reference, None] - 1.0), axis=1) * 100.0
    usable = np.flatnonzero(positive & near)
    if usable.size == 0:
        return None

    # Rounded keys, so that blends of one ratio tie and the smaller gate area wins.
    best = min(usable, key=lambda row: (round(float(drift[row]), 6), round(float(total[row]), 6),
                                        counts[row, 1], counts[row, 0], counts[row, 2]))
    diode, x_count, blend = (int(value) for value in counts[best])
    return {"diode_units": diode, "x_units": x_count, "blend_units": blend, "sign": sign,
            "output": outputs[best]}


def nearest_output(x, partner, sign):
    """The output per unit at the reference nearest the target over the whole search, for a rejected X."""
    outputs = [blend_output(x, partner, x_units, blend_units, diode_units, sign)
               for diode_units, x_units, blend_units in itertools.product(DIODE_UNITS, X_UNITS, BLEND_UNITS)]
    outputs = [output for output in outputs if output > 0.0]
    return min(outputs, key=lambda output: abs(output - TARGET_NA)) if outputs else None


# CANDIDATES

def evaluate(runs, points, supplies_of):
    reference_point = reference(supplies_of)
    unit = series(runs, points, CORE_UNIT.figure)
    output = series(runs, points, OUTPUT)
    at_reference = points.index(reference_point)
    results = []
    for candidate in CANDIDATES:
        x = series(runs, points, candidate.figure)
        alone = summary(x, points, supplies_of)
        sign = blend_sign(alone["drift"][REFERENCE_CORNER])
        partner = output if sign < 0 else unit
        blend = search_blend(x, partner, sign, points, supplies_of)
        result = {"candidate": candidate, "i_x": runs[reference_point][candidate.figure], "alone": alone,
                  "sign": sign, "blend": blend}
        if blend:
            blended = summary(blend["output"], points, supplies_of)
            result["blended"] = blended
            result["gate_area_um2"] = blend["x_units"] * candidate.area_um2
            result["x_share"] = blend["x_units"] * result["i_x"] / (blend["diode_units"] * blended["reference"])
        else:
            result["nearest"] = nearest_output(x[at_reference], partner[at_reference], sign)
        results.append(result)
    return results


def choose(results, tcomp0_total):
    """Mark each candidate chosen or rejected with its reason, and return the chosen one or None."""
    eligible = [result for result in results
                if result["blend"] and abs(result["blended"]["drift"][REFERENCE_CORNER]) <= DRIFT_LIMIT_PCT]
    chosen = min(eligible, key=lambda result: result["blended"]["total"]) if eligible else None
    for result in results:
        if not result["blend"]:
            nearest = result.get("nearest")
            result["verdict"] = (f"rejected: no blend within {100 * TARGET_TOLERANCE:g}% of {TARGET_NA:g} nA"
                                 + (f", the nearest gives {nearest:.1f} nA" if nearest else ""))
        elif not any(result is entry for entry in eligible):
            result["verdict"] = (f"rejected: drift at tt {result['blended']['drift'][REFERENCE_CORNER]:+.2f}%, "
                                 f"over {DRIFT_LIMIT_PCT:g}%")
        elif result is chosen:
            result["verdict"] = "chosen"
        else:
            result["verdict"] = (f"rejected: total inaccuracy {result['blended']['total']:.2f}%, "
                                 f"above {chosen['candidate'].name}'s {chosen['blended']['total']:.2f}%")
    if chosen:
        chosen["beats_tcomp0"] = chosen["blended"]["total"] < tcomp0_total
    return chosen


# RECORD

def signed(value):
    return f"{value:+.2f}%"


def spread_text(spread):
    return f"{spread[0]:+.2f} to {spread[1]:+.2f}%"


def total_text(figures):
    return f"{figures['total']:.2f}% ({point_name(figures['where'])})"


def blend_text(result):
    blend = result["blend"]
    if not blend:
        return "none"
    partner = "n_B" if blend["sign"] < 0 else "n_C"
    text = f"N_X = {blend['x_units']}, N_T = {blend['diode_units']}, {partner} = {blend['blend_units']}"
    if blend["blend_units"] == 0:
        return text + ", X alone"
    return text + (", subtracting" if blend["sign"] < 0 else ", adding")


def render(results, tcomp0, chosen, supplies_of, commands, jobs, wall_s, commit):
    corner_names = list(supplies_of)
    reference_point = reference(supplies_of)
    at_reference = {result["candidate"].name: result["i_x"] for result in results}
    unit_current = tcomp0["unit"]
    lines = [
        f"Generated by `{COMMAND}` (python3 -m humbias.tcomp_candidates --out {RECORD}), not edited by hand.",
        "",
        "# PTAT-compensation candidates",
        "",
        "The compensated branch mirrors the current of a device X whose gate sits at M1's gate voltage and "
        "whose drain sits at M1's drain voltage. We measured each candidate for X beside the running core, "
        "powered up through its own start-up with the lo bench's stimulus (low range), with the array and the "
        "start-up simulated from their extracted layouts. Each candidate is four repeated units whose gate and "
        "drain are driven by voltage-controlled sources that copy G1 and N1, so the candidates load nothing in "
        "the core. The core unit (11.34/4.41 um) sits beside them and gives M1's current per unit, i_1, and "
        "output 0 gives the current of one output unit, i_u. Every figure is the mean from 400 to 500 us.",
        "",
        "The compensated output per unit is modelled from these currents, with the replica at M1's current "
        "density, so that X's current scales as measured:",
        "",
        "- an X whose drift at tt is still positive: I_T = N_X i_x - n_B i_u (n_B PMOS mirror units on VBP "
        "feeding VBPT),",
        "- an X that overshoots: I_T = N_X i_x + n_C i_1 (n_C core units beside X),",
        "- output per unit I_T / N_T, with N_T PMOS mirror units in the VBPT diode.",
        "",
        f"The search covers N_T = {DIODE_UNITS.start} to {DIODE_UNITS.stop - 1}, N_X = {X_UNITS.start} to "
        f"{X_UNITS.stop - 1} and n_B or n_C = {BLEND_UNITS.start} to {BLEND_UNITS.stop - 1}. Among the blends "
        f"whose output at tt, 27 C, 1.8 V lies within {100 * TARGET_TOLERANCE:g}% of {TARGET_NA:g} nA and stays "
        "positive everywhere, it takes the one with the least drift at tt, then the least total inaccuracy, "
        "then the fewest X units.",
        "",
        "## Runs",
        "",
        f"The grid is every locked corner at 0, 27 and 70 C, each at 1.62 and 1.98 V, and tt at 1.8 V too: "
        f"{len(grid(supplies_of))} runs of the whole circuit on {jobs} cores, {wall_s / 60:.1f} minutes wall "
        f"time, on the work tree at {commit} (git describe).",
        "",
        *[f"- `{command}`" for command in commands],
        "",
        "Drift is the change from 0 to 70 C at each corner's own supply (tt 1.8 V, ss 1.62 V, the others "
        "1.98 V). Spread is the range of deviations from the value at tt, 27 C, 1.8 V over the five corners at "
        "27 C and both supply ends. Total inaccuracy is the largest deviation from that value over every run "
        "of the grid.",
        "",
        "## Currents per unit at tt, 27 C, 1.8 V",
        "",
        "| Device | W/L (um) | Current per unit (nA) | Per square, against the core unit |",
        "|---|---|---|---|",
    ]
    for candidate in (*CANDIDATES, CORE_UNIT):
        current = at_reference.get(candidate.name, tcomp0["unit"])
        per_square = (current / candidate.w_um * candidate.l_um) / (unit_current / CORE_UNIT.w_um * CORE_UNIT.l_um)
        label = "core unit (i_1)" if candidate is CORE_UNIT else candidate.name
        lines.append(f"| {label}, {candidate.device} | {candidate.w_um:g}/{candidate.l_um:g} | {current:.3f} | "
                     f"{per_square:.3f} |")
    lines += [f"| one output, low range (i_u) | | {tcomp0['output']['reference']:.3f} | |", ""]

    lines += [
        "## Each candidate alone",
        "",
        "| Candidate | i_x (nA) | " + " | ".join(f"Drift {name}" for name in corner_names)
        + " | Spread at 27 C | Total inaccuracy |",
        "|---" * (len(corner_names) + 4) + "|",
    ]
    for result in results:
        alone = result["alone"]
        lines.append(f"| {result['candidate'].name} | {result['i_x']:.3f} | "
                     + " | ".join(signed(alone["drift"][name]) for name in corner_names)
                     + f" | {spread_text(alone['spread'])} | {total_text(alone)} |")
    lines.append("")

    lines += [
        "## Blends",
        "",
        "| Candidate | Blend | Output at tt (nA) | " + " | ".join(f"Drift {name}" for name in corner_names)
        + " | Spread at 27 C | Total inaccuracy | X gate area (um2) | N_X i_x / I_T | Verdict |",
        "|---" * (len(corner_names) + 8) + "|",
    ]
    for result in results:
        name = result["candidate"].name
        if not result["blend"]:
            lines.append(f"| {name} | none |" + " |" * (len(corner_names) + 5) + f" {result['verdict']} |")
            continue
        blended = result["blended"]
        lines.append(f"| {name} | {blend_text(result)} | {blended['reference']:.3f} | "
                     + " | ".join(signed(blended["drift"][corner]) for corner in corner_names)
                     + f" | {spread_text(blended['spread'])} | {total_text(blended)} | "
                     f"{result['gate_area_um2']:.0f} | {result['x_share']:.2f} | {result['verdict']} |")
    output = tcomp0["output"]
    lines.append(f"| TCOMP = 0 (i_u) | | {output['reference']:.3f} | "
                 + " | ".join(signed(output["drift"][corner]) for corner in corner_names)
                 + f" | {spread_text(output['spread'])} | {total_text(output)} | | | |")
    lines += [
        "",
        "N_X i_x / I_T is the factor by which a subtracting blend scales the relative error of X and of the "
        "blend units. The blended figures come from currents per unit, so they leave out the replica's own "
        "error, the mismatch of every unit and the ratio of the output unit to the VBPT diode, which the "
        "benches of the built branch measure.",
    ]
    lines.append("")

    lines += ["## Choice", ""]
    if not chosen:
        lines.append(f"No candidate has a blend whose drift at tt is at most {DRIFT_LIMIT_PCT:g}%, so none can "
                     f"be built. TCOMP = 0 has a total inaccuracy of {output['total']:.2f}%.")
    else:
        blended = chosen["blended"]
        lines.append(f"We build {chosen['candidate'].name} ({chosen['candidate'].device}, "
                     f"{chosen['candidate'].w_um:g}/{chosen['candidate'].l_um:g} um) with {blend_text(chosen)}, "
                     f"and {chosen['gate_area_um2']:.0f} um2 of X gate on the replica's gate line. Its output is "
                     f"{blended['reference']:.2f} nA per unit at tt, 27 C, 1.8 V, "
                     f"its drift at tt {signed(blended['drift'][REFERENCE_CORNER])}, and its total inaccuracy "
                     f"{blended['total']:.2f}% against {output['total']:.2f}% for TCOMP = 0.")
        lines.append("")
        if chosen["beats_tcomp0"]:
            lines.append("The compensated output is more accurate over the grid than TCOMP = 0.")
        else:
            lines.append("No candidate beats TCOMP = 0 on total inaccuracy. The compensated mode trades a flat "
                         "current at tt for a larger spread over corners.")
    lines.append("")
    return "\n".join(lines)


# RUN

def simulate(corner_list, at, out, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corner_list), "--samples", "0",
               "--out", str(out), "-j", str(jobs)]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    lines = result.stdout.rstrip().splitlines()
    if result.returncode != 0 or not lines or not lines[-1].startswith("Not a sign-off."):
        raise CandidateError(f"{' '.join(command)} failed with exit {result.returncode}:\n"
                             f"{result.stdout}{result.stderr}")
    return " ".join(command), result.stdout


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise CandidateError(f"git describe failed: {result.stderr}")
    return result.stdout.strip()


def analyse(text, supplies_of):
    points = grid(supplies_of)
    runs = read_runs(text, supplies_of)
    check_grid(runs, points)
    tcomp0 = {"unit": runs[reference(supplies_of)][CORE_UNIT.figure],
              "output": summary(series(runs, points, OUTPUT), points, supplies_of)}
    results = evaluate(runs, points, supplies_of)
    chosen = choose(results, tcomp0["output"]["total"])
    return results, tcomp0, chosen


def run(out, jobs=JOBS):
    supplies_of = corners()
    temps = "temp=" + ",".join(f"{temp:g}" for temp in TEMPS)
    # The supply ends in one call for every corner, and a second call for the corners whose own
    # supply lies between them (tt), so that drift at tt is taken at 1.8 V.
    calls = [(list(supplies_of), [temps, "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES)], RUN / "ends"),
             ([name for name, own in supplies_of.items() if own not in SUPPLIES], [temps], RUN / "own")]
    commands, texts = [], []
    start = time.monotonic()
    for corner_list, at, folder in calls:
        if corner_list:
            command, text = simulate(corner_list, at, folder, jobs)
            commands.append(command)
            texts.append(text)
    wall_s = time.monotonic() - start

    results, tcomp0, chosen = analyse("\n".join(texts), supplies_of)
    pathlib.Path(out).write_text(render(results, tcomp0, chosen, supplies_of, commands, jobs, wall_s, commit()))
    return results, tcomp0, chosen, wall_s


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.tcomp_candidates",
                                     description="Measure the PTAT-compensation candidates and choose X")
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    options = parser.parse_args(argv)
    try:
        results, tcomp0, chosen, wall_s = run(options.out, options.jobs)
    except (CandidateError, OSError) as error:
        print(f"humbias.tcomp_candidates: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result['candidate'].name}: {blend_text(result)}, {result['verdict']}")
    print(f"TCOMP = 0 total inaccuracy {tcomp0['output']['total']:.2f}%")
    print(f"chosen: {chosen['candidate'].name if chosen else 'none'}; {wall_s / 60:.1f} minutes; wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
