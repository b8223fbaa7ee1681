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
