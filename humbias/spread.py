import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import stats

from humbias import model

sys.path.insert(0, str(model.ROOT / "benches"))
import records  # noqa: E402

CONFIG = "signoff/humbias.toml"
CORNER = "tt"
SUPPLY = 1.8
LOAD_VOLTAGE = 0.5  # V, near a receiver diode at 20 nA
SEED = 130
SAMPLES = 2000
TRANSISTOR_SAMPLES = 30
CONFIDENCE = 0.90
JOBS = 3
RUN = pathlib.Path("build/spread")
COMMAND = "make spread"
DRAWS = ("z_core", "z0", "z1", "z2", "z3", "z_tc")
SENSE_LINE = re.compile(rf"^\s*v(\d+)_(\d)#branch\s*=\s*({model.NUMBER})\s*$", re.I)
# operating points of the spread deck, as (TCOMP, RANGE)
POINTS = ((0, "low"), (0, "high"), (1, "low"))
POINT_LINE = re.compile(r"^tcomp (\d) range (low|high)$")


class SpreadError(RuntimeError):
    pass


# CONFIDENCE INTERVALS

def sigma_interval(ratio, count, confidence=CONFIDENCE):
    """Chi-square interval of a sigma (or sigma/mean at a well-known mean) from count samples."""
    if count < 2 or ratio < 0.0:
        raise SpreadError(f"no interval from {count} samples and sigma {ratio}")
    tail = 0.5 * (1.0 - confidence)
    dof = count - 1
    return (ratio * math.sqrt(dof / stats.chi2.ppf(1.0 - tail, dof)),
            ratio * math.sqrt(dof / stats.chi2.ppf(tail, dof)))


def mean_interval(values, confidence=CONFIDENCE):
    """Student t interval of a mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SpreadError(f"no interval from {values.size} values")
    tail = 0.5 * (1.0 - confidence)
    half = stats.t.ppf(1.0 - tail, values.size - 1) * values.std(ddof=1) / math.sqrt(values.size)
    return values.mean() - half, values.mean() + half


def spread_pct(currents):
    """Sample standard deviation over mean of each row, in percent, as benches/hi.sp prints it."""
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    return 100.0 * currents.std(axis=1, ddof=1) / currents.mean(axis=1)


def sigma_over_mean_pct(currents):
    currents = np.asarray(currents, dtype=float)
    return 100.0 * currents.std(axis=0, ddof=1) / currents.mean(axis=0)


# TRANSISTOR RUNS

def simulate(bench, samples, out, jobs=JOBS):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(samples),
               "--out", str(out), "-j", str(jobs)]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.rstrip().splitlines()
    # A missed row exits 1 after the whole report; its figures are still recorded
    if result.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise SpreadError(f"{' '.join(command)} failed with exit {result.returncode}:\n"
                          f"{result.stdout}{result.stderr}")
    return " ".join(command), result.stdout


def transistor_sigmas(text, count=TRANSISTOR_SAMPLES, tcomp=0):
    """Each output's sigma/mean in percent from the lo_sigma_outN or lo_sigma_tcomp_outN rows."""
    rows = {row: detail for row, _, detail in records.row_lines(text)}
    sigmas = []
    for index in range(model.OUTPUTS):
        detail = rows.get(f"lo_sigma_tcomp_out{index}" if tcomp else f"lo_sigma_out{index}")
        match = re.match(rf"({model.NUMBER}) .*sigma/mean of (\d+) samples", detail or "")
        if not match:
            raise SpreadError(f"no sigma/mean of output {index} with TCOMP = {tcomp} in:\n{text}")
        if bool(records.TCOMP_HIGH.search(detail)) != bool(tcomp):
            raise SpreadError(f"output {index} was not run with TCOMP = {tcomp}: {detail}")
        if int(match.group(2)) != count:
            raise SpreadError(f"output {index} has {match.group(2)} samples, expected {count}")
        sigmas.append(100.0 * float(match.group(1)))
    return sigmas


