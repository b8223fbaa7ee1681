import pathlib
import statistics
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import plots  # noqa: E402

SWEEP = (ROOT / "tests" / "cases" / "plots_sim_output.txt").read_text()
RUN_LOG = (ROOT / "tests" / "cases" / "plots_run_log.txt").read_text()


# SWEEPS
def test_sweep_points_are_sorted_by_the_swept_value():
    points = plots.swept(SWEEP, "lo", "vdd")
    assert [vdd for vdd, _ in points] == [1.62, 1.8, 1.98]
    assert points[1][1] == [20.046, 20.046, 20.046, 20.047]


def test_a_sweep_of_another_setting_fails():
    with pytest.raises(ValueError):
        plots.swept(SWEEP, "lo", "temp")


def test_a_sweep_without_figures_fails():
    with pytest.raises(ValueError):
        plots.swept("Not a sign-off.\n", "lo", "vdd")


# RUN LOGS
def test_a_measure_is_read_from_the_run_log():
    assert plots.measured(RUN_LOG, "iout0_na") == 20.51442
    assert plots.measured(RUN_LOG, "iout3_na") == 20.24983


@pytest.mark.parametrize("name", ["iout_na", "iout9_na"])
def test_a_repeated_or_missing_measure_fails(name):
    with pytest.raises(ValueError):
        plots.measured(RUN_LOG, name)


# SAMPLES
def sample_folder(root, currents):
    for index, current in enumerate(currents, start=1):
        folder = root / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(RUN_LOG.replace("2.051442e+01", f"{current:e}"))
    return root


def row(value):
    return f"row lo_sigma_out0, met on the schematic: {value:.8f} (at most 0.04) at tt, sigma/mean of 3 samples\n"


def test_samples_agree_with_the_printed_row(tmp_path):
    currents = [19.5, 20.5, 20.0]
    folder = sample_folder(tmp_path, currents)
    ratio = statistics.stdev(currents) / statistics.mean(currents)
    assert sorted(plots.sample_currents(folder, row(ratio), count=3)) == sorted(currents)


def test_samples_that_disagree_with_the_printed_row_fail(tmp_path):
    currents = [19.5, 20.5, 20.0]
    folder = sample_folder(tmp_path, currents)
    ratio = statistics.pstdev(currents) / statistics.mean(currents)
    with pytest.raises(ValueError):
        plots.sample_currents(folder, row(ratio), count=3)


def test_a_missing_sample_fails(tmp_path):
    folder = sample_folder(tmp_path, [19.5, 20.5])
    with pytest.raises(ValueError):
        plots.sample_currents(folder, row(0.035), count=3)


# WAVEFORMS
def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.waves(tmp_path)


def test_waveform_columns_are_named(tmp_path):
    lines = [" time v(supply) i(vsense0)"] + [f" {step * 1e-6:e} 1.8 {step * 1e-9:e}" for step in range(200)]
    (tmp_path / "startup_waves.txt").write_text("\n".join(lines) + "\n")
    data = plots.waves(tmp_path)
    assert data["i(vsense0)"][10] == pytest.approx(1e-8)
    assert data["time"][199] == pytest.approx(199e-6)


def test_a_short_waveform_fails(tmp_path):
    (tmp_path / "startup_waves.txt").write_text(" time v(supply)\n 0 0\n 1e-6 1.8\n")
    with pytest.raises(ValueError):
        plots.waves(tmp_path)
