import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from humbias import acm, kit, size

ROOT = pathlib.Path(__file__).resolve().parents[1]
UNITS = ROOT / "design" / "humbias_units.toml"
SOURCE = ROOT / "model" / "humbias.va"
COMPILED = ROOT / "build" / "model" / "humbias.osdi"
HARNESS = ROOT / "benches" / "humbias_harness.spice"
PINS = ROOT / "benches" / "humbias_pins.spice"
LO_BENCH = ROOT / "benches" / "lo.sp"
CORE = ROOT / "xschem" / "humbias_core.sch"
OUTBANK = ROOT / "xschem" / "humbias_outbank.sch"
MIRROR = ROOT / "xschem" / "humbias_mirror.sch"
BRANCH = ROOT / "xschem" / "humbias_tcomp.sch"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

OUTPUTS = 4
MODEL_NAME = "humbias_va"
MODULE = "humbias"
TOP_LEVEL_FILES = ("humbias.spice", "humbias_ctrl.spice")

# FIT POINTS
FIT_SUPPLIES = (1.62, 1.98)
OUTPUT_LOW = 0.3  # V
OUTPUT_HEADROOM = 0.4  # V below VDD at the top of the output range
SUPPLY_NOMINAL = 1.8
OUTPUT_NOMINAL = 0.5 * (OUTPUT_LOW + SUPPLY_NOMINAL - OUTPUT_HEADROOM)
FIT_ITERATIONS = 50

# X UNIT RUN
X_SWEEP_STOP = 0.9  # V of gate, well past weak inversion
X_SWEEP_STEP = 0.5e-3
X_SWEEP_POINTS = 100  # fewest usable points
X_CURRENT_FLOOR = 1e-12  # A, junction leakage bends the sweep below this

TIMEOUT = 900  # s, one ngspice run
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class ModelError(RuntimeError):
    pass


# DESIGN FILE

def load_units(path=UNITS):
    path = pathlib.Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error


def drawn_core(units):
    """K, M, D and if2 from the drawn unit counts, checked against the sizing tool's."""
    try:
        counts, mirror, core = units["core_counts"], units["mirror_counts"], units["core"]
        k1 = mirror["branch3"] / mirror["branch2_diode"]
        k2 = mirror["branch1"] / mirror["branch2_diode"]
        K, M, D = size.core_point(counts["m1"], counts["m2"], counts["m3"], counts["m4"], k1, k2)
        written = (core["K"], core["M"], core["D"])
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ModelError(f"design file lacks a core count: {error}") from error
    for name, drawn, value in zip("KMD", (K, M, D), written):
        if not math.isclose(drawn, value, rel_tol=1e-6):
            raise ModelError(f"drawn {name} = {drawn:g} differs from the sizing tool's {value:g}")
    return {"K": K, "M": M, "D": D, "k1": k1, "k2": k2, "if2": acm.solve_if2(K, M, D)}


def drawn_multipliers(units):
    """Area multiplier of each device as its schematic draws it, over the sizing tool's unit count.

    The sizing tool may write a point that the schematics do not draw yet, and the model follows
    what is drawn."""
    counts, mirror, pmos = units["core_counts"], units["mirror_counts"], units["pmos_unit"]
    drawn = {
        "m1": (schematic_device(CORE, "M1")[2], counts["m1"]),
        "m3": (schematic_device(CORE, "M3")[2], counts["m3"]),
        "m4": (schematic_device(CORE, "M4")[2], counts["m4"]),
        "group_a": (schematic_device(OUTBANK, "MA0")[2], mirror["group_a_per_output"] * pmos["segments"]),
        "feed": (schematic_device(BRANCH, "MRA")[2], size.FEED_UNITS),
    }
    multipliers = {}
    for name, (count, base) in drawn.items():
        multiplier, rest = divmod(count, base)
        if rest or multiplier < 1 or math.isqrt(multiplier) ** 2 != multiplier:
            raise ModelError(f"{name} is drawn as {count} units against {base}, which is no square multiple")
        multipliers[name] = multiplier
    return multipliers


