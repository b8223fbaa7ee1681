import argparse
import itertools
import math
import pathlib
import re
import shlex
import sys

import numpy as np

from humbias import acm
from humbias.kit import (CORE_RUN, DEFAULT_KIT, MODEL_LIBRARY, Kit, KitError, characterise_core, characterise_unit,
                         pdk_root, record_core, run_ngspice)

COMMAND = "make size TARGET={target}"

# DESIGN CHOICES
REF_UNITS = 12  # I_REF in output units
K1 = 2
K2 = 1
N1 = "5"
N2 = "70"
N3 = "5"
N4 = "2:30"
M1_AREA = 250.0  # um2, mismatch budget of dVth12
SERIES_AREA_MAX = 700.0  # um2, M3 and M4 each
IF1_MAX = 0.1  # M1 stays in weak inversion
LENGTH_MAX = 20.0  # um, end of the kit's model bins
GRID = 0.01  # um

# CORE CLOSURE
CORE_RUNS = 5
CORE_TOLERANCE = 0.01
UNIT_RUN = "build/kit_unit"

# MIRROR AND OUTPUTS
PMOS_SEGMENTS = 2
PMOS_SEGMENT_L = 20.0
PMOS_IF = 10.0
OUTPUTS = 4
GROUP_A = 1
GROUP_B = 9
VBC_UNITS = 1
SENSE_NA = 50.0  # start-up sense after release, budget figure
SATURATED_GATE = 0.5  # share of Cox W L that a saturated unit puts on VBP

# COMPENSATED BRANCH, FROM THE CANDIDATE RUN
FEED_UNITS = 7  # mirror units on VBPR into the replica
BLEND_UNITS = 7
VBPT_UNITS = 8
REPLICA_UNITS = 3  # core NMOS units of the replica diode on GR
X_UNITS = 9
X_LENGTH = 8.0  # um, at the core unit's width

# AREA MULTIPLIERS
# A multiplied device takes each of its units as a square of units, S in series by S in parallel,
# so every segment keeps the unit's geometry and the device keeps its W/L and current.
MULTIPLIED = ("m1", "m3", "m4", "group_a", "feed")
# The point that the start-up record chose (make startup-record): one output near 0.8% with TCOMP = 0.
# The feed stays at one, because the start-up missed with it at four in every variant tried.
MULTIPLIERS = {"m1": 4, "m3": 4, "m4": 4, "group_a": 4, "feed": 1}
UNITY = dict.fromkeys(MULTIPLIED, 1)
X_RUN = "build/kit_x"

# KIT MISMATCH, Vth only
AVT_NFET = 3.356  # mV um
AVT_PFET = 5.856


class SizingError(RuntimeError):
    pass


# ARGUMENTS

