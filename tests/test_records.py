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