def model_constants(units):
    """Every model parameter that does not depend on the corner."""
    try:
        unit = units["nmos_unit"]
        counts = units["core_counts"]
        sens = units["sensitivity"]
        sigma = units["mismatch_pct"]
        pmos = units["pmos_unit"]
        mirror = units["mirror_counts"]
        core = drawn_core(units)
        drawn = drawn_multipliers(units)
        design = size.design_from_units(units)
        area = {name: counts[name] * drawn.get(name, 1) * unit["area_um2"] for name in ("m1", "m2", "m3", "m4")}
        gm_id = pmos["gm_id_per_v"] * 1e-3  # per mV
        group_a_area = mirror["group_a_per_output"] * drawn["group_a"] * pmos["area_um2"]
        return {
            "r_core": unit["mobility_ratio"],
            "s2": counts["m2"] * unit["w_um"] / unit["l_um"],
            "if2": core["if2"],
            "ref_units": mirror["branch2_diode"],
            "k1": core["k1"],
            "k2": core["k2"],
            "tau0": size.startup_lag(design["pmos"], design["mirror"], design["i_ref"], drawn)["tau0_us"] * 1e-6,
            "s_dvth12": sens["dvth12_pct_per_mv"],
            "sigma_dvth12": size.pair_sigma(size.AVT_NFET, area["m1"], area["m2"]),
            "s_dvth34": sens["dvth34_pct_per_mv"],
            "sigma_dvth34": size.pair_sigma(size.AVT_NFET, area["m3"], area["m4"]),
            "sigma_k1": sigma["k1"],
            "sigma_k2": sigma["k2"],
            "sigma_unit": 100.0 * gm_id * size.pair_sigma(size.AVT_PFET, group_a_area,
                                                         mirror["branch2_diode"] * pmos["area_um2"]),
            "group_a": mirror["group_a_per_output"],
            "group_b": mirror["group_b_per_output"],
            "v_supply_nom": SUPPLY_NOMINAL,
            "v_nom": OUTPUT_NOMINAL,
            "pmos_w": pmos["w_um"],
            "pmos_l": pmos["segment_l_um"],
            "pmos_segments": pmos["segments"],
            "nmos_w": unit["w_um"],
            "nmos_l": unit["l_um"],
            **branch_constants(units, group_a_area),
        }
    except KeyError as error:
        raise ModelError(f"design file lacks {error}") from error


def branch_constants(units, group_a_area):
    """Counts, sizes and mismatch of the compensated branch, read from its schematic."""
    pmos, mirror = units["pmos_unit"], units["mirror_counts"]
    diode = mirror["branch2_diode"]

    def mirror_units(first, second):
        # each mirror unit is two segments in series, drawn as two arrays of equal count
        upper, lower = schematic_device(BRANCH, first), schematic_device(BRANCH, second)
        for name, (width, length, _) in ((first, upper), (second, lower)):
            if not (math.isclose(width, pmos["w_um"]) and math.isclose(length, pmos["segment_l_um"])):
                raise ModelError(f"{name} in {BRANCH} is {width:g}/{length:g}, not the mirror's unit segment")
        if upper[2] != lower[2] or pmos["segments"] != 2:
            raise ModelError(f"{first} and {second} in {BRANCH} do not pair into two-segment units")
        return upper[2]

    replica_feed = mirror_units("MRA", "MRB")
    blend = mirror_units("MBA", "MBB")
    vbpt = mirror_units("MTA", "MTB")
    replica_w, replica_l, replica = schematic_device(BRANCH, "MRN")
    x_w, x_l, x_count = schematic_device(BRANCH, "MX")
    for name in ("MRN", "MX"):
        if schematic_model(BRANCH, name) != "nfet_01v8":
            raise ModelError(f"{name} in {BRANCH} is no longer an nfet_01v8, which the X unit run assumes")

    # MISMATCH, ONE SIGMA IN PERCENT OR MV
    gm_id = pmos["gm_id_per_v"] * 1e-3  # per mV
    pmos_area = pmos["segments"] * pmos["w_um"] * pmos["segment_l_um"]
    return {
        "rp_units": replica_feed,
        "rn_units": replica,
        "x_units": x_count,
        "x_ratio": (x_w / x_l) / (replica_w / replica_l),
        "blend_units": blend,
        "vbpt_units": vbpt,
        "sigma_rp": 100.0 * gm_id * size.pair_sigma(size.AVT_PFET, replica_feed * pmos_area, diode * pmos_area),
        "sigma_vt_rn": size.AVT_NFET / math.sqrt(replica * replica_w * replica_l),
        "sigma_vt_x": size.AVT_NFET / math.sqrt(x_count * x_w * x_l),
        "sigma_blend": 100.0 * gm_id * size.pair_sigma(size.AVT_PFET, blend * pmos_area, diode * pmos_area),
        "sigma_unit_tc": 100.0 * gm_id * size.pair_sigma(size.AVT_PFET, group_a_area, vbpt * pmos_area),
        "replica_w": replica_w,
        "replica_l": replica_l,
        "x_w": x_w,
        "x_l": x_l,
        "x_drain": units["core_sim"]["vds1_mv"] * 1e-3,
    }


