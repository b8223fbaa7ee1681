import pathlib
import tomllib

import pytest

from humbias import startup_record as record

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = (ROOT / "tests" / "cases" / "startup_record_sim_output.txt").read_text()
UNITS = tomllib.loads((ROOT / "design" / "humbias_units.toml").read_text())
CORNERS, SUPPLY, MODES = "sf_hot,ss_hot_high", 1.62, (0, 1)


# PRINTED RUNS

def test_runs_take_the_worst_output():
    runs = record.read_runs(OUTPUT, CORNERS, SUPPLY, MODES)
    assert len(runs) == 8
    assert runs["sf_hot", 1.62, 0, 0] == {"settle_err_pct": 0.91164, "t5_us": 144.45, "peak_pct": 100.0}
    assert runs["ss_hot_high", 1.62, 1, 1]["t5_us"] == 154.09


@pytest.mark.parametrize("value, expected", [("1..2", 2.0), ("2..1", 1.0), ("150", 150.0), ("-1e-3..4e2", 400.0)])
def test_worst_reads_the_upper_end_as_printed(value, expected):
    assert record.worst(value) == expected


@pytest.mark.parametrize("value", ["", "abc", "1..2..3", "1..", "nan"])
def test_garbled_figure_fails(value):
    with pytest.raises(record.RecordError):
        record.worst(value)


def test_missing_run_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if "sf_hot range_hi=1.0 tcomp=1.0" not in line)
    with pytest.raises(record.RecordError, match="no run"):
        record.read_runs(text, CORNERS, SUPPLY, MODES)


def test_run_without_a_figure_fails():
    text = OUTPUT.replace("t5_us=144.42..144.45, ", "")
    with pytest.raises(record.RecordError, match="t5_us"):
        record.read_runs(text, CORNERS, SUPPLY, MODES)


def test_repeated_run_fails():
    line = OUTPUT.splitlines()[0]
    with pytest.raises(record.RecordError, match="twice"):
        record.read_runs(OUTPUT + line + "\n", CORNERS, SUPPLY, MODES)


def test_run_at_another_supply_fails():
    with pytest.raises(record.RecordError):
        record.read_runs(OUTPUT, CORNERS, 1.98, MODES)


# JUDGEMENT

def _runs(t5, peak=100.0, settle=1.0, corner="sf_hot"):
    return {(corner, 1.62, 0, 0): {"t5_us": t5, "peak_pct": peak, "settle_err_pct": settle}}


def test_verdict_holds_each_limit_where_it_applies():
    assert record.verdict(_runs(149.9)) == []
    assert "t5 150.1 us" in record.verdict(_runs(150.1))[0]
    assert "peak 150.5%" in record.verdict(_runs(100.0, peak=150.5))[0]
    assert "settling 5.10%" in record.verdict(_runs(100.0, settle=5.1))[0]
    # the crossing is held to the specification's row alone
    assert record.verdict(_runs(190.0, peak=160.0, corner="ss_hot_high")) == []
    assert record.verdict(_runs(190.0, settle=5.5, corner="ss_hot_high"))


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_least_sigma_that_holds_in_either_order(order):
    entries = [(((4, 4, 4, 1), "landed"), (_runs(175.0), 81)), (((4, 4, 1, 1), "pull"), (_runs(146.0), 59)),
               (((1, 1, 1, 1), "landed"), (_runs(144.5), 0)), (((4, 1, 4, 1), "pull"), (_runs(149.0), 41))]
    results = dict(entries[::order])
    sigmas = {(4, 4, 4, 1): (0.805, 1.79), (4, 4, 1, 1): (1.049, 1.91), (1, 1, 1, 1): (1.384, 2.12),
              (4, 1, 4, 1): (1.070, 1.93)}
    assert record.choose(results, sigmas) == ((4, 4, 1, 1), "pull")


