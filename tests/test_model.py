import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from humbias import model, size, spread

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


def test_model_sigmas_match_the_sizing_tool_at_the_drawn_multipliers():
    units = model.load_units()
    constants = model.model_constants(units)
    design = size.design_from_units(units)
    terms = size.device_terms(design["sens"], design["nmos"]["area_um2"], design["n"], design["pmos"],
                              design["mirror"], model.drawn_multipliers(units))
    totals = size.core_totals(terms)
    assert model.core_sigma_pct(constants) == pytest.approx(totals["core_rss"], rel=1e-4)
    assert constants["sigma_unit"] == pytest.approx(totals["output_unit"], rel=1e-4)


def test_drawn_multipliers_follow_the_schematics(tmp_path, monkeypatch):
    units = model.load_units()
    assert model.drawn_multipliers(units) == dict.fromkeys(size.MULTIPLIED, 1)
    text = model.CORE.read_text()
    for count, expected in ((20, 4), (45, 9)):
        changed = tmp_path / f"core_{count}.sch"
        changed.write_text(text.replace("name=M1[4:0]", f"name=M1[{count - 1}:0]"))
        monkeypatch.setattr(model, "CORE", changed)
        assert model.drawn_multipliers(units)["m1"] == expected


@pytest.mark.parametrize("count", [10, 7, 4])
def test_drawn_multiplier_that_is_no_square_multiple_fails(tmp_path, monkeypatch, count):
    changed = tmp_path / "core.sch"
    changed.write_text(model.CORE.read_text().replace("name=M1[4:0]", f"name=M1[{count - 1}:0]"))
    monkeypatch.setattr(model, "CORE", changed)
    with pytest.raises(model.ModelError):
        model.drawn_multipliers(model.load_units())


def test_decks_take_the_lo_bench_and_the_harness_as_they_are():
    stimulus = model.lo_stimulus()
    assert sum(line.startswith(".meas") for line in stimulus) == model.OUTPUTS
    assert any(line.startswith(".tran") for line in stimulus)
    lines = model.harness_lines(model=True)
    assert not any(name in line for line in lines for name in model.TOP_LEVEL_FILES)
    assert any(line.startswith("xdut ") for line in lines)


def test_transistor_decks_take_the_pins_with_the_top_level():
    lines = model.harness_lines(model=False)
    included = sorted(line.split()[1].rsplit("/", 1)[-1] for line in lines if line.startswith(".include"))
    assert included == sorted([*model.TOP_LEVEL_FILES, model.PINS.name])


def test_schematic_sizes_of_the_cascode_and_the_vbc_stack():
    assert model.schematic_device(model.OUTBANK, "MCA0")[:2] == (4.0, 4.0)
    assert model.schematic_device(model.MIRROR, "MBC")[2] == 3
    with pytest.raises(model.ModelError):
        model.schematic_device(model.OUTBANK, "NOSUCH")


# COMPENSATED BRANCH
# A branch of round numbers: I_REF = 12 nA, so I_REF / 12 = 1 nA, the replica 2 nA a unit, and
# X at half the replica's W/L 1 nA a unit at dVT = 0.

PHIT = 0.025


def round_branch(**changes):
    return {"i_sq": 12e-9, "r_core": 1.0, "s2": 1.0, "if2": 1.0, "ref_units": 12, "rp_units": 6,
            "rn_units": 3, "x_units": 4, "x_ratio": 0.5, "blend_units": 0, "vbpt_units": 2,
            "dvt": 0.0, "n_x": 1.5, "sigma_rp": 0.0, "sigma_vt_rn": 0.0, "sigma_vt_x": 0.0,
            "sigma_blend": 0.0, **changes}


def test_without_blend_and_threshold_difference_x_scales_the_replica():
    currents = model.branch_currents(round_branch(), PHIT)
    assert currents["replica"] == pytest.approx(2e-9, rel=1e-12)
    assert currents["total"] == pytest.approx(4 * 2e-9 * 0.5, rel=1e-12)
    assert currents["output_unit"] == pytest.approx(2e-9, rel=1e-12)


def test_the_blend_subtracts_and_the_threshold_difference_raises_x():
    assert model.branch_currents(round_branch(blend_units=1), PHIT)["total"] == pytest.approx(3e-9, rel=1e-12)
    doubled = 1.5 * PHIT * math.log(2.0)
    assert model.branch_currents(round_branch(dvt=doubled), PHIT)["total"] == pytest.approx(8e-9, rel=1e-12)
    assert model.branch_currents(round_branch(dvt=-doubled), PHIT)["total"] == pytest.approx(2e-9, rel=1e-12)