def core_sigma_pct(constants):
    return math.sqrt((constants["s_dvth12"] * constants["sigma_dvth12"]) ** 2
                     + (constants["s_dvth34"] * constants["sigma_dvth34"]) ** 2
                     + constants["sigma_k1"] ** 2 + constants["sigma_k2"] ** 2)


def i_ref(constants, i_sq):
    return constants["r_core"] * i_sq * constants["s2"] * constants["if2"]


# COMPENSATED BRANCH

def branch_currents(parameters, phit):
    """Replica, X and VBPT diode currents of the model, in A, from its card's values."""
    try:
        unit = i_ref(parameters, parameters["i_sq"]) / parameters["ref_units"]
        replica = parameters["rp_units"] * unit / parameters["rn_units"]
        x = replica * parameters["x_ratio"] * math.exp(parameters["dvt"] / (parameters["n_x"] * phit))
        blend = parameters["blend_units"] * unit
    except KeyError as error:
        raise ModelError(f"the compensated branch needs {error}") from error
    except (ZeroDivisionError, OverflowError) as error:
        raise ModelError(f"the compensated branch has no current: {error}") from error
    total = parameters["x_units"] * x - blend
    return {"unit": unit, "replica": replica, "x": x, "blend": blend, "total": total,
            "output_unit": total / parameters["vbpt_units"]}


def branch_sigma_pct(parameters, phit):
    """One sigma of the branch's shared error e_tc, in percent, each term by its weight in I_T."""
    currents = branch_currents(parameters, phit)
    if currents["total"] <= 0.0:
        raise ModelError(f"the blend of {currents['blend']:.4g} A leaves no current at VBPT")
    weight_x = parameters["x_units"] * currents["x"] / currents["total"]
    weight_blend = currents["blend"] / currents["total"]
    threshold_pct = 0.1 * math.hypot(parameters["sigma_vt_rn"], parameters["sigma_vt_x"]) / (parameters["n_x"] * phit)
    return math.sqrt((weight_x * parameters["sigma_rp"]) ** 2 + (weight_x * threshold_pct) ** 2
                     + (weight_blend * parameters["sigma_blend"]) ** 2)


MODEL_KEYS = ("i_sq", "r_core", "s2", "if2", "ref_units", "k1", "k2", "ls", "g_out", "v_supply_nom",
              "v_nom", "tau0", "s_dvth12", "sigma_dvth12", "s_dvth34", "sigma_dvth34", "sigma_k1",
              "sigma_k2", "sigma_unit", "group_a", "group_b", "rp_units", "rn_units", "x_units",
              "x_ratio", "blend_units", "vbpt_units", "sigma_rp", "sigma_vt_rn", "sigma_vt_x",
              "sigma_blend", "sigma_unit_tc")
# Fitted at each corner by the X unit run. A TCOMP = 0 card leaves them at the model's defaults,
# which its outputs never see.
BRANCH_FIT_KEYS = ("dvt", "n_x")


