import math
import shutil
import subprocess

import numpy as np
import pytest

from humbias import model, spread

# FIT OF LS AND G_OUT

def synthetic_points(scale, ls, g_out):
    return [(supply, output, scale * (1 + ls * (supply - model.SUPPLY_NOMINAL))
             * (1 + g_out * (output - model.OUTPUT_NOMINAL)))
            for supply, output in model.fit_points()]


@pytest.mark.parametrize("ls, g_out", [(0.02, -0.005), (-0.3, 0.1), (0.0, 0.0)])
def test_fit_recovers_a_known_line_and_output_slope(ls, g_out):
    fit = model.fit_line_and_output(synthetic_points(2e-8, ls, g_out))
    assert fit["scale"] == pytest.approx(2e-8, rel=1e-9)
    assert fit["ls"] == pytest.approx(ls, abs=1e-9)
    assert fit["g_out"] == pytest.approx(g_out, abs=1e-9)


def test_fit_points_cover_both_supplies_and_both_ends_of_the_output_range():
    assert model.fit_points() == [(1.62, 0.3), (1.62, pytest.approx(1.22)), (1.98, 0.3), (1.98, pytest.approx(1.58))]


@pytest.mark.parametrize("points", [
    [(1.62, 0.3, 1e-8), (1.98, 0.3, 1e-8)],
    [(1.62, 0.3, 1e-8), (1.62, 0.3, 1e-8), (1.98, 0.3, 1e-8), (1.98, 0.3, 1e-8)],
    [(1.62, 0.3, 1e-8), (1.62, 1.22, -1e-8), (1.98, 0.3, 1e-8), (1.98, 1.58, 1e-8)],
    [(1.62, 0.3, 1e-8), (1.62, 1.22, float("nan")), (1.98, 0.3, 1e-8), (1.98, 1.58, 1e-8)],
])
def test_fit_refuses_points_that_cannot_give_both_slopes(points):
    with pytest.raises(model.ModelError):
        model.fit_line_and_output(points)


# ERROR FIGURE

def test_err_pct_is_positive_in_both_orders_and_relative_to_the_transistors():
    assert model.err_pct(21.0, 20.0) == pytest.approx(5.0)
    assert model.err_pct(20.0, 21.0) == pytest.approx(100.0 / 21.0)
    assert model.err_pct(19.0, 20.0) == pytest.approx(5.0)


@pytest.mark.parametrize("pair", [(20.0, 0.0), (20.0, -1.0), (float("nan"), 20.0)])
def test_err_pct_refuses_an_unusable_transistor_figure(pair):
    with pytest.raises(model.ModelError):
        model.err_pct(*pair)


# SIMULATION OUTPUT

LOG = """
  Measurements for Transient Analysis

iout0_na            =  2.004584e+01 from=  4.000000e-04 to=  5.000000e-04
iout1_na            =  2.004581e+01 from=  4.000000e-04 to=  5.000000e-04
"""


def test_measures_are_read_by_name():
    assert model.read_measures(LOG, ["iout0_na", "iout1_na"]) == {"iout0_na": 20.04584, "iout1_na": 20.04581}


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("iout1_na ", "iout1_nx "),
    LOG.replace("2.004581e+01", "failed"),
    LOG + "iout0_na = 1.0\n",
    " .meas tran iout1_na avg par('i(vsense1)*1e9') from=400u to=500u failed!\n" + LOG.splitlines()[3],
])
def test_missing_or_garbled_measures_fail(text):
    with pytest.raises(model.ModelError):
        model.read_measures(text, ["iout0_na", "iout1_na"])


def test_fit_points_must_all_be_printed():
    text = "point 1.62 0.3 1.98E-08\npoint 1.62 1.22 1.97E-08\n"
    assert model.read_points(text, 2) == [(1.62, 0.3, 1.98e-8), (1.62, 1.22, 1.97e-8)]
    with pytest.raises(model.ModelError):
        model.read_points(text, 4)
    with pytest.raises(model.ModelError):
        model.read_points("point 1.62 0.3 nonsense\n", 1)


def test_model_card_needs_every_parameter():
    constants = model.model_constants(model.load_units())
    with pytest.raises(model.ModelError):
        model.model_card(constants)
    card = model.model_card({**constants, "i_sq": 3e-7, "ls": 0.0, "g_out": 0.0})
    assert card.startswith(f".model {model.MODEL_NAME} {model.MODULE} i_sq=3e-07 ")


# DESIGN FILE AND DECKS

def test_drawn_core_solves_the_committed_point():
    units = model.load_units()
    core = model.drawn_core(units)
    assert (core["K"], core["M"], core["D"]) == pytest.approx((14, 700, 3.7))
    assert core["if2"] == pytest.approx(units["core"]["if2"], rel=1e-5)


def test_drawn_core_refuses_a_count_that_disagrees_with_the_sizing():
    units = model.load_units()
    units["core_counts"]["m4"] = 8
    with pytest.raises(model.ModelError):
        model.drawn_core(units)


def test_model_sigmas_match_the_sizing_tool():
    units = model.load_units()
    constants = model.model_constants(units)
    assert model.core_sigma_pct(constants) == pytest.approx(units["mismatch_pct"]["core_rss"], rel=1e-4)