def test_branch_errors_grow_by_their_weight_in_i_t():
    # I_X = 4 nA and I_B = 1 nA, so I_T = 3 nA: X's errors by 4/3, the blend's by 1/3
    assert model.branch_sigma_pct(round_branch(blend_units=1, sigma_rp=1.0), PHIT) == pytest.approx(4 / 3)
    assert model.branch_sigma_pct(round_branch(blend_units=1, sigma_blend=1.0), PHIT) == pytest.approx(1 / 3)
    # 0.3 and 0.4 mV over n phi_t = 37.5 mV give 1.333%, by 4/3
    threshold = model.branch_sigma_pct(round_branch(blend_units=1, sigma_vt_rn=0.3, sigma_vt_x=0.4), PHIT)
    assert threshold == pytest.approx(0.5 / 37.5 * 100 * 4 / 3)


def test_a_branch_without_current_or_input_fails():
    with pytest.raises(model.ModelError):
        model.branch_sigma_pct(round_branch(blend_units=4), PHIT)
    parameters = round_branch()
    del parameters["dvt"]
    with pytest.raises(model.ModelError):
        model.branch_currents(parameters, PHIT)
    with pytest.raises(model.ModelError):
        model.branch_currents(round_branch(n_x=0.0), PHIT)


def test_the_drawn_replica_runs_near_m1_unit_current():
    units = model.load_units()
    constants = model.model_constants(units)
    replica = constants["rp_units"] / constants["ref_units"] / constants["rn_units"]
    m1_unit = constants["k2"] / units["core_counts"]["m1"]
    assert replica == pytest.approx(m1_unit, rel=0.1)
    assert constants["x_drain"] == pytest.approx(units["core_sim"]["vds1_mv"] / 1000)


def test_branch_units_that_do_not_pair_or_change_flavour_fail(tmp_path, monkeypatch):
    text = model.BRANCH.read_text()
    units = model.load_units()

    def bus(name):
        found = re.search(r"name=" + name + r"\[(\d+):0\]", text)
        assert found, name
        return found.group(0), int(found.group(1))

    blend, top = bus("MBB")
    x_unit = bus("MX")[0] + "\nW=11.34\nL=8\nnf=1\nmult=1"
    diode = bus("MTA")[0] + "\nW=2.63"
    for old, new in ((blend, f"name=MBB[{top - 1}:0]"), (x_unit, x_unit + "\nmodel=nfet_01v8_lvt"),
                     (diode, diode.replace("W=2.63", "W=2.5"))):
        assert old in text
        changed = tmp_path / "humbias_tcomp.sch"
        changed.write_text(text.replace(old, new))
        monkeypatch.setattr(model, "BRANCH", changed)
        with pytest.raises(model.ModelError):
            model.branch_constants(units, 105.2)


def test_model_card_of_the_compensated_mode_needs_the_fit():
    parameters = {**model.model_constants(model.load_units()), "i_sq": 3e-7, "ls": 0.0, "g_out": 0.0}
    assert " dvt=" not in model.model_card(parameters)
    with pytest.raises(model.ModelError):
        model.model_card({**parameters, "dvt": 0.01}, tcomp=True)
    assert " n_x=1.5" in model.model_card({**parameters, "dvt": 0.01, "n_x": 1.5}, tcomp=True)


@pytest.mark.parametrize("value, tcomp", [(None, False), ("", False), ("0", False), ("1", True), ("1.0", True)])
def test_tcomp_of_the_run(value, tcomp):
    assert model.mode(value) is tcomp


@pytest.mark.parametrize("value", ["2", "0.5", "high", "-1"])
def test_tcomp_other_than_zero_or_one_fails(value):
    with pytest.raises(model.ModelError):
        model.mode(value)


# X UNIT RUN

def weak_inversion_sweep(dvt, n, phit=PHIT, unit_ratio=2.0, x_ratio=1.0):
    gate = np.arange(0.0, 0.9, 0.5e-3)
    unit = unit_ratio * 1e-7 * np.exp((gate - 0.6) / (n * phit))
    x = x_ratio * 1e-7 * np.exp((gate - 0.6 + dvt) / (n * phit))
    return gate, unit, x


@pytest.mark.parametrize("dvt", [0.010, -0.004, 0.0])
def test_x_fit_recovers_a_known_threshold_difference_and_slope(dvt):
    fit = model.fit_x_unit(*weak_inversion_sweep(dvt, 1.5), 2.0, 1.0, 40e-9, PHIT)
    assert fit["n_x"] == pytest.approx(1.5, rel=1e-6)
    assert fit["dvt"] == pytest.approx(dvt, abs=1e-8)
    assert fit["gate"] == pytest.approx(0.6 + 1.5 * PHIT * math.log(40e-9 / 2e-7), abs=1e-6)


