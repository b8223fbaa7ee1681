import pathlib

import numpy as np
import pytest

from humbias import tcomp_candidates as tc

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = (ROOT / "tests" / "cases" / "tcomp_sim_output.txt").read_text()
SUPPLIES_OF = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
POINTS = tc.grid(SUPPLIES_OF)


def along_temperature(at_zero, slope_per_70c):
    return np.array([at_zero * (1 + slope_per_70c * temp / 70) for _, temp, _ in POINTS])


# GRID

def test_grid_has_both_supply_ends_everywhere_and_tt_at_its_own_supply():
    assert len(POINTS) == 2 * 3 * 2 + 3 * 3
    assert ("tt", 27.0, 1.8) in POINTS and ("ss", 70.0, 1.98) in POINTS
    assert ("ss", 0.0, 1.8) not in POINTS


def test_locked_corners_are_read_with_their_own_supplies():
    assert tc.corners() == {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf_hot": 1.98, "fs_cold": 1.98}


# FIGURES

def test_drift_is_signed_and_relative_to_the_cold_end():
    assert tc.drift_pct(20.0, 22.0) == pytest.approx(10.0)
    assert tc.drift_pct(22.0, 20.0) == pytest.approx(-100.0 * 2 / 22)


@pytest.mark.parametrize("deviations, expected", [
    ([3.0, -5.0], (-5.0, "b")),
    ([-5.0, 3.0], (-5.0, "a")),
    ([-3.0, 5.0], (5.0, "b")),
    ([5.0, -3.0], (5.0, "a")),
])
def test_worst_takes_the_largest_magnitude_in_either_order(deviations, expected):
    assert tc.worst(deviations, ["a", "b"]) == expected


@pytest.mark.parametrize("deviations, points", [([], []), ([1.0, float("nan")], ["a", "b"]), ([1.0], ["a", "b"])])
def test_worst_refuses_empty_unmatched_or_unfinished_deviations(deviations, points):
    with pytest.raises(tc.CandidateError):
        tc.worst(deviations, points)


@pytest.mark.parametrize("cold_ss, hot_ff, total, where", [
    (18.5, 21.2, 7.5, ("ss", 0.0, 1.62)),
    (18.8, 21.5, 7.5, ("ff", 70.0, 1.98)),
])
def test_summary_gives_drift_spread_and_total_against_tt(cold_ss, hot_ff, total, where):
    values = np.full(len(POINTS), 20.0)
    values[POINTS.index(("ss", 0.0, 1.62))] = cold_ss
    values[POINTS.index(("ff", 70.0, 1.98))] = hot_ff
    values[POINTS.index(("ff", 27.0, 1.62))] = 20.4
    figures = tc.summary(values, POINTS, SUPPLIES_OF)
    assert figures["reference"] == 20.0
    assert figures["total"] == pytest.approx(total)
    assert figures["where"] == where
    assert figures["drift"]["tt"] == 0.0
    assert figures["drift"]["ss"] == pytest.approx(100.0 * (20.0 / cold_ss - 1))
    assert figures["drift"]["ff"] == pytest.approx(100.0 * (hot_ff / 20.0 - 1))
    assert figures["spread"] == (0.0, pytest.approx(2.0))


# BLEND

def test_blend_output_subtracts_or_adds_the_partner_per_diode_unit():
    assert tc.blend_output(30.0, 20.0, 5, 3, 5, -1) == pytest.approx(18.0)
    assert tc.blend_output(30.0, 20.0, 5, 3, 5, 1) == pytest.approx(42.0)


def test_blend_sign_follows_the_drift_of_x_alone():
    assert tc.blend_sign(5.5) == -1
    assert tc.blend_sign(-37.0) == 1


def test_search_finds_the_one_blend_that_cancels_the_slope():
    # 8 x - 6 u is 120 nA at every temperature, and 120 / 6 is exactly 20 nA.
    x = along_temperature(30.0, 0.05)
    partner = along_temperature(20.0, 0.10)
    blend = tc.search_blend(x, partner, -1, POINTS, SUPPLIES_OF)
    assert (blend["x_units"], blend["blend_units"], blend["diode_units"]) == (8, 6, 6)
    assert blend["output"] == pytest.approx(np.full(len(POINTS), 20.0))


def test_search_with_the_wrong_sign_cannot_cancel_the_slope():
    x = along_temperature(30.0, 0.05)
    partner = along_temperature(20.0, 0.10)
    blend = tc.search_blend(x, partner, 1, POINTS, SUPPLIES_OF)
    output = blend["output"]
    tt = {temp: output[POINTS.index(("tt", temp, 1.8))] for temp in tc.TEMPS}
    assert tc.drift_pct(tt[0.0], tt[70.0]) > 4.0


def test_search_returns_none_when_no_blend_reaches_20_na():
    x = along_temperature(700.0, -0.37)
    partner = along_temperature(48.0, 0.12)
    assert tc.search_blend(x, partner, 1, POINTS, SUPPLIES_OF) is None


def test_search_never_keeps_a_blend_that_goes_negative_somewhere():
    x = along_temperature(30.0, 0.05)
    partner = along_temperature(20.0, 0.10)
    x[POINTS.index(("ff", 70.0, 1.98))] = 1.0
    blend = tc.search_blend(x, partner, -1, POINTS, SUPPLIES_OF)
    assert blend is None or np.all(blend["output"] > 0)


# CHOICE

def result(name, drift_tt, total):
    candidate = tc.Candidate(name, "nfet_01v8", 11.34, 8.0)
    return {"candidate": candidate, "blend": {"x_units": 5}, "blended": {"drift": {"tt": drift_tt}, "total": total}}


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_choice_takes_the_least_total_among_blends_that_drift_at_most_3_percent(order):
    results = [result("a", 0.1, 6.0), result("b", -0.2, 4.0), result("c", 4.0, 1.0),
               {"candidate": tc.Candidate("d", "nfet_01v8_lvt", 11.34, 4.41), "blend": None}]
    results = [results[index] for index in order]
    chosen = tc.choose(results, tcomp0_total=7.0)
    verdicts = {entry["candidate"].name: entry["verdict"] for entry in results}
    assert chosen["candidate"].name == "b"
    assert chosen["beats_tcomp0"]
    assert verdicts["b"] == "chosen"
    assert "drift at tt +4.00%" in verdicts["c"]
    assert "above b's 4.00%" in verdicts["a"]
    assert "no blend" in verdicts["d"]


def test_choice_says_when_the_chosen_blend_does_not_beat_tcomp0():
    chosen = tc.choose([result("a", 0.5, 8.0)], tcomp0_total=7.0)
    assert chosen["candidate"].name == "a" and not chosen["beats_tcomp0"]
    assert tc.choose([result("a", 3.5, 1.0)], tcomp0_total=7.0) is None


# SIMULATION OUTPUT

def test_recorded_run_fills_the_whole_grid():
    supplies_of = tc.corners()
    runs = tc.read_runs(OUTPUT, supplies_of)
    tc.check_grid(runs, tc.grid(supplies_of))
    assert len(runs) == 33
    assert runs["tt", 27.0, 1.8]["unit_na"] == pytest.approx(47.998, rel=1e-3)


def test_recorded_run_gives_a_record_that_names_its_generator():
    supplies_of = tc.corners()
    results, tcomp0, chosen = tc.analyse(OUTPUT, supplies_of)
    text = tc.render(results, tcomp0, chosen, supplies_of, ["signoff sim ..."], 3, 600.0, "0000000")
    assert text.splitlines()[0].startswith("Generated by `make tcomp-candidates`")
    assert len(results) == len(tc.CANDIDATES)
    assert all(entry["verdict"] for entry in results)


def drop_line(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


@pytest.mark.parametrize("change", [
    lambda text: drop_line(text, "tcomp ff temp=70.0 vdd=1.62:"),
    lambda text: drop_line(text, "tcomp tt temp=27.0:"),
    lambda text: text + "\n" + next(line for line in text.splitlines() if line.startswith("tcomp ss ")),
    lambda text: text.replace("tcomp sf_hot temp=0.0 vdd=1.62:", "tcomp sf temp=0.0 vdd=1.62:"),
    lambda text: text.replace("tcomp ss temp=0.0 vdd=1.62:", "tcomp ss temp=0.0 vdd=1.62"),
    lambda text: text.replace("tcomp ss temp=0.0 vdd=1.62:", "tcomp ss temp=0.0 vdd=1.8:"),
    lambda text: text.replace("tcomp ss temp=0.0 vdd=1.62:", "tcomp ss cap=1 vdd=1.62:"),
    lambda text: text.replace("l20_na=", "l20_na=nan, x=", 1),
    lambda text: text.replace(", lvt_na=", ", lvt=", 1),
    lambda text: text.replace("gate_error_uv=0", "gate_error_uv=350", 1),
    lambda text: text.replace("unit_na=", "unit_na=-", 1),
])
def test_missing_repeated_or_garbled_runs_fail(change):
    supplies_of = tc.corners()
    with pytest.raises(tc.CandidateError):
        tc.check_grid(tc.read_runs(change(OUTPUT), supplies_of), tc.grid(supplies_of))