def model_card(parameters, tcomp=False):
    keys = MODEL_KEYS + (BRANCH_FIT_KEYS if tcomp else ())
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise ModelError(f"model card lacks {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in keys)
    return f".model {MODEL_NAME} {MODULE} {values}"


def instance_line(name, nodes, draws=None):
    """One model instance; draws maps z_core, z0..z3 to standard normal values."""
    text = f"{name} {' '.join(nodes)} {MODEL_NAME}"
    if draws:
        text += " " + " ".join(f"{key}={value:.9g}" for key, value in draws.items())
    return text


# SCHEMATIC SIZES

def schematic_block(path, name):
    """Property text of a device in an xschem schematic, and its instance count."""
    text = pathlib.Path(path).read_text()
    match = re.search(r"\{name=" + re.escape(name) + r"(?:\[(\d+):(\d+)\])?\s(.*?)\}", text, re.S)
    if not match:
        raise ModelError(f"{path} has no device {name}")
    count = abs(int(match.group(1)) - int(match.group(2))) + 1 if match.group(1) else 1
    return match.group(3), count


def schematic_device(path, name):
    """W, L and instance count of a device in an xschem schematic."""
    block, count = schematic_block(path, name)
    fields = dict(re.findall(r"^(W|L)=(\S+)$", block, re.M))
    if set(fields) != {"W", "L"}:
        raise ModelError(f"{name} in {path} has no plain W and L")
    return float(fields["W"]), float(fields["L"]), count


def schematic_model(path, name):
    block, _ = schematic_block(path, name)
    model = re.search(r"^model=(\S+)$", block, re.M)
    if not model:
        raise ModelError(f"{path} has no device {name} with a model")
    return model.group(1)


# FIT OF LS AND G_OUT

def fit_line_and_output(points, v_nom=OUTPUT_NOMINAL, v_supply_nom=SUPPLY_NOMINAL):
    """Least squares of I = A (1 + LS (VDD - VDD_nom)) (1 + g_out (V_OUT - V_nom)) on ln I.

    points holds (VDD, V_OUT, I) rows. Gauss-Newton from the log-linear estimate, bounded by count.
    """
    data = np.asarray(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 3:
        raise ModelError(f"the fit needs at least three (VDD, V_OUT, I) points, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 2] <= 0.0):
        raise ModelError("the fit needs finite, positive currents")
    supply = data[:, 0] - v_supply_nom
    output = data[:, 1] - v_nom
    target = np.log(data[:, 2])
    design = np.column_stack([np.ones_like(supply), supply, output])
    if np.linalg.matrix_rank(design) < 3:
        raise ModelError("fit points do not separate supply from output voltage")

    start, *_ = np.linalg.lstsq(design, target, rcond=None)
    log_scale, ls, g_out = start
    for _ in range(FIT_ITERATIONS):
        line = 1.0 + ls * supply
        load = 1.0 + g_out * output
        if np.any(line <= 0.0) or np.any(load <= 0.0):
            raise ModelError("fit left the range where both factors are positive")
        residual = target - (log_scale + np.log(line) + np.log(load))
        jacobian = np.column_stack([np.ones_like(supply), supply / line, output / load])
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        log_scale, ls, g_out = log_scale + step[0], ls + step[1], g_out + step[2]
        if np.max(np.abs(step)) < 1e-14:
            break
    return {"scale": math.exp(log_scale), "ls": float(ls), "g_out": float(g_out)}


def err_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0.0:
        raise ModelError(f"cannot compare model {model!r} with transistor {transistor!r}")
    return 100.0 * abs(model - transistor) / transistor


# NGSPICE

def run_ngspice(deck, timeout=TIMEOUT):
    deck = pathlib.Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ModelError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"ngspice on {deck} ran past {timeout} s") from error
    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}), see {deck.with_suffix('.log')}")
    return text