def transistor_spreads(values_csv, count=TRANSISTOR_SAMPLES):
    """hi_spread of every sample from signoff's values.csv."""
    try:
        with open(values_csv, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == "hi_spread"]
        spreads = [float(row["value"]) for row in rows]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise SpreadError(f"cannot read hi_spread from {values_csv}: {error}") from error
    if len(spreads) != count:
        raise SpreadError(f"{values_csv} holds {len(spreads)} hi_spread values, expected {count}")
    return spreads


def model_parameters(text, tcomp=0):
    """i_sq, ls and g_out that the model bench printed at tt, and with TCOMP = 1 dvt and n_x."""
    found = [(where, figures) for where, figures in records.figure_lines(text, "model")
             if bool(records.TCOMP_HIGH.search(where)) == bool(tcomp)]
    if len(found) != 1:
        raise SpreadError(f"expected one model run with TCOMP = {tcomp}, found {len(found)}")
    where, figures = found[0]
    try:
        if tcomp:
            return {"dvt": float(figures["dvt_mv"]) * 1e-3, "n_x": float(figures["n_x"]),
                    "sigma_tc": float(figures["sigma_tc_pct"])}
        return {"i_sq": float(figures["i_sq_na"]) * 1e-9,
                "ls": float(figures["ls_pct_per_v"]) / 100.0,
                "g_out": float(figures["g_out_pct_per_v"]) / 100.0}
    except (KeyError, ValueError) as error:
        raise SpreadError(f"model bench printed no usable {error}") from error


# MODEL RUN

def draws(seed=SEED, samples=SAMPLES):
    # z_tc comes after the draws of the TCOMP = 0 model, which keep their values
    generator = np.random.default_rng(seed)
    table = generator.standard_normal((samples, len(DRAWS) - 1))
    return np.hstack([table, generator.standard_normal((samples, 1))])


