import pathlib

import numpy as np
import pytest

from humbias import accuracy as acc

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = (ROOT / "tests" / "cases" / "accuracy_sim_output.txt").read_text()
SUPPLIES_OF = {"tt": 1.8, "ss": 1.62, "ff": 1.98}


def figures(text=OUTPUT):
    return acc.analyse(acc.read_runs(text, SUPPLIES_OF), SUPPLIES_OF)


# GRID

def test_calls_cover_every_needed_point_once():
    covered = []
    for corners, at, _ in acc.calls(SUPPLIES_OF):
        settings = dict(setting.split("=") for setting in at)
        supplies = [float(vdd) for vdd in settings["vdd"].split(",")] if "vdd" in settings else None
        covered += [(corner, float(temp), vdd) for corner in corners for temp in settings["temp"].split(",")
                    for vdd in supplies or [SUPPLIES_OF[corner]]]
    assert sorted(covered) == sorted(acc.needed(SUPPLIES_OF))
    assert len(covered) == len(set(covered)) == 36


def test_supply_is_the_corner_own_where_the_run_does_not_set_it():
    runs = acc.read_runs(OUTPUT, SUPPLIES_OF)
    assert len(runs) == 72
    assert (1, ("tt", 10.0, 1.8)) in runs and (0, ("ff", 50.0, 1.98)) in runs
    assert list(runs[0, ("tt", 0.0, 1.62)]) == [20.0, 20.0, 20.0, 20.2]


# FIGURES

def test_total_and_drift_of_both_modes():
    found = figures()
    assert found[0]["total"] == pytest.approx(7.5)
    assert found[0]["where"] == ("ff", 70.0, 1.98)
    assert found[1]["total"] == pytest.approx(2.0)
    assert found[1]["where"] == ("ss", 0.0, 1.62)
    assert found[0]["drift"] == pytest.approx({"tt": 0.0, "ss": 100 * (20 / 18.6 - 1), "ff": 7.5})
    assert found[1]["drift"] == pytest.approx({"tt": -1.5, "ss": 100 * (20 / 20.4 - 1), "ff": -1.0})
    assert found[0]["reference"] == pytest.approx(20.05)


def test_each_output_is_held_to_its_own_reference():
    # Output 3 of TCOMP = 0 runs 1% high everywhere, so it deviates nowhere by itself.
    deviation = figures()[0]["deviation"]
    assert np.count_nonzero(np.abs(deviation) > 1e-9) == 2


@pytest.mark.parametrize("values, expected", [
    ([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([5.0, -3.0], 5.0), ([-3.0, 5.0], 5.0)])
def test_largest_keeps_the_sign_in_either_order(values, expected):
    assert acc.largest(values) == expected


def test_mode_pays_only_with_the_smaller_total():
    assert acc.pays({0: {"total": 7.5}, 1: {"total": -2.0}}) == (True, pytest.approx(3.75))
    assert acc.pays({0: {"total": -2.0}, 1: {"total": 7.5}}) == (False, pytest.approx(2.0 / 7.5))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("lo ss temp=0.0 tcomp=1.0 vdd=1.62: iout0_na=20.4", "lo ss temp=0.0 tcomp=1.0 vdd=1.62: iout0_na=nan"),
    lambda text: text.replace("lo ff temp=70.0 tcomp=0.0 vdd=1.98: iout0_na=21.5, ", "lo ff temp=70.0 tcomp=0.0 vdd=1.98: "),
    lambda text: text.replace("lo tt temp=27.0 tcomp=0.0 vdd=1.62", "lo nokit temp=27.0 tcomp=0.0 vdd=1.62"),
    lambda text: text.replace("lo tt temp=0.0 tcomp=1.0 vdd=1.98", "lo tt temp=0.0 vdd=1.98"),
    lambda text: text.replace("lo ss temp=10.0 tcomp=1.0", "lo ss temp=10.0 tcomp=2.0"),
    lambda text: text.replace("iout2_na=19.7", "iout2_na=-19.7"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("lo tt temp=27.0 tcomp=1.0:")),
    lambda text: text + text.splitlines()[0] + "\n",
    lambda text: text.replace("lo ss temp=10.0 tcomp=0.0:", "lo ss temp=15.0 tcomp=0.0:"),
    lambda text: "",
])
def test_missing_repeated_or_garbled_runs_fail(change):
    with pytest.raises(acc.AccuracyError):
        figures(change(OUTPUT))


# HIGH-RANGE SPREAD

def spread_run(folder, values, where="tt tcomp=1.0"):
    rows = "\n".join(f"hi_spread,{where} sample {index},{value},%,schematic" for index, value in enumerate(values, 1))
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + rows + "\n")
    worst = max(values)
    text = (f"row hi_spread, met on the schematic: {worst} % (at most 1.5) at {where}; {len(values)} values\n"
            "Not a sign-off.\n")
    return text, path


@pytest.mark.parametrize("values, sample", [([0.4, 0.9, 0.6], "tt tcomp=1.0 sample 2"),
                                            ([0.9, 0.4, 0.6], "tt tcomp=1.0 sample 1")])
def test_spread_takes_the_worst_sample(tmp_path, values, sample):
    text, path = spread_run(tmp_path, values)
    found = acc.spread_figures(text, path, count=3)
    assert (found["worst"], found["sample"], found["median"]) == (0.9, sample, 0.6)


def test_spread_fails_when_the_samples_disagree_with_the_row(tmp_path):
    text, path = spread_run(tmp_path, [0.4, 0.9, 0.6])
    with pytest.raises(acc.AccuracyError):
        acc.spread_figures(text.replace("0.9 %", "1.8 %"), path, count=3)


@pytest.mark.parametrize("count, where", [(4, "tt tcomp=1.0"), (3, "tt")])
def test_spread_fails_on_a_short_run_or_without_tcomp(tmp_path, count, where):
    text, path = spread_run(tmp_path, [0.4, 0.9, 0.6], where)
    with pytest.raises(acc.AccuracyError):
        acc.spread_figures(text, path, count=count)


def test_spread_fails_without_its_values(tmp_path):
    text, _ = spread_run(tmp_path, [0.4, 0.9, 0.6])
    with pytest.raises(acc.AccuracyError):
        acc.spread_figures(text, tmp_path / "absent.csv", count=3)


# PLOT

def test_drift_plot_is_small_and_refuses_an_unknown_corner(tmp_path):
    import plots

    found = figures()
    curves = acc.drift_curves(acc.read_runs(OUTPUT, SUPPLIES_OF), SUPPLIES_OF)
    path = tmp_path / "plot_drift.png"
    plots.drift_plot(curves, found, path)
    assert 0 < path.stat().st_size < 200_000
    with pytest.raises(ValueError):
        plots.drift_plot({(0, "nokit"): [(0.0, 20.0)]}, found, path)