def read_measures(text, names):
    """Values printed as NAME = NUMBER; every name must appear once with a number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"simulation output lacks {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"simulation gave no finite value for {', '.join(bad)}")
    return found


def read_points(text, count):
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            try:
                points.append(tuple(float(field) for field in fields[1:4]))
            except ValueError as error:
                raise ModelError(f"garbled fit point {line!r}") from error
            if len(fields) != 4:
                raise ModelError(f"garbled fit point {line!r}")
    if len(points) != count:
        raise ModelError(f"fit run printed {len(points)} points, expected {count}")
    return points


CONTROL_START = [".control", "set num_threads=1"]


def geometry(width):
    # junction areas and perimeters as the kit's xschem symbols give one finger, in um
    return f"ad={width * 0.29:.6g} as={width * 0.29:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g}"


def device(name, drain, gate, source, bulk, model, width, length):
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"L={length:g} W={width:g} nf=1 {geometry(width)}")


# UNIT RUN

def unit_deck(folder, header, constants, vt):
    lines = [
        "* single nfet_01v8 unit, saturated and triode sweeps",
        f".include {header}",
        *kit.unit_lines(constants["nmos_w"], constants["nmos_l"], vt),
    ]
    deck = folder / "unit.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# X UNIT RUN
# dVT is the one that makes exp(dVT / (n phi_t)) give I_X over I_U per square at the replica's
# current, with n from the core unit's slope there. That is the gate-voltage difference at equal
# current per square as long as both stay in weak inversion.

def x_unit_deck(folder, header, constants):
    drain = constants["x_drain"]
    lines = [
        "* one X unit beside one core unit at M1's drain voltage, gate swept through weak inversion",
        f".include {header}",
        "vg g 0 0",
        f"vdu du 0 {drain:.6g}",
        f"vdx dx 0 {drain:.6g}",
        device("XU", "du", "g", "0", "0", "nfet_01v8", constants["replica_w"], constants["replica_l"]),
        device("XX", "dx", "g", "0", "0", "nfet_01v8", constants["x_w"], constants["x_l"]),
        *kit.CONTROL_START,
        f"dc vg 0 {X_SWEEP_STOP:g} {X_SWEEP_STEP:g}",
        "wrdata xunit.dat i(vdu) i(vdx)",
        *kit.CONTROL_END,
    ]
    deck = folder / "xunit.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_x_sweep(path):
    """Gate voltage and the currents of the core unit and of X, from wrdata's three columns."""
    try:
        with open(path) as handle:
            handle.readline()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the X unit sweep {path}: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < X_SWEEP_POINTS:
        raise ModelError(f"X unit sweep {path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"X unit sweep {path} holds values that are not finite")
    return data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 2])


def fit_x_unit(gate, unit_current, x_current, unit_ratio, x_ratio, replica, phit):
    """dVT and n at the replica's unit current; the ratios are W/L of the core unit and of X."""
    gate, unit_current, x_current = (np.asarray(values, dtype=float) for values in (gate, unit_current, x_current))
    usable = (unit_current > X_CURRENT_FLOOR) & (x_current > X_CURRENT_FLOOR)
    if usable.sum() < X_SWEEP_POINTS:
        raise ModelError(f"the X unit sweep has {usable.sum()} points above {X_CURRENT_FLOOR:g} A")
    gate, log_unit, log_x = gate[usable], np.log(unit_current[usable]), np.log(x_current[usable])
    if np.any(np.diff(gate) <= 0.0) or np.any(np.diff(log_unit) <= 0.0) or np.any(np.diff(log_x) <= 0.0):
        raise ModelError("the X unit sweep does not rise with the gate voltage")
    target = math.log(replica)
    if not log_unit[0] < target < log_unit[-1]:
        raise ModelError(f"the X unit sweep does not reach the replica's {replica:.4g} A")

    operating = float(np.interp(target, log_unit, gate))
    slope = float(np.interp(operating, gate, np.gradient(log_unit, gate)))
    n = 1.0 / (phit * slope)
    log_ratio = float(np.interp(operating, gate, log_x)) - target - math.log(x_ratio / unit_ratio)
    return {"dvt": n * phit * log_ratio, "n_x": n, "gate": operating}


# OUTPUT UNIT FIT

def fit_deck(folder, header, constants, unit_current):
    width, segment, segments = constants["pmos_w"], constants["pmos_l"], constants["pmos_segments"]
    cascode_w, cascode_l, _ = schematic_device(OUTBANK, "MCA0")
    stack_w, stack_l, stack_count = schematic_device(MIRROR, "MBC")
    switch_w, switch_l, _ = schematic_device(MIRROR, "MPDT")
    # MNF takes one unit current from VBP and each MNS copy sinks as much from the VBC stack
    sink_count = schematic_device(MIRROR, "MNS")[2]

    def unit(prefix, top, gate, bottom):
        rows, node = [], top
        for index in range(segments):
            below = bottom if index == segments - 1 else f"{prefix}_mid{index}"
            rows.append(device(f"X{prefix}{index}", below, gate, node, "vdd", "pfet_01v8", width, segment))
            node = below
        return rows

    lines = [
        "* output unit and its cascode against a diode copy at a bench current",
        f".include {header}",
        f"vsup vdd 0 {SUPPLY_NOMINAL:g}",
        "",
        "* DIODE COPY",
        f"ibias vbp 0 {unit_current:.6g}",
        *unit("D", "vdd", "vbp", "vbp"),
        "",
        "* VBC STACK, SINK AS A BENCH CURRENT",
        device("XPDT", "top", "0", "vdd", "vdd", "pfet_01v8", switch_w, switch_l),
    ]
    node = "top"
    for index in range(stack_count - 1, -1, -1):
        below = "vbc" if index == 0 else f"stack{index - 1}"
        lines.append(device(f"XBC{index}", below, "vbc", node, "vdd", "pfet_01v8", stack_w, stack_l))
        node = below
    lines += [
        f"ivbc vbc 0 {sink_count * unit_current:.6g}",
        "",
        "* OUTPUT UNIT UNDER ITS CASCODE",
        *unit("O", "vdd", "vbp", "ocas"),
        device("XC", "out", "vbc", "ocas", "vdd", "pfet_01v8", cascode_w, cascode_l),
        f"vout out 0 {OUTPUT_LOW:g}",
        "",
        *CONTROL_START,
    ]
    for supply, output in fit_points():
        lines += [
            f"alter vsup dc = {supply:g}",
            f"alter vout dc = {output:g}",
            "op",
            "let current = abs(i(vout))",
            f"echo point {supply:g} {output:g} $&current",
        ]
    lines += ["quit", ".endc", ".end"]
    deck = folder / "fit.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def fit_points():
    return [(supply, output) for supply in FIT_SUPPLIES for output in (OUTPUT_LOW, supply - OUTPUT_HEADROOM)]


