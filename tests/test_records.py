import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402

OUTPUT = (ROOT / "tests" / "cases" / "records_sim_output.txt").read_text()


def test_row_lines_keep_met_and_missed_rows_in_order():
    assert records.row_lines(OUTPUT) == [
        ("startup", "met on the schematic", "0.54 % (at most 5) at ss range_hi=0 tramp=10u; 2 values from 0.31 to 0.54"),
        ("startup_peak", "missed on the schematic", "212.3 % (at most 150) at ss range_hi=0 tramp=10u; 2 values from 104.8 to 212.3"),
    ]


def test_figure_lines_keep_each_run():
    found = records.figure_lines(OUTPUT, "startup")
    assert [where for where, _ in found] == ["ss range_hi=0 tramp=10u", "ss range_hi=1 tramp=10u"]
    assert found[1][1]["peak_pct"] == "104.8"


@pytest.mark.parametrize("text", ["", "row startup met 0.5\n", "Not a sign-off.\n"])
def test_missing_or_garbled_rows_fail(text):
    with pytest.raises(ValueError):
        records.row_lines(text)


def test_missing_bench_fails():
    with pytest.raises(ValueError):
        records.figure_lines(OUTPUT, "diag")


DIAG = (ROOT / "tests" / "cases" / "records_diag_output.txt").read_text()


def test_diagnostic_rows_give_each_corner_at_both_supplies():
    rows = records.diagnostic_rows(DIAG)
    assert [(corner, supply) for corner, supply, _ in rows] == [
        (corner, supply) for corner in ["tt", "ss", "ff", "sf_hot", "fs_cold"] for supply in ["1.62", "1.98"]]
    figures = dict(zip(records.DIAG_FIGURES, rows[9][2]))
    assert (figures["release_us"], figures["release_pct"], figures["startup_na"]) == ("45.346", "143.12", "17.67")


def test_diagnostic_rows_do_not_follow_the_printed_order():
    lines = DIAG.splitlines()
    assert records.diagnostic_rows("\n".join(reversed(lines))) == records.diagnostic_rows(DIAG)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("diag ff vdd=1.98", "diag ff vdd=1.8"),
    lambda text: text.replace("diag ss vdd=1.62", "diag ss vdd=1.98"),
    lambda text: text.replace("release_pct=143.12", "release_pct=nan"),
    lambda text: text.replace(", startup_na=17.67", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("diag tt vdd=1.62")),
])
def test_missing_repeated_or_garbled_diag_runs_fail(change):
    with pytest.raises(ValueError):
        records.diagnostic_rows(change(DIAG))


# CROSSINGS WITH TCOMP = 1
TCOMP = (ROOT / "tests" / "cases" / "records_tcomp_output.txt").read_text()
TCOMP_ROWS = ["lo_current_tcomp", "line_sensitivity_tcomp", "startup_tcomp", "startup_peak_tcomp",
              "startup_time_tcomp", "function_tcomp_tt", "function_tcomp"]


def test_tcomp_rows_are_those_of_the_crossing_benches_without_samples():
    assert records.tcomp_rows() == TCOMP_ROWS


def test_tcomp_verdicts_keep_only_the_tcomp_rows_and_the_misses():
    found = records.tcomp_verdicts(TCOMP, TCOMP_ROWS)
    assert [row for row, _, _ in found] == TCOMP_ROWS
    assert [(row, verdict) for row, verdict, _ in found if verdict.startswith("missed")] == [
        ("startup_time_tcomp", "missed on the schematic")]
    assert found[4][2].startswith("163.5565 us (at most 150) at ss_hot_high range_hi=0 tcomp=1.0 tramp=10u vdd=1.62")


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("row function_tcomp,")),
    lambda text: text.replace("function_tcomp_tt, met on the schematic: 2.88185 % (at most 10) at ss_hot_high range_hi=1 tcomp=1.0",
                              "function_tcomp_tt, met on the schematic: 2.88185 % (at most 10) at ss_hot_high range_hi=1 tcomp=0.0"),
    lambda text: text.replace("tcomp=1.0 tramp=10u vdd=1.62; 16", "tcomp=10 tramp=10u vdd=1.62; 16"),
    lambda text: text + "row startup_tcomp, met on the schematic: 0.01 % (at most 5) at ss_hot_high tcomp=1.0\n",
    lambda text: text.replace("row line_sensitivity_tcomp, met", "row line_sensitivity_tcomp met"),
])
def test_missing_repeated_or_other_mode_tcomp_rows_fail(change):
    with pytest.raises(ValueError):
        records.tcomp_verdicts(change(TCOMP), TCOMP_ROWS)