def test_decks_take_the_lo_bench_and_the_harness_as_they_are():
    stimulus = model.lo_stimulus()
    assert sum(line.startswith(".meas") for line in stimulus) == model.OUTPUTS
    assert any(line.startswith(".tran") for line in stimulus)
    lines = model.harness_lines(model=True)
    assert not any(name in line for line in lines for name in model.TOP_LEVEL_FILES)
    assert any(line.startswith("xdut ") for line in lines)


def test_schematic_sizes_of_the_cascode_and_the_vbc_stack():
    assert model.schematic_device(model.OUTBANK, "MCA0")[:2] == (4.0, 4.0)
    assert model.schematic_device(model.MIRROR, "MBC")[2] == 3
    with pytest.raises(model.ModelError):
        model.schematic_device(model.OUTBANK, "NOSUCH")


# CONFIDENCE INTERVALS

def test_chi_square_interval_for_thirty_samples():
    # chi-square quantiles of 29 degrees of freedom, 5% and 95%: 17.708 and 42.557
    low, high = spread.sigma_interval(1.0, 30)
    assert low == pytest.approx(math.sqrt(29 / 42.557), rel=1e-4)
    assert high == pytest.approx(math.sqrt(29 / 17.708), rel=1e-4)


def test_t_interval_of_a_mean():
    values = [0.0, 1.0] * 15
    low, high = spread.mean_interval(values)
    half = 1.6991 * np.std(values, ddof=1) / math.sqrt(30)  # t of 29 degrees of freedom at 95%
    assert (low, high) == pytest.approx((0.5 - half, 0.5 + half), rel=1e-4)


def test_spread_uses_the_sample_deviation_as_hi_sp_does():
    assert spread.spread_pct([[1.0, 2.0, 3.0, 4.0]])[0] == pytest.approx(100 * np.std([1, 2, 3, 4], ddof=1) / 2.5)


def test_draws_are_fixed_by_the_seed():
    assert np.array_equal(spread.draws(samples=4), spread.draws(samples=4))


# TRANSISTOR AND MODEL RUN OUTPUT

ROWS = "".join(f"row lo_sigma_out{index}, met: 0.0{index + 1} (at most 0.04) at tt, sigma/mean of 30 samples\n"
               for index in range(4)) + "Not a sign-off.\n"


def test_transistor_sigmas_come_from_the_rows():
    assert spread.transistor_sigmas(ROWS) == pytest.approx([1.0, 2.0, 3.0, 4.0])


@pytest.mark.parametrize("text", ["", ROWS.replace("lo_sigma_out3", "lo_sigma_outX"),
                                  ROWS.replace("of 30 samples", "of 29 samples")])
def test_missing_or_short_transistor_rows_fail(text):
    with pytest.raises((spread.SpreadError, ValueError)):
        spread.transistor_sigmas(text)


def test_transistor_spreads_need_every_sample(tmp_path):
    path = tmp_path / "values.csv"
    rows = [f"hi_spread,tt sample {sample},0.2,%,extracted" for sample in range(1, 30)]
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    with pytest.raises(spread.SpreadError):
        spread.transistor_spreads(path)
    path.write_text(path.read_text() + "hi_spread,tt sample 30,0.4,%,extracted\n")
    assert len(spread.transistor_spreads(path)) == 30


def test_model_currents_need_both_ranges():
    text = "range low\nv0_0#branch = 2e-08\nv0_1#branch = 2e-08\nv0_2#branch = 2e-08\nv0_3#branch = 2e-08\n"
    with pytest.raises(spread.SpreadError):
        spread.read_currents(text, 1)
    low, high = spread.read_currents(text + text.replace("low", "high"), 1)
    assert low.shape == high.shape == (1, 4)
    with pytest.raises(spread.SpreadError):
        spread.read_currents(text + text.replace("low", "high").replace("v0_3#branch = 2e-08", ""), 1)


# THE COMPILED MODEL

def test_compiled_model_gives_its_equation(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path / "humbias.osdi"
    subprocess.run(["openvaf", str(model.SOURCE), "-o", str(compiled)], check=True, capture_output=True)

    constants = model.model_constants(model.load_units())
    parameters = {**constants, "i_sq": 3e-7, "ls": 0.0, "g_out": 0.0}
    nodes = ["vdd", "0", "en", "range", "o0", "o1", "o2", "o3"]
    lines = ["* model check", model.model_card(parameters),
             model.instance_line("nmodel", nodes, {"z_core": 1.0, "z1": 2.0}),
             "vdd vdd 0 1.8", "ven en 0 1.8", "vrange range 0 0"]
    lines += [f"v{index} o{index} 0 {model.OUTPUT_NOMINAL:g}" for index in range(4)]
    lines += [".control", f"pre_osdi {compiled}", "set num_threads=1", "op", "print v0#branch v1#branch",
              "alter vrange dc = 1.8", "op", "print v0#branch", "alter ven dc = 0", "op", "print v0#branch",
              ".endc", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = model.run_ngspice(deck, timeout=60)
    values = [float(line.split("=")[1]) for line in text.splitlines() if "#branch =" in line]
    assert len(values) == 4

    unit = model.i_ref(constants, 3e-7) / constants["ref_units"]
    core = 1 + model.core_sigma_pct(constants) / 100
    assert values[0] == pytest.approx(unit * core, rel=1e-6)
    assert values[1] == pytest.approx(unit * (core + 2 * constants["sigma_unit"] / 100), rel=1e-6)
    assert values[2] == pytest.approx(10 * unit * core, rel=1e-4)
    assert abs(values[3]) < 1e-3 * unit