# LOW-RANGE RUNS

def harness_lines(model):
    """The bench harness with its includes made absolute; the model takes its pins and loads alone."""
    source = PINS if model else HARNESS
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".include"] and len(fields) == 2:
            path = (source.parent / fields[1]).resolve()
            if model and path.name in TOP_LEVEL_FILES:
                raise ModelError(f"{source} includes {path.name}, which the model replaces")
            line = f".include {path}"
        lines.append(line)
    return lines


def lo_stimulus():
    """Stimulus, run and output measures of the lo bench, taken from its deck."""
    keep = re.compile(r"^(\.param\s|v\w+\s|\.tran\s|\.meas\s+tran\s+iout\d_na\s)", re.I)
    lines = [line for line in LO_BENCH.read_text().splitlines()[1:] if keep.match(line)]
    measures = [line for line in lines if line.lower().startswith(".meas")]
    if len(measures) != OUTPUTS or sum(line.lower().startswith(".tran") for line in lines) != 1:
        raise ModelError(f"{LO_BENCH} no longer has one .tran and {OUTPUTS} output averages")
    return lines


def wrapper_lines():
    ports = ["VDD", "VSS", "EN", "RANGE", "TCOMP", "IOUT0", "IOUT1", "IOUT2", "IOUT3"]
    return [f".subckt humbias {' '.join(ports)}",
            instance_line("nmodel", ports),
            ".ends"]


def mode_lines(tcomp):
    # placed after the harness, whose own .param tcomp=0 it overrides, as signoff's --at does
    return [".param tcomp=1"] if tcomp else []


def model_lo_deck(folder, header, parameters, tcomp=False):
    lines = [
        "* Verilog-A model of humbias in the lo bench's conditions",
        f".include {header}",
        model_card(parameters, tcomp),
        *wrapper_lines(),
        *harness_lines(model=True),
        *lo_stimulus(),
        *mode_lines(tcomp),
        ".control",
        f"pre_osdi {COMPILED}",
        "set num_threads=1",
        "run",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "model_lo.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def transistor_lo_deck(folder, header, netlist, tcomp=False):
    # Batch mode without a control section, as signoff runs its decks: a control-mode run keeps
    # every node of the extracted array and takes twice as long.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = [
        "* humbias transistors in the lo bench's conditions",
        f".include {header}",
        f".include {netlist}",
        f".include {kit.pdk_root() / CELL_LIBRARY}",
        *harness_lines(model=False),
        *lo_stimulus(),
        *mode_lines(tcomp),
        ".end",
    ]
    deck = folder / "transistor_lo.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# BENCH

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def mode(value):
    """TCOMP of the run from signoff's SIGNOFF_TCOMP, 0 when unset."""
    text = (value or "0").strip()
    try:
        number = float(text)
    except ValueError as error:
        raise ModelError(f"SIGNOFF_TCOMP = {value!r} is not 0 or 1") from error
    if number not in (0.0, 1.0):
        raise ModelError(f"SIGNOFF_TCOMP = {value!r} is not 0 or 1")
    return number == 1.0