def test_choice_between_equal_sigmas_takes_the_lower_one_with_tcomp_first():
    results = {((4, 4, 4, 4), "pull"): (_runs(149.0), 123), ((4, 4, 4, 1), "pull"): (_runs(147.0), 81)}
    assert record.choose(results, {(4, 4, 4, 4): (0.805, 1.725), (4, 4, 4, 1): (0.805, 1.791)}) == ((4, 4, 4, 4), "pull")
    assert record.choose(results, {(4, 4, 4, 4): (0.805, 1.791), (4, 4, 4, 1): (0.805, 1.791)}) == ((4, 4, 4, 1), "pull")


def test_choice_without_a_point_that_holds_fails():
    with pytest.raises(record.RecordError):
        record.choose({((4, 4, 4, 1), "landed"): (_runs(175.0), 81)}, {(4, 4, 4, 1): (0.805, 1.79)})


# LOADS

def test_loads_hang_the_added_units():
    # M1 adds 15 units, M3 and M4 42, group A 12 two-segment units, and the feed 21
    lines = record.load_lines(UNITS, (4, 4, 4, 4), "landed")
    nodes = [line.split()[2] for line in lines if line.startswith("XIDLE")]
    assert [nodes.count(node) for node in ("xdut.g1", "xdut.d3", "xdut.vbo", "xdut.xtcomp.vbpr")] == [15, 42, 24, 42]
    assert record.load_lines(UNITS, (1, 1, 1, 1), "landed")[1:] == []
    assert record.added_devices(UNITS, (1, 9, 9, 1), "landed") == 112 + 64


def test_variants_join_their_changes():
    both = record.load_lines(UNITS, (1, 1, 1, 1), "precharge+pull")[1:]
    assert both == record.load_lines(UNITS, (1, 1, 1, 1), "precharge")[1:] + record.load_lines(UNITS, (1, 1, 1, 1), "pull")[1:]
    assert all(" ad=" in line for line in both)
    with pytest.raises(KeyError):
        record.load_lines(UNITS, (1, 1, 1, 1), "precharge+nothing")


def test_a_load_on_a_net_that_is_not_there_fails(tmp_path):
    run = tmp_path / "spec" / "startup" / "tt"
    run.mkdir(parents=True)
    load = tmp_path / "load.spice"
    load.write_text("XA 0 xdut.xstartup.j 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\n")
    cells = ".subckt humbias_startup VDD VSS G1 VBP VBC PD PD_B S\nX1 j S k VSS sky130_fd_pr__nfet_01v8\n.ends\n"
    (run / "cells.spice").write_text(cells)
    (run / "run.sp").write_text(f'.include "{load.resolve()}"\n')
    record.check_decks(tmp_path, load)
    load.write_text("XA 0 xdut.xstartup.jj 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1\n")
    with pytest.raises(record.RecordError, match="no net"):
        record.check_decks(tmp_path, load)
    (run / "run.sp").write_text("* no include\n")
    with pytest.raises(record.RecordError, match="without"):
        record.check_decks(tmp_path, load)


def test_record_names_every_load_tried_and_the_choice():
    results, commands = {}, {}
    for point, variant in record.TRIED:
        runs = {(corner, supply, level, mode): {"t5_us": 140.0, "peak_pct": 130.0, "settle_err_pct": 1.0}
                for corners, supply, modes in record.calls(point, variant) for corner in corners.split(",")
                for level in record.RANGES for mode in modes}
        results[point, variant] = (runs, record.added_devices(UNITS, point, variant))
        commands[point, variant] = [["signoff", "sim"]]
    sigmas = {point: record.sigma(UNITS, point) for point in record.POINTS}
    chosen = record.choose(results, sigmas)
    text = record.render(UNITS, sigmas, results, commands, {"lo": (100.0, 90.0), "startup": (100.0, 120.0)}, chosen, 30.0, 4)
    assert chosen == ((4, 4, 4, 4), "landed")
    assert "is (4, 4, 4, 4) with the start-up as landed: 0.805% with TCOMP = 0 and 1.725% with TCOMP = 1" in text
    assert all(f"| {record.point_label(point)} | {variant} |" in text for point, variant in record.TRIED)
    assert "| startup | 100 s | 120 s | +20% |" in text
