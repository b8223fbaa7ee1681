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
JOBS = "3"
RUN = pathlib.Path("build/spread")
COMMAND = "make spread"
DRAWS = ("z_core", "z0", "z1", "z2", "z3")
SENSE_LINE = re.compile(rf"^\s*v(\d+)_(\d)#branch\s*=\s*({model.NUMBER})\s*$", re.I)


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

def simulate(bench, samples, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(samples),
               "--out", str(out), "-j", JOBS]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.rstrip().splitlines()
    # A missed row exits 1 after the whole report; its figures are still recorded
    if result.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise SpreadError(f"{' '.join(command)} failed with exit {result.returncode}:\n"
                          f"{result.stdout}{result.stderr}")
    return " ".join(command), result.stdout


def transistor_sigmas(text, count=TRANSISTOR_SAMPLES):
    """Each output's sigma/mean in percent from the lo_sigma_outN rows."""
    rows = {row: detail for row, _, detail in records.row_lines(text)}
    sigmas = []
    for index in range(model.OUTPUTS):
        detail = rows.get(f"lo_sigma_out{index}")
        match = re.match(rf"({model.NUMBER}) .*sigma/mean of (\d+) samples", detail or "")
        if not match:
            raise SpreadError(f"no sigma/mean of output {index} in:\n{text}")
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


def model_parameters(text):
    """i_sq, ls and g_out that the model bench printed at tt."""
    found = records.figure_lines(text, "model")
    if len(found) != 1:
        raise SpreadError(f"expected one model run, found {len(found)}")
    figures = found[0][1]
    try:
        return {"i_sq": float(figures["i_sq_na"]) * 1e-9,
                "ls": float(figures["ls_pct_per_v"]) / 100.0,
                "g_out": float(figures["g_out_pct_per_v"]) / 100.0}
    except (KeyError, ValueError) as error:
        raise SpreadError(f"model bench printed no usable {error}") from error


# MODEL RUN

def draws(seed=SEED, samples=SAMPLES):
    return np.random.default_rng(seed).standard_normal((samples, len(DRAWS)))