def test_x_fit_refuses_a_sweep_that_cannot_give_the_operating_point():
    gate, unit, x = weak_inversion_sweep(0.01, 1.5)
    with pytest.raises(model.ModelError):
        model.fit_x_unit(gate, unit, x, 2.0, 1.0, 1.0, PHIT)
    with pytest.raises(model.ModelError):
        model.fit_x_unit(gate[:50], unit[:50], x[:50], 2.0, 1.0, unit[25], PHIT)
    falling = x.copy()
    falling[1000] = falling[999] / 2
    with pytest.raises(model.ModelError):
        model.fit_x_unit(gate, unit, falling, 2.0, 1.0, 40e-9, PHIT)


def test_x_sweep_must_hold_three_finite_columns(tmp_path):
    gate, unit, x = weak_inversion_sweep(0.01, 1.5)
    path = tmp_path / "xunit.dat"
    rows = "".join(f"{a:.9e} {b:.9e} {c:.9e}\n" for a, b, c in zip(gate, -unit, -x))
    path.write_text("v-sweep i(vdu) i(vdx)\n" + rows)
    read = model.read_x_sweep(path)
    assert np.allclose(read[1], unit) and np.allclose(read[2], x)
    for text in ("v-sweep i(vdu)\n" + "".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(gate, unit)),
                 "v-sweep i(vdu) i(vdx)\n" + rows.replace(rows.splitlines()[5], "0.1 nan 1e-9"),
                 "v-sweep i(vdu) i(vdx)\n" + rows.replace(rows.splitlines()[5], "0.1 garbled 1e-9"),
                 "v-sweep i(vdu) i(vdx)\n"):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_x_sweep(path)
    with pytest.raises(model.ModelError):
        model.read_x_sweep(tmp_path / "missing.dat")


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


def point_text(tcomp, level, skip=None):
    lines = [f"tcomp {tcomp} range {level}"]
    lines += [f"v0_{index}#branch = 2e-08" for index in range(4) if index != skip]
    return "\n".join(lines) + "\n"


def test_model_currents_need_every_operating_point():
    text = point_text(0, "low") + point_text(0, "high")
    with pytest.raises(spread.SpreadError):
        spread.read_currents(text, 1)
    tables = spread.read_currents(text + point_text(1, "low"), 1)
    assert set(tables) == set(spread.POINTS)
    assert all(table.shape == (1, 4) for table in tables.values())
    with pytest.raises(spread.SpreadError):
        spread.read_currents(text + point_text(1, "low", skip=3), 1)
    with pytest.raises(spread.SpreadError):
        spread.read_currents(text + point_text(1, "low") + point_text(1, "low"), 1)


def test_draws_of_the_plain_mode_keep_their_values():
    table = spread.draws(samples=4)
    plain = np.random.default_rng(spread.SEED).standard_normal((4, 5))
    assert table.shape == (4, len(spread.DRAWS))
    assert np.array_equal(table[:, :5], plain)


MODEL_RUNS = ("model tt vdd=1.8: i_sq_na=136, ls_pct_per_v=0.005, g_out_pct_per_v=-0.008, err_pct=0.2\n"
              "model tt tcomp=1 vdd=1.8: i_sq_na=136, ls_pct_per_v=0.005, g_out_pct_per_v=-0.008, "
              "dvt_mv=9.98, n_x=1.574, i_t_na=117.2, sigma_tc_pct=1.45, err_pct=0.5..0.6\n")


def test_each_mode_takes_its_figures_from_its_own_model_run():
    assert spread.model_parameters(MODEL_RUNS) == pytest.approx({"i_sq": 136e-9, "ls": 5e-5, "g_out": -8e-5})
    figures = spread.model_parameters(MODEL_RUNS, tcomp=1)
    assert figures == pytest.approx({"dvt": 9.98e-3, "n_x": 1.574, "sigma_tc": 1.45})
    assert spread.model_parameters(MODEL_RUNS.replace("tcomp=1 ", "tcomp=1.0 "), tcomp=1) == figures


@pytest.mark.parametrize("text", [MODEL_RUNS.splitlines()[0], MODEL_RUNS.replace(" tcomp=1", ""),
                                  MODEL_RUNS.replace("n_x=1.574, ", ""), MODEL_RUNS.replace("tcomp=1 ", "tcomp=10 ")])
def test_a_missing_or_doubled_run_with_tcomp_high_fails(text):
    with pytest.raises(spread.SpreadError):
        spread.model_parameters(text, tcomp=1)


TCOMP_ROWS = ROWS.replace("Not a sign-off.\n", "") + "".join(
    f"row lo_sigma_tcomp_out{index}, met: 0.02{index} (at most 0.04) at tt tcomp=1, sigma/mean of 30 samples\n"
    for index in range(4)) + "Not a sign-off.\n"