def spread_deck(folder, parameters, table):
    lines = [
        f"* Verilog-A model of humbias over {len(table)} mismatch samples",
        model.model_card(parameters, tcomp=True),
        f"vsupply vdd 0 {SUPPLY:g}",
        f"ven en 0 {SUPPLY:g}",
        "vrange range 0 0",
        "vtcomp tcomp 0 0",
        "",
        "* Every output drives one fixed load voltage. The receiver diodes of a few thousand samples",
        "* take gigabytes in ngspice, and g_out moves an output by less than 1e-4 per volt.",
        f"vload load 0 {LOAD_VOLTAGE:g}",
    ]
    for sample, row in enumerate(table):
        outputs = [f"o{sample}_{index}" for index in range(model.OUTPUTS)]
        lines.append(model.instance_line(f"n{sample}", ["vdd", "0", "en", "range", "tcomp", *outputs],
                                         dict(zip(DRAWS, row))))
        for index, node in enumerate(outputs):
            lines.append(f"v{sample}_{index} {node} load 0")
    senses = [f"v{sample}_{index}#branch" for sample in range(len(table)) for index in range(model.OUTPUTS)]
    for start in range(0, len(senses), 50):
        lines.append(".save " + " ".join(senses[start:start + 50]))
    lines += [".control", f"pre_osdi {model.COMPILED}", "set num_threads=1"]
    for tcomp, level in POINTS:
        lines += [
            f"alter vtcomp dc = {tcomp * SUPPLY:g}",
            f"alter vrange dc = {(level == 'high') * SUPPLY:g}",
            "op",
            f"echo tcomp {tcomp} range {level}",
            "print all",
        ]
    lines += ["quit", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "spread.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_currents(text, samples):
    """Output currents at each of POINTS, an array of samples by outputs each."""
    tables, current = {}, None
    for line in text.splitlines():
        point = POINT_LINE.match(line.strip())
        if point:
            current = (int(point.group(1)), point.group(2))
            if current in tables:
                raise SpreadError(f"model run printed {line.strip()!r} twice")
            tables[current] = np.full((samples, model.OUTPUTS), np.nan)
            continue
        match = SENSE_LINE.match(line)
        if match and current:
            sample, index = int(match.group(1)), int(match.group(2))
            if sample >= samples or index >= model.OUTPUTS:
                raise SpreadError(f"model run printed an unexpected current {line.strip()!r}")
            tables[current][sample, index] = float(match.group(3))
    if set(tables) != set(POINTS):
        raise SpreadError(f"model run printed currents at {sorted(tables)}, expected {list(POINTS)}")
    for (tcomp, level), table in tables.items():
        if not np.all(np.isfinite(table)) or np.any(table <= 0.0):
            raise SpreadError(f"model run left currents missing or not positive at TCOMP = {tcomp}, {level} range")
    return tables


# RECORD

def agreement(value, interval):
    return "yes" if interval[0] <= value <= interval[1] else "no"


def sigma_rows(model_sigma, transistor_sigma, intervals):
    return [f"| IOUT{index} | {model_sigma[index]:.3f}% | {transistor_sigma[index]:.3f}% | "
            f"{intervals[index][0]:.3f}% to {intervals[index][1]:.3f}% | "
            f"{agreement(model_sigma[index], intervals[index])} |"
            for index in range(model.OUTPUTS)]


def write_record(path, result):
    samples, transistor_samples = result["samples"], result["transistor_samples"]
    spread_interval = result["spread_interval"]
    header = (f"| Output | Model, {samples} samples | Transistors, {transistor_samples} samples | "
              f"{100 * CONFIDENCE:.0f}% interval | Agrees |")
    lines = [
        f"Generated by `{COMMAND}` (python3 -m humbias.spread), not edited by hand.",
        "",
        "# Model spread against the transistors",
        "",
        f"We ran the Verilog-A model at {CORNER} over {samples} samples of its own draws "
        f"(numpy default_rng, seed {SEED}), one instance a sample with every output held at "
        f"{LOAD_VOLTAGE:g} V, in an operating point at {SUPPLY:g} V at low and at high range with TCOMP = 0 "
        f"and at low range with TCOMP = 1. Its I_SQ, LS and g_out are those that the model bench printed at "
        f"{CORNER}, and its dVT ({1e3 * result['dvt']:.3f} mV) and n ({result['n_x']:.4g}) those of its run "
        f"with TCOMP = 1. The transistor figures come from the {transistor_samples}-sample runs of the lo and "
        f"hi benches on the extracted array, whose lo run covers both modes, and sigma/mean is the statistic "
        f"that signoff computed for the lo_sigma rows of each mode. Each transistor figure carries its "
        f"{100 * CONFIDENCE:.0f}% confidence interval, chi-square with {transistor_samples - 1} degrees of "
        f"freedom for sigma/mean and Student t for the mean spread. The model agrees where its figure falls "
        f"inside that interval.",
        "",
        f"The model agrees with the transistors on {result['agreements']} of {model.OUTPUTS + 1} figures "
        f"with TCOMP = 0 and on {result['agreements_tc']} of {model.OUTPUTS} with TCOMP = 1.",
        "",
        "Runs:",
        "",
        *[f"- `{command}`" for command in result["commands"]],
        "",
        "## Output sigma/mean, low range",
        "",
        header,
        "|---|---|---|---|---|",
        *sigma_rows(result["model_sigma"], result["transistor_sigma"], result["sigma_intervals"]),
        "",
        "## Spread among the four outputs, high range",
        "",
        "The figure is the sample standard deviation of the four outputs over their mean within one sample, "
        "averaged over the samples.",
        "",
        f"| Figure | Model, {samples} samples | Transistors, {transistor_samples} samples | "
        f"{100 * CONFIDENCE:.0f}% interval | Agrees |",
        "|---|---|---|---|---|",
        f"| Mean spread | {result['model_spread']:.3f}% | {result['transistor_spread']:.3f}% | "
        f"{spread_interval[0]:.3f}% to {spread_interval[1]:.3f}% | "
        f"{agreement(result['model_spread'], spread_interval)} |",
        f"| Largest spread | {result['model_spread_max']:.3f}% | {result['transistor_spread_max']:.3f}% | | |",
        "",
        f"{result['model_over_limit']} of {samples} model samples exceed the 1.5% limit of hi_spread.",
        "",
        "## Output sigma/mean, low range, TCOMP = 1",
        "",
        f"The model's shared error of the compensated branch is {result['branch_sigma']:.3f}% (one sigma), "
        f"with the replica, X and the blend each weighted by its share of I_T.",
        "",
        header,
        "|---|---|---|---|---|",
        *sigma_rows(result["model_sigma_tc"], result["transistor_sigma_tc"], result["sigma_intervals_tc"]),
        "",
    ]
    pathlib.Path(path).write_text("\n".join(lines))


def count_agreements(values, intervals):
    return sum(agreement(value, interval) == "yes" for value, interval in zip(values, intervals))


def run(out, samples=SAMPLES, transistor_samples=TRANSISTOR_SAMPLES, jobs=JOBS):
    commands = []
    command, text = simulate("model", 0, RUN / "model", jobs)
    commands.append(command)
    constants = model.model_constants(model.load_units())
    parameters = {**constants, **model_parameters(text), **model_parameters(text, tcomp=1)}

    deck = spread_deck(RUN / "spread", parameters, draws(samples=samples))
    currents = read_currents(model.run_ngspice(deck), samples)

    command, text = simulate("lo", transistor_samples, RUN / "lo", jobs)
    commands.append(command)
    transistor_sigma = transistor_sigmas(text, transistor_samples)
    transistor_sigma_tc = transistor_sigmas(text, transistor_samples, tcomp=1)
    command, _ = simulate("hi", transistor_samples, RUN / "hi", jobs)
    commands.append(command)
    spreads = transistor_spreads(RUN / "hi" / "spec" / "values.csv", transistor_samples)

    model_spreads = spread_pct(currents[0, "high"])
    result = {
        "commands": commands,
        "samples": samples,
        "transistor_samples": transistor_samples,
        "dvt": parameters["dvt"],
        "n_x": parameters["n_x"],
        "branch_sigma": parameters["sigma_tc"],
        "model_sigma": sigma_over_mean_pct(currents[0, "low"]),
        "transistor_sigma": transistor_sigma,
        "sigma_intervals": [sigma_interval(value, transistor_samples) for value in transistor_sigma],
        "model_spread": float(model_spreads.mean()),
        "model_spread_max": float(model_spreads.max()),
        "model_over_limit": int(np.sum(model_spreads > 1.5)),
        "transistor_spread": float(np.mean(spreads)),
        "transistor_spread_max": float(np.max(spreads)),
        "spread_interval": mean_interval(spreads),
        "model_sigma_tc": sigma_over_mean_pct(currents[1, "low"]),
        "transistor_sigma_tc": transistor_sigma_tc,
        "sigma_intervals_tc": [sigma_interval(value, transistor_samples) for value in transistor_sigma_tc],
    }
    result["agreements"] = count_agreements([*result["model_sigma"], result["model_spread"]],
                                            [*result["sigma_intervals"], result["spread_interval"]])
    result["agreements_tc"] = count_agreements(result["model_sigma_tc"], result["sigma_intervals_tc"])
    write_record(out, result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.spread",
                                     description="Model Monte Carlo against the 30-sample transistor runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="model samples")
    parser.add_argument("--transistor-samples", type=int, default=TRANSISTOR_SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    options = parser.parse_args(argv)
    if options.samples < 2 or options.transistor_samples < 2 or options.jobs < 1:
        parser.error("samples need at least 2 of each, and jobs at least 1")
    try:
        result = run(options.out, options.samples, options.transistor_samples, options.jobs)
    except (SpreadError, model.ModelError, ValueError, OSError) as error:
        print(f"humbias.spread: {error}", file=sys.stderr)
        return 1
    for label, suffix in (("TCOMP = 0", ""), ("TCOMP = 1", "_tc")):
        for index in range(model.OUTPUTS):
            low, high = result[f"sigma_intervals{suffix}"][index]
            print(f"{label}, IOUT{index} sigma/mean: model {result[f'model_sigma{suffix}'][index]:.3f}%, "
                  f"transistors {result[f'transistor_sigma{suffix}'][index]:.3f}% ({low:.3f} to {high:.3f}%)")
    low, high = result["spread_interval"]
    print(f"TCOMP = 0, mean spread: model {result['model_spread']:.3f}%, transistors "
          f"{result['transistor_spread']:.3f}% ({low:.3f} to {high:.3f}%)")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