def spread_deck(folder, parameters, table):
    lines = [
        f"* Verilog-A model of humbias over {len(table)} mismatch samples",
        model.model_card(parameters),
        f"vsupply vdd 0 {SUPPLY:g}",
        f"ven en 0 {SUPPLY:g}",
        "vrange range 0 0",
        "",
        "* Every output drives one fixed load voltage. The receiver diodes of a few thousand samples",
        "* take gigabytes in ngspice, and g_out moves an output by less than 1e-4 per volt.",
        f"vload load 0 {LOAD_VOLTAGE:g}",
    ]
    for sample, row in enumerate(table):
        outputs = [f"o{sample}_{index}" for index in range(model.OUTPUTS)]
        lines.append(model.instance_line(f"n{sample}", ["vdd", "0", "en", "range", *outputs],
                                         dict(zip(DRAWS, row))))
        for index, node in enumerate(outputs):
            lines.append(f"v{sample}_{index} {node} load 0")
    senses = [f"v{sample}_{index}#branch" for sample in range(len(table)) for index in range(model.OUTPUTS)]
    for start in range(0, len(senses), 50):
        lines.append(".save " + " ".join(senses[start:start + 50]))
    lines += [
        ".control",
        f"pre_osdi {model.COMPILED}",
        "set num_threads=1",
        "op",
        "echo range low",
        "print all",
        f"alter vrange dc = {SUPPLY:g}",
        "op",
        "echo range high",
        "print all",
        "quit",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "spread.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_currents(text, samples):
    """Output currents of both ranges, each an array of samples by outputs."""
    tables, current = {}, None
    for line in text.splitlines():
        if line.strip() in ("range low", "range high"):
            current = line.split()[1]
            tables[current] = np.full((samples, model.OUTPUTS), np.nan)
            continue
        match = SENSE_LINE.match(line)
        if match and current:
            tables[current][int(match.group(1)), int(match.group(2))] = float(match.group(3))
    if set(tables) != {"low", "high"}:
        raise SpreadError("model run printed no currents for both ranges")
    for name, table in tables.items():
        if not np.all(np.isfinite(table)) or np.any(table <= 0.0):
            raise SpreadError(f"model run left currents missing or not positive at {name} range")
    return tables["low"], tables["high"]


# RECORD

def agreement(value, interval):
    return "yes" if interval[0] <= value <= interval[1] else "no"


def write_record(path, result):
    model_sigma, transistor_sigma = result["model_sigma"], result["transistor_sigma"]
    spread_interval = result["spread_interval"]
    lines = [
        f"Generated by `{COMMAND}` (python3 -m humbias.spread), not edited by hand.",
        "",
        "# Model spread against the transistors",
        "",
        f"We ran the Verilog-A model at {CORNER} over {SAMPLES} samples of its own draws "
        f"(numpy default_rng, seed {SEED}), one instance a sample with every output held at "
        f"{LOAD_VOLTAGE:g} V, in an operating point at {SUPPLY:g} V at low and at high range. Its I_SQ, LS "
        f"and g_out are those that the model bench printed at {CORNER}. The transistor figures come from the "
        f"{TRANSISTOR_SAMPLES}-sample runs of the lo and hi benches on the extracted array, and sigma/mean is "
        f"the statistic that signoff computed for the lo_sigma rows. Each transistor figure carries its "
        f"{100 * CONFIDENCE:.0f}% confidence interval, chi-square with {TRANSISTOR_SAMPLES - 1} degrees of "
        f"freedom for sigma/mean and Student t for the mean spread. The model agrees where its figure falls "
        f"inside that interval.",
        "",
        f"The model agrees with the transistors on {result['agreements']} of {model.OUTPUTS + 1} figures.",
        "",
        "Runs:",
        "",
        *[f"- `{command}`" for command in result["commands"]],
        "",
        "## Output sigma/mean, low range",
        "",
        f"| Output | Model, {SAMPLES} samples | Transistors, {TRANSISTOR_SAMPLES} samples | "
        f"{100 * CONFIDENCE:.0f}% interval | Agrees |",
        "|---|---|---|---|---|",
    ]
    for index in range(model.OUTPUTS):
        interval = result["sigma_intervals"][index]
        lines.append(f"| IOUT{index} | {model_sigma[index]:.3f}% | {transistor_sigma[index]:.3f}% | "
                     f"{interval[0]:.3f}% to {interval[1]:.3f}% | {agreement(model_sigma[index], interval)} |")
    lines += [
        "",
        "## Spread among the four outputs, high range",
        "",
        "The figure is the sample standard deviation of the four outputs over their mean within one sample, "
        "averaged over the samples.",
        "",
        f"| Figure | Model, {SAMPLES} samples | Transistors, {TRANSISTOR_SAMPLES} samples | "
        f"{100 * CONFIDENCE:.0f}% interval | Agrees |",
        "|---|---|---|---|---|",
        f"| Mean spread | {result['model_spread']:.3f}% | {result['transistor_spread']:.3f}% | "
        f"{spread_interval[0]:.3f}% to {spread_interval[1]:.3f}% | "
        f"{agreement(result['model_spread'], spread_interval)} |",
        f"| Largest spread | {result['model_spread_max']:.3f}% | {result['transistor_spread_max']:.3f}% | | |",
        "",
        f"{result['model_over_limit']} of {SAMPLES} model samples exceed the 1.5% limit of hi_spread.",
        "",
    ]
    pathlib.Path(path).write_text("\n".join(lines))


def run(out):
    commands = []
    command, text = simulate("model", 0, RUN / "model")
    commands.append(command)
    constants = model.model_constants(model.load_units())
    parameters = {**constants, **model_parameters(text)}

    table = draws()
    deck = spread_deck(RUN / "spread", parameters, table)
    low, high = read_currents(model.run_ngspice(deck), SAMPLES)

    command, text = simulate("lo", TRANSISTOR_SAMPLES, RUN / "lo")
    commands.append(command)
    transistor_sigma = transistor_sigmas(text)
    command, _ = simulate("hi", TRANSISTOR_SAMPLES, RUN / "hi")
    commands.append(command)
    spreads = transistor_spreads(RUN / "hi" / "spec" / "values.csv")

    model_spreads = spread_pct(high)
    result = {
        "commands": commands,
        "model_sigma": sigma_over_mean_pct(low),
        "transistor_sigma": transistor_sigma,
        "sigma_intervals": [sigma_interval(value, TRANSISTOR_SAMPLES) for value in transistor_sigma],
        "model_spread": float(model_spreads.mean()),
        "model_spread_max": float(model_spreads.max()),
        "model_over_limit": int(np.sum(model_spreads > 1.5)),
        "transistor_spread": float(np.mean(spreads)),
        "transistor_spread_max": float(np.max(spreads)),
        "spread_interval": mean_interval(spreads),
    }
    result["agreements"] = sum(
        agreement(value, interval) == "yes"
        for value, interval in zip([*result["model_sigma"], result["model_spread"]],
                                   [*result["sigma_intervals"], result["spread_interval"]]))
    write_record(out, result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.spread",
                                     description="Model Monte Carlo against the 30-sample transistor runs")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        result = run(options.out)
    except (SpreadError, model.ModelError, ValueError, OSError) as error:
        print(f"humbias.spread: {error}", file=sys.stderr)
        return 1
    for index in range(model.OUTPUTS):
        low, high = result["sigma_intervals"][index]
        print(f"IOUT{index} sigma/mean: model {result['model_sigma'][index]:.3f}%, transistors "
              f"{result['transistor_sigma'][index]:.3f}% ({low:.3f} to {high:.3f}%)")
    low, high = result["spread_interval"]
    print(f"mean spread: model {result['model_spread']:.3f}%, transistors {result['transistor_spread']:.3f}% "
          f"({low:.3f} to {high:.3f}%)")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