def test_transistor_sigmas_of_each_mode_come_from_its_own_rows():
    assert spread.transistor_sigmas(TCOMP_ROWS) == pytest.approx([1.0, 2.0, 3.0, 4.0])
    assert spread.transistor_sigmas(TCOMP_ROWS, tcomp=1) == pytest.approx([2.0, 2.1, 2.2, 2.3])
    with pytest.raises(spread.SpreadError):
        spread.transistor_sigmas(ROWS, tcomp=1)
    with pytest.raises(spread.SpreadError):
        spread.transistor_sigmas(TCOMP_ROWS.replace("at tt tcomp=1,", "at tt,"), tcomp=1)
    with pytest.raises(spread.SpreadError):
        spread.transistor_sigmas(TCOMP_ROWS.replace("at tt,", "at tt tcomp=1,"))


# THE COMPILED MODEL

def test_compiled_model_gives_its_equation(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path / "humbias.osdi"
    subprocess.run(["openvaf", str(model.SOURCE), "-o", str(compiled)], check=True, capture_output=True)

    constants = model.model_constants(model.load_units())
    parameters = {**constants, "i_sq": 3e-7, "ls": 0.0, "g_out": 0.0}
    nodes = ["vdd", "0", "en", "range", "0", "o0", "o1", "o2", "o3"]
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


def test_compiled_model_gives_the_compensated_branch(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path / "humbias.osdi"
    subprocess.run(["openvaf", str(model.SOURCE), "-o", str(compiled)], check=True, capture_output=True)

    # ngspice's default 27 C
    phit = model.acm.thermal_voltage(27.0)
    constants = model.model_constants(model.load_units())
    parameters = {**constants, "i_sq": 3e-7, "ls": 0.0, "g_out": 0.0, "dvt": 0.012, "n_x": 1.5}
    cards = [model.model_card(parameters, tcomp=True).replace(model.MODEL_NAME, "fitted", 1),
             model.model_card({**parameters, "dvt": 0.0, "blend_units": 0}, tcomp=True)]
    nodes = ["vdd", "0", "en", "range", "tcomp", "o0", "o1", "o2", "o3"]
    lines = ["* model check, TCOMP = 1", *cards,
             model.instance_line("nfitted", nodes, {"z_tc": 1.0, "z2": 1.0}).replace(model.MODEL_NAME, "fitted"),
             model.instance_line("nplain", ["vdd", "0", "en", "range", "tcomp", "p0", "p1", "p2", "p3"]),
             "vdd vdd 0 1.8", "ven en 0 1.8", "vrange range 0 0", "vtcomp tcomp 0 1.8"]
    lines += [f"v{index} o{index} 0 {model.OUTPUT_NOMINAL:g}" for index in range(4)]
    lines += [f"vp{index} p{index} 0 {model.OUTPUT_NOMINAL:g}" for index in range(4)]
    lines += [".control", f"pre_osdi {compiled}", "set num_threads=1", "op",
              "print v0#branch v2#branch vp0#branch vdd#branch", "alter vtcomp dc = 0", "op",
              "print v0#branch vdd#branch", ".endc", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = model.run_ngspice(deck, timeout=60)
    values = [float(line.split("=")[1]) for line in text.splitlines() if "#branch =" in line]
    assert len(values) == 6
    fitted, fitted_z2, plain, supply, fitted_off, supply_off = values

    # without blend and dVT: N_X i_R S_X/S_u over the N_T diode units
    unit = model.i_ref(constants, 3e-7) / constants["ref_units"]
    replica = constants["rp_units"] * unit / constants["rn_units"]
    assert plain == pytest.approx(constants["x_units"] * replica * constants["x_ratio"]
                                  / constants["vbpt_units"], rel=1e-6)

    branch = model.branch_currents(parameters, phit)
    shared = 1 + model.branch_sigma_pct(parameters, phit) / 100
    assert fitted == pytest.approx(branch["output_unit"] * shared, rel=1e-5)
    assert fitted_z2 == pytest.approx(branch["output_unit"] * (shared + constants["sigma_unit_tc"] / 100), rel=1e-5)
    assert fitted_off == pytest.approx(unit, rel=1e-6)

    # the supply draws the replica and X of both instances on top of the core
    extra = 2 * constants["rp_units"] * unit + constants["x_units"] * (branch["x"] + replica * constants["x_ratio"])
    outputs_on = 3 * fitted + fitted_z2 + 4 * plain
    outputs_off = 4 * fitted_off + 4 * unit + unit * constants["sigma_unit"] / 100
    assert -supply - outputs_on - (-supply_off - outputs_off) == pytest.approx(extra, rel=1e-5)