def check_compiled():
    if not COMPILED.exists():
        raise ModelError(f"{COMPILED} is missing, run make model")
    if COMPILED.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{COMPILED} is older than {SOURCE}, run make model")


def bench():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    celsius = float(environment("SIGNOFF_TEMP"))
    supply = float(environment("SIGNOFF_VDD"))
    if not math.isclose(supply, SUPPLY_NOMINAL):
        raise ModelError(f"the model bench runs at {SUPPLY_NOMINAL} V, not {supply} V")
    tcomp = mode(os.environ.get("SIGNOFF_TCOMP"))
    check_compiled()
    constants = model_constants(load_units())

    # ONE NMOS UNIT
    # I_SQ comes from the unit's triode transconductance, as the sizing tool's mobility_ratio does
    vt = acm.thermal_voltage(celsius)
    # kit's runner, which also fails when the run writes no unit.dat
    kit.run_ngspice(unit_deck(folder, header, constants, vt), "unit.dat", TIMEOUT)
    unit = kit.read_unit(folder / "unit.dat", constants["nmos_w"], constants["nmos_l"], vt)
    i_sq = unit["i_sq_mobility_na"] * 1e-9
    reference = i_ref(constants, i_sq)

    # LS AND G_OUT
    text = run_ngspice(fit_deck(folder, header, constants, reference / constants["ref_units"]))
    fit = fit_line_and_output(read_points(text, len(fit_points())))

    # X BESIDE THE CORE UNIT
    parameters = {**constants, "i_sq": i_sq, "ls": fit["ls"], "g_out": fit["g_out"]}
    if tcomp:
        replica = constants["rp_units"] * reference / constants["ref_units"] / constants["rn_units"]
        kit.run_ngspice(x_unit_deck(folder, header, constants), "xunit.dat", TIMEOUT)
        x_fit = fit_x_unit(*read_x_sweep(folder / "xunit.dat"), constants["replica_w"] / constants["replica_l"],
                           constants["x_w"] / constants["x_l"], replica, vt)
        parameters.update(dvt=x_fit["dvt"], n_x=x_fit["n_x"])
        branch = branch_currents(parameters, vt)
        if branch["total"] <= 0.0:
            raise ModelError(f"the model leaves no current at VBPT (I_T = {branch['total']:.4g} A)")

    # MODEL AND TRANSISTORS
    names = [f"iout{index}_na" for index in range(OUTPUTS)]
    model = read_measures(run_ngspice(model_lo_deck(folder, header, parameters, tcomp)), names)
    transistor = read_measures(run_ngspice(transistor_lo_deck(folder, header, netlist, tcomp)), names)

    print(f"i_sq_na = {unit['i_sq_mobility_na']:.6g}")
    print(f"i_sq_saturated_na = {unit['i_sq_na']:.6g}")
    print(f"n = {unit['n']:.6g}")
    print(f"r_core = {constants['r_core']:.6g}")
    print(f"if2 = {constants['if2']:.6g}")
    print(f"i_ref_model_na = {reference * 1e9:.6g}")
    print(f"ls_pct_per_v = {100 * fit['ls']:.6g}")
    print(f"g_out_pct_per_v = {100 * fit['g_out']:.6g}")
    print(f"fit_scale = {fit['scale'] * constants['ref_units'] / reference:.6g}")
    if tcomp:
        print(f"dvt_mv = {1e3 * x_fit['dvt']:.6g}")
        print(f"n_x = {x_fit['n_x']:.6g}")
        print(f"i_x_na = {1e9 * branch['x']:.6g}")
        print(f"i_t_na = {1e9 * branch['total']:.6g}")
        print(f"sigma_tc_pct = {branch_sigma_pct(parameters, vt):.6g}")
    for index, name in enumerate(names):
        print(f"iout{index}_model_na = {model[name]:.6g}")
        print(f"iout{index}_transistor_na = {transistor[name]:.6g}")
    for name in names:
        print(f"err_pct = {err_pct(model[name], transistor[name]):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.model",
                                     description="Model bench of humbias, run by signoff at each corner")
    parser.add_argument("command", choices=["bench"])
    parser.parse_args(argv)
    try:
        bench()
    except (ModelError, kit.KitError, acm.BracketError, acm.ConvergenceError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"humbias.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
