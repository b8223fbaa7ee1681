import argparse
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from records import figure_lines, row_lines  # noqa: E402

OUTPUTS = range(4)
SUPPLIES = "1.62,1.71,1.8,1.89,1.98"
TEMPERATURES = "0,10,20,27,40,50,60,70"

RUNS = {
    "supply": ["signoff/humbias.toml", "lo", "--samples", "0", "--at", f"vdd={SUPPLIES}"],
    "temperature": ["signoff/humbias.toml", "lo", "--samples", "0", "--at", f"temp={TEMPERATURES}"],
    "startup": ["benches/plots.toml", "plot_startup", "--samples", "0", "--at", "range_hi=0,1"],
    "mismatch": ["signoff/humbias.toml", "lo", "--samples", "30"],
}


def simulate(name):
    config, bench, *settings = RUNS[name]
    command = ["signoff", "sim", config, bench, "--corner", "tt", *settings, "--out", f"build/plots/{name}", "-j", "2"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    # A missed row still exits 1 after the whole report, and its figures are plotted like any others.
    lines = result.stdout.rstrip().splitlines()
    if result.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        sys.exit(f"{' '.join(command)} failed with exit {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def swept(text, bench, name):
    points = []
    for where, figures in figure_lines(text, bench):
        corner, setting = where.split()
        key, value = setting.split("=")
        if key != name:
            raise ValueError(f"{bench} run at {where} is not a {name} sweep")
        points.append((float(value), [float(figures[f"iout{out}_na"]) for out in OUTPUTS]))
    return sorted(points)


# matplotlib is imported only to draw, so the parsers can be tested without it.
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    print(f"{path}: {path.stat().st_size / 1000:.0f} kB")


# CURRENT AGAINST SUPPLY AND TEMPERATURE

def sweep_plot(points, label, path):
    figure, axes = pyplot().subplots(figsize=(6, 3.5))
    for out in OUTPUTS:
        axes.plot([x for x, _ in points], [currents[out] for _, currents in points], marker="o", label=f"IOUT{out}")
    axes.set_xlabel(label)
    axes.set_ylabel("Output current (nA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


# START-UP

def waves(run_folder):
    path = run_folder / "startup_waves.txt"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the plot_startup run wrote no waveforms")
    rows = path.read_text().splitlines()
    names = rows[0].split()
    columns = list(zip(*(map(float, row.split()) for row in rows[1:])))
    if len(columns) != len(names) or len(columns[0]) < 100:
        raise ValueError(f"{path} holds {len(columns)} columns for {len(names)} names")
    return dict(zip(names, columns))


def startup_plot(text, path):
    runs = figure_lines(text, "plot_startup")
    if len(runs) != 2:
        raise ValueError(f"expected two plot_startup runs, found {len(runs)}")
    figure, panels = pyplot().subplots(2, 1, figsize=(6, 5), sharex=True)
    for axes, (where, _) in zip(panels, sorted(runs)):
        folder = ROOT / "build" / "plots" / "startup" / "spec" / "plot_startup" / where.replace(" ", "_").replace("=", "_")
        data = waves(folder)
        time_us = [t * 1e6 for t in data["time"]]
        for out in OUTPUTS:
            axes.plot(time_us, [i * 1e9 for i in data[f"i(vsense{out})"]], label=f"IOUT{out}", linewidth=1)
        supply = axes.twinx()
        supply.plot(time_us, data["v(supply)"], color="gray", linestyle="--", linewidth=1)
        supply.set_ylabel("VDD (V)", color="gray")
        supply.set_ylim(0, 2.2)
        high = float(where.split("range_hi=")[1]) > 0
        axes.set_title(f"RANGE = {int(high)} ({200 if high else 20} nA)", fontsize=9)
        axes.set_ylabel("Output current (nA)")
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8, loc="lower right")
    panels[-1].set_xlabel("Time (us)")
    save(figure, path)


# MISMATCH

def measured(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times in the run log")
    return float(found[0])


# signoff sim prints only the spread of a sampled run, so each sample's value is read from its own
# run log, and their sigma/mean must equal the one of the printed row.
def sample_currents(folder, text, count=30):
    logs = sorted(folder.glob("tt_sample_*/run.log"))
    if len(logs) != count:
        raise ValueError(f"expected {count} sample runs in {folder}, found {len(logs)}")
    samples = [measured(log.read_text(), "iout0_na") for log in logs]
    rows = {row: detail for row, _, detail in row_lines(text)}
    if "lo_sigma_out0" not in rows:
        raise ValueError("the run printed no lo_sigma_out0 row")
    printed = float(rows["lo_sigma_out0"].split()[0])
    own = statistics.stdev(samples) / statistics.mean(samples)
    if abs(own / printed - 1) > 1e-3:
        raise ValueError(f"sigma/mean of the run logs is {own}, the row printed {printed}")
    return samples


def mismatch_plot(samples, path):
    mean = statistics.mean(samples)
    sigma = statistics.stdev(samples)
    figure, axes = pyplot().subplots(figsize=(6, 3.5))
    axes.hist(samples, bins=10, edgecolor="black")
    axes.axvline(mean, color="black", linestyle="--", label=f"mean {mean:.2f} nA, sigma {sigma:.3f} nA ({sigma / mean * 100:.2f}%)")
    axes.set_xlabel("IOUT0 at RANGE = 0 (nA)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=8)
    save(figure, path)


# DRIFT OF BOTH MODES
# Drawn from the runs of humbias.accuracy (make tcomp-records), which hold every point of the curves.

def drift_plot(curves, figures, path):
    colours = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    figure, axes = pyplot().subplots(figsize=(6, 3.5))
    for (mode, corner), points in sorted(curves.items()):
        if corner not in colours:
            raise ValueError(f"no colour for corner {corner}")
        drift = figures[mode]["drift"][corner]
        axes.plot([temp for temp, _ in points], [current for _, current in points], marker="o" if mode else "s",
                  markersize=4, color=colours[corner], linestyle="-" if mode else "--",
                  label=f"{corner}, TCOMP = {mode} ({drift:+.1f}%)")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Output current, RANGE = 0 (nA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(RUNS)} (default all)")
    options = parser.parse_args(argv)
    unknown = set(options.plots) - set(RUNS)
    if unknown:
        parser.error(f"no plot named {', '.join(sorted(unknown))}")
    options.plots = options.plots or list(RUNS)
    options.out.mkdir(parents=True, exist_ok=True)

    if "supply" in options.plots:
        sweep_plot(swept(simulate("supply"), "lo", "vdd"), "VDD (V)", options.out / "plot_supply.png")
    if "temperature" in options.plots:
        sweep_plot(swept(simulate("temperature"), "lo", "temp"), "Temperature (C)", options.out / "plot_temperature.png")
    if "startup" in options.plots:
        startup_plot(simulate("startup"), options.out / "plot_startup.png")
    if "mismatch" in options.plots:
        text = simulate("mismatch")
        samples = sample_currents(ROOT / "build" / "plots" / "mismatch" / "spec" / "lo", text)
        mismatch_plot(samples, options.out / "plot_mismatch.png")


if __name__ == "__main__":
    main()