def parse_current(text):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?|\.\d+)\s*([pnu])A?\s*", text or "")
    if not match:
        raise argparse.ArgumentTypeError(f"bad current {text!r}, expected a number with p, n or u (such as 20n)")
    value = float(match.group(1)) * {"p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]
    if value <= 0.0:
        raise argparse.ArgumentTypeError(f"current {text!r} must be positive")
    return value


def format_current(value):
    for suffix, scale in (("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if value >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value / 1e-12:g}p"


def _values(text, kind):
    """A value, a comma list, or an inclusive range start:stop[:step]."""
    values = []
    for part in text.split(","):
        fields = part.strip().split(":")
        try:
            numbers = [kind(field) for field in fields]
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad value {part.strip()!r} in {text!r}") from None
        if len(numbers) == 1:
            values.append(numbers[0])
            continue
        if len(numbers) > 3:
            raise argparse.ArgumentTypeError(f"bad range {part.strip()!r}")
        start, stop = numbers[0], numbers[1]
        step = numbers[2] if len(numbers) == 3 else kind(1)
        if step <= 0 or stop < start:
            raise argparse.ArgumentTypeError(f"empty range {part.strip()!r}")
        count = int(math.floor((stop - start) / step + 1e-9)) + 1
        values.extend(start + index * step for index in range(count))
    if any(value <= 0 for value in values):
        raise argparse.ArgumentTypeError(f"values in {text!r} must be positive")
    return values


def counts(text):
    return _values(text, int)


def multiplier(text):
    """DEVICE=N with N a square, or DEVICE=SxP with S in series by P in parallel and S = P."""
    name, _, value = text.partition("=")
    name = name.strip().lower()
    if name not in MULTIPLIED:
        raise argparse.ArgumentTypeError(f"bad multiplier {text!r}, the devices are {', '.join(MULTIPLIED)}")
    match = re.fullmatch(r"\s*(\d+)\s*(?:x\s*(\d+)\s*)?", value)
    if not match or int(match.group(1)) < 1 or (match.group(2) and int(match.group(2)) < 1):
        raise argparse.ArgumentTypeError(f"bad multiplier {text!r}, expected a whole number such as 4 or 2x2")
    if match.group(2):
        series, parallel = int(match.group(1)), int(match.group(2))
        if series != parallel:
            raise argparse.ArgumentTypeError(
                f"multiplier {text!r} puts {series} in series by {parallel} in parallel, which changes "
                f"the W/L of every unit by {series}/{parallel}")
        return name, series * parallel
    count = int(match.group(1))
    if math.isqrt(count) ** 2 != count:
        raise argparse.ArgumentTypeError(
            f"multiplier {text!r} is not a square: only 1, 4, 9 and so on keep the units' W/L")
    return name, count


def reals(text):
    return _values(text, float)


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m humbias.size",
                                     description="ACM sizing of the humbias core and mirror")
    parser.add_argument("--target", type=parse_current, default=parse_current("20n"),
                        help="output unit current at low range (20n)")
    parser.add_argument("--out", help="TOML file to write")
    parser.add_argument("--kit", default=str(DEFAULT_KIT), help="kit file, which --out also updates with the core runs")
    parser.add_argument("--k1", type=int, default=K1)
    parser.add_argument("--k2", type=int, default=K2)
    parser.add_argument("--n1", type=counts, default=counts(N1), help="parallel units of M1")
    parser.add_argument("--n2", type=counts, default=counts(N2), help="parallel units of M2")
    parser.add_argument("--n3", type=counts, default=counts(N3), help="series units of M3")
    parser.add_argument("--n4", type=counts, default=counts(N4), help="series units of M4")
    parser.add_argument("--K", type=reals, help="abstract grid instead of unit counts")
    parser.add_argument("--M", type=reals)
    parser.add_argument("--D", type=reals)
    parser.add_argument("--iterations", type=int, default=acm.ITERATIONS)
    parser.add_argument("--m1-area", type=float, default=M1_AREA)
    parser.add_argument("--series-area-max", type=float, default=SERIES_AREA_MAX)
    parser.add_argument("--if1-max", type=float, default=IF1_MAX)
    parser.add_argument("--core-runs", type=int, default=CORE_RUNS,
                        help="core simulations allowed to bring I_REF within 1%% of its target, "
                             "0 sizes from the core rows of the kit file without simulating")
    parser.add_argument("--core-run", default=str(CORE_RUN), help="run folder of the core simulations")
    parser.add_argument("--multiplier", type=multiplier, action="append", default=[], metavar="DEVICE=N",
                        help=f"area multiplier of one of {', '.join(MULTIPLIED)}, a square (4) or S by S "
                             "in series by parallel (2x2)")
    return parser


# UNIT GEOMETRY

def snap(value):
    return round(value / GRID) * GRID


def nmos_unit(s2, n2, unit_area):
    ratio = s2 / n2
    return snap(math.sqrt(unit_area * ratio)), snap(math.sqrt(unit_area / ratio))


def pmos_unit(kit, target):
    length = PMOS_SEGMENTS * PMOS_SEGMENT_L
    width = snap(target * length / (kit.pfet_i_sq * PMOS_IF))
    level = target / (kit.pfet_i_sq * width / length)
    density = target / (width / length)
    return {
        "w_um": width,
        "segment_l_um": PMOS_SEGMENT_L,
        "segments": PMOS_SEGMENTS,
        "area_um2": width * length,
        "if_acm": level,
        "gm_id_per_v": kit.pfet_gm_id(density),
        "gm_id_acm_per_v": acm.gm_over_id(level, kit.pfet_n, kit.vt),
    }


def mirror_counts(k1, k2):
    return {
        "branch1": k2 * REF_UNITS,
        "branch2": REF_UNITS,
        "branch3": k1 * REF_UNITS,
        "outputs": OUTPUTS,
        "group_a": GROUP_A,
        "group_b": GROUP_B,
        "vbc_feed": VBC_UNITS,
    }


def pair_sigma(avt, area_a, area_b):
    return avt * math.sqrt(1.0 / area_a + 1.0 / area_b)


def core_point(n1, n2, n3, n4, k1, k2):
    """K, M and D of parallel M1 and M2 units and series M3 and M4 units."""
    K, M = acm.core_products(n2 / n1, k2, n2 * n3, k1)
    D = 1.0 + (n4 / n3) * (1.0 + k1) / k1
    return K, M, D


# ONE POINT

def evaluate(kit, options, n1, n2, n3, n4, specific=None):
    """Sized design for one set of unit counts, or (None, reason).

    specific(L) gives the I_SQ the unit is sized with, the single-device figure by default.
    """
    k1, k2, target = options.k1, options.k2, options.target
    specific = specific or kit.nfet_i_sq
    K, M, D = core_point(n1, n2, n3, n4, k1, k2)
    if not acm.brackets(K, M, D):
        return None, "no root"
    if2 = acm.solve_if2(K, M, D, iterations=options.iterations)
    if K * if2 > options.if1_max:
        return None, "if1 above limit"

    i_ref = REF_UNITS * target
    unit_area = options.m1_area / n1
    length = 2.0
    for _ in range(6):
        # I_SQ moves a little with L, so settle the unit on the kit curve
        s2 = i_ref / (specific(length) * if2)
        width, length = nmos_unit(s2, n2, unit_area)
    if length > LENGTH_MAX:
        return None, "unit longer than 20 um"
    if width <= 0.0 or length <= 0.0:
        return None, "unit below the grid"
    area = width * length
    areas = {"m1": n1 * area, "m2": n2 * area, "m3": n3 * area, "m4": n4 * area}
    if max(n3, n4) * unit_area > options.series_area_max:
        return None, "M3 or M4 above area limit"

    i_sq = specific(length)
    slope = kit.nfet_n(length)
    sens = acm.sensitivities(K, M, D, k1, slope, kit.vt, if2=if2)
    pmos = pmos_unit(kit, target)
    mirror = mirror_counts(k1, k2)

    terms = device_terms(sens, area, {"m1": n1, "m2": n2, "m3": n3, "m4": n4}, pmos, mirror, UNITY)
    totals = core_totals(terms)

    # SUPPLY AT HIGH RANGE
    unit_current = i_ref / REF_UNITS
    supply = {
        "core_na": (1 + k2 + k1) * i_ref * 1e9,
        "outputs_na": OUTPUTS * (GROUP_A + GROUP_B) * unit_current * 1e9,
        "vbc_bias_na": VBC_UNITS * unit_current * 1e9,
        "sense_na": SENSE_NA,
    }
    supply["total_na"] = sum(supply.values())

    return {
        "K": K, "M": M, "D": D, "k1": k1, "k2": k2,
        "if1": K * if2, "if2": if2, "if3": M * if2, "if4": M * D * if2,
        "i_ref": i_ref,
        "i_ref_model": i_sq * (n2 * width / length) * if2,
        "vx_mv": kit.vt * (acm.acm_f(M * D * if2) - acm.acm_f(M * if2)) * 1e3,
        "n": {"m1": n1, "m2": n2, "m3": n3, "m4": n4},
        "nmos": {"w_um": width, "l_um": length, "area_um2": area, "i_sq_na": kit.nfet_i_sq(length) * 1e9,
                 "i_sq_core_na": i_sq * 1e9, "slope": slope},
        "areas": areas,
        "pmos": pmos,
        "mirror": mirror,
        "sens": sens,
        "worst_sensitivity": acm.worst_sensitivity(sens),
        "afm_units": acm.figure_of_merit_units(K, M, D, k1, k2),
        "afm": acm.area_figure_of_merit(K, M, D, k1, k2, if2),
        "multipliers": dict(UNITY),
        "terms": terms,
        **totals,
        "supply": supply,
        "startup": startup_lag(pmos, mirror, i_ref, UNITY),
    }, None


def startup_lag(pmos, mirror, i_ref, multipliers):
    """Time constant of VBP at low range, with group A among the saturated units."""
    unit_gate = acm.COX_PFET * pmos["area_um2"] * 1e-12
    saturated = (mirror["branch1"] + mirror["branch2"] + mirror["branch3"]
                 + OUTPUTS * mirror["group_a"] * multipliers["group_a"] + VBC_UNITS)
    triode = OUTPUTS * mirror["group_b"]
    c_vbp = SATURATED_GATE * unit_gate * saturated + unit_gate * triode
    gm = pmos["gm_id_per_v"] * i_ref
    return {
        "saturated_units": saturated,
        "triode_units": triode,
        "c_vbp_pf": c_vbp * 1e12,
        "gm_us": gm * 1e6,
        "gm_acm_us": pmos["gm_id_acm_per_v"] * i_ref * 1e6,
        "tau0_us": c_vbp / gm * 1e6,
    }


# MISMATCH, ONE SIGMA IN PERCENT
# Each term is the output's error from one device's threshold alone. The sensitivities and the
# PMOS gm/ID do not move with a multiplier, only the device's area does.

def mirror_term(pmos, units):
    """An output's error from the threshold of a group of mirror units alone."""
    return 100.0 * pmos["gm_id_per_v"] * 1e-3 * AVT_PFET / math.sqrt(units * pmos["area_um2"])


def device_terms(sens, unit_area, n, pmos, mirror, multipliers):
    gm_id = pmos["gm_id_per_v"] * 1e-3  # per mV
    pmos_area = pmos["area_um2"]
    dvth12, dvth34 = abs(sens["dvth12_pct_per_mv"]), abs(sens["dvth34_pct_per_mv"])

    def nmos(units):
        return AVT_NFET / math.sqrt(units * unit_area)

    return {
        "m1": dvth12 * nmos(n["m1"] * multipliers["m1"]),
        "m2": dvth12 * nmos(n["m2"]),
        "m3": dvth34 * nmos(n["m3"] * multipliers["m3"]),
        "m4": dvth34 * nmos(n["m4"] * multipliers["m4"]),
        "k2": abs(sens["k2"]) * 100.0 * gm_id * pair_sigma(
            AVT_PFET, mirror["branch1"] * pmos_area, mirror["branch2"] * pmos_area),
        "k1": abs(sens["k1"]) * 100.0 * gm_id * pair_sigma(
            AVT_PFET, mirror["branch3"] * pmos_area, mirror["branch2"] * pmos_area),
        "group_a": mirror_term(pmos, mirror["group_a"] * multipliers["group_a"]),
        "diode": mirror_term(pmos, mirror["branch2"]),
    }


def core_totals(terms):
    pairs = {
        "dvth12": math.hypot(terms["m1"], terms["m2"]),
        "dvth34": math.hypot(terms["m3"], terms["m4"]),
        "k2": terms["k2"],
        "k1": terms["k1"],
    }
    core_rss = math.sqrt(sum(value ** 2 for value in pairs.values()))
    output_unit = math.hypot(terms["group_a"], terms["diode"])
    return {
        "mismatch": pairs,
        "core_rss": core_rss,
        "core_worst": sum(pairs.values()),
        "output_unit": output_unit,
        "output_low": math.hypot(core_rss, output_unit),
    }


def branch_terms(weights, n_x, vt, nmos, pmos, multipliers):
    """The compensated branch's terms as the model weighs them, each by its share of I_T."""
    threshold = 0.1 / (n_x * vt)  # percent of current per mV in weak inversion
    return {
        "feed": weights["x"] * mirror_term(pmos, FEED_UNITS * multipliers["feed"]),
        "feed_diode": weights["x"] * mirror_term(pmos, REF_UNITS),
        "replica": weights["x"] * threshold * AVT_NFET / math.sqrt(REPLICA_UNITS * nmos["area_um2"]),
        "x": weights["x"] * threshold * AVT_NFET / math.sqrt(X_UNITS * nmos["w_um"] * X_LENGTH),
        "blend": weights["blend"] * mirror_term(pmos, BLEND_UNITS),
        "blend_diode": weights["blend"] * mirror_term(pmos, REF_UNITS),
    }


# MULTIPLIED POINT

def gate_areas(design, multipliers):
    """Gate area in um2 on each node that the start-up moves, and what the multipliers add to it."""
    n, unit, pmos = design["n"], design["nmos"]["area_um2"], design["pmos"]["area_um2"]
    mirror = design["mirror"]
    groups = {
        "g1": [(n["m1"] * unit, "m1"), (n["m2"] * unit, None)],
        "d3": [(n["m3"] * unit, "m3"), (n["m4"] * unit, "m4")],
        "vbo": [(OUTPUTS * mirror["group_a"] * pmos, "group_a"), (OUTPUTS * mirror["group_b"] * pmos, None)],
        "vbpr": [(FEED_UNITS * pmos, "feed"), (BLEND_UNITS * pmos, None)],
        "gr": [(REPLICA_UNITS * unit, None), (X_UNITS * design["nmos"]["w_um"] * X_LENGTH, None)],
    }
    areas = {}
    for node, parts in groups.items():
        areas[node] = sum(area * (multipliers[name] if name else 1) for area, name in parts)
        areas[f"{node}_added"] = sum(area * (multipliers[name] - 1) for area, name in parts if name)
    # X's gate line must form no later than G1, so GR may carry at most G1's area per nA (R30)
    unit_current = design["i_ref"] / REF_UNITS
    areas["g1_per_na"] = areas["g1"] / (mirror["branch1"] * unit_current * 1e9)
    areas["gr_per_na"] = areas["gr"] / (FEED_UNITS * unit_current * 1e9)
    return areas


def multiply(design, multipliers, branch=None):
    """The design with each multiplied device at its area, and its terms in both modes.

    branch holds the shares of X and the blend in I_T and X's slope factor at tt, or None."""
    n, unit = design["n"], design["nmos"]["area_um2"]
    terms = device_terms(design["sens"], unit, n, design["pmos"], design["mirror"], multipliers)
    point = {
        **design,
        "multipliers": dict(multipliers),
        "areas": {"m1": n["m1"] * multipliers["m1"] * unit, "m2": n["m2"] * unit,
                  "m3": n["m3"] * multipliers["m3"] * unit, "m4": n["m4"] * multipliers["m4"] * unit},
        "terms": terms,
        **core_totals(terms),
        "startup": startup_lag(design["pmos"], design["mirror"], design["i_ref"], multipliers),
        "gate_areas": gate_areas(design, multipliers),
        "branch": None,
    }
    if branch:
        pieces = branch_terms(branch["weights"], branch["n_x"], branch["vt"], design["nmos"], design["pmos"],
                              multipliers)
        vbpt = mirror_term(design["pmos"], VBPT_UNITS)
        total = math.sqrt(sum(value ** 2 for value in pieces.values()))
        unit_tc = math.hypot(terms["group_a"], vbpt)
        point["branch"] = {
            **branch,
            "terms": {**pieces, "vbpt_diode": vbpt},
            "branch_rss": total,
            "output_unit": unit_tc,
            "output_low": math.sqrt(point["core_rss"] ** 2 + total ** 2 + unit_tc ** 2),
        }
    return point


def design_from_units(units):
    """The part of a design that multiply() takes, from a file that this tool wrote."""
    mirror = units["mirror_counts"]
    return {
        "n": {name: units["core_counts"][name] for name in ("m1", "m2", "m3", "m4")},
        "nmos": units["nmos_unit"], "pmos": units["pmos_unit"], "sens": units["sensitivity"],
        "i_ref": units["core"]["i_ref_na"] * 1e-9,
        "mirror": {"branch1": mirror["branch1"], "branch2": mirror["branch2_diode"], "branch3": mirror["branch3"],
                   "group_a": mirror["group_a_per_output"], "group_b": mirror["group_b_per_output"]},
    }


def branch_shares(design, folder, celsius):
    """Shares of X and the blend in I_T at tt, from one X unit beside one core unit, as the model bench
    fits them at every corner."""
    from humbias import model  # model imports this module

    vt = acm.thermal_voltage(celsius)
    nmos = design["nmos"]
    constants = {"x_drain": design["core_sim"]["vds1_v"], "replica_w": nmos["w_um"], "replica_l": nmos["l_um"],
                 "x_w": nmos["w_um"], "x_l": X_LENGTH}
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(f".lib {pdk_root() / MODEL_LIBRARY} tt\n.temp {celsius:g}\n")
    run_ngspice(model.x_unit_deck(folder, header.resolve(), constants), "xunit.dat", 300)
    unit_current = design["i_ref"] / REF_UNITS
    fit = model.fit_x_unit(*model.read_x_sweep(folder / "xunit.dat"), nmos["w_um"] / nmos["l_um"],
                           nmos["w_um"] / X_LENGTH, FEED_UNITS * unit_current / REPLICA_UNITS, vt)
    s2 = design["n"]["m2"] * nmos["w_um"] / nmos["l_um"]
    currents = model.branch_currents({
        "i_sq": design["i_ref"] / (s2 * design["if2"]), "r_core": 1.0, "s2": s2, "if2": design["if2"],
        "ref_units": REF_UNITS, "rp_units": FEED_UNITS, "rn_units": REPLICA_UNITS,
        "x_ratio": nmos["l_um"] / X_LENGTH, "dvt": fit["dvt"], "n_x": fit["n_x"],
        "blend_units": BLEND_UNITS, "x_units": X_UNITS, "vbpt_units": VBPT_UNITS}, vt)
    if currents["total"] <= 0.0:
        raise SizingError(f"the blend leaves no current at VBPT (I_T = {currents['total']:.4g} A)")
    return {
        "weights": {"x": X_UNITS * currents["x"] / currents["total"],
                    "blend": currents["blend"] / currents["total"]},
        "n_x": fit["n_x"],
        "dvt_mv": fit["dvt"] * 1e3,
        "i_t_na": currents["total"] * 1e9,
        "vt": vt,
    }


# CORE CLOSURE

def core_specific(kit, rows):
    """I_SQ of the core against L, read in ln(L) from core runs and held flat outside them.

    With no rows the single-device figure is returned. I_SQ of the core moves far
    less with L than the single-device figure does, so one row is used as a constant.
    """
    if not rows:
        return kit.nfet_i_sq
    by_length = {}
    for row in rows:
        by_length[round(row["l_um"], 3)] = row["i_sq_core_na"] * 1e-9
    lengths = sorted(by_length)
    logs = np.log(lengths)
    values = np.array([by_length[length] for length in lengths])
    return lambda length: float(np.interp(math.log(length), logs, values))


def close_core(kit, options, design, command):
    """Resize the unit until the simulated core gives I_REF within CORE_TOLERANCE.

    Sharma, A Design Methodology for Low Power CMOS Current Source, section 5.2.2,
    sizes the unit from I_SQ and if2. The single-device I_SQ overstates the core's
    by about a quarter (M3 in moderate inversion, M4 in triode, body effect of M2
    and M3, DIBL at VDS near 0.2 V), so every run gives an I_SQ of the core,
    I_REF / (S2 if2), and the unit is rescaled from it at constant area.
    """
    n = design["n"]
    counts = (n["m1"], n["m2"], n["m3"], n["m4"])
    stored = kit.core_rows(*counts, options.k1, options.k2)
    fresh = []
    folder = pathlib.Path(options.core_run)

    def resize():
        sized, reason = evaluate(kit, options, *counts, specific=core_specific(kit, stored + fresh))
        if sized is None:
            raise SizingError(f"core closure left the feasible region: {reason}")
        return sized

    if options.core_runs == 0:
        sized = resize()
        sized["core_sim"] = None
        return sized, fresh

    for run in range(options.core_runs):
        sized = resize()
        nmos = sized["nmos"]
        run_folder = folder / f"run{run}"
        simulated = characterise_core(run_folder, nmos["w_um"], nmos["l_um"], n, options.k1, options.k2)
        s2 = n["m2"] * nmos["w_um"] / nmos["l_um"]
        i_sq_core = simulated["i_ref"] / (s2 * sized["if2"])
        error = simulated["i_ref"] / sized["i_ref"] - 1.0
        fresh.append({
            "n1": n["m1"], "n2": n["m2"], "n3": n["m3"], "n4": n["m4"],
            "k1": options.k1, "k2": options.k2,
            "w_um": nmos["w_um"], "l_um": nmos["l_um"], "if2": sized["if2"],
            "i_ref_sim_na": simulated["i_ref"] * 1e9,
            "i_sq_core_na": i_sq_core * 1e9,
            "i_sq_na": nmos["i_sq_na"],
            "i_sq_ratio": i_sq_core * 1e9 / nmos["i_sq_na"],
            "command": command,
        })
        print(f"core run {run}: unit {nmos['w_um']:.2f}/{nmos['l_um']:.2f} um, "
              f"I_REF = {simulated['i_ref'] * 1e9:.1f} nA ({100 * error:+.1f} %), "
              f"I_SQ,core = {i_sq_core * 1e9:.1f} nA")
        if abs(error) <= CORE_TOLERANCE:
            sized["core_sim"] = {**simulated, "runs": run + 1, "folder": str(run_folder)}
            nmos["i_sq_core_na"] = i_sq_core * 1e9
            return sized, fresh

    raise SizingError(
        f"core I_REF still {100 * error:+.1f} % off {sized['i_ref'] * 1e9:.0f} nA after "
        f"{options.core_runs} core runs (last unit {nmos['w_um']:.2f}/{nmos['l_um']:.2f} um, "
        f"decks in {folder})")


# SWEEPS

def sweep_counts(kit, options):
    grid = list(itertools.product(options.n1, options.n2, options.n3, options.n4))
    feasible, skipped = [], {}
    for n1, n2, n3, n4 in grid:
        design, reason = evaluate(kit, options, n1, n2, n3, n4)
        if design is None:
            skipped.setdefault(reason, []).append((n1, n2, n3, n4))
        else:
            feasible.append(design)
    return grid, feasible, skipped


def sweep_abstract(options, slope, vt):
    grid = list(itertools.product(options.K, options.M, options.D))
    feasible, skipped = [], []
    for K, M, D in grid:
        try:
            if2 = acm.solve_if2(K, M, D, iterations=options.iterations)
        except acm.BracketError:
            skipped.append((K, M, D))
            continue
        sens = acm.sensitivities(K, M, D, options.k1, slope, vt, if2=if2)
        feasible.append({"K": K, "M": M, "D": D, "if2": if2, "sens": sens,
                         "worst_sensitivity": acm.worst_sensitivity(sens),
                         "afm": acm.area_figure_of_merit(K, M, D, options.k1, options.k2, if2)})
    return grid, feasible, skipped


# REPORT

def _format(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else "nan"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_format(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


def _section(name, entries):
    return [f"[{name}]"] + [f"{key} = {_format(value)}" for key, value in entries.items()] + [""]


def write_design(path, design, options, target_text, grid_size, feasible, skipped, kit_path):
    n = design["n"]
    nmos = design["nmos"]
    pmos = design["pmos"]
    lines = [
        f"# Generated by `{COMMAND.format(target=target_text)}`, not edited by hand",
        "",
    ]
    lines += _section("core", {
        "target_na": options.target * 1e9,
        "ref_units": REF_UNITS,
        "i_ref_na": design["i_ref"] * 1e9,
        "i_ref_model_na": design["i_ref_model"] * 1e9,
        **({"i_ref_sim_na": design["core_sim"]["i_ref"] * 1e9} if design.get("core_sim") else {}),
        "K": design["K"], "M": design["M"], "D": design["D"],
        "k1": design["k1"], "k2": design["k2"],
        "if1": design["if1"], "if2": design["if2"], "if3": design["if3"], "if4": design["if4"],
        "vx_mv": design["vx_mv"],
    })
    lines += _section("nmos_unit", {
        "w_um": nmos["w_um"], "l_um": nmos["l_um"], "area_um2": nmos["area_um2"],
        "i_sq_na": nmos["i_sq_na"], "i_sq_core_na": nmos["i_sq_core_na"],
        "i_sq_ratio": nmos["i_sq_core_na"] / nmos["i_sq_na"], "slope": nmos["slope"],
        "i_sq_mobility_na": nmos["i_sq_mobility_na"],
        "mobility_ratio": nmos["i_sq_core_na"] / nmos["i_sq_mobility_na"],
    })
    simulated = design.get("core_sim")
    if simulated:
        lines += _section("core_sim", {
            "runs": simulated["runs"],
            "deck": str(pathlib.Path(simulated["folder"]) / "core.spice"),
            "i_ref_na": simulated["i_ref"] * 1e9,
            "vg1_mv": simulated["vg1_v"] * 1e3,
            "vd3_mv": simulated["vd3_v"] * 1e3,
            "vx_mv": simulated["vx_v"] * 1e3,
            "vds1_mv": simulated["vds1_v"] * 1e3,
            "vds2_mv": simulated["vds2_v"] * 1e3,
        })
    else:
        lines += _section("core_sim", {"runs": 0})
    lines += _section("core_counts", {
        "m1": n["m1"], "m1_arrangement": "parallel",
        "m2": n["m2"], "m2_arrangement": "parallel",
        "m3": n["m3"], "m3_arrangement": "series",
        "m4": n["m4"], "m4_arrangement": "series",
        "afm_units": design["afm_units"],
        "afm": design["afm"],
    })
    multipliers = design["multipliers"]
    lines += _section("multipliers", {
        **multipliers,
        **{f"{name}_square": f"{math.isqrt(value)} by {math.isqrt(value)}" for name, value in multipliers.items()},
    })
    lines += _section("core_area_um2", design["areas"])
    lines += _section("pmos_unit", {
        "w_um": pmos["w_um"], "segment_l_um": pmos["segment_l_um"], "segments": pmos["segments"],
        "area_um2": pmos["area_um2"], "if_acm": pmos["if_acm"],
        "gm_id_per_v": pmos["gm_id_per_v"], "gm_id_acm_per_v": pmos["gm_id_acm_per_v"],
    })
    mirror = design["mirror"]
    lines += _section("mirror_counts", {
        "branch1": mirror["branch1"],
        "branch2_diode": mirror["branch2"],
        "branch3": mirror["branch3"],
        "outputs": mirror["outputs"],
        "group_a_per_output": mirror["group_a"],
        "group_b_per_output": mirror["group_b"],
        "vbc_feed": mirror["vbc_feed"],
        "total": (mirror["branch1"] + mirror["branch2"] + mirror["branch3"]
                  + mirror["outputs"] * (mirror["group_a"] + mirror["group_b"]) + mirror["vbc_feed"]),
    })
    lines += _section("sensitivity", {**design["sens"], "worst_K_R": design["worst_sensitivity"]})
    lines += _section("mismatch_pct", {
        **design["mismatch"],
        "core_rss": design["core_rss"],
        "core_worst_case": design["core_worst"],
        "output_unit": design["output_unit"],
        "output_low_range": design["output_low"],
    })
    lines += _section("device_terms_pct", design["terms"])
    branch = design.get("branch")
    if branch:
        lines += _section("compensated_branch", {
            "weight_x": branch["weights"]["x"], "weight_blend": branch["weights"]["blend"],
            "n_x": branch["n_x"], "vt_v": branch["vt"], "dvt_mv": branch["dvt_mv"], "i_t_na": branch["i_t_na"],
            "feed_units": FEED_UNITS, "blend_units": BLEND_UNITS, "vbpt_units": VBPT_UNITS,
            "replica_units": REPLICA_UNITS, "x_units": X_UNITS, "x_l_um": X_LENGTH,
        })
        lines += _section("compensated_branch_pct", {
            **branch["terms"],
            "branch_rss": branch["branch_rss"],
            "output_unit": branch["output_unit"],
            "output_low_range": branch["output_low"],
        })
    lines += _section("gate_area_um2", design["gate_areas"])
    lines += _section("supply_high_range", design["supply"])
    lines += _section("startup_low_range", design["startup"])
    lines += _section("sweep", {
        "kit": str(kit_path),
        "objective": "least core_worst_case",
        "points": grid_size,
        "feasible": len(feasible),
        "infeasible": sum(len(points) for points in skipped.values()),
        **{reason.replace(" ", "_"): len(points) for reason, points in sorted(skipped.items())},
    })
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def print_counts(feasible, skipped, grid_size, chosen):
    print(f"{'n1':>3} {'n2':>4} {'n3':>3} {'n4':>3} {'K':>6} {'M':>6} {'D':>6} {'if2':>9} "
          f"{'S_K':>6} {'S_R':>6} {'S_Vth':>6} {'AFM':>6} {'rss %':>6} {'worst %':>7}")
    for design in feasible:
        n = design["n"]
        mark = " <" if design is chosen else ""
        print(f"{n['m1']:3d} {n['m2']:4d} {n['m3']:3d} {n['m4']:3d} {design['K']:6.2f} {design['M']:6.0f} "
              f"{design['D']:6.3f} {design['if2']:9.3e} {design['sens']['K']:6.3f} {design['sens']['R']:6.3f} "
              f"{design['sens']['dvth12_pct_per_mv']:6.3f} {design['afm']:6.2f} {design['core_rss']:6.3f} {design['core_worst']:7.3f}{mark}")
    _print_skipped(skipped, grid_size, len(feasible))


def _print_skipped(skipped, grid_size, feasible):
    infeasible = sum(len(points) for points in skipped.values()) if isinstance(skipped, dict) else len(skipped)
    print(f"{grid_size} points, {feasible} feasible, {infeasible} infeasible")
    if isinstance(skipped, dict):
        for reason, points in sorted(skipped.items()):
            print(f"  {len(points)} skipped: {reason}")
    else:
        for K, M, D in skipped:
            print(f"  infeasible: K = {K:g}, M = {M:g}, D = {D:g} (no sign change of G)")


def fail(message):
    print(f"humbias.size: error: {message}", file=sys.stderr)
    return 1


# MAIN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = build_parser()
    options = parser.parse_args(argv)
    options.command = shlex.join(["python3", "-m", "humbias.size", *argv])
    target_text = format_current(options.target)
    if options.iterations < 1:
        return fail("--iterations must be at least 1")
    if options.core_runs < 0:
        return fail("--core-runs must not be negative")

    abstract = [options.K, options.M, options.D]
    if any(value is not None for value in abstract):
        if any(value is None for value in abstract):
            return fail("--K, --M and --D go together")
        if options.out:
            return fail("--out needs a sweep over unit counts, not over K, M and D")
        return run_abstract(options)

    try:
        kit = Kit.load(options.kit)
    except KitError as error:
        return fail(str(error))
    return run_counts(options, kit, target_text)


def run_abstract(options):
    try:
        kit = Kit.load(options.kit)
    except KitError as error:
        return fail(str(error))
    # The slope factor only scales the threshold sensitivity here
    slope, vt = kit.nfet_n(2.0), kit.vt
    explicit = all(len(values) == 1 for values in (options.K, options.M, options.D))
    try:
        if explicit:
            acm.solve_if2(options.K[0], options.M[0], options.D[0], iterations=options.iterations)
        grid, feasible, skipped = sweep_abstract(options, slope, vt)
    except (acm.BracketError, acm.ConvergenceError) as error:
        return fail(str(error))

    print(f"{'K':>6} {'M':>6} {'D':>6} {'if2':>9} {'S_K':>6} {'S_M':>6} {'S_R':>6} {'S_k1':>6} {'S_Vth':>6} {'AFM':>6}")
    for point in feasible:
        sens = point["sens"]
        print(f"{point['K']:6.2f} {point['M']:6.0f} {point['D']:6.3f} {point['if2']:9.3e} {sens['K']:6.3f} "
              f"{sens['M']:6.3f} {sens['R']:6.3f} {sens['k1']:6.3f} {sens['dvth12_pct_per_mv']:6.3f} {point['afm']:6.2f}")
    _print_skipped(skipped, len(grid), len(feasible))
    if not feasible:
        return fail("no feasible point in the grid")
    best = min(feasible, key=lambda point: point["worst_sensitivity"])
    print(f"least max(|S_K|, |S_R|) = {best['worst_sensitivity']:.3f} at "
          f"K = {best['K']:g}, M = {best['M']:g}, D = {best['D']:g}")
    return 0


def run_counts(options, kit, target_text):
    explicit = all(len(values) == 1 for values in (options.n1, options.n2, options.n3, options.n4))
    try:
        if explicit:
            point = core_point(options.n1[0], options.n2[0], options.n3[0], options.n4[0], options.k1, options.k2)
            acm.solve_if2(*point, iterations=options.iterations)
        grid, feasible, skipped = sweep_counts(kit, options)
    except (acm.BracketError, acm.ConvergenceError, KitError) as error:
        return fail(str(error))

    if not feasible:
        print_counts(feasible, skipped, len(grid), None)
        reasons = ", ".join(f"{len(points)} {reason}" for reason, points in sorted(skipped.items()))
        return fail(f"no feasible point among {len(grid)} ({reasons})")

    chosen = min(feasible, key=lambda design: (design["core_worst"], sum(design["areas"].values())))
    print_counts(feasible, skipped, len(grid), chosen)

    # The sweep sizes every point from the single device, the chosen one is closed on the core
    try:
        final, rows = close_core(kit, options, chosen, options.command)
        unit = characterise_unit(UNIT_RUN, final["nmos"]["w_um"], final["nmos"]["l_um"], "tt", kit.celsius)
    except (SizingError, KitError) as error:
        return fail(str(error))
    # The model scales the core from this I_SQ of the unit, extracted at every corner the same way
    final["nmos"]["i_sq_mobility_na"] = float(unit["i_sq_mobility_na"])

    # The counts are chosen at unit area, and the multipliers then give area where the terms ask for it
    branch = None
    if final.get("core_sim"):
        try:
            branch = branch_shares(final, X_RUN, kit.celsius)
        except (SizingError, KitError) as error:
            return fail(str(error))
        except RuntimeError as error:  # the model's own errors
            return fail(f"X unit run: {error}")
    else:
        print("compensated branch left out: its X unit run needs M1's drain voltage from a core run")
    final = multiply(final, {**MULTIPLIERS, **dict(options.multiplier)}, branch)
    _print_design(final)
    if options.out:
        write_design(options.out, final, options, target_text, len(grid), feasible, skipped, options.kit)
        print(f"wrote {options.out}")
        if rows:
            try:
                record_core(options.kit, rows)
            except KitError as error:
                return fail(str(error))
            print(f"recorded {len(rows)} core runs in {options.kit}")
    return 0


def _print_design(design):
    nmos, pmos = design["nmos"], design["pmos"]
    n = design["n"]
    print(f"chosen: K = {design['K']:g}, M = {design['M']:g}, D = {design['D']:.4g}, "
          f"if2 = {design['if2']:.4g}, I_REF = {design['i_ref'] * 1e9:.1f} nA")
    print(f"  NMOS unit W = {nmos['w_um']:.2f} um, L = {nmos['l_um']:.2f} um; "
          f"M1 {n['m1']} par, M2 {n['m2']} par, M3 {n['m3']} ser, M4 {n['m4']} ser")
    simulated = design.get("core_sim")
    if simulated:
        print(f"  core simulated I_REF = {simulated['i_ref'] * 1e9:.1f} nA, I_SQ,core = "
              f"{nmos['i_sq_core_na']:.1f} nA ({nmos['i_sq_core_na'] / nmos['i_sq_na']:.3f} of the single device)")
    else:
        print(f"  core not simulated, unit sized with I_SQ = {nmos['i_sq_core_na']:.1f} nA")
    print(f"  PMOS unit W = {pmos['w_um']:.2f} um, {pmos['segments']} x L = {pmos['segment_l_um']:.0f} um, "
          f"gm/ID = {pmos['gm_id_per_v']:.2f} /V")
    print(f"  area figure of merit {design['afm']:.3g} ({design['afm_units']:.4g} units with M1 as one)")
    multipliers = design["multipliers"]
    print("  area multipliers " + ", ".join(f"{name} {value}" for name, value in multipliers.items()))
    print(f"  mismatch core {design['core_rss']:.2f} % rss, {design['core_worst']:.2f} % worst case; "
          f"one output at low range {design['output_low']:.2f} % with TCOMP = 0")
    if design.get("branch"):
        print(f"  compensated branch {design['branch']['branch_rss']:.2f} %, one output at low range "
              f"{design['branch']['output_low']:.2f} % with TCOMP = 1")
    areas = design["gate_areas"]
    print("  gate area added " + ", ".join(f"{node.upper()} {areas[node + '_added']:.0f} um2"
                                           for node in ("g1", "d3", "vbo", "vbpr", "gr")))
    print(f"  supply {design['supply']['total_na']:.0f} nA at high range, "
          f"tau0 {design['startup']['tau0_us']:.1f} us (C(VBP) {design['startup']['c_vbp_pf']:.1f} pF)")


if __name__ == "__main__":
    sys.exit(main())
